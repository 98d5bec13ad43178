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
* a measure that fails leaves its mark, and the figure is then not printed at all
let window_start_charge = 1e30
let window_stop_charge = 1e30
meas tran window_start_charge find charge at=$&window_start
meas tran window_stop_charge find charge at=$&window_stop
let failed = (window_start_charge ge 1e29) + (window_stop_charge ge 1e29)
echo "measure_failures = $&failed"
if failed = 0
  let search_pj = -(window_stop_charge - window_start_charge) * supply / lookups * 1e12
  echo "search_pj = $&search_pj"
end
rusage all > rusage.txt
.endc
.end
