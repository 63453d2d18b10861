# Each corner is read in a session of its own, because the flow's last report takes the worst
# over both corners and so hides which one binds.
set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

puts [format "setup_slack_%s_ns = %.4f" $corner [sta::worst_slack -max]]
puts [format "hold_slack_%s_ns = %.4f" $corner [sta::worst_slack -min]]
