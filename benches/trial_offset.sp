* trial_offset.sp   25 mV offset arriving while running, 1 mV range
* ============================================================================
* A 1.5 times tooth at 100 Hz runs from the end of the shortest SETTLE.
* V_in steps 25 mV above V_R at 0.5 s, which rails vamp until vint has
* taken the step up. scripts/teeth.tcl counts the rising edges in each
* period up to 4 s.

.include stimulus.inc
.include aid.inc

.param nominal   = 1m
.param slope     = {vdd*9/2600}
.param tooth     = {1.5*nominal/slope}
.param tsine     = 2.5m
.param tstop     = {tsine + 4}
.csparam tstop   = {tstop}

vsettle   settle_src 0 pwl(0 {vdd} 2m {vdd} {2m + 10n} 0)
.include clock.inc
vrange    range_src 0 0
voffset   offset 0 pwl(0 0 0.5 0 {0.5 + 10u} 25m)
vfield    bfield 0 sin(0 {-tooth} 100 {tsine})

.control
set wr_singlescale
set wr_vecnames
tran 50u $&tstop 0 50u
let bounds_from = 2.5e-3
let bounds_step = 10m
let bounds_count = 400
set stem = offset_1mv
.include periods.ctl
.endc
.end
