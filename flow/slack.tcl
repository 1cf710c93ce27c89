# Worst setup and hold slack of the routed counter at each corner, with its extracted parasitics
set lib_dir $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set results $env(RESULTS_DIR)

# the Liberty that config.mk gives the flow
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib

read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $env(SDC_FILE)
set_propagated_clock [all_clocks]

# recovery and removal of the clears count as setup and hold
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  set setup [expr {[sta::worst_slack_scene $scene max] * 1e9}]
  set hold [expr {[sta::worst_slack_scene $scene min] * 1e9}]
  puts [format "slack %s %.4f %.4f" $corner $setup $hold]
}

report_checks -path_delay max -scenes slow -fields {slew cap} -digits 3
report_checks -path_delay min -scenes fast -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
