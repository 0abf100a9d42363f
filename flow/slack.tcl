# Worst setup and hold slack of the routed logic at one Liberty corner, with the flow's parasitics
set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit
