* sigtag encoder: synthesised netlist on extracted kit cells, reset and search cases at 50 MHz
.include build/encoder/sigtag_encoder.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* clock, 50 MHz, rising at 10 ns + 20 ns k
vclk src_clk 0 pwl(0 0 9.95n 0 10.05n {vdd} 19.95n {vdd} 20.05n 0 29.95n 0 30.05n {vdd} 39.95n {vdd}
+ 40.05n 0 49.95n 0 50.05n {vdd} 59.95n {vdd} 60.05n 0 69.95n 0 70.05n {vdd} 79.95n {vdd} 80.05n 0
+ 89.95n 0 90.05n {vdd} 99.95n {vdd} 100.05n 0 109.95n 0 110.05n {vdd} 119.95n {vdd} 120.05n 0
+ 129.95n 0 130.05n {vdd} 139.95n {vdd} 140.05n 0 149.95n 0 150.05n {vdd} 159.95n {vdd} 160.05n 0
+ 169.95n 0 170.05n {vdd} 179.95n {vdd} 180.05n 0 189.95n 0 190.05n {vdd} 199.95n {vdd} 200.05n 0
+ 209.95n 0 210.05n {vdd} 219.95n {vdd} 220.05n 0)

* lookups change 3 ns after the falling clk edge, which takes the second sample; one case per cycle,
* rst_n low at start and from 203 ns
vematch15 src_ematch15 0 pwl(0 0 103n 0 103.1n {vdd} 183n {vdd} 183.1n 0)
vematch14 src_ematch14 0 pwl(0 0 163n 0 163.1n {vdd} 183n {vdd} 183.1n 0)
vematch13 src_ematch13 0 pwl(0 0 163n 0 163.1n {vdd} 183n {vdd} 183.1n 0)
vematch12 src_ematch12 0 pwl(0 0 43n 0 43.1n {vdd} 63n {vdd} 63.1n 0 163n 0 163.1n {vdd} 183n {vdd}
+ 183.1n 0)
vematch11 src_ematch11 0 pwl(0 0 163n 0 163.1n {vdd} 183n {vdd} 183.1n 0)
vematch10 src_ematch10 0 pwl(0 0 163n 0 163.1n {vdd})
vematch9 src_ematch9 0 pwl(0 0 63n 0 63.1n {vdd} 83n {vdd} 83.1n 0 163n 0 163.1n {vdd} 183n {vdd}
+ 183.1n 0)
vematch8 src_ematch8 0 pwl(0 0 163n 0 163.1n {vdd} 183n {vdd} 183.1n 0)
vematch7 src_ematch7 0 pwl(0 {vdd} 23n {vdd} 23.1n 0 163n 0 163.1n {vdd} 183n {vdd} 183.1n 0)
vematch6 src_ematch6 0 pwl(0 {vdd} 23n {vdd} 23.1n 0 163n 0 163.1n {vdd} 183n {vdd} 183.1n 0)
vematch5 src_ematch5 0 pwl(0 0 23n 0 23.1n {vdd} 43n {vdd} 43.1n 0 163n 0 163.1n {vdd} 183n {vdd}
+ 183.1n 0)
vematch4 src_ematch4 0 pwl(0 0 163n 0 163.1n {vdd} 183n {vdd} 183.1n 0)
vematch3 src_ematch3 0 pwl(0 0 43n 0 43.1n {vdd} 63n {vdd} 63.1n 0 163n 0 163.1n {vdd} 183n {vdd}
+ 183.1n 0)
vematch2 src_ematch2 0 pwl(0 0 63n 0 63.1n {vdd} 83n {vdd} 83.1n 0 163n 0 163.1n {vdd} 183n {vdd}
+ 183.1n 0)
vematch1 src_ematch1 0 pwl(0 0 163n 0 163.1n {vdd} 183n {vdd} 183.1n 0)
vematch0 src_ematch0 0 pwl(0 0 143n 0 143.1n {vdd} 183n {vdd} 183.1n 0)
vvalid15 src_valid15 0 pwl(0 {vdd} 163n {vdd} 163.1n 0 183n 0 183.1n {vdd})
vvalid14 src_valid14 0 pwl(0 {vdd} 163n {vdd} 163.1n 0 183n 0 183.1n {vdd})
vvalid13 src_valid13 0 pwl(0 {vdd} 163n {vdd} 163.1n 0 183n 0 183.1n {vdd})
vvalid12 src_valid12 0 pwl(0 {vdd} 163n {vdd} 163.1n 0 183n 0 183.1n {vdd})
vvalid11 src_valid11 0 pwl(0 {vdd} 163n {vdd} 163.1n 0 183n 0 183.1n {vdd})
vvalid10 src_valid10 0 pwl(0 {vdd} 163n {vdd} 163.1n 0 183n 0 183.1n {vdd})
vvalid9 src_valid9 0 pwl(0 {vdd} 163n {vdd} 163.1n 0 183n 0 183.1n {vdd})
vvalid8 src_valid8 0 pwl(0 {vdd} 163n {vdd} 163.1n 0 183n 0 183.1n {vdd})
vvalid7 src_valid7 0 pwl(0 {vdd} 163n {vdd} 163.1n 0 183n 0 183.1n {vdd})
vvalid6 src_valid6 0 pwl(0 {vdd} 163n {vdd} 163.1n 0 183n 0 183.1n {vdd})
vvalid5 src_valid5 0 pwl(0 {vdd} 163n {vdd} 163.1n 0 183n 0 183.1n {vdd})
vvalid4 src_valid4 0 pwl(0 {vdd} 163n {vdd} 163.1n 0 183n 0 183.1n {vdd})
vvalid3 src_valid3 0 pwl(0 {vdd} 163n {vdd} 163.1n 0 183n 0 183.1n {vdd})
vvalid2 src_valid2 0 pwl(0 {vdd} 63n {vdd} 63.1n 0 83n 0 83.1n {vdd} 163n {vdd} 163.1n 0 183n 0
+ 183.1n {vdd})
vvalid1 src_valid1 0 pwl(0 {vdd} 163n {vdd} 163.1n 0 183n 0 183.1n {vdd})
vvalid0 src_valid0 0 pwl(0 {vdd} 163n {vdd} 163.1n 0 183n 0 183.1n {vdd})
vsearch src_search 0 pwl(0 {vdd} 103n {vdd} 103.1n 0 123n 0 123.1n {vdd})
vrst_n src_rst_n 0 pwl(0 0 15n 0 15.1n {vdd} 203n {vdd} 203.1n 0)

