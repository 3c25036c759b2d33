# After the clock tree (POST_CTS_TCL; the config sets SKIP_CTS_REPAIR_TIMING): por_n's clock is
# added (flow/mirto_ctrl.sdc, once the tree is built), then the stock repair of setup and hold at
# both corners on the built tree, and legal placement.
set ::clock_tree_built 1
source $::env(MIRTO_SDC)
set_propagated_clock [all_clocks]
repair_timing_helper
detailed_placement
check_placement -verbose
