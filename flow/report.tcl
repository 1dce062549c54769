# SESSION AT ONE CORNER
# Only this corner's Liberty is loaded, so that no clock latency of the other corner leaks in.
set corner $::env(LC_CORNER)
set results $::env(LC_RESULTS)
set reports $::env(LC_REPORTS)

read_db $results/6_final.odb
foreach library $::env(LC_LIBERTY) {
    read_liberty $library
}
read_sdc $::env(LC_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# SLACK
report_check_types -max_delay -recovery -format slack_only -digits 4 > $reports/lc_slack_max_$corner.rpt
report_check_types -min_delay -removal -format slack_only -digits 4 > $reports/lc_slack_min_$corner.rpt

# CONSTRAINTS
# Ports without an external delay and endpoints without a check, one name a line
check_setup -verbose -no_input_delay -no_output_delay -unconstrained_endpoints > $reports/lc_constraints_$corner.rpt

# ELECTRICAL RULES
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/lc_electrical_$corner.rpt

# LAYOUT
check_antennas -report_file $reports/lc_antenna_$corner.rpt
check_placement -verbose
