set results $::env(GUEVO_RESULTS)

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(GUEVO_SLOW_LIB)
read_liberty -corner fast $::env(GUEVO_FAST_LIB)
read_sdc $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

# SLACK BY CORNER
foreach corner {slow fast} {
  puts "setup_slack_$corner = [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts "hold_slack_$corner = [format %.4f [sta::worst_slack -min -corner $corner]]"
}

# UNROUTED NETS
# A signal net with two or more terminals and no routed wire is an open.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[$net getITermCount] + [$net getBTermCount] < 2} continue
  if {[$net getWire] eq "NULL"} {
    puts "unrouted: [$net getName]"
    incr unrouted
  }
}
puts "nets = [llength [[ord::get_db_block] getNets]]"
puts "unrouted_nets = $unrouted"
