read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# worst slack
# sta::worst_slack_cmd reads 0.0000 here, so the report uses worst_slack.
puts "slack corner $::env(FLOW_CORNER)"
puts "slack max [format %.4f [worst_slack -max]]"
puts "slack min [format %.4f [worst_slack -min]]"

# standard cells, fill left out
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getType] eq "CORE" } {
    incr cells
  }
}
puts "cells $cells"
