* ============================================================================
* first.ctl   20 tooth periods after SETTLE for scripts/teeth.tcl
* ============================================================================
* The deck has run its transient and sets stem and range (1 or 3). The
* periods start at tsine, where the tooth starts on its rising half.

set bounds = ( )
let k = 0
while k <= 20
  let bound = tsine + k*1m
  set bounds = ( $bounds $&bound )
  let k = k + 1
end
.include teeth.ctl
meas tran settled find v(out) at=$&tsine
echo "out_{$range}mv_v = $&settled"