* input drivers
xdrive_ematch15 src_ematch15 vss vss vdd vdd ematch15 sky130_fd_sc_hd__buf_2
xdrive_ematch14 src_ematch14 vss vss vdd vdd ematch14 sky130_fd_sc_hd__buf_2
xdrive_ematch13 src_ematch13 vss vss vdd vdd ematch13 sky130_fd_sc_hd__buf_2
xdrive_ematch12 src_ematch12 vss vss vdd vdd ematch12 sky130_fd_sc_hd__buf_2
xdrive_ematch11 src_ematch11 vss vss vdd vdd ematch11 sky130_fd_sc_hd__buf_2
xdrive_ematch10 src_ematch10 vss vss vdd vdd ematch10 sky130_fd_sc_hd__buf_2
xdrive_ematch9 src_ematch9 vss vss vdd vdd ematch9 sky130_fd_sc_hd__buf_2
xdrive_ematch8 src_ematch8 vss vss vdd vdd ematch8 sky130_fd_sc_hd__buf_2
xdrive_ematch7 src_ematch7 vss vss vdd vdd ematch7 sky130_fd_sc_hd__buf_2
xdrive_ematch6 src_ematch6 vss vss vdd vdd ematch6 sky130_fd_sc_hd__buf_2
xdrive_ematch5 src_ematch5 vss vss vdd vdd ematch5 sky130_fd_sc_hd__buf_2
xdrive_ematch4 src_ematch4 vss vss vdd vdd ematch4 sky130_fd_sc_hd__buf_2
xdrive_ematch3 src_ematch3 vss vss vdd vdd ematch3 sky130_fd_sc_hd__buf_2
xdrive_ematch2 src_ematch2 vss vss vdd vdd ematch2 sky130_fd_sc_hd__buf_2
xdrive_ematch1 src_ematch1 vss vss vdd vdd ematch1 sky130_fd_sc_hd__buf_2
xdrive_ematch0 src_ematch0 vss vss vdd vdd ematch0 sky130_fd_sc_hd__buf_2
xdrive_valid15 src_valid15 vss vss vdd vdd valid15 sky130_fd_sc_hd__buf_2
xdrive_valid14 src_valid14 vss vss vdd vdd valid14 sky130_fd_sc_hd__buf_2
xdrive_valid13 src_valid13 vss vss vdd vdd valid13 sky130_fd_sc_hd__buf_2
xdrive_valid12 src_valid12 vss vss vdd vdd valid12 sky130_fd_sc_hd__buf_2
xdrive_valid11 src_valid11 vss vss vdd vdd valid11 sky130_fd_sc_hd__buf_2
xdrive_valid10 src_valid10 vss vss vdd vdd valid10 sky130_fd_sc_hd__buf_2
xdrive_valid9 src_valid9 vss vss vdd vdd valid9 sky130_fd_sc_hd__buf_2
xdrive_valid8 src_valid8 vss vss vdd vdd valid8 sky130_fd_sc_hd__buf_2
xdrive_valid7 src_valid7 vss vss vdd vdd valid7 sky130_fd_sc_hd__buf_2
xdrive_valid6 src_valid6 vss vss vdd vdd valid6 sky130_fd_sc_hd__buf_2
xdrive_valid5 src_valid5 vss vss vdd vdd valid5 sky130_fd_sc_hd__buf_2
xdrive_valid4 src_valid4 vss vss vdd vdd valid4 sky130_fd_sc_hd__buf_2
xdrive_valid3 src_valid3 vss vss vdd vdd valid3 sky130_fd_sc_hd__buf_2
xdrive_valid2 src_valid2 vss vss vdd vdd valid2 sky130_fd_sc_hd__buf_2
xdrive_valid1 src_valid1 vss vss vdd vdd valid1 sky130_fd_sc_hd__buf_2
xdrive_valid0 src_valid0 vss vss vdd vdd valid0 sky130_fd_sc_hd__buf_2
xdrive_clk src_clk vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
xdrive_search src_search vss vss vdd vdd search sky130_fd_sc_hd__buf_2
xdrive_rst_n src_rst_n vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2

