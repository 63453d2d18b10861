set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

# ROUTED DESIGN AT ONE CORNER
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# WORST SLACK
puts [format "setup_slack_%s_ns = %.4f" $corner [sta::worst_slack -max]]
puts [format "hold_slack_%s_ns = %.4f" $corner [sta::worst_slack -min]]
