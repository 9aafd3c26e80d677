# Worst setup and hold slack of the routed howler_ctrl at one corner, with its Liberty alone loaded
set corner $::env(HOWLER_CORNER)
set root $::env(HOWLER_ROOT)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results $root/build/flow/results/ihp-sg13g2/howler_ctrl/base
set libraries {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

read_liberty $platform/lib/[dict get $libraries $corner]
read_db $results/6_final.odb
read_spef $results/6_final.spef

# constraints as committed, on the built tree
# The SPEF is read again after the SDC because a load set after it is timed wrongly until then.
set ::clock_tree_built 1
source $root/flow/howler_ctrl.sdc
read_spef $results/6_final.spef

set report $root/build/flow/slack_$corner.rpt
puts "corner $corner"
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded
