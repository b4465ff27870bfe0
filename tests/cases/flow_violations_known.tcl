# expect route_violations 2 0
# expect antenna_violations 1 0
source flow/reports.tcl

# The router's last iteration and the last antenna check count, not the earlier ones.
puts "route_violations = [route_violations tests/cases/flow_route.rpt tests/cases/flow_route_drc.rpt]"
puts "antenna_violations = [antenna_violations tests/cases/flow_route.rpt]"
