sigtag model: the extracted search path with a 150 fC strike on a cell of the hit entry before a capture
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

* Strikes
* Entry 15, bit 15 (stored 0) is struck on every net that a drain of its group 1 can move, as the
* seu deck strikes it (a and up1 pulled up, d and match pulled down), 150 fC each, before the captures of the hits at 15 at 50, 90, 130 and 170 ns: 0.5, 1.0,
* 1.5 and 2.0 ns ahead of the clock's rising edge.
* The double exponential (5 ps rise, 150 ps fall) is sampled at 17 points from 0 to 2 ns after the
* strike and scaled to 150 fC, as a piecewise-linear current: its corners force time points, where
* the path's 10 ns step skipped an exp source (node a moved 37 mV).
ia1 0 xrows.xtile_e14_b12.xe1_b3_a pwl(0.0000e+00 0.0000e+00 4.9500e-08 0.0000e+00 4.9502e-08 3.2224e-04 4.9505e-08 6.1034e-04 4.9510e-08 8.1486e-04 4.9520e-08 8.7258e-04 4.9535e-08 8.0549e-04 4.9560e-08 6.8261e-04 4.9600e-08 5.2284e-04 4.9650e-08 3.7463e-04 4.9720e-08 2.3493e-04 4.9800e-08 1.3782e-04 4.9900e-08 7.0759e-05 5.0050e-08 2.6031e-05 5.0250e-08 6.8616e-06 5.0500e-08 1.2960e-06 5.0900e-08 9.0050e-08 5.1500e-08 1.6493e-09)
id1 xrows.xtile_e14_b12.xe1_b3_d 0 pwl(0.0000e+00 0.0000e+00 4.9500e-08 0.0000e+00 4.9502e-08 3.2224e-04 4.9505e-08 6.1034e-04 4.9510e-08 8.1486e-04 4.9520e-08 8.7258e-04 4.9535e-08 8.0549e-04 4.9560e-08 6.8261e-04 4.9600e-08 5.2284e-04 4.9650e-08 3.7463e-04 4.9720e-08 2.3493e-04 4.9800e-08 1.3782e-04 4.9900e-08 7.0759e-05 5.0050e-08 2.6031e-05 5.0250e-08 6.8616e-06 5.0500e-08 1.2960e-06 5.0900e-08 9.0050e-08 5.1500e-08 1.6493e-09)
im1 xrows.match_e15_b15 0 pwl(0.0000e+00 0.0000e+00 4.9500e-08 0.0000e+00 4.9502e-08 3.2224e-04 4.9505e-08 6.1034e-04 4.9510e-08 8.1486e-04 4.9520e-08 8.7258e-04 4.9535e-08 8.0549e-04 4.9560e-08 6.8261e-04 4.9600e-08 5.2284e-04 4.9650e-08 3.7463e-04 4.9720e-08 2.3493e-04 4.9800e-08 1.3782e-04 4.9900e-08 7.0759e-05 5.0050e-08 2.6031e-05 5.0250e-08 6.8616e-06 5.0500e-08 1.2960e-06 5.0900e-08 9.0050e-08 5.1500e-08 1.6493e-09)
iu1 0 xrows.xtile_e14_b12.xe1_b3_up1 pwl(0.0000e+00 0.0000e+00 4.9500e-08 0.0000e+00 4.9502e-08 3.2224e-04 4.9505e-08 6.1034e-04 4.9510e-08 8.1486e-04 4.9520e-08 8.7258e-04 4.9535e-08 8.0549e-04 4.9560e-08 6.8261e-04 4.9600e-08 5.2284e-04 4.9650e-08 3.7463e-04 4.9720e-08 2.3493e-04 4.9800e-08 1.3782e-04 4.9900e-08 7.0759e-05 5.0050e-08 2.6031e-05 5.0250e-08 6.8616e-06 5.0500e-08 1.2960e-06 5.0900e-08 9.0050e-08 5.1500e-08 1.6493e-09)
ia2 0 xrows.xtile_e14_b12.xe1_b3_a pwl(0.0000e+00 0.0000e+00 8.9000e-08 0.0000e+00 8.9002e-08 3.2224e-04 8.9005e-08 6.1034e-04 8.9010e-08 8.1486e-04 8.9020e-08 8.7258e-04 8.9035e-08 8.0549e-04 8.9060e-08 6.8261e-04 8.9100e-08 5.2284e-04 8.9150e-08 3.7463e-04 8.9220e-08 2.3493e-04 8.9300e-08 1.3782e-04 8.9400e-08 7.0759e-05 8.9550e-08 2.6031e-05 8.9750e-08 6.8616e-06 9.0000e-08 1.2960e-06 9.0400e-08 9.0050e-08 9.1000e-08 1.6493e-09)
id2 xrows.xtile_e14_b12.xe1_b3_d 0 pwl(0.0000e+00 0.0000e+00 8.9000e-08 0.0000e+00 8.9002e-08 3.2224e-04 8.9005e-08 6.1034e-04 8.9010e-08 8.1486e-04 8.9020e-08 8.7258e-04 8.9035e-08 8.0549e-04 8.9060e-08 6.8261e-04 8.9100e-08 5.2284e-04 8.9150e-08 3.7463e-04 8.9220e-08 2.3493e-04 8.9300e-08 1.3782e-04 8.9400e-08 7.0759e-05 8.9550e-08 2.6031e-05 8.9750e-08 6.8616e-06 9.0000e-08 1.2960e-06 9.0400e-08 9.0050e-08 9.1000e-08 1.6493e-09)
im2 xrows.match_e15_b15 0 pwl(0.0000e+00 0.0000e+00 8.9000e-08 0.0000e+00 8.9002e-08 3.2224e-04 8.9005e-08 6.1034e-04 8.9010e-08 8.1486e-04 8.9020e-08 8.7258e-04 8.9035e-08 8.0549e-04 8.9060e-08 6.8261e-04 8.9100e-08 5.2284e-04 8.9150e-08 3.7463e-04 8.9220e-08 2.3493e-04 8.9300e-08 1.3782e-04 8.9400e-08 7.0759e-05 8.9550e-08 2.6031e-05 8.9750e-08 6.8616e-06 9.0000e-08 1.2960e-06 9.0400e-08 9.0050e-08 9.1000e-08 1.6493e-09)
iu2 0 xrows.xtile_e14_b12.xe1_b3_up1 pwl(0.0000e+00 0.0000e+00 8.9000e-08 0.0000e+00 8.9002e-08 3.2224e-04 8.9005e-08 6.1034e-04 8.9010e-08 8.1486e-04 8.9020e-08 8.7258e-04 8.9035e-08 8.0549e-04 8.9060e-08 6.8261e-04 8.9100e-08 5.2284e-04 8.9150e-08 3.7463e-04 8.9220e-08 2.3493e-04 8.9300e-08 1.3782e-04 8.9400e-08 7.0759e-05 8.9550e-08 2.6031e-05 8.9750e-08 6.8616e-06 9.0000e-08 1.2960e-06 9.0400e-08 9.0050e-08 9.1000e-08 1.6493e-09)
ia3 0 xrows.xtile_e14_b12.xe1_b3_a pwl(0.0000e+00 0.0000e+00 1.2850e-07 0.0000e+00 1.2850e-07 3.2224e-04 1.2851e-07 6.1034e-04 1.2851e-07 8.1486e-04 1.2852e-07 8.7258e-04 1.2854e-07 8.0549e-04 1.2856e-07 6.8261e-04 1.2860e-07 5.2284e-04 1.2865e-07 3.7463e-04 1.2872e-07 2.3493e-04 1.2880e-07 1.3782e-04 1.2890e-07 7.0759e-05 1.2905e-07 2.6031e-05 1.2925e-07 6.8616e-06 1.2950e-07 1.2960e-06 1.2990e-07 9.0050e-08 1.3050e-07 1.6493e-09)
id3 xrows.xtile_e14_b12.xe1_b3_d 0 pwl(0.0000e+00 0.0000e+00 1.2850e-07 0.0000e+00 1.2850e-07 3.2224e-04 1.2851e-07 6.1034e-04 1.2851e-07 8.1486e-04 1.2852e-07 8.7258e-04 1.2854e-07 8.0549e-04 1.2856e-07 6.8261e-04 1.2860e-07 5.2284e-04 1.2865e-07 3.7463e-04 1.2872e-07 2.3493e-04 1.2880e-07 1.3782e-04 1.2890e-07 7.0759e-05 1.2905e-07 2.6031e-05 1.2925e-07 6.8616e-06 1.2950e-07 1.2960e-06 1.2990e-07 9.0050e-08 1.3050e-07 1.6493e-09)
im3 xrows.match_e15_b15 0 pwl(0.0000e+00 0.0000e+00 1.2850e-07 0.0000e+00 1.2850e-07 3.2224e-04 1.2851e-07 6.1034e-04 1.2851e-07 8.1486e-04 1.2852e-07 8.7258e-04 1.2854e-07 8.0549e-04 1.2856e-07 6.8261e-04 1.2860e-07 5.2284e-04 1.2865e-07 3.7463e-04 1.2872e-07 2.3493e-04 1.2880e-07 1.3782e-04 1.2890e-07 7.0759e-05 1.2905e-07 2.6031e-05 1.2925e-07 6.8616e-06 1.2950e-07 1.2960e-06 1.2990e-07 9.0050e-08 1.3050e-07 1.6493e-09)
iu3 0 xrows.xtile_e14_b12.xe1_b3_up1 pwl(0.0000e+00 0.0000e+00 1.2850e-07 0.0000e+00 1.2850e-07 3.2224e-04 1.2851e-07 6.1034e-04 1.2851e-07 8.1486e-04 1.2852e-07 8.7258e-04 1.2854e-07 8.0549e-04 1.2856e-07 6.8261e-04 1.2860e-07 5.2284e-04 1.2865e-07 3.7463e-04 1.2872e-07 2.3493e-04 1.2880e-07 1.3782e-04 1.2890e-07 7.0759e-05 1.2905e-07 2.6031e-05 1.2925e-07 6.8616e-06 1.2950e-07 1.2960e-06 1.2990e-07 9.0050e-08 1.3050e-07 1.6493e-09)
ia4 0 xrows.xtile_e14_b12.xe1_b3_a pwl(0.0000e+00 0.0000e+00 1.6800e-07 0.0000e+00 1.6800e-07 3.2224e-04 1.6801e-07 6.1034e-04 1.6801e-07 8.1486e-04 1.6802e-07 8.7258e-04 1.6804e-07 8.0549e-04 1.6806e-07 6.8261e-04 1.6810e-07 5.2284e-04 1.6815e-07 3.7463e-04 1.6822e-07 2.3493e-04 1.6830e-07 1.3782e-04 1.6840e-07 7.0759e-05 1.6855e-07 2.6031e-05 1.6875e-07 6.8616e-06 1.6900e-07 1.2960e-06 1.6940e-07 9.0050e-08 1.7000e-07 1.6493e-09)
id4 xrows.xtile_e14_b12.xe1_b3_d 0 pwl(0.0000e+00 0.0000e+00 1.6800e-07 0.0000e+00 1.6800e-07 3.2224e-04 1.6801e-07 6.1034e-04 1.6801e-07 8.1486e-04 1.6802e-07 8.7258e-04 1.6804e-07 8.0549e-04 1.6806e-07 6.8261e-04 1.6810e-07 5.2284e-04 1.6815e-07 3.7463e-04 1.6822e-07 2.3493e-04 1.6830e-07 1.3782e-04 1.6840e-07 7.0759e-05 1.6855e-07 2.6031e-05 1.6875e-07 6.8616e-06 1.6900e-07 1.2960e-06 1.6940e-07 9.0050e-08 1.7000e-07 1.6493e-09)
im4 xrows.match_e15_b15 0 pwl(0.0000e+00 0.0000e+00 1.6800e-07 0.0000e+00 1.6800e-07 3.2224e-04 1.6801e-07 6.1034e-04 1.6801e-07 8.1486e-04 1.6802e-07 8.7258e-04 1.6804e-07 8.0549e-04 1.6806e-07 6.8261e-04 1.6810e-07 5.2284e-04 1.6815e-07 3.7463e-04 1.6822e-07 2.3493e-04 1.6830e-07 1.3782e-04 1.6840e-07 7.0759e-05 1.6855e-07 2.6031e-05 1.6875e-07 6.8616e-06 1.6900e-07 1.2960e-06 1.6940e-07 9.0050e-08 1.7000e-07 1.6493e-09)
iu4 0 xrows.xtile_e14_b12.xe1_b3_up1 pwl(0.0000e+00 0.0000e+00 1.6800e-07 0.0000e+00 1.6800e-07 3.2224e-04 1.6801e-07 6.1034e-04 1.6801e-07 8.1486e-04 1.6802e-07 8.7258e-04 1.6804e-07 8.0549e-04 1.6806e-07 6.8261e-04 1.6810e-07 5.2284e-04 1.6815e-07 3.7463e-04 1.6822e-07 2.3493e-04 1.6830e-07 1.3782e-04 1.6840e-07 7.0759e-05 1.6855e-07 2.6031e-05 1.6875e-07 6.8616e-06 1.6900e-07 1.2960e-06 1.6940e-07 9.0050e-08 1.7000e-07 1.6493e-09)

