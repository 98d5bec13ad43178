sigtag model: block delays, energies and leakage at one corner
.include header.spice
.include cells.spice
.include $ROOT/spice/sigtag_sldrv.sp
.include $ROOT/spice/sigtag_bldrv.sp
.include $ROOT/spice/sigtag_matchtree.sp
.include $ROOT/build/encoder/sigtag_encoder.spice
.include $ROOT/benches/model/critical_rows.inc

* Each block sits on its own supply, so that its charge can be read alone.
vpins vdd_pins 0 {vdd}
vcol vdd_col 0 {vdd}
vcell vdd_cell 0 {vdd}
vtree15 vdd_tree15 0 {vdd}
vtree14 vdd_tree14 0 {vdd}
venc vdd_enc 0 {vdd}

* Key toggles
* The key starts at 00ff, the tag of entry 15. Bit k flips at 4 + 5k ns and returns 2.5 ns later,
* so ematch15 falls and rises once for every input position of the tree. Bit 0 flips again at
* 90 ns and returns at 115 ns for the encoder cases and the captured lookup.
vkey15 src_key15 0 pwl(0 0 79n 0 79.1n {vdd} 81.5n {vdd} 81.6n 0)
vkey14 src_key14 0 pwl(0 0 74n 0 74.1n {vdd} 76.5n {vdd} 76.6n 0)
vkey13 src_key13 0 pwl(0 0 69n 0 69.1n {vdd} 71.5n {vdd} 71.6n 0)
vkey12 src_key12 0 pwl(0 0 64n 0 64.1n {vdd} 66.5n {vdd} 66.6n 0)
vkey11 src_key11 0 pwl(0 0 59n 0 59.1n {vdd} 61.5n {vdd} 61.6n 0)
vkey10 src_key10 0 pwl(0 0 54n 0 54.1n {vdd} 56.5n {vdd} 56.6n 0)
vkey9 src_key9 0 pwl(0 0 49n 0 49.1n {vdd} 51.5n {vdd} 51.6n 0)
vkey8 src_key8 0 pwl(0 0 44n 0 44.1n {vdd} 46.5n {vdd} 46.6n 0)
vkey7 src_key7 0 pwl(0 {vdd} 39n {vdd} 39.1n 0 41.5n 0 41.6n {vdd})
vkey6 src_key6 0 pwl(0 {vdd} 34n {vdd} 34.1n 0 36.5n 0 36.6n {vdd})
vkey5 src_key5 0 pwl(0 {vdd} 29n {vdd} 29.1n 0 31.5n 0 31.6n {vdd})
vkey4 src_key4 0 pwl(0 {vdd} 24n {vdd} 24.1n 0 26.5n 0 26.6n {vdd})
vkey3 src_key3 0 pwl(0 {vdd} 19n {vdd} 19.1n 0 21.5n 0 21.6n {vdd})
vkey2 src_key2 0 pwl(0 {vdd} 14n {vdd} 14.1n 0 16.5n 0 16.6n {vdd})
vkey1 src_key1 0 pwl(0 {vdd} 9n {vdd} 9.1n 0 11.5n 0 11.6n {vdd})
vkey0 src_key0 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 6.5n 0 6.6n {vdd} 90n {vdd} 90.1n 0 115n 0 115.1n {vdd})

xkey_pin15 src_key15 0 0 vdd_pins vdd_pins key15 sky130_fd_sc_hd__buf_2
xkey_pin14 src_key14 0 0 vdd_pins vdd_pins key14 sky130_fd_sc_hd__buf_2
xkey_pin13 src_key13 0 0 vdd_pins vdd_pins key13 sky130_fd_sc_hd__buf_2
xkey_pin12 src_key12 0 0 vdd_pins vdd_pins key12 sky130_fd_sc_hd__buf_2
xkey_pin11 src_key11 0 0 vdd_pins vdd_pins key11 sky130_fd_sc_hd__buf_2
xkey_pin10 src_key10 0 0 vdd_pins vdd_pins key10 sky130_fd_sc_hd__buf_2
xkey_pin9 src_key9 0 0 vdd_pins vdd_pins key9 sky130_fd_sc_hd__buf_2
xkey_pin8 src_key8 0 0 vdd_pins vdd_pins key8 sky130_fd_sc_hd__buf_2
xkey_pin7 src_key7 0 0 vdd_pins vdd_pins key7 sky130_fd_sc_hd__buf_2
xkey_pin6 src_key6 0 0 vdd_pins vdd_pins key6 sky130_fd_sc_hd__buf_2
xkey_pin5 src_key5 0 0 vdd_pins vdd_pins key5 sky130_fd_sc_hd__buf_2
xkey_pin4 src_key4 0 0 vdd_pins vdd_pins key4 sky130_fd_sc_hd__buf_2
xkey_pin3 src_key3 0 0 vdd_pins vdd_pins key3 sky130_fd_sc_hd__buf_2
xkey_pin2 src_key2 0 0 vdd_pins vdd_pins key2 sky130_fd_sc_hd__buf_2
xkey_pin1 src_key1 0 0 vdd_pins vdd_pins key1 sky130_fd_sc_hd__buf_2
xkey_pin0 src_key0 0 0 vdd_pins vdd_pins key0 sky130_fd_sc_hd__buf_2

