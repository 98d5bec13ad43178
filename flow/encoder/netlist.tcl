# Encoder netlist for the transistor benches, and the slack of each corner, from the flow's result
set results $::env(FLOW_RESULTS)
set out     $::env(NETLIST_DIR)
set kit     $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

read_db $results/6_final.odb

# supplies, body pins included
add_global_connection -net VDD -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -pin_pattern {^VPB$}
add_global_connection -net VSS -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -pin_pattern {^VNB$}
global_connect

write_cdl -masters $kit/spice/sky130_fd_sc_hd.spice $out/sigtag_encoder.cdl

# each corner alone, on the routed parasitics
define_corners slow fast
read_liberty -corner slow $kit/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $kit/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# worst_slack_scene returns seconds
set report [open $out/corner_slack.txt w]
foreach corner {slow fast} {
    set setup [sta::worst_slack_scene [sta::find_scene $corner] max]
    set hold  [sta::worst_slack_scene [sta::find_scene $corner] min]
    puts $report [format "%s setup %.3f ns hold %.3f ns" $corner [expr {$setup * 1e9}] [expr {$hold * 1e9}]]
}
close $report