.option method=gear
.save v(vdd_pins) v(ematch15) v(hit) v(hit_index3) v(hit_index2) v(hit_index1) v(hit_index0)
+ v(multi_hit) v(xrows.xtile_e14_b12.xe1_b3_a) v(xrows.xtile_e14_b12.xe1_b3_d)

.control
set num_threads=1
run
let supply = v(vdd_pins)[0]
let half = supply / 2
let failures = 0

* each strike must move its nodes, ematch15's dip is timed, and the registers are read 8 ns after
* the edge, where the search bench reads them
foreach case 1 2 3 4
  let strike = 49.5e-9 + ($case - 1) * 39.5e-9
  let edge = 50e-9 + ($case - 1) * 40e-9
  let until = strike + 5e-9
  meas tran a_peak max v(xrows.xtile_e14_b12.xe1_b3_a) from=$&strike to=$&until
  meas tran ematch_low min v(ematch15) from=$&strike to=$&until
  if a_peak < 0.1 * supply
    let failures = failures + 1
    echo "path_strike: node a did not move under strike $case"
  end
  let dip = 0
  if ematch_low < half
    meas tran dip_start when v(ematch15)=$&half fall=1 from=$&strike to=$&until
    meas tran dip_end when v(ematch15)=$&half rise=1 from=$&strike to=$&until
    let dip = (dip_end - dip_start) * 1e9
    let start_to_edge = (edge - dip_start) * 1e9
    echo "case $case: ematch15 below half supply for $&dip ns, from $&start_to_edge ns before the edge"
  else
    echo "case $case: ematch15 stays above half supply (lowest $&ematch_low V)"
  end
  let sample = edge + 8e-9
  let index = 0
  foreach output hit hit_index3 hit_index2 hit_index1 hit_index0 multi_hit
    meas tran level find v($output) at=$&sample
    let bit = level gt half
    echo "case $case: $output = $&bit"
  end
end
echo "measure_failures = $&failures"
rusage all > rusage_path_strike.txt
.endc
.end
