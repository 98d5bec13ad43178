* whole sigtag macro on its own supply, with output pin loads
.include spice/sigtag.sp
.include spice/sigtag_array.sp
.include spice/sigtag_decoder.sp
.include spice/sigtag_bldrv.sp
.include spice/sigtag_sldrv.sp
.include spice/sigtag_matchtree.sp
.include build/encoder/sigtag_encoder.spice

* supplies
vmacro vdd 0 {vdd}
vpins vdd_pins 0 {vdd}

* macro
xmacro key15 key14 key13 key12 key11 key10 key9 key8 key7 key6 key5 key4 key3 key2 key1 key0 valid15
+ valid14 valid13 valid12 valid11 valid10 valid9 valid8 valid7 valid6 valid5 valid4 valid3 valid2
+ valid1 valid0 search clk rst_n wdata15 wdata14 wdata13 wdata12 wdata11 wdata10 wdata9 wdata8
+ wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 waddr3 waddr2 waddr1 waddr0 wen hit
+ hit_index3 hit_index2 hit_index1 hit_index0 multi_hit vdd 0 sigtag

* output loads: a kit inverter on each registered output
xload_hit hit 0 0 vdd_pins vdd_pins hit_b sky130_fd_sc_hd__inv_2
xload_hit_index3 hit_index3 0 0 vdd_pins vdd_pins hit_index3_b sky130_fd_sc_hd__inv_2
xload_hit_index2 hit_index2 0 0 vdd_pins vdd_pins hit_index2_b sky130_fd_sc_hd__inv_2
xload_hit_index1 hit_index1 0 0 vdd_pins vdd_pins hit_index1_b sky130_fd_sc_hd__inv_2
xload_hit_index0 hit_index0 0 0 vdd_pins vdd_pins hit_index0_b sky130_fd_sc_hd__inv_2
xload_multi_hit multi_hit 0 0 vdd_pins vdd_pins multi_hit_b sky130_fd_sc_hd__inv_2