* Critical rows
xrows key15 key14 key13 key12 key11 key10 key9 key8 key7 key6 key5 key4 key3 key2 key1 key0
+ ematch15 ematch14 vdd_col vdd_cell vdd_tree15 vdd_tree14 vdd_pins 0 critical_rows

* presets: entry 15 holds 00ff and entry 14 ff00, so every bit differs between the two
.ic v(xrows.xtile_e14_b12.xe1_b3_a)=0 v(xrows.xtile_e14_b12.xe1_b3_c)=0 v(xrows.xtile_e14_b12.xe1_b3_b)={vdd} v(xrows.xtile_e14_b12.xe1_b3_d)={vdd}
.ic v(xrows.xtile_e14_b12.xe1_b2_a)=0 v(xrows.xtile_e14_b12.xe1_b2_c)=0 v(xrows.xtile_e14_b12.xe1_b2_b)={vdd} v(xrows.xtile_e14_b12.xe1_b2_d)={vdd}
.ic v(xrows.xtile_e14_b12.xe1_b1_a)=0 v(xrows.xtile_e14_b12.xe1_b1_c)=0 v(xrows.xtile_e14_b12.xe1_b1_b)={vdd} v(xrows.xtile_e14_b12.xe1_b1_d)={vdd}
.ic v(xrows.xtile_e14_b12.xe1_b0_a)=0 v(xrows.xtile_e14_b12.xe1_b0_c)=0 v(xrows.xtile_e14_b12.xe1_b0_b)={vdd} v(xrows.xtile_e14_b12.xe1_b0_d)={vdd}
.ic v(xrows.xtile_e14_b8.xe1_b3_a)=0 v(xrows.xtile_e14_b8.xe1_b3_c)=0 v(xrows.xtile_e14_b8.xe1_b3_b)={vdd} v(xrows.xtile_e14_b8.xe1_b3_d)={vdd}
.ic v(xrows.xtile_e14_b8.xe1_b2_a)=0 v(xrows.xtile_e14_b8.xe1_b2_c)=0 v(xrows.xtile_e14_b8.xe1_b2_b)={vdd} v(xrows.xtile_e14_b8.xe1_b2_d)={vdd}
.ic v(xrows.xtile_e14_b8.xe1_b1_a)=0 v(xrows.xtile_e14_b8.xe1_b1_c)=0 v(xrows.xtile_e14_b8.xe1_b1_b)={vdd} v(xrows.xtile_e14_b8.xe1_b1_d)={vdd}
.ic v(xrows.xtile_e14_b8.xe1_b0_a)=0 v(xrows.xtile_e14_b8.xe1_b0_c)=0 v(xrows.xtile_e14_b8.xe1_b0_b)={vdd} v(xrows.xtile_e14_b8.xe1_b0_d)={vdd}
.ic v(xrows.xtile_e14_b4.xe1_b3_a)={vdd} v(xrows.xtile_e14_b4.xe1_b3_c)={vdd} v(xrows.xtile_e14_b4.xe1_b3_b)=0 v(xrows.xtile_e14_b4.xe1_b3_d)=0
.ic v(xrows.xtile_e14_b4.xe1_b2_a)={vdd} v(xrows.xtile_e14_b4.xe1_b2_c)={vdd} v(xrows.xtile_e14_b4.xe1_b2_b)=0 v(xrows.xtile_e14_b4.xe1_b2_d)=0
.ic v(xrows.xtile_e14_b4.xe1_b1_a)={vdd} v(xrows.xtile_e14_b4.xe1_b1_c)={vdd} v(xrows.xtile_e14_b4.xe1_b1_b)=0 v(xrows.xtile_e14_b4.xe1_b1_d)=0
.ic v(xrows.xtile_e14_b4.xe1_b0_a)={vdd} v(xrows.xtile_e14_b4.xe1_b0_c)={vdd} v(xrows.xtile_e14_b4.xe1_b0_b)=0 v(xrows.xtile_e14_b4.xe1_b0_d)=0
.ic v(xrows.xtile_e14_b0.xe1_b3_a)={vdd} v(xrows.xtile_e14_b0.xe1_b3_c)={vdd} v(xrows.xtile_e14_b0.xe1_b3_b)=0 v(xrows.xtile_e14_b0.xe1_b3_d)=0
.ic v(xrows.xtile_e14_b0.xe1_b2_a)={vdd} v(xrows.xtile_e14_b0.xe1_b2_c)={vdd} v(xrows.xtile_e14_b0.xe1_b2_b)=0 v(xrows.xtile_e14_b0.xe1_b2_d)=0
.ic v(xrows.xtile_e14_b0.xe1_b1_a)={vdd} v(xrows.xtile_e14_b0.xe1_b1_c)={vdd} v(xrows.xtile_e14_b0.xe1_b1_b)=0 v(xrows.xtile_e14_b0.xe1_b1_d)=0
.ic v(xrows.xtile_e14_b0.xe1_b0_a)={vdd} v(xrows.xtile_e14_b0.xe1_b0_c)={vdd} v(xrows.xtile_e14_b0.xe1_b0_b)=0 v(xrows.xtile_e14_b0.xe1_b0_d)=0
.ic v(xrows.xtile_e14_b12.xe0_b3_a)={vdd} v(xrows.xtile_e14_b12.xe0_b3_c)={vdd} v(xrows.xtile_e14_b12.xe0_b3_b)=0 v(xrows.xtile_e14_b12.xe0_b3_d)=0
.ic v(xrows.xtile_e14_b12.xe0_b2_a)={vdd} v(xrows.xtile_e14_b12.xe0_b2_c)={vdd} v(xrows.xtile_e14_b12.xe0_b2_b)=0 v(xrows.xtile_e14_b12.xe0_b2_d)=0
.ic v(xrows.xtile_e14_b12.xe0_b1_a)={vdd} v(xrows.xtile_e14_b12.xe0_b1_c)={vdd} v(xrows.xtile_e14_b12.xe0_b1_b)=0 v(xrows.xtile_e14_b12.xe0_b1_d)=0
.ic v(xrows.xtile_e14_b12.xe0_b0_a)={vdd} v(xrows.xtile_e14_b12.xe0_b0_c)={vdd} v(xrows.xtile_e14_b12.xe0_b0_b)=0 v(xrows.xtile_e14_b12.xe0_b0_d)=0
.ic v(xrows.xtile_e14_b8.xe0_b3_a)={vdd} v(xrows.xtile_e14_b8.xe0_b3_c)={vdd} v(xrows.xtile_e14_b8.xe0_b3_b)=0 v(xrows.xtile_e14_b8.xe0_b3_d)=0
.ic v(xrows.xtile_e14_b8.xe0_b2_a)={vdd} v(xrows.xtile_e14_b8.xe0_b2_c)={vdd} v(xrows.xtile_e14_b8.xe0_b2_b)=0 v(xrows.xtile_e14_b8.xe0_b2_d)=0
.ic v(xrows.xtile_e14_b8.xe0_b1_a)={vdd} v(xrows.xtile_e14_b8.xe0_b1_c)={vdd} v(xrows.xtile_e14_b8.xe0_b1_b)=0 v(xrows.xtile_e14_b8.xe0_b1_d)=0
.ic v(xrows.xtile_e14_b8.xe0_b0_a)={vdd} v(xrows.xtile_e14_b8.xe0_b0_c)={vdd} v(xrows.xtile_e14_b8.xe0_b0_b)=0 v(xrows.xtile_e14_b8.xe0_b0_d)=0
.ic v(xrows.xtile_e14_b4.xe0_b3_a)=0 v(xrows.xtile_e14_b4.xe0_b3_c)=0 v(xrows.xtile_e14_b4.xe0_b3_b)={vdd} v(xrows.xtile_e14_b4.xe0_b3_d)={vdd}
.ic v(xrows.xtile_e14_b4.xe0_b2_a)=0 v(xrows.xtile_e14_b4.xe0_b2_c)=0 v(xrows.xtile_e14_b4.xe0_b2_b)={vdd} v(xrows.xtile_e14_b4.xe0_b2_d)={vdd}
.ic v(xrows.xtile_e14_b4.xe0_b1_a)=0 v(xrows.xtile_e14_b4.xe0_b1_c)=0 v(xrows.xtile_e14_b4.xe0_b1_b)={vdd} v(xrows.xtile_e14_b4.xe0_b1_d)={vdd}
.ic v(xrows.xtile_e14_b4.xe0_b0_a)=0 v(xrows.xtile_e14_b4.xe0_b0_c)=0 v(xrows.xtile_e14_b4.xe0_b0_b)={vdd} v(xrows.xtile_e14_b4.xe0_b0_d)={vdd}
.ic v(xrows.xtile_e14_b0.xe0_b3_a)=0 v(xrows.xtile_e14_b0.xe0_b3_c)=0 v(xrows.xtile_e14_b0.xe0_b3_b)={vdd} v(xrows.xtile_e14_b0.xe0_b3_d)={vdd}
.ic v(xrows.xtile_e14_b0.xe0_b2_a)=0 v(xrows.xtile_e14_b0.xe0_b2_c)=0 v(xrows.xtile_e14_b0.xe0_b2_b)={vdd} v(xrows.xtile_e14_b0.xe0_b2_d)={vdd}
.ic v(xrows.xtile_e14_b0.xe0_b1_a)=0 v(xrows.xtile_e14_b0.xe0_b1_c)=0 v(xrows.xtile_e14_b0.xe0_b1_b)={vdd} v(xrows.xtile_e14_b0.xe0_b1_d)={vdd}
.ic v(xrows.xtile_e14_b0.xe0_b0_a)=0 v(xrows.xtile_e14_b0.xe0_b0_c)=0 v(xrows.xtile_e14_b0.xe0_b0_b)={vdd} v(xrows.xtile_e14_b0.xe0_b0_d)={vdd}

