* sigtag macro: eight back-to-back writes over preset contents, then 17 lookups
.include benches/macro_harness.inc
.include build/stim/macro.inc

.control
set wr_singlescale
set wr_vecnames
run
wrdata outputs.txt v(hit) v(hit_index3) v(hit_index2) v(hit_index1) v(hit_index0) v(multi_hit)
rusage all > rusage.txt
.endc
.end