xencoder ematch15 ematch14 ematch13 ematch12 ematch11 ematch10 ematch9 ematch8 ematch7 ematch6
+ ematch5 ematch4 ematch3 ematch2 ematch1 ematch0 valid15 valid14 valid13 valid12 valid11 valid10
+ valid9 valid8 valid7 valid6 valid5 valid4 valid3 valid2 valid1 valid0 clk search rst_n hit
+ hit_index3 hit_index2 hit_index1 hit_index0 multi_hit vdd vss sigtag_encoder

* output pins, each into a receiving gate
xload_hit hit vss vss vdd vdd hit_load sky130_fd_sc_hd__inv_2
xload_hit_index3 hit_index3 vss vss vdd vdd hit_index3_load sky130_fd_sc_hd__inv_2
xload_hit_index2 hit_index2 vss vss vdd vdd hit_index2_load sky130_fd_sc_hd__inv_2
xload_hit_index1 hit_index1 vss vss vdd vdd hit_index1_load sky130_fd_sc_hd__inv_2
xload_hit_index0 hit_index0 vss vss vdd vdd hit_index0_load sky130_fd_sc_hd__inv_2
xload_multi_hit multi_hit vss vss vdd vdd multi_hit_load sky130_fd_sc_hd__inv_2

* registers start cleared, as rst_n is low at 0 ns
.ic v(hit)=0 v(hit_index3)=0 v(hit_index2)=0 v(hit_index1)=0 v(hit_index0)=0 v(multi_hit)=0

.control
save v(vdd) v(hit) v(hit_index3) v(hit_index2) v(hit_index1) v(hit_index0) v(multi_hit)
tran 50p 222n

* sample on a uniform 50 ps grid, so a sample is an index and no measure can fail
linearize v(vdd) v(hit) v(hit_index3) v(hit_index2) v(hit_index1) v(hit_index0) v(multi_hit)

* expected outputs 2 ns after each falling edge, then twice under reset
compose check_ns values 14 42 62 82 102 122 142 162 182 202 208 218
compose want_hit values 0 1 1 1 0 0 1 1 0 1 0 0
compose want_index3 values 0 0 0 1 0 0 1 0 0 1 0 0
compose want_index2 values 0 1 0 0 0 0 1 0 0 0 0 0
compose want_index1 values 0 0 1 0 0 0 1 0 0 1 0 0
compose want_index0 values 0 1 1 1 0 0 1 0 0 0 0 0
compose want_multi values 0 0 1 0 0 0 0 1 0 0 0 0

let supply = v(vdd)[20]
let failures = 0
let case = 0
while case lt length(check_ns)
  let sample = check_ns[case] * 20
  let got_hit = v(hit)[sample] gt 0.5 * supply
  let got_index3 = v(hit_index3)[sample] gt 0.5 * supply
  let got_index2 = v(hit_index2)[sample] gt 0.5 * supply
  let got_index1 = v(hit_index1)[sample] gt 0.5 * supply
  let got_index0 = v(hit_index0)[sample] gt 0.5 * supply
  let got_multi = v(multi_hit)[sample] gt 0.5 * supply

  * a level between 10% and 90% of the supply counts as wrong too
  let settled = 1
  foreach node hit hit_index3 hit_index2 hit_index1 hit_index0 multi_hit
    let level = v($node)[sample]
    if level gt 0.1 * supply
      if level lt 0.9 * supply
        let settled = 0
      end
    end
  end

  let right = (got_hit eq want_hit[case]) & (got_multi eq want_multi[case])
  let right = right & (got_index3 eq want_index3[case]) & (got_index2 eq want_index2[case])
  let right = right & (got_index1 eq want_index1[case]) & (got_index0 eq want_index0[case])
  if (right & settled) eq 0
    let shown = check_ns[case]
    echo "wrong outputs at $&shown ns"
    let failures = failures + 1
  end
  let case = case + 1
end

* every case must have been checked
if case ne 12
  let failures = failures + 12
end
echo "failures = $&failures"
.endc
.end
