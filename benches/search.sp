* sigtag search delay: key pin to the encoder's register inputs over the case set, plus register setup
.include benches/macro_harness.inc
.include build/stim/search.inc
.include build/stim/setup_sweep.inc

* Under the trapezoidal rule the registered outputs ring point by point after each edge, and the
* worst lookup read 36 ps late against gear at a five times finer step (make converge); gear on
* the same card agreed within 5 ps.
.option method=gear

.save v(key15) v(key14) v(key13) v(key12) v(key11) v(key10) v(key9) v(key8)
.save v(key7) v(key6) v(key5) v(key4) v(key3) v(key2) v(key1) v(key0)
.save v(xmacro.xencoder.hit_next) v(xmacro.xencoder.multi_next)
.save v(xmacro.xencoder.index_next3) v(xmacro.xencoder.index_next2)
.save v(xmacro.xencoder.index_next1) v(xmacro.xencoder.index_next0)
* for the datasheet's lookup plot
.save v(clk) v(xmacro.sl0) v(xmacro.slb0) v(xmacro.ematch15) v(xmacro.ematch14)

.control
set wr_singlescale
set wr_vecnames
run
wrdata search.txt all
rusage all > rusage.txt
.endc
.end
