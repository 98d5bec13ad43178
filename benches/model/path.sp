sigtag model: extracted search path of entries 14 and 15, key pins to the encoder's register inputs
.include header.spice
.include cells.spice
.include $ROOT/spice/sigtag_sldrv.sp
.include $ROOT/spice/sigtag_bldrv.sp
.include $ROOT/spice/sigtag_matchtree.sp
.include $ROOT/build/encoder/sigtag_encoder.spice
.include $ROOT/benches/model/critical_rows.inc
.include $ROOT/build/stim/model_path.inc

vpins vdd_pins 0 {vdd}
vcore vdd 0 {vdd}

* Critical rows
xrows key15 key14 key13 key12 key11 key10 key9 key8 key7 key6 key5 key4 key3 key2 key1 key0
+ ematch15 ematch14 vdd vdd vdd vdd vdd_pins 0 critical_rows

* Encoder, the other 14 match lines held low
xematch_low 0 0 0 vdd vdd ematch_low sky130_fd_sc_hd__buf_2
xencoder ematch15 ematch14 ematch_low ematch_low ematch_low ematch_low ematch_low ematch_low
+ ematch_low ematch_low ematch_low ematch_low ematch_low ematch_low ematch_low ematch_low
+ valid15 valid14 valid13 valid12 valid11 valid10 valid9 valid8 valid7 valid6 valid5 valid4 valid3
+ valid2 valid1 valid0 clk search rst_n hit hit_index3 hit_index2 hit_index1 hit_index0 multi_hit
+ vdd 0 sigtag_encoder
xload_hit hit 0 0 vdd_pins vdd_pins hit_b sky130_fd_sc_hd__inv_2
xload_hit_index3 hit_index3 0 0 vdd_pins vdd_pins hit_index3_b sky130_fd_sc_hd__inv_2
xload_hit_index2 hit_index2 0 0 vdd_pins vdd_pins hit_index2_b sky130_fd_sc_hd__inv_2
xload_hit_index1 hit_index1 0 0 vdd_pins vdd_pins hit_index1_b sky130_fd_sc_hd__inv_2
xload_hit_index0 hit_index0 0 0 vdd_pins vdd_pins hit_index0_b sky130_fd_sc_hd__inv_2
xload_multi_hit multi_hit 0 0 vdd_pins vdd_pins multi_hit_b sky130_fd_sc_hd__inv_2

* as the search bench
.option method=gear

.save v(vdd_pins)
.save v(key15) v(key14) v(key13) v(key12) v(key11) v(key10) v(key9) v(key8)
.save v(key7) v(key6) v(key5) v(key4) v(key3) v(key2) v(key1) v(key0)
.save v(xencoder.hit_next) v(xencoder.multi_next)
.save v(xencoder.index_next3) v(xencoder.index_next2)
.save v(xencoder.index_next1) v(xencoder.index_next0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata path_waves.txt all
let supply = v(vdd_pins)[0]
set supply_text = "$&supply"
rusage all > rusage_path.txt

* Register setup
* The search bench's sweep on its own circuit: alongside the path it took far longer to expand.
circbyline sigtag model: register setup sweep
circbyline .include header.spice
circbyline .include cells.spice
circbyline vpins vdd_pins 0 {vdd}
circbyline .include $ROOT/build/stim/setup_sweep.inc
circbyline .option method=gear
circbyline .end
tran 0.1n 12n 0 10n
wrdata sweep_waves.txt all

shell python3 $ROOT/tools/path_delay.py $ROOT/build/stim/model_path.expect $ROOT/build/stim/setup_sweep.txt path_waves.txt sweep_waves.txt --vdd $supply_text
rusage all > rusage_path.txt
.endc
.end
