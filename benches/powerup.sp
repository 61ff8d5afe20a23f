* powerup.sp   whole channel from 0 V through SETTLE to its edges
* ============================================================================
* VDD, REF and the bridge rise together from 0 V. SETTLE is asserted only
* once they are steady, as the datasheet requires, and its rising edge fires
* the reset, which lasts up to about 0.5 ms. The 1 mV range then runs as in
* the channel bench.

.include stimulus.inc
.include aid.inc

.param power_start = 0
.param tpower    = 100u
.param nominal   = 1m
.include field.inc

vsettle   settle_src 0 pwl(0 0 200u 0 {200u + 10n} {vdd} 2.2m {vdd} {2.2m + 10n} 0)
.include clock.inc
vrange    range_src 0 0
voffset   offset 0 0

.control
set wr_singlescale
set wr_vecnames
tran 2u $&tstop 0 2u uic
set stem = powerup
.include field.ctl
.endc
.end
