# Routed slack of tulbpsd_ctrl at each corner, from the flow's 6_final.odb and SPEF
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# unconstrained endpoints would leave the slack too good
check_setup -verbose

foreach corner {slow fast} {
  puts [format "slack %s setup %.3f hold %.3f" $corner \
          [sta::worst_slack -corner $corner -max] [sta::worst_slack -corner $corner -min]]
  report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}

# DOUT has only its 0.6 ns of hold margin at the fast corner
report_checks -corner fast -path_delay min -from [get_ports bit_i] -format full_clock_expanded -digits 3
