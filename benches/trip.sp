* trip.sp   trip points of the channel after duty-cycled settling
* ============================================================================
* The signal is V_R minus V_in, positive for a tooth. The positive trip point
* is the signal at OUT's rising edge, the negative one at its falling edge.
* Each range runs 20 clock periods of duty-cycled operation after SETTLE,
* then four periods of a 500 Hz triangle, from its negative peak, in the
* window with no pulse, and the last period is read. The thresholds ride on
* the filtered baseline, so the servo's slow walk of the baseline barely
* moves the trip point; the trip_lead benches compare 20 periods with three
* servo time constants.

.include stimulus.inc
.include aid.inc

* ---------------------------------------------------------------- sequence
.param rangebit  = 0
.param periods   = 20
.include trip_sequence.inc

voffset   offset 0 0


.control
* 1 mV range
tran 1m $&tstop 0 1m
.include tripread.ctl
echo "pos_1mv_mv = $&pos"
echo "neg_1mv_mv = $&neg"

* 3 mV range
alterparam rangebit = 1
reset
tran 1m $&tstop 0 1m
.include tripread.ctl
echo "pos_3mv_mv = $&pos"
echo "neg_3mv_mv = $&neg"
.endc
.end
