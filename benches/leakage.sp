* sigtag retention leakage: the 16 x 16 array on its own supply, clock stopped, word lines low
.include spice/sigtag_array.sp
.include spice/sigtag_decoder.sp
.include spice/sigtag_bldrv.sp
.include spice/sigtag_sldrv.sp
.include spice/sigtag_matchtree.sp
.include build/stim/leakage.inc

* supplies: the array alone is sensed
varray vdd_array 0 {vdd}
vperiphery vdd 0 {vdd}
vpins vdd_pins 0 {vdd}

* static inputs through kit buffers: write disabled, key 0000, data 0000
vlow src_low 0 0
xpin_wen src_low 0 0 vdd_pins vdd_pins wen sky130_fd_sc_hd__buf_2
xpin_waddr src_low 0 0 vdd_pins vdd_pins waddr sky130_fd_sc_hd__buf_2
xpin_key src_low 0 0 vdd_pins vdd_pins key sky130_fd_sc_hd__buf_2
xpin_wdata src_low 0 0 vdd_pins vdd_pins wdata sky130_fd_sc_hd__buf_2

* periphery
xdecoder waddr waddr waddr waddr wen wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3
+ wl2 wl1 wl0 vdd 0 sigtag_decoder
xbldrv15 wdata bl15 blb15 vdd 0 sigtag_bldrv
xbldrv14 wdata bl14 blb14 vdd 0 sigtag_bldrv
xbldrv13 wdata bl13 blb13 vdd 0 sigtag_bldrv
xbldrv12 wdata bl12 blb12 vdd 0 sigtag_bldrv
xbldrv11 wdata bl11 blb11 vdd 0 sigtag_bldrv
xbldrv10 wdata bl10 blb10 vdd 0 sigtag_bldrv
xbldrv9 wdata bl9 blb9 vdd 0 sigtag_bldrv
xbldrv8 wdata bl8 blb8 vdd 0 sigtag_bldrv
xbldrv7 wdata bl7 blb7 vdd 0 sigtag_bldrv
xbldrv6 wdata bl6 blb6 vdd 0 sigtag_bldrv
xbldrv5 wdata bl5 blb5 vdd 0 sigtag_bldrv
xbldrv4 wdata bl4 blb4 vdd 0 sigtag_bldrv
xbldrv3 wdata bl3 blb3 vdd 0 sigtag_bldrv
xbldrv2 wdata bl2 blb2 vdd 0 sigtag_bldrv
xbldrv1 wdata bl1 blb1 vdd 0 sigtag_bldrv
xbldrv0 wdata bl0 blb0 vdd 0 sigtag_bldrv
xsldrv15 key sl15 slb15 vdd 0 sigtag_sldrv
xsldrv14 key sl14 slb14 vdd 0 sigtag_sldrv
xsldrv13 key sl13 slb13 vdd 0 sigtag_sldrv
xsldrv12 key sl12 slb12 vdd 0 sigtag_sldrv
xsldrv11 key sl11 slb11 vdd 0 sigtag_sldrv
xsldrv10 key sl10 slb10 vdd 0 sigtag_sldrv
xsldrv9 key sl9 slb9 vdd 0 sigtag_sldrv
xsldrv8 key sl8 slb8 vdd 0 sigtag_sldrv
xsldrv7 key sl7 slb7 vdd 0 sigtag_sldrv
xsldrv6 key sl6 slb6 vdd 0 sigtag_sldrv
xsldrv5 key sl5 slb5 vdd 0 sigtag_sldrv
xsldrv4 key sl4 slb4 vdd 0 sigtag_sldrv
xsldrv3 key sl3 slb3 vdd 0 sigtag_sldrv
xsldrv2 key sl2 slb2 vdd 0 sigtag_sldrv
xsldrv1 key sl1 slb1 vdd 0 sigtag_sldrv
xsldrv0 key sl0 slb0 vdd 0 sigtag_sldrv

