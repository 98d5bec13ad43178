* sigtag average power: clk free-running at 50 MHz, one random lookup every microsecond
*
* Composed from two windows. The full timeline spends 49 of every 50 cycles idle, and every idle
* clock edge costs about 20 time points. Here the eight random lookups of tests/cases/power.txt run
* three cycles apart and are followed by 20 idle cycles. The charge over the full 8 us is the
* charge of the lookup window plus the idle charge per cycle times the 376 idle cycles left out.
* `make power-long` runs the full timeline (benches/power_long.sp), which read 0.5% lower at tt on
* the schematic (periphery notes).
.include benches/macro_harness.inc
.include build/stim/power.inc
.csparam supply={vdd}
.save i(vmacro)

* Charges are trapezoidal sums from integ(). After the uic start the supply current alternates from
* one time point to the next, and meas integ turns to Simpson's rule wherever three steps are
* equal, which weights the alternation unevenly: up to several percent over a short window.
.control
run
let charge = integ(i(vmacro))
* a measure that fails leaves its mark, and the figure is then not printed at all
let lookup_start = 1e30
let lookup_stop = 1e30
let idle_start_charge = 1e30
let idle_stop_charge = 1e30
meas tran lookup_start find charge at=$&window_start
meas tran lookup_stop find charge at=$&window_stop
meas tran idle_start_charge find charge at=$&idle_start
meas tran idle_stop_charge find charge at=$&idle_stop
let failed = (lookup_start ge 1e29) + (lookup_stop ge 1e29) + (idle_start_charge ge 1e29) + (idle_stop_charge ge 1e29)
echo "measure_failures = $&failed"
if failed = 0
  let idle_per_cycle = (idle_stop_charge - idle_start_charge) / idle_cycles
  let total = lookup_stop - lookup_start + idle_per_cycle * omitted_cycles
  let average_uw = -total * supply / full_window * 1e6
  echo "average_uw = $&average_uw"
end
rusage all > rusage.txt
.endc
.end
