* sigtag average power over the full timeline: clk free-running at 50 MHz, one random lookup every microsecond
.include benches/macro_harness.inc
.include build/stim/power_long.inc
.csparam supply={vdd}
.save i(vmacro)

* a trapezoidal sum, as in benches/power.sp
.control
run
let charge = integ(i(vmacro))
meas tran window_start_charge find charge at=$&window_start
meas tran window_stop_charge find charge at=$&window_stop
let average_uw = -(window_stop_charge - window_start_charge) * supply / (window_stop - window_start) * 1e6
echo "average_uw = $&average_uw"
rusage all > rusage.txt
.endc
.end
