* trial_rates.sp   edges per period from 5 Hz to 5 kHz, 1 mV range
* ============================================================================
* Each run holds the shortest SETTLE, then a tooth at the given rate and
* amplitude, starting on its resetting half-cycle. scripts/teeth.tcl counts
* the rising edges in each period.

.include stimulus.inc
.include aid.inc

.param rate      = 5
.param times     = 1.5
.param nominal   = 1m
.param slope     = {vdd*9/2600}
.param tooth     = {times*nominal/slope}
.param tsine     = 2.5m

vsettle   settle_src 0 pwl(0 {vdd} 2m {vdd} {2m + 10n} 0)
.include clock.inc
vrange    range_src 0 0
voffset   offset 0 0
vfield    bfield 0 sin(0 {-tooth} {rate} {tsine})

.control
set wr_singlescale
set wr_vecnames
set rate = 5
set times = 1.5
set count = 4
set stem = rates_5hz
.include trial.ctl
set rate = 10
set stem = rates_10hz
.include trial.ctl
set rate = 20
set stem = rates_20hz
.include trial.ctl
set rate = 50
set stem = rates_50hz
.include trial.ctl
set rate = 5000
set count = 40
set stem = rates_5khz
.include trial.ctl
set times = 1.2
set stem = rates_5khz12
.include trial.ctl
.endc
.end
