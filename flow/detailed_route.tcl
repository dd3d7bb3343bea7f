# ROUTER ITERATIONS
# The router's own schedule reroutes every net in its first three iterations
# before it works on the violations alone. Here the third full pass cost 106 to
# 127 CPU s and left 90 of 133 violations, where one pass on the violations
# alone leaves 3, so the flow starts the router in single steps
# (-single_step_dr) and runs the router's schedule without that pass. Each row
# is size, offset, maze iterations, DRC, marker and fixed-shape cost, marker
# decay, rip-up mode (0 violations, 1 every net, 2 near violations) and whether
# the guides are followed.
set schedule {
  {7  0  3   8   0   8 0.95  1 1}  {7 -2  3   8   8   8 0.95  1 1}
  {7  0  8   8  32  16 0.95  0 0}  {7 -1  8   8  32  16 0.95  0 0}
  {7 -2  8   8  32  16 0.95  0 0}  {7 -3  8   8  32  16 0.95  0 0}
  {7 -4  8   8  32  16 0.95  0 0}  {7 -5  8   8  32  16 0.95  0 0}
  {7 -6  8   8  32  16 0.95  0 0}  {7  0  8  16  32  24 0.95  0 0}
  {7 -1  8  16  32  24 0.95  0 0}  {7 -2  8  16  32  24 0.95  0 0}
  {7 -3  8  16  32  24 0.95  0 0}  {7 -4  8  16  32  24 0.95  0 0}
  {7 -5  8  16  32  32 0.95  0 0}  {7 -6  8  16  32  32 0.95  0 0}
  {7 -3  8   8  32  32 0.95  1 0}  {7  0  8  32  32  32 0.95  0 0}
  {7 -1  8  32  32  32 0.95  0 0}  {7 -2  8  32  32  80 0.95  0 0}
  {7 -3  8  32  32  80 0.95  0 0}  {7 -4  8  32  32  80 0.95  0 0}
  {7 -5  8   8  32  80 0.95  2 0}  {7 -6  8  32  32  80 0.95  0 0}
  {5 -2  8   8  32  80 0.95  1 0}  {7  0  8  64  64  80 0.95  0 0}
  {7 -1  8  64  64  80 0.95  0 0}  {7 -2  8  64  64  80 0.95  0 0}
  {7 -3  8  64  64  80 0.95  0 0}  {7 -4  8   8  32 400 0.95  2 0}
  {7 -5  8  64  64 400 0.95  0 0}  {7 -6  8  64  64 400 0.95  0 0}
  {3 -1  8   8  32 400 0.95  1 0}  {7  0  8 128 128 400 0.95  0 0}
  {7 -1  8 128 128 400 0.95  0 0}  {7 -2  8 128 128 400 0.95  0 0}
  {7 -3  8   8  32 400 0.95  2 0}  {7 -4  8 128 128 400 0.95  0 0}
  {7 -5  8 128 128 400 0.95  0 0}  {7 -6  8 128 128 800 0.99  0 0}
  {3 -2  8   8  32 800 0.99  1 0}  {7  0 16 128 128 800 0.99  0 0}
  {7 -1 16 128 128 800 0.99  0 0}  {7 -2 16   8  32 800 0.99  2 0}
  {7 -3 16 128 128 800 0.99  0 0}  {7 -4 16 128 128 800 0.99  0 0}
  {7 -5 16 128 128 800 0.99  0 0}  {7 -6 16 128 128 800 0.99  0 0}
  {3  0  8   8  32 800 0.99  1 0}  {7  0 32 256 256 800 0.999 0 0}
  {7 -1 32   8  32 800 0.999 2 0}  {7 -2 32 256 256 800 0.999 0 0}
  {7 -3 32 256 256 800 0.999 0 0}  {7 -4 32 256 256 800 0.999 0 0}
  {7 -5 32 256 256 800 0.999 0 0}  {7 -6 32 256 256 800 0.999 0 0}
  {3 -1  8   8  32 800 0.999 1 0}  {7  0 64   8  32 800 0.999 2 0}
  {7 -1 64 512 512 800 0.999 0 0}  {7 -2 64 512 512 800 0.999 0 0}
  {7 -3 64 512 512 800 0.999 0 0}  {7 -4 64 512 512 800 0.999 0 0}
  {7 -5 64 512 512 800 0.999 0 0}  {7 -6 64 512 512 800 0.999 0 0}
}
foreach step $schedule {
  drt::step_dr {*}$step
  if { [drt::detailed_route_num_drvs] == 0 } {
    break
  }
}
drt::step_end

# ANTENNA REPAIR
# The route above reuses the global route's pin access, which knows no diode put
# in here, so a route after a repair runs its own pin access.
set repairs 0
while { [check_antennas] && $repairs < 5 } {
  repair_antennas
  detailed_route -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt \
    -output_maze $::env(RESULTS_DIR)/maze.log -droute_end_iter 64 -verbose 1
  incr repairs
}
