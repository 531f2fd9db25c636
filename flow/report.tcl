set results $::env(FLOW_RESULTS)
set libs $::env(FLOW_PLATFORM)/lib

# CORNERS
define_corners slow fast
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib

# ROUTED DESIGN
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# SLACK
# worst_slack_scene gives seconds.
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts [format "setup_slack_%s_ns = %.4f" $corner [expr {1e9 * [sta::worst_slack_scene $scene max]}]]
  puts [format "hold_slack_%s_ns = %.4f" $corner [expr {1e9 * [sta::worst_slack_scene $scene min]}]]
}
