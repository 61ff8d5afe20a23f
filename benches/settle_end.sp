* settle_end.sp   vamp at the end of the shortest SETTLE with 25 mV held
* ============================================================================
* The datasheet's shortest SETTLE is 2 ms. A 25 mV offset steps in 20 us
* after the operating point, as in trip_offset, so vint must take it up
* within that time. Each run prints vamp minus VCM just before SETTLE falls.

.include stimulus.inc
.include aid.inc

.param rangebit  = 0
.param polarity  = 1
.param tsettle   = 2m
.csparam tsettle = {tsettle}
vsettle   settle_src 0 pwl(0 {vdd} {tsettle} {vdd} {tsettle + 10n} 0)
.include clock.inc
vrange    range_src 0 {rangebit*vdd}
vfield    bfield 0 0
voffset   offset 0 pwl(0 0 20u 0 21u {25m*polarity})

.control
foreach rangebit 0 1
  foreach polarity 1 -1
    alterparam rangebit = $rangebit
    alterparam polarity = $polarity
    reset
    tran 2u $&tsettle 0 2u
    meas tran amp    find v(xdut.vamp) at=$&tsettle
    meas tran common find v(xdut.vcm) at=$&tsettle
    let away = (amp - common)*1e3
    set side = offn
    if $polarity > 0
      set side = offp
    end
    set range = 3
    if $rangebit < 1
      set range = 1
    end
    echo "{$side}_{$range}mv_mv = $&away"
  end
end
.endc
.end
