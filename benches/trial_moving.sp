* trial_moving.sp   SETTLE while the wheel turns, 1 mV range
* ============================================================================
* A 1.5 times tooth at 1 kHz runs from the start. SETTLE falls after the
* operating point, is raised again at 2 ms for the shortest 2 ms plus a
* quarter period per step of phase, and so falls at 0, 90, 180 or 270
* degrees of the tooth. scripts/teeth.tcl counts the rising edges in each
* of the 40 periods from 5 ms.

.include stimulus.inc
.include aid.inc

.param phase     = 0
.param nominal   = 1m
.param slope     = {vdd*9/2600}
.param tooth     = {1.5*nominal/slope}
.param tfall     = {4m + phase*1m/360}
.param tstop     = {45.05m}
.csparam tstop   = {tstop}

vsettle   settle_src 0 pwl(0 {vdd} 0.5m {vdd} {0.5m + 10n} 0
+                         2m 0 {2m + 10n} {vdd} {tfall} {vdd} {tfall + 10n} 0)
.include clock.inc
vrange    range_src 0 0
voffset   offset 0 0
vfield    bfield 0 sin(0 {tooth} 1k 0)

.control
set wr_singlescale
set wr_vecnames
foreach phase 0 90 180 270
  alterparam phase = $phase
  reset
  tran 2u $&tstop 0 2u
  let bounds_from = 5m
  let bounds_step = 1m
  let bounds_count = 40
  set stem = moving_p{$phase}
  .include periods.ctl
end
.endc
.end
