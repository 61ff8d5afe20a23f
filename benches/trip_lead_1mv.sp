* trip_lead_1mv.sp   trip points after 20 periods and after three time constants
* ============================================================================
* The trip bench reads the 1 mV range after 20 clock periods of duty-cycled
* operation. This bench reads the same trip points after 20 and after
* 100 periods, three servo time constants of about 0.5 s at the corners it runs,
* and prints the change in percent, with the baseline's walk between them.

.include stimulus.inc
.include aid.inc

* ---------------------------------------------------------------- sequence
.param rangebit  = 0
.param periods   = 20
.include trip_sequence.inc

voffset   offset 0 0


.control
* 20 periods
tran 1m $&tstop 0 1m
.include tripread.ctl
meas tran filtered find v(xdut.vfilt) at=$&ttriangle
set shortpos  = $&pos
set shortneg  = $&neg
set shortfilt = $&filtered

* three time constants
alterparam periods = 100
reset
tran 1m $&tstop 0 1m
.include tripread.ctl
meas tran filtered find v(xdut.vfilt) at=$&ttriangle
let leadpos = ($shortpos - pos)/pos*100
let leadneg = ($shortneg - neg)/neg*100
let walk    = (filtered - $shortfilt)*1e3
echo "lead_pos_1mv_pct = $&leadpos"
echo "lead_neg_1mv_pct = $&leadneg"
echo "walk_1mv_mv = $&walk"
.endc
.end
