* trial_first.sp   first tooth after SETTLE, starting on its mean going up
* ============================================================================
* A 1.5 times tooth at 1 kHz and at 2 Hz starts 0.5 ms after the shortest
* SETTLE on its mean and rises first. scripts/teeth.tcl counts the rising
* edges in each period from the first.

.include stimulus.inc
.include aid.inc

.param rate      = 1000
.param times     = 1.5
.param nominal   = 1m
.param slope     = {vdd*9/2600}
.param tooth     = {times*nominal/slope}
.param tsine     = 2.5m

vsettle   settle_src 0 pwl(0 {vdd} 2m {vdd} {2m + 10n} 0)
.include clock.inc
vrange    range_src 0 0
voffset   offset 0 0
vfield    bfield 0 sin(0 {tooth} {rate} {tsine})

.control
set wr_singlescale
set wr_vecnames
set rate = 1000
set times = 1.5
set count = 20
set stem = first_1khz
.include trial.ctl
set rate = 2
set count = 3
set stem = first_2hz
.include trial.ctl
.endc
.end
