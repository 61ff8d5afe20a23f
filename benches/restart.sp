* restart.sp   wheel from rest on a gap, accelerating to 200 Hz
* ============================================================================
* The field sits on a gap (the tooth's trough) through SETTLE and for 1 s
* after it, so the servo stores the gap level. The wheel then accelerates
* steadily to a tooth rate of 200 Hz in 0.5 s (50 teeth) and runs on at
* 200 Hz. Each period runs between falling crossings of the tooth's mid
* level, and scripts/teeth.tcl counts the rising edges of teeth 2 to 50.

.include stimulus.inc
.include aid.inc

.param nominal   = 1m
.param slope     = {vdd*9/2600}
.param tooth     = {1.5*nominal/slope}
.param trest     = 1.002
.param tramp     = 0.5
.param rate      = 200
.param tstop     = {trest + tramp + 15m}
.csparam trest   = {trest}
.csparam tstop   = {tstop}

vsettle   settle_src 0 pwl(0 {vdd} 2m {vdd} {2m + 10n} 0)
.include clock.inc
vrange    range_src 0 0
voffset   offset 0 0
bfield    bfield 0 v = -tooth*cos(2*pi*(time < trest + tramp
+                     ? rate/(2*tramp)*pow(max(time - trest, 0), 2)
+                     : rate*tramp/2 + rate*(time - trest - tramp)))

.control
set wr_singlescale
set wr_vecnames
tran 50u $&tstop 0 50u
set bounds = ( )
let k = 0
while k < 50
  let bound = trest + sqrt((k + 0.75)/200)
  set bounds = ( $bounds $&bound )
  let k = k + 1
end
set stem = restart_1mv
.include teeth.ctl
.endc
.end
