* trip_offset.sp   trip points with 25 mV between V_in and V_R
* ============================================================================
* The offset steps in after the operating point, while SETTLE still holds
* the resistor closed, so vint takes it up. The trip points are read from
* the excursion of V_R minus V_in about its level before the triangle, on
* the last period of the triangle of trip.sp. Each run also prints how far
* vfilt sits from VCM under the triangle, and vamp minus vfilt at both
* edges, which shows the thresholds riding on the filtered baseline.

.include stimulus.inc
.include aid.inc

* ---------------------------------------------------------------- sequence
.param rangebit  = 0
.param periods   = 20
.param polarity  = 1
.include trip_sequence.inc

voffset   offset 0 pwl(0 0 20u 0 21u {25m*polarity})


.control
foreach rangebit 0 1
  foreach polarity 1 -1
    alterparam rangebit = $rangebit
    alterparam polarity = $polarity
    reset
    tran 1m $&tstop 0 1m
    .include tripread.ctl
    meas tran baseline find signal at=$&ttriangle
    meas tran filtered find v(xdut.vfilt) at=$&ttriangle
    meas tran common   find v(xdut.vcm) at=$&ttriangle
    meas tran nodea    find v(xdut.xamp.suma) at=$&ttriangle
    meas tran nodeb    find v(xdut.xamp.sumb) at=$&ttriangle
    meas tran tapb     find v(xdut.xamp.tap) at=$&ttriangle
    meas tran filtup   find v(xdut.vfilt) at=tup
    meas tran ampup    find v(xdut.vamp) at=tup
    meas tran filtdown find v(xdut.vfilt) at=tdown
    meas tran ampdown  find v(xdut.vamp) at=tdown
    let pos = (vup - baseline)*1e3
    let neg = (vdown - baseline)*1e3
    let drift = (filtered - common)*1e3
    let heldsuma = (nodea - common)*1e3
    let heldsumb = (nodeb - tapb)*1e3
    let above = (ampup - filtup)*1e3
    let below = (ampdown - filtdown)*1e3
    set side = offn
    if $polarity > 0
      set side = offp
    end
    set range = 3
    if $rangebit < 1
      set range = 1
    end
    echo "{$side}_pos_{$range}mv_mv = $&pos"
    echo "{$side}_neg_{$range}mv_mv = $&neg"
    echo "{$side}_filt_{$range}mv_mv = $&drift"
    echo "{$side}_suma_{$range}mv_mv = $&heldsuma"
    echo "{$side}_sumb_{$range}mv_mv = $&heldsumb"
    echo "{$side}_above_{$range}mv_mv = $&above"
    echo "{$side}_below_{$range}mv_mv = $&below"
  end
end
.endc
.end