* array, match trees included
xarray wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 bl15 bl14 bl13 bl12
+ bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0 blb15 blb14 blb13 blb12 blb11 blb10 blb9 blb8
+ blb7 blb6 blb5 blb4 blb3 blb2 blb1 blb0 sl15 sl14 sl13 sl12 sl11 sl10 sl9 sl8 sl7 sl6 sl5 sl4 sl3
+ sl2 sl1 sl0 slb15 slb14 slb13 slb12 slb11 slb10 slb9 slb8 slb7 slb6 slb5 slb4 slb3 slb2 slb1 slb0
+ ematch15 ematch14 ematch13 ematch12 ematch11 ematch10 ematch9 ematch8 ematch7 ematch6 ematch5
+ ematch4 ematch3 ematch2 ematch1 ematch0 vdd_array 0 sigtag_array

* ematch loads: one kit gate input each, as in the encoder
xload15 ematch15 0 0 vdd_pins vdd_pins ematch_b15 sky130_fd_sc_hd__inv_2
xload14 ematch14 0 0 vdd_pins vdd_pins ematch_b14 sky130_fd_sc_hd__inv_2
xload13 ematch13 0 0 vdd_pins vdd_pins ematch_b13 sky130_fd_sc_hd__inv_2
xload12 ematch12 0 0 vdd_pins vdd_pins ematch_b12 sky130_fd_sc_hd__inv_2
xload11 ematch11 0 0 vdd_pins vdd_pins ematch_b11 sky130_fd_sc_hd__inv_2
xload10 ematch10 0 0 vdd_pins vdd_pins ematch_b10 sky130_fd_sc_hd__inv_2
xload9 ematch9 0 0 vdd_pins vdd_pins ematch_b9 sky130_fd_sc_hd__inv_2
xload8 ematch8 0 0 vdd_pins vdd_pins ematch_b8 sky130_fd_sc_hd__inv_2
xload7 ematch7 0 0 vdd_pins vdd_pins ematch_b7 sky130_fd_sc_hd__inv_2
xload6 ematch6 0 0 vdd_pins vdd_pins ematch_b6 sky130_fd_sc_hd__inv_2
xload5 ematch5 0 0 vdd_pins vdd_pins ematch_b5 sky130_fd_sc_hd__inv_2
xload4 ematch4 0 0 vdd_pins vdd_pins ematch_b4 sky130_fd_sc_hd__inv_2
xload3 ematch3 0 0 vdd_pins vdd_pins ematch_b3 sky130_fd_sc_hd__inv_2
xload2 ematch2 0 0 vdd_pins vdd_pins ematch_b2 sky130_fd_sc_hd__inv_2
xload1 ematch1 0 0 vdd_pins vdd_pins ematch_b1 sky130_fd_sc_hd__inv_2
xload0 ematch0 0 0 vdd_pins vdd_pins ematch_b0 sky130_fd_sc_hd__inv_2

* The operating point holds every cell at its .ic preset. ngspice clears the matrix row of each
* preset node in every iteration of it, a second or more an iteration here, so noopiter skips the
* direct Newton run that fails after 100 iterations and goes straight to gmin stepping, and
* gminfactor 100 takes it down in fewer steps (79 iterations in place of 194). uic is no
* substitute, because the stack nodes between two off devices would start at 0 V and take
* microseconds to settle. Nothing moves after the operating point, so the step may grow to 10 ns.
.option noopiter gminfactor=100
.tran 1n 600n 0 10n
.save i(varray)

.control
run
* a measure that fails leaves its mark, and the figure is then not printed at all
let array_current = 1e30
meas tran array_current avg i(varray) from=300n to=600n
let failed = array_current ge 1e29
echo "measure_failures = $&failed"
if failed = 0
  let array_na = -array_current * 1e9
  echo "array_na = $&array_na"
end
rusage all > rusage.txt
.endc
.end
