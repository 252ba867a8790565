# Routed seq at the slow and fast corners with the derate, antennas, unrouted nets, power
set results $::env(SEQ_RESULTS)
set lib_dir $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

define_corners slow fast typ
read_liberty -corner slow $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $lib_dir/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
# The platform has one RCX rule set, so its extraction serves both corners
read_spef $results/6_final.spef

# slack
foreach corner {slow fast} {
  puts "== setup $corner"
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 4
  puts "== hold $corner"
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 4
}

# antennas
puts "== antennas"
check_antennas

# unrouted nets
puts "== unrouted"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  if {[$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "unrouted nets $unrouted"

# Power while converting: pd and bok are static, and the bitstream d toggles about every
# other clock.
puts "== power typ"
set_power_activity -input -activity 0.0
set_power_activity -input_ports [get_ports d] -activity 0.5
report_power -scene typ
