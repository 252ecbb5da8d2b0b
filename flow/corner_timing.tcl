# Worst setup and hold slack of the routed trim register at one corner, with only that corner's Liberty loaded
foreach name {FLOW_RESULTS CORNER_LIBERTY CORNER_RC_RULES FLOW_SDC TIMING_REPORT} {
  if { ![info exists ::env($name)] } {
    puts "error: $name is not set"
    exit 1
  }
}

read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Parasitics from the kit's calibre-derived rules at this corner's RC, in place of the flow's nominal SPEF
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RC_RULES)
set spef [file rootname $::env(TIMING_REPORT)].spef
write_spef $spef
read_spef $spef

# Every port and endpoint must be constrained, or a missing constraint reads as a large slack.
# The bench fails on any line that check_setup prints between the two markers.
puts "check_setup begin"
check_setup -verbose -no_input_delay -no_output_delay -unconstrained_endpoints -multiple_clock \
  -no_clock -loops -generated_clocks
puts "check_setup end"
report_parasitic_annotation -report_unannotated

report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3 > $::env(TIMING_REPORT)
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3 >> $::env(TIMING_REPORT)
foreach delay {max min} {
  report_checks -path_delay $delay -from [get_ports sdi] -digits 3 >> $::env(TIMING_REPORT)
  report_checks -path_delay $delay -to [get_ports sdo] -digits 3 >> $::env(TIMING_REPORT)
}

puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"
exit 0
