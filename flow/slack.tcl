read_liberty $::env(DECIM_LIB)
read_db $::env(DECIM_ODB)
read_spef $::env(DECIM_SPEF)

set ::clock_tree_built 1
source $::env(DECIM_SDC)

# anything between the markers is a constraint hole
puts "decim_flow check_setup begin"
check_setup -verbose
puts "decim_flow check_setup end"

report_checks -path_delay $::env(DECIM_DELAY) -group_path_count 3 -fields {slew cap input_pins} -digits 3

set slack [sta::worst_slack_cmd $::env(DECIM_DELAY)]
puts "decim_flow worst_slack_ns [format %.4f [sta::time_sta_ui $slack]]"
