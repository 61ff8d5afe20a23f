* ============================================================================
* slow.ctl   edges and trip amplitude on the 2 Hz tooth
* ============================================================================
* The deck sets the control variable range (1 or 3). scripts/teeth.tcl
* counts the rising edges in each period. The trip points are read on the
* last period as the tooth amplitude that would just reach the thresholds:
* 1.5 times nominal, times the thresholds' distance from their centre, over
* vamp's excursion beyond that centre, both taken at vamp's peak (trough).
* The re-arm at each output edge steps the centre away from vamp for a few
* tens of microseconds, so the extremes of the excursion itself are not
* used.

set wr_singlescale
set wr_vecnames
tran 1m $&tstop 0 1m

let bounds_from = tsine
let bounds_step = period
let bounds_count = 3
set stem = slow_{$range}mv
.include periods.ctl

let begin = tsine + 2*period
let last  = tsine + 3*period
meas tran tpeak    max_at v(xdut.vamp) from=$&begin to=$&last
meas tran ttrough  min_at v(xdut.vamp) from=$&begin to=$&last
meas tran up       find v(excess) at=tpeak
meas tran down     find v(excess) at=ttrough
meas tran wideup   find v(half) at=tpeak
meas tran widedown find v(half) at=ttrough
let trippos = 1.5*nominal*1e3*wideup/up
let tripneg = 1.5*nominal*1e3*widedown/down
echo "trip_pos_{$range}mv_mv = $&trippos"
echo "trip_neg_{$range}mv_mv = $&tripneg"
