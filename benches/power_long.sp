* sigtag average power: clk free-running at 50 MHz, one random lookup every microsecond
.include benches/macro_harness.inc
.include build/stim/power.inc
.csparam supply={vdd}
.save i(vmacro)

.control
run
meas tran charge integ i(vmacro) from=$&window_start to=$&window_stop
let average_uw = -charge * supply / (window_stop - window_start) * 1e6
echo "average_uw = $&average_uw"
.endc
.end
