* sigtag macro: writes all 16 entries, then 20 lookups at the 50 MHz clock
.include benches/macro_harness.inc
.include build/stim/macro_full.inc

.control
set wr_singlescale
set wr_vecnames
run
wrdata outputs.txt v(hit) v(hit_index3) v(hit_index2) v(hit_index1) v(hit_index0) v(multi_hit)
rusage all > rusage.txt
.endc
.end
