* sigtag search energy: 16 random keys back to back at 50 MHz, one of them a hit
.include benches/macro_harness.inc
.include build/stim/energy.inc
.csparam supply={vdd}
.save i(vmacro)

* Only the macro's own supply is counted; the input buffers and output loads sit on vdd_pins.
.control
run
meas tran charge integ i(vmacro) from=$&window_start to=$&window_stop
let search_pj = -charge * supply / lookups * 1e12
echo "search_pj = $&search_pj"
rusage all > rusage.txt
.endc
.end
