# Sign-off timing of the routed mirto_ctrl at one corner (OpenROAD's OpenSTA), one Liberty loaded:
#   STA_CORNER=slow|fast STA_LIB=<kit Liberty> STA_ODB=6_final.odb STA_SPEF=6_final.spef \
#   STA_SDC=flow/mirto_ctrl.sdc openroad -exit -no_init -no_splash -threads 1 flow/sta.tcl
# (flow/run.sh runs it). Parasitics are the flow's OpenRCX extraction (SPEF); clocks propagate
# through the built tree; cell and net delays get a 5% derate (early x0.95, late x1.05). Prints
# check_setup, the worst paths and OpenSTA's worst setup (max) and hold (min) slack, which
# mirto.bench_flow reads. Any error stops openroad with a non-zero exit.
foreach v {STA_CORNER STA_LIB STA_ODB STA_SPEF STA_SDC} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { error "sta.tcl: $v is not set" }
}
foreach v {STA_LIB STA_ODB STA_SPEF STA_SDC} {
  if {![file readable $::env($v)]} { error "sta.tcl: $v: no file $::env($v)" }
}

read_db $::env(STA_ODB)
read_liberty $::env(STA_LIB)

# The reset-release delay of the RTL must have come through the flow as drawn.
set block [ord::get_db_block]
foreach name {u_pordly0 u_pordly1} {
  set inst [$block findInst $name]
  if {$inst eq "NULL" || $inst eq ""} { error "sta.tcl: the routed design has no $name" }
  set master [[$inst getMaster] getName]
  if {$master ne "sg13g2_dlygate4sd3_1"} { error "sta.tcl: $name is $master, not sg13g2_dlygate4sd3_1" }
}

# the whole constraint set: por_n's clock exists once the tree is built
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

set_cmd_units -time ns -capacitance pF
puts "mirto_sta corner $::env(STA_CORNER) liberty [file tail $::env(STA_LIB)] time_unit ns"
puts "--- check_setup ---"
check_setup -verbose
puts "--- worst setup paths ---"
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
puts "--- worst hold paths ---"
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
puts "--- worst slack ---"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "--- end ---"
