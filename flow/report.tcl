# =============================================================================
# report.tcl               slack and route figures of the routed boost_cal
# =============================================================================
set work    build/flow
set results $work/results/sky130hd/boost_cal/base
set libs    $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# routed design, extracted, at both corners
define_corners slow fast
read_liberty -corner slow $libs/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# worst of both corners, 5% derates from the SDC
set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
puts [format "setup_slack_ns = %.3f" [sta::time_sta_ui $setup]]
puts [format "hold_slack_ns = %.3f" [sta::time_sta_ui $hold]]
