* trip_lead_3mv.sp   trip points after 20 periods and after three time constants
* ============================================================================
* The trip bench reads the 3 mV range after 20 clock periods of duty-cycled
* operation. This bench reads the same trip points after 20 and after
* 300 periods, three servo time constants of about 2 s at the corners it runs,
* and prints the change in percent, with the baseline's walk between them.

.include stimulus.inc
.include aid.inc

* ---------------------------------------------------------------- sequence
.param rangebit  = 1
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
alterparam periods = 300
reset
tran 1m $&tstop 0 1m
.include tripread.ctl
meas tran filtered find v(xdut.vfilt) at=$&ttriangle
let leadpos = ($shortpos - pos)/pos*100
let leadneg = ($shortneg - neg)/neg*100
let walk    = (filtered - $shortfilt)*1e3
echo "lead_pos_3mv_pct = $&leadpos"
echo "lead_neg_3mv_pct = $&leadneg"
echo "walk_3mv_mv = $&walk"
.endc
.end