* Encoder
* ematch0 comes through the last two stages of a match tree (inv_1 and inv_4), so that its edge is
* that of a tree output. It rises at 84 ns next to the hit at 15 (single to double hit), falls at
* 87 ns, and rises and falls again at 93 and 96 ns while entry 15 misses (single hit at index 0).
vematch0 src_ematch0 0 pwl(0 0 84n 0 84.1n {vdd} 87n {vdd} 87.1n 0 93n 0 93.1n {vdd} 96n {vdd} 96.1n 0)
xematch0_pin src_ematch0 0 0 vdd_pins vdd_pins ematch0_src sky130_fd_sc_hd__buf_2
xematch0_buf1 ematch0_src ematch0_b vdd_pins 0 sigtag_inv_1
xematch0_buf2 ematch0_b ematch0 vdd_pins 0 sigtag_inv_4
cematch0 ematch0 0 10f
xematch_low 0 0 0 vdd_pins vdd_pins ematch_low sky130_fd_sc_hd__buf_2
xvalid_high vdd_pins 0 0 vdd_pins vdd_pins valid sky130_fd_sc_hd__buf_2

* The clock stays low until the captured lookup. It rises at 120 ns with search high, where the
* hit at 15 moves five outputs, at 140 ns with search low, and at 160 ns with search high again
* and the same key, a capture that moves nothing.
vclk src_clk 0 pwl(0 0 120n 0 120.1n {vdd} 130n {vdd} 130.1n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0
+ 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0)
vsearch src_search 0 pwl(0 {vdd} 132n {vdd} 132.1n 0 153n 0 153.1n {vdd})
vrst_n src_rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
xclk_pin src_clk 0 0 vdd_pins vdd_pins clk sky130_fd_sc_hd__buf_2
xsearch_pin src_search 0 0 vdd_pins vdd_pins search sky130_fd_sc_hd__buf_2
xrst_n_pin src_rst_n 0 0 vdd_pins vdd_pins rst_n sky130_fd_sc_hd__buf_2

