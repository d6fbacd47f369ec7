read_db $::env(RESULTS_DIR)/6_final.odb

check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.log

# A signal net with two or more pins and no wire is unrouted.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    puts "unrouted: [$net getName]"
    incr unrouted
  }
}
if {![design_is_routed -verbose] && $unrouted == 0} {
  error "design_is_routed finds unrouted nets that the wire count missed"
}
puts "unrouted nets $unrouted"
