* sigtag search energy: 16 random keys back to back at 50 MHz, one of them a hit
.include benches/macro_harness.inc
.include build/stim/energy.inc
.csparam supply={vdd}
.save i(vmacro)

* Only the macro's own supply is counted; the input buffers and output loads sit on vdd_pins. The
* charge is a trapezoidal sum from integ(), for the reason given in benches/power.sp.
.control
run
let charge = integ(i(vmacro))
meas tran window_start_charge find charge at=$&window_start
meas tran window_stop_charge find charge at=$&window_stop
let search_pj = -(window_stop_charge - window_start_charge) * supply / lookups * 1e12
echo "search_pj = $&search_pj"
rusage all > rusage.txt
.endc
.end
