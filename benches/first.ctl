* ============================================================================
* first.ctl   20 tooth periods after SETTLE for scripts/teeth.tcl
* ============================================================================
* The deck has run its transient and sets stem and range (1 or 3). The
* periods start at tsine, where the tooth starts on its rising half.

let bounds_from = tsine
let bounds_step = 1m
let bounds_count = 20
.include periods.ctl
meas tran settled find v(out) at=$&tsine
echo "out_{$range}mv_v = $&settled"