xenc ematch15 ematch14 ematch_low ematch_low ematch_low ematch_low ematch_low ematch_low
+ ematch_low ematch_low ematch_low ematch_low ematch_low ematch_low ematch_low ematch0
+ valid valid valid valid valid valid valid valid valid valid valid valid valid valid valid valid
+ clk search rst_n hit hit_index3 hit_index2 hit_index1 hit_index0 multi_hit vdd_enc 0
+ sigtag_encoder
xload_hit hit 0 0 vdd_pins vdd_pins hit_b sky130_fd_sc_hd__inv_2
xload_hit_index3 hit_index3 0 0 vdd_pins vdd_pins hit_index3_b sky130_fd_sc_hd__inv_2
xload_hit_index2 hit_index2 0 0 vdd_pins vdd_pins hit_index2_b sky130_fd_sc_hd__inv_2
xload_hit_index1 hit_index1 0 0 vdd_pins vdd_pins hit_index1_b sky130_fd_sc_hd__inv_2
xload_hit_index0 hit_index0 0 0 vdd_pins vdd_pins hit_index0_b sky130_fd_sc_hd__inv_2
xload_multi_hit multi_hit 0 0 vdd_pins vdd_pins multi_hit_b sky130_fd_sc_hd__inv_2

* The register outputs ring under trapezoidal integration (search bench), so this deck uses gear.
.option method=gear

.save v(vdd_pins) v(ematch15) v(ematch0)
.save v(key15) v(key14) v(key13) v(key12) v(key11) v(key10) v(key9) v(key8)
.save v(key7) v(key6) v(key5) v(key4) v(key3) v(key2) v(key1) v(key0)
.save v(xrows.sl15) v(xrows.sl14) v(xrows.sl13) v(xrows.sl12) v(xrows.sl11) v(xrows.sl10)
.save v(xrows.sl9) v(xrows.sl8) v(xrows.sl7) v(xrows.sl6) v(xrows.sl5) v(xrows.sl4)
.save v(xrows.sl3) v(xrows.sl2) v(xrows.sl1) v(xrows.sl0)
.save v(xrows.slb15) v(xrows.slb14) v(xrows.slb13) v(xrows.slb12) v(xrows.slb11) v(xrows.slb10)
.save v(xrows.slb9) v(xrows.slb8) v(xrows.slb7) v(xrows.slb6) v(xrows.slb5) v(xrows.slb4)
.save v(xrows.slb3) v(xrows.slb2) v(xrows.slb1) v(xrows.slb0)
.save v(xrows.match_e15_b15) v(xrows.match_e15_b14) v(xrows.match_e15_b13) v(xrows.match_e15_b12)
.save v(xrows.match_e15_b11) v(xrows.match_e15_b10) v(xrows.match_e15_b9) v(xrows.match_e15_b8)
.save v(xrows.match_e15_b7) v(xrows.match_e15_b6) v(xrows.match_e15_b5) v(xrows.match_e15_b4)
.save v(xrows.match_e15_b3) v(xrows.match_e15_b2) v(xrows.match_e15_b1) v(xrows.match_e15_b0)
.save v(xrows.match_e14_b15) v(xrows.match_e14_b14) v(xrows.match_e14_b13) v(xrows.match_e14_b12)
.save v(xrows.match_e14_b11) v(xrows.match_e14_b10) v(xrows.match_e14_b9) v(xrows.match_e14_b8)
.save v(xrows.match_e14_b7) v(xrows.match_e14_b6) v(xrows.match_e14_b5) v(xrows.match_e14_b4)
.save v(xrows.match_e14_b3) v(xrows.match_e14_b2) v(xrows.match_e14_b1) v(xrows.match_e14_b0)
.save v(xenc.hit_next) v(xenc.multi_next) v(xenc.index_next3) v(xenc.index_next2)
.save v(xenc.index_next1) v(xenc.index_next0)
.save i(vcol) i(vcell) i(vtree15) i(vtree14) i(venc)
.save v(hit) v(hit_index3) v(hit_index2) v(hit_index1) v(hit_index0) v(multi_hit)


