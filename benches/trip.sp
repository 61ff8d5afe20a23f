* trip.sp   trip points of the channel after duty-cycled settling
* ============================================================================
* The signal is V_R minus V_in, positive for a tooth. The positive trip point
* is the signal at OUT's rising edge, the negative one at its falling edge.
* Each range settles for 105 (1 mV) or 265 (3 mV) clock periods of
* duty-cycled operation, three servo time constants at fast_hot where the
* pulse is shortest. Then four periods of a 500 Hz triangle, from its
* negative peak, run in the window with no pulse, and the last period is
* read. The thresholds ride on the filtered baseline, which needs a period
* to reach its steady ripple.

.include stimulus.inc
.include aid.inc

* ---------------------------------------------------------------- sequence
.param periods   = 105
.param amplitude = 0.32
.param tsettle   = 0.3m
.param tclock    = 1m
.param tlast     = {tclock + (periods - 1)*20m}
.param ttriangle = {tlast + 2m}
.param tstop     = {tlast + 18.5m}
.param rangebit  = 0
.csparam ttriangle = {ttriangle}
.csparam tstop     = {tstop}

vsettle   settle_src 0 pwl(0 {vdd} {tsettle} {vdd} {tsettle + 10n} 0)
vclock    clk_src 0 pulse(0 {vdd} {tclock} 10n 10n 10m 20m)
vrange    range_src 0 {rangebit*vdd}
.include triangle.inc

voffset   offset 0 0


.control
* 1 mV range
tran 1m $&tstop 0 1m
let signal = v(vr) - v(vin)
let level  = v(out)/v(vdd)
meas tran tup   when level=0.5 rise=last td=$&ttriangle
meas tran tdown when level=0.5 fall=1 td=$&tup
meas tran vup   find signal at=tup
meas tran vdown find signal at=tdown
let pos = vup*1e3
let neg = vdown*1e3
echo "pos_1mv_mv = $&pos"
echo "neg_1mv_mv = $&neg"

* 3 mV range
alterparam rangebit  = 1
alterparam periods   = 265
alterparam amplitude = 0.96
reset
tran 1m $&tstop 0 1m
let signal = v(vr) - v(vin)
let level  = v(out)/v(vdd)
meas tran tup   when level=0.5 rise=last td=$&ttriangle
meas tran vup   find signal at=tup
meas tran tdown when level=0.5 fall=1 td=$&tup
meas tran vdown find signal at=tdown
let pos = vup*1e3
let neg = vdown*1e3
echo "pos_3mv_mv = $&pos"
echo "neg_3mv_mv = $&neg"
.endc
.end
