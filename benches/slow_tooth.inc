* ============================================================================
* slow_tooth.inc   2 Hz tooth after SETTLE for the slow-tooth benches
* ============================================================================
* The deck defines rangebit. Three periods of a 1.5 times tooth at 2 Hz
* follow the shortest SETTLE, starting on the resetting half-cycle.

.include stimulus.inc
.include aid.inc

.param nominal   = {1m + 2m*rangebit}
.param slope     = {vdd*9/2600}
.param tooth     = {1.5*nominal/slope}
.param tsine     = 2.5m
.param period    = 0.5
.param tstop     = {tsine + 3*period + 5m}
.csparam tsine   = {tsine}
.csparam period  = {period}
.csparam tstop   = {tstop}
.csparam nominal = {nominal}

vsettle   settle_src 0 pwl(0 {vdd} 2m {vdd} {2m + 10n} 0)
.include clock.inc
vrange    range_src 0 {rangebit*vdd}
vfield    bfield 0 sin(0 {-tooth} {1/period} {tsine})
voffset   offset 0 0

* comparator input about the thresholds' centre
bexcess   excess 0 v = v(xdut.vamp) - (v(xdut.vth_hi) + v(xdut.vth_lo))/2
bhalf     half 0 v = (v(xdut.vth_hi) - v(xdut.vth_lo))/2
