# one corner per session, on the routed design with the flow's extracted parasitics
set results $::env(SEQ_RESULTS)
set corner $::env(SEQ_CORNER)

read_liberty $::env(SEQ_LIB)
read_db $results/6_final.odb
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# 5% derate, as in the SDC
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# paths for reading
set report $::env(SEQ_REPORTS)/timing_$corner.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} >> $report
report_check_types -violators >> $report
report_clock_skew >> $report

# an unclocked register, a port without delay or an unconstrained endpoint stops here
sta::redirect_string_begin
check_setup -verbose
set setup_issues [string trim [sta::redirect_string_end]]
if { $setup_issues != "" } {
  puts stderr "$corner: check_setup\n$setup_issues"
  exit 1
}

foreach {name flag} {setup -max hold -min} {
  set slack [sta::worst_slack $flag]
  if { ![string is double -strict $slack] || abs($slack) > 1e3 } {
    puts stderr "$corner: no $name slack ($slack)"
    exit 1
  }
  puts [format "%s_slack_%s_ns = %.3f" $name $corner $slack]
}

if { $corner == "slow" } {
  set antennas [check_antennas -report_file $::env(SEQ_REPORTS)/antennas.rpt]
  if { ![string is integer -strict $antennas] } {
    puts stderr "check_antennas returned $antennas"
    exit 1
  }
  puts "antenna_violations = $antennas"
}
