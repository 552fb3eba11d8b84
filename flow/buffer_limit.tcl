# The resizer stops at buffers for 20 % of the instances. Hold repair of the 10-bit control
# needs about 30 %, since at the fast corner, under the clock's uncertainty, nearly every flop
# and output is hold-critical, so the CTS and global-route repairs may add up to 40 %.
rename repair_timing_helper repair_timing_helper_stock

proc repair_timing_helper {args} {
  repair_timing_helper_stock {*}$args -max_buffer_percent 40
}