.control
set num_threads=1
tran 0.1n 176n 0 2n

let supply = v(vdd_pins)[0]
let half = supply / 2
let failed = 0
let sldrv_rise_ns = 0
let sldrv_fall_ns = 0
let xor_rise_ns = 0
let xor_fall_ns = 0
let tree_rise_ns = 0
let tree_fall_ns = 0
let encoder_ns = 0

* Search path, one input position at a time
* Edge 0 moves entry 15's bit to a mismatch and edge 1 moves it back. Entry 14 holds the other
* value, so its match node moves the other way.
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach edge 0 1
    let start = 4e-9 + 5e-9 * $bit + 2.5e-9 * $edge
    let stop = start + 2.45e-9
    foreach name t_key t_sl t_slb t_e15 t_e14 t_ematch
      let $name = -1
    end
    meas tran t_key when v(key$bit)=$&half cross=LAST from=$&start to=$&stop
    meas tran t_sl when v(xrows.sl$bit)=$&half cross=LAST from=$&start to=$&stop
    meas tran t_slb when v(xrows.slb$bit)=$&half cross=LAST from=$&start to=$&stop
    meas tran t_e15 when v(xrows.match_e15_b$bit)=$&half cross=LAST from=$&start to=$&stop
    meas tran t_e14 when v(xrows.match_e14_b$bit)=$&half cross=LAST from=$&start to=$&stop
    meas tran t_ematch when v(ematch15)=$&half cross=LAST from=$&start to=$&stop
    let missing = (t_key lt 0) + (t_sl lt 0) + (t_slb lt 0) + (t_e15 lt 0) + (t_e14 lt 0) + (t_ematch lt 0)
    if missing > 0
      let failed = failed + missing
    else
      let lines = t_sl
      if t_slb > t_sl
        let lines = t_slb
      end
      let driver = (lines - t_key) * 1e9
      let key_rises = 0
      if $bit > 7
        let key_rises = 1
      end
      if $edge = 1
        let key_rises = 1 - key_rises
      end
      if key_rises = 1
        if driver > sldrv_rise_ns
          let sldrv_rise_ns = driver
        end
      else
        if driver > sldrv_fall_ns
          let sldrv_fall_ns = driver
        end
      end
      let to_e15 = (t_e15 - lines) * 1e9
      let to_e14 = (t_e14 - lines) * 1e9
      let tree = (t_ematch - t_e15) * 1e9
      if $edge = 0
        let xor_fall_15 = to_e15
        let xor_rise_14 = to_e14
        if to_e15 > xor_fall_ns
          let xor_fall_ns = to_e15
        end
        if to_e14 > xor_rise_ns
          let xor_rise_ns = to_e14
        end
        if tree > tree_fall_ns
          let tree_fall_ns = tree
        end
      else
        if to_e15 > xor_rise_ns
          let xor_rise_ns = to_e15
        end
        if to_e14 > xor_fall_ns
          let xor_fall_ns = to_e14
        end
        if tree > tree_rise_ns
          let tree_rise_ns = tree
        end
      end
      * The register inputs can settle after the next key edge (about 2.8 ns after it at ss with
      * the flow's encoder), so they are read until 2.2 ns after ematch, before the next ematch
      * edge, and never past 84.2 ns, where the ematch0 cases below begin to move them.
      let settled = t_ematch + 2.2e-9
      if settled > 84.2e-9
        let settled = 84.2e-9
      end
      let latest = -1
      foreach input hit_next multi_next index_next3 index_next2 index_next1 index_next0
        let t_input = -1
        meas tran t_input when v(xenc.$input)=$&half cross=LAST from=$&t_ematch to=$&settled
        if t_input > latest
          let latest = t_input
        end
      end
      if latest < 0
        let failed = failed + 1
      else
        let encoder = (latest - t_ematch) * 1e9
        if encoder > encoder_ns
          let encoder_ns = encoder
        end
      end
    end
  end
end

* Encoder on the ematch0 edges
foreach at 84 87 93 96
  let start = $at * 1e-9
  let stop = start + 2.9e-9
  let t_ematch = -1
  meas tran t_ematch when v(ematch0)=$&half cross=LAST from=$&start to=$&stop
  if t_ematch < 0
    let failed = failed + 1
  else
    let latest = -1
    foreach input hit_next multi_next index_next3 index_next2 index_next1 index_next0
      let t_input = -1
      meas tran t_input when v(xenc.$input)=$&half cross=LAST from=$&t_ematch to=$&stop
      if t_input > latest
        let latest = t_input
      end
    end
    if latest < 0
      let failed = failed + 1
    else
      let encoder = (latest - t_ematch) * 1e9
      if encoder > encoder_ns
        let encoder_ns = encoder
      end
    end
  end
end

* Energies
* Column: the bit 0 flip (3.9 to 6.4 ns) and its return (6.4 to 8.9 ns). The driver's supply
* carries both lines and the lumped gates. The tile's supply carries the match nodes of the two
* bit 0 cells and the tile's share of the lines, and is counted once for each of the eight tiles
* of a column. In the same window entry 14's match node toggles twice with its ematch held low
* (match), while entry 15's moves ematch15 and the encoder's logic behind it (ematch).
* Captures: 119 to 134 ns moves five outputs, 156 to 176 ns none; the idle cycle is 134 to 152 ns.
* The captured windows start after the encoder has settled on the key edge at 115 ns.
let q_col = integ(-i(vcol))
let q_cell = integ(-i(vcell))
let q_tree15 = integ(-i(vtree15))
let q_tree14 = integ(-i(vtree14))
let q_enc = integ(-i(venc))
meas tran col_begin find q_col at=3.9n
meas tran col_end find q_col at=8.9n
meas tran cell_begin find q_cell at=3.9n
meas tran cell_end find q_cell at=8.9n
meas tran tree15_begin find q_tree15 at=3.9n
meas tran tree15_end find q_tree15 at=8.9n
meas tran tree14_begin find q_tree14 at=3.9n
meas tran tree14_end find q_tree14 at=8.9n
meas tran enc_toggle_begin find q_enc at=3.9n
meas tran enc_toggle_end find q_enc at=8.9n
meas tran enc_capture_begin find q_enc at=119n
meas tran enc_capture_end find q_enc at=134n
meas tran enc_idle_end find q_enc at=152n
meas tran enc_still_begin find q_enc at=156n
meas tran enc_still_end find q_enc at=176n
let column_pj = supply * ((col_end - col_begin) + 8 * (cell_end - cell_begin)) / 2 * 1e12
let match_pj = supply * (tree14_end - tree14_begin) / 2 * 1e12
let ematch_pj = supply * ((tree15_end - tree15_begin) + (enc_toggle_end - enc_toggle_begin)) / 2 * 1e12 - match_pj
let capture_clock_pj = supply * (enc_still_end - enc_still_begin) * 1e12
let capture_output_pj = (supply * (enc_capture_end - enc_capture_begin) * 1e12 - capture_clock_pj) / 5
let idle_clock_pj = supply * (enc_idle_end - enc_capture_end) * 1e12

* The capture at 120 ns must show hit at 15 (five outputs up) 4 ns after its falling edge, the
* datasheet's output time, and the one at 160 ns the same.
* each level starts on the wrong side, so a measure that fails counts as a failure and never
* keeps the previous output's value
foreach output hit hit_index3 hit_index2 hit_index1 hit_index0
  let level_moved = -1
  let level_still = -1
  meas tran level_moved find v($output) at=134n
  meas tran level_still find v($output) at=174n
  let low = (level_moved lt 0.9 * supply) + (level_still lt 0.9 * supply)
  if low > 0
    let failed = failed + 1
    echo "capture: $output is not high after the captures"
  end
end
let level_moved = 1e30
let level_still = 1e30
meas tran level_moved find v(multi_hit) at=134n
meas tran level_still find v(multi_hit) at=174n
let high = (level_moved gt 0.1 * supply) + (level_still gt 0.1 * supply)
if high > 0
  let failed = failed + 1
  echo "capture: multi_hit is not low after the captures"
end

* Idle currents, from 107 to 113 ns while no input moves and the clock is low: 16 search-line
* drivers, the encoder, and entry 14's tree, whose match nodes hold still (ematch low). The
* encoder's current is still settling from its inputs at 96 ns there, so its figure is high.
meas tran idle_col avg i(vcol) from=107n to=113n
meas tran idle_tree14 avg i(vtree14) from=107n to=113n
meas tran idle_enc avg i(venc) from=107n to=113n
let sldrv_leakage_na = -idle_col / 16 * 1e9
let tree_leakage_na = -idle_tree14 * 1e9
let encoder_leakage_na = -idle_enc * 1e9

echo "sldrv_rise_ns = $&sldrv_rise_ns"
echo "sldrv_fall_ns = $&sldrv_fall_ns"
echo "xor_rise_ns = $&xor_rise_ns"
echo "xor_fall_ns = $&xor_fall_ns"
echo "tree_rise_ns = $&tree_rise_ns"
echo "tree_fall_ns = $&tree_fall_ns"
echo "encoder_ns = $&encoder_ns"
echo "column_pj = $&column_pj"
echo "match_pj = $&match_pj"
echo "ematch_pj = $&ematch_pj"
echo "capture_clock_pj = $&capture_clock_pj"
echo "capture_output_pj = $&capture_output_pj"
echo "sldrv_leakage_na = $&sldrv_leakage_na"
echo "tree_leakage_na = $&tree_leakage_na"
echo "encoder_leakage_na = $&encoder_leakage_na"
echo "idle_clock_pj = $&idle_clock_pj"
set failed_search = "$&failed"

* Write and held cells
* Two copies of the write bench's site, one written from 0 to 1 and one from 1 to 0, each with
* the decoder, the bit-line driver and the bit column on their own supplies: wdata moves at 20 ns
* and wen is high from 21 to 27 ns. One entry's write is the decoder's share plus eight bits that
* change. The decoder's and driver's idle currents are read from 5 to 19 ns. Two cells hold 1
* and 0 on their own supplies for the leakage.
circbyline sigtag model: write and held cells
circbyline .include header.spice
circbyline .include cells.spice
circbyline .include $ROOT/spice/sigtag_bldrv.sp
circbyline .include $ROOT/spice/sigtag_decoder.sp
circbyline vpins vdd_pins 0 {vdd}
circbyline .subckt write_site wdata_src wen_src vdd_dec vdd_drv vdd_bit vdd_pins vss
circbyline xwen_pin wen_src vss vss vdd_pins vdd_pins wen sky130_fd_sc_hd__buf_2
circbyline xwdata_pin wdata_src vss vss vdd_pins vdd_pins wdata sky130_fd_sc_hd__buf_2
circbyline xaddr_pin vdd_pins vss vss vdd_pins vdd_pins waddr sky130_fd_sc_hd__buf_2
circbyline xdecoder waddr waddr waddr waddr wen wl wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3
circbyline + wl2 wl1 wl0 vdd_dec vss sigtag_decoder
circbyline xbldrv wdata bl blb vdd_drv vss sigtag_bldrv
circbyline xsl_drv vdd_pins sl vdd_pins vss sigtag_inv_4
circbyline xslb_drv vss slb vdd_pins vss sigtag_inv_4
circbyline xcell wl bl blb sl slb match vdd_bit vss sigtag_cell
circbyline cmatch match vss 5.4f
circbyline xwl_load vss wl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=120 ad=34.8 as=34.8 pd=274.8 ps=274.8
circbyline cwl wl vss 43.5f
circbyline xbl_load bl vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 ad=17.4 as=17.4 pd=137.4 ps=137.4
circbyline xblb_load blb vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 ad=17.4 as=17.4 pd=137.4 ps=137.4
circbyline cbl bl vss 53.5f
circbyline cblb blb vss 53.5f
circbyline .ends write_site
circbyline vdec1 vdd_dec1 0 {vdd}
circbyline vbit1 vdd_bit1 0 {vdd}
circbyline vdrv1 vdd_drv1 0 {vdd}
circbyline vdec0 vdd_dec0 0 {vdd}
circbyline vbit0 vdd_bit0 0 {vdd}
circbyline vdrv0 vdd_drv0 0 {vdd}
circbyline vwdata1 wdata1_src 0 pwl(0 0 20n 0 20.1n {vdd})
circbyline vwdata0 wdata0_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
circbyline vwen wen_src 0 pwl(0 0 21n 0 21.1n {vdd} 27n {vdd} 27.1n 0)
circbyline xwrite1 wdata1_src wen_src vdd_dec1 vdd_drv1 vdd_bit1 vdd_pins 0 write_site
circbyline xwrite0 wdata0_src wen_src vdd_dec0 vdd_drv0 vdd_bit0 vdd_pins 0 write_site
circbyline .ic v(xwrite1.xcell.a)=0 v(xwrite1.xcell.b)={vdd} v(xwrite1.xcell.c)=0 v(xwrite1.xcell.d)={vdd}
circbyline .ic v(xwrite0.xcell.a)={vdd} v(xwrite0.xcell.b)=0 v(xwrite0.xcell.c)={vdd} v(xwrite0.xcell.d)=0
circbyline * word line low, bl low and blb high (wdata 0), key 0, as the leakage deck holds the array
circbyline .subckt held_cell vdd_cell vdd_pins vss
circbyline xwl_drv vdd_pins wl vdd_pins vss sigtag_inv_8
circbyline xbl_drv vdd_pins bl vdd_pins vss sigtag_inv_8
circbyline xblb_drv vss blb vdd_pins vss sigtag_inv_8
circbyline xsl_drv vdd_pins sl vdd_pins vss sigtag_inv_4
circbyline xslb_drv vss slb vdd_pins vss sigtag_inv_4
circbyline xcell wl bl blb sl slb match vdd_cell vss sigtag_cell
circbyline xgroup match vdd_pins vdd_pins vdd_pins group_b vdd_pins vss sigtag_nand4
circbyline .ends held_cell
circbyline vleak1 vdd_leak1 0 {vdd}
circbyline vleak0 vdd_leak0 0 {vdd}
circbyline xheld1 vdd_leak1 vdd_pins 0 held_cell
circbyline xheld0 vdd_leak0 vdd_pins 0 held_cell
circbyline .ic v(xheld1.xcell.a)={vdd} v(xheld1.xcell.b)=0 v(xheld1.xcell.c)={vdd} v(xheld1.xcell.d)=0
circbyline .ic v(xheld0.xcell.a)=0 v(xheld0.xcell.b)={vdd} v(xheld0.xcell.c)=0 v(xheld0.xcell.d)={vdd}
circbyline .save v(vdd_pins) i(vdec1) i(vdec0) i(vdrv1) i(vdrv0) i(vbit1) i(vbit0) i(vleak1) i(vleak0)
circbyline .end
tran 0.1n 40n 0 2n
let supply = v(vdd_pins)[0]
let q_dec1 = integ(-i(vdec1))
let q_dec0 = integ(-i(vdec0))
let q_bit1 = integ(-i(vbit1))
let q_bit0 = integ(-i(vbit0))
let q_drv1 = integ(-i(vdrv1))
let q_drv0 = integ(-i(vdrv0))
meas tran dec1_begin find q_dec1 at=19.5n
meas tran dec1_end find q_dec1 at=32n
meas tran dec0_begin find q_dec0 at=19.5n
meas tran dec0_end find q_dec0 at=32n
meas tran bit1_begin find q_bit1 at=19.5n
meas tran bit1_end find q_bit1 at=32n
meas tran bit0_begin find q_bit0 at=19.5n
meas tran bit0_end find q_bit0 at=32n
meas tran drv1_begin find q_drv1 at=19.5n
meas tran drv1_end find q_drv1 at=32n
meas tran drv0_begin find q_drv0 at=19.5n
meas tran drv0_end find q_drv0 at=32n
meas tran leak1 avg i(vleak1) from=5n to=40n
meas tran leak0 avg i(vleak0) from=5n to=40n
meas tran idle_dec1 avg i(vdec1) from=5n to=19n
meas tran idle_dec0 avg i(vdec0) from=5n to=19n
meas tran idle_drv1 avg i(vdrv1) from=5n to=19n
meas tran idle_drv0 avg i(vdrv0) from=5n to=19n
let decoder_charge = ((dec1_end - dec1_begin) + (dec0_end - dec0_begin)) / 2
let bit_charge = ((bit1_end - bit1_begin) + (bit0_end - bit0_begin) + (drv1_end - drv1_begin) + (drv0_end - drv0_begin)) / 2
let write_pj = supply * (decoder_charge + 8 * bit_charge) * 1e12
let cell_leakage_na = -(leak1 + leak0) / 2 * 1e9
let decoder_leakage_na = -(idle_dec1 + idle_dec0) / 2 * 1e9
let bldrv_leakage_na = -(idle_drv1 + idle_drv0) / 2 * 1e9
echo "write_pj = $&write_pj"
echo "cell_leakage_na = $&cell_leakage_na"
echo "decoder_leakage_na = $&decoder_leakage_na"
echo "bldrv_leakage_na = $&bldrv_leakage_na"

* Register setup
* The search bench's sweep of the encoder's flip-flop, read by the rule of tools/search_delay.py:
* going down from the longest D lead, the setup is the last lead whose copy still captures with a
* clock-to-Q delay within 10% of the longest lead's copy. 25 leads for each direction, as
* tools/setup_sweep.py writes them.
circbyline sigtag model: register setup sweep
circbyline .include header.spice
circbyline .include cells.spice
circbyline vpins vdd_pins 0 {vdd}
circbyline .include $ROOT/build/stim/setup_sweep.inc
circbyline .save v(vdd_pins)
circbyline .option method=gear
circbyline .end
tran 0.1n 12n 0 10n
let supply = v(vdd_pins)[0]
let half = supply / 2
let failed = 0
let setup_ns = 0
foreach first 0 25
  set direction = rise
  if $first = 25
    set direction = fall
  end
  let reference = -1
  let setup = -1
  let stopped = 0
  foreach copy 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
    if stopped = 0
      let group = floor(($copy + $first) / 6)
      foreach name t_clock t_d
        let $name = -1
      end
      meas tran t_clock when v(setup_clk$&group)=$&half rise=1 from=7n to=9n
      meas tran t_d when v(setup_d_$direction$copy)=$&half cross=1 from=6n to=9n
      if (t_clock lt 0) + (t_d lt 0) > 0
        let failed = failed + 1
        let stopped = 1
      else
        let lead = t_clock - t_d
        let t_late = t_clock + 3e-9
        let t_q = -1
        meas tran t_q when v(setup_q_$direction$copy)=$&half cross=LAST from=$&t_clock to=$&t_late
        meas tran q_level find v(setup_q_$direction$copy) at=$&t_late
        let captured = (t_q gt 0) * ((q_level gt half) eq ($first eq 0))
        let clock_to_q = t_q - t_clock
        if reference < 0
          if captured = 0
            let failed = failed + 1
            let stopped = 1
          else
            let reference = clock_to_q
            let setup = lead
          end
        else
          if captured * (clock_to_q le 1.1 * reference) = 1
            let setup = lead
          else
            let stopped = 1
          end
        end
      end
    end
  end
  if setup * 1e9 > setup_ns
    let setup_ns = setup * 1e9
  end
end
echo "setup_ns = $&setup_ns"
let failed = failed + $failed_search
echo "measure_failures = $&failed"
rusage all > rusage_timing.txt
.endc
.end
