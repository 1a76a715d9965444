# env: LEAPS_LIB, LEAPS_ODB, LEAPS_SPEF, LEAPS_SDC, LEAPS_REPORT, LEAPS_ANTENNA

read_liberty $::env(LEAPS_LIB)
read_db $::env(LEAPS_ODB)
set ::clock_tree_built 1
read_sdc $::env(LEAPS_SDC)
read_spef $::env(LEAPS_SPEF)

set report $::env(LEAPS_REPORT)
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} \
  -format full_clock_expanded -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} \
  -format full_clock_expanded -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

puts "leaps setup_slack_ns [worst_slack -max]"
puts "leaps hold_slack_ns [worst_slack -min]"

# antenna rule on the routed nets (nets that break it)
puts "leaps antenna_nets [check_antennas -report_file $::env(LEAPS_ANTENNA)]"

# the kit cells of the RTL and the supplies of every cell
set buffers 0
set gates 0
set open 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  if {$master eq "sg13g2_buf_2" && [string match "output_buffer*" [$inst getName]]} { incr buffers }
  if {$master eq "sg13g2_lgcp_1"} { incr gates }
  foreach iterm [$inst getITerms] {
    if {[[$iterm getMTerm] getSigType] in {POWER GROUND} && [$iterm getNet] eq "NULL"} { incr open }
  }
}
puts "leaps output_buffers $buffers"
puts "leaps clock_gates $gates"
puts "leaps open_supply_pins $open"
