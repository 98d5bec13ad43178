* sigtag write: one cell at the far end of its word line and on a loaded bit-line pair
*
* Two copies, one written from 0 to 1 and one from 1 to 0. Each has the macro's own decoder
* (entry 15 addressed through kit buffers) and bit-line driver. The word line carries its wire
* (43.5 fF) and the access gates of the other 15 cells of its entry, lumped into one device of
* their summed width; each bit line carries its wire (53.5 fF) and the 30 off access drains of
* the other 15 cells (two a cell). wen is high for 5 ns, the write data is set before it rises.
* tools/write_time.py prints time_ns: from the word line crossing half supply at the cell until
* all four nodes are within 10% of their new rails.
.include spice/sigtag_decoder.sp
.include spice/sigtag_bldrv.sp

.subckt write_site wdata_src wen_src vdd vss
xwen_pin wen_src vss vss vdd vdd wen sky130_fd_sc_hd__buf_2
xwdata_pin wdata_src vss vss vdd vdd wdata sky130_fd_sc_hd__buf_2
xaddr3_pin vdd vss vss vdd vdd waddr3 sky130_fd_sc_hd__buf_2
xaddr2_pin vdd vss vss vdd vdd waddr2 sky130_fd_sc_hd__buf_2
xaddr1_pin vdd vss vss vdd vdd waddr1 sky130_fd_sc_hd__buf_2
xaddr0_pin vdd vss vss vdd vdd waddr0 sky130_fd_sc_hd__buf_2
xdecoder waddr3 waddr2 waddr1 waddr0 wen wl wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3
+ wl2 wl1 wl0 vdd vss sigtag_decoder
xbldrv wdata bl blb vdd vss sigtag_bldrv
* key held at 0 through its own stage, so the search lines are still
xsl_drv vdd sl vdd vss sigtag_inv_4
xslb_drv vss slb vdd vss sigtag_inv_4

xcell wl bl blb sl slb match vdd vss sigtag_cell
cmatch match vss 5.4f

xwl_load vss wl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=120 ad=34.8 as=34.8 pd=274.8 ps=274.8
cwl wl vss 43.5f
xbl_load bl vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 ad=17.4 as=17.4 pd=137.4 ps=137.4
xblb_load blb vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 ad=17.4 as=17.4 pd=137.4 ps=137.4
cbl bl vss 53.5f
cblb blb vss 53.5f
.ends write_site

vsupply vdd 0 {vdd}
vhigh high 0 {vdd}
vwen wen_src 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0)

* w1: holds 0, written to 1; w0: holds 1, written to 0
xw1 high wen_src vdd 0 write_site
xw0 0 wen_src vdd 0 write_site
.ic v(xw1.xcell.a)=0 v(xw1.xcell.b)={vdd} v(xw1.xcell.c)=0 v(xw1.xcell.d)={vdd}
.ic v(xw0.xcell.a)={vdd} v(xw0.xcell.b)=0 v(xw0.xcell.c)={vdd} v(xw0.xcell.d)=0

.control
save v(vdd) v(xw1.wl) v(xw0.wl)
+ v(xw1.xcell.a) v(xw1.xcell.b) v(xw1.xcell.c) v(xw1.xcell.d)
+ v(xw0.xcell.a) v(xw0.xcell.b) v(xw0.xcell.c) v(xw0.xcell.d)
* the step may grow to 20 ps where nothing moves; tools/write_time.py interpolates between samples
tran 5p 12n 0 20p
set wr_singlescale
set wr_vecnames
let w1_wl = v(xw1.wl)
let w0_wl = v(xw0.wl)
let w1_a = v(xw1.xcell.a)
let w1_b = v(xw1.xcell.b)
let w1_c = v(xw1.xcell.c)
let w1_d = v(xw1.xcell.d)
let w0_a = v(xw0.xcell.a)
let w0_b = v(xw0.xcell.b)
let w0_c = v(xw0.xcell.c)
let w0_d = v(xw0.xcell.d)
wrdata write.txt vdd w1_wl w0_wl w1_a w1_b w1_c w1_d w0_a w0_b w0_c w0_d
rusage all > rusage.txt
.endc
.end
