* overload.sp   1 kHz tooth at 20 times the trip point, then 1.5 times
* ============================================================================
* After the shortest SETTLE, ten periods of a 20 times tooth clip vamp at
* both rails, and twenty periods of a 1.5 times tooth follow, each starting
* on the resetting half-cycle. scripts/teeth.tcl counts the rising edges
* in each period of the 1.5 times tooth from the second on.

.include stimulus.inc
.include aid.inc

.param nominal   = 1m
.param slope     = {vdd*9/2600}
.param tooth     = {1.5*nominal/slope}
.param big       = {20*nominal/slope}
.param tstart    = 2.5m
.param tswitch   = {tstart + 10m}
.param tstop     = {tswitch + 20m + 0.2m}
.csparam tswitch = {tswitch}
.csparam tstop   = {tstop}

vsettle   settle_src 0 pwl(0 {vdd} 2m {vdd} {2m + 10n} 0)
.include clock.inc
vrange    range_src 0 0
voffset   offset 0 0
bfield    bfield 0 v = -(time < tswitch ? big : tooth)*sin(2*pi*1k*(time - tstart))*(time > tstart)

.control
set wr_singlescale
set wr_vecnames
tran 2u $&tstop 0 2u
let bounds_from = tswitch + 1m
let bounds_step = 1m
let bounds_count = 19
set stem = overload_1mv
.include periods.ctl
.endc
.end
