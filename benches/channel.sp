* channel.sp   whole channel on a 1 kHz tooth field, both ranges
* ============================================================================
* Each range runs the two triangles and the tooth field of field.inc, with
* OUT low and the one servo pulse of the tooth window on a tooth peak.
* scripts/edges.tcl counts the edges and takes each delay from the signal
* crossing the static positive trip level.

.include stimulus.inc
.include aid.inc

.param rangebit  = 0
.param nominal   = {1m + 2m*rangebit}
.include field.inc

vsettle   settle_src 0 pwl(0 {vdd} 2m {vdd} {2m + 10n} 0)
.include clock.inc
vrange    range_src 0 {rangebit*vdd}
voffset   offset 0 0

.control
set wr_singlescale
set wr_vecnames

* 1 mV range
tran 2u $&tstop 0 2u
set stem = channel_1mv
.include field.ctl
meas tran before avg v(xdut.vamp) from=16.25m to=20.25m
meas tran after  avg v(xdut.vamp) from=22.25m to=26.25m
let step = abs(after - before)*1e3
echo "step_1mv_mv = $&step"

* 3 mV range
alterparam rangebit = 1
reset
tran 2u $&tstop 0 2u
set stem = channel_3mv
.include field.ctl
meas tran before avg v(xdut.vamp) from=16.25m to=20.25m
meas tran after  avg v(xdut.vamp) from=22.25m to=26.25m
let step = abs(after - before)*1e3
echo "step_3mv_mv = $&step"
.endc
.end
