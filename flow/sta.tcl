# One Liberty corner on the routed sar_logic, with its own extraction
foreach name {CORNER LIBERTY ODB SDC RCX_RULES RC_FACTOR SPEF} {
    set $name $::env(STA_$name)
}

read_db $ODB
read_liberty $LIBERTY
read_sdc $SDC
set_propagated_clock [all_clocks]

# parasitics
# The kit's rules are nominal only, so we scale the extracted R and C for the corner.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $RCX_RULES
adjust_rc -res_factor $RC_FACTOR -cc_factor $RC_FACTOR -gndc_factor $RC_FACTOR
write_spef $SPEF
read_spef $SPEF

puts "corner $CORNER"
puts "liberty $LIBERTY"
puts "parasitics $SPEF, RC factor $RC_FACTOR"

puts "== check_setup"
check_setup -verbose

puts "== setup paths"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
puts "== hold paths"
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4

puts "== design rules"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "max_fanout_violations [sta::max_fanout_violation_count]"

puts "== worst slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== end"
