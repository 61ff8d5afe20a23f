* ============================================================================
* periods.ctl   equal tooth periods written for scripts/teeth.tcl
* ============================================================================
* The deck sets stem and the vectors bounds_from (first boundary in s),
* bounds_step (period in s) and bounds_count (number of periods).

set bounds = ( )
let k = 0
while k <= bounds_count
  let bound = bounds_from + k*bounds_step
  set bounds = ( $bounds $&bound )
  let k = k + 1
end
.include teeth.ctl
