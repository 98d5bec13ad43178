* sigtag average power over the full timeline: clk free-running at 50 MHz, one random lookup every microsecond
.include benches/macro_harness.inc
.include build/stim/power_long.inc
.csparam supply={vdd}
.save i(vmacro)

* a trapezoidal sum, as in benches/power.sp
.control
run
let charge = integ(i(vmacro))
* a measure that fails leaves its mark, and the figure is then not printed at all
let window_start_charge = 1e30
let window_stop_charge = 1e30
meas tran window_start_charge find charge at=$&window_start
meas tran window_stop_charge find charge at=$&window_stop
let failed = (window_start_charge ge 1e29) + (window_stop_charge ge 1e29)
echo "measure_failures = $&failed"
if failed = 0
  let average_uw = -(window_stop_charge - window_start_charge) * supply / (window_stop - window_start) * 1e6
  echo "average_uw = $&average_uw"
end
rusage all > rusage.txt
.endc
.end
