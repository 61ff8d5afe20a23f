* upper_rail.sp   SETTLE from vamp and vint at the upper rail
* ============================================================================
* vint and vamp start at VDD with SETTLE low, as after an overload that
* drove the servo to its rail. SETTLE is then asserted for the datasheet's
* shortest 2 ms, and its rising edge fires the reset. The channel must give
* vamp within 10 mV of VCM when SETTLE falls, and then the edges of the
* channel bench's field.

.include stimulus.inc
.include aid.inc

.param rangebit  = 0
.param nominal   = {1m + 2m*rangebit}
.include field.inc

.ic v(xdut.vint)={vdd} v(xdut.vamp)={vdd}

vsettle   settle_src 0 pwl(0 0 200u 0 {200u + 10n} {vdd} 2.2m {vdd} {2.2m + 10n} 0)
.include clock.inc
vrange    range_src 0 {rangebit*vdd}
voffset   offset 0 0

.control
set wr_singlescale
set wr_vecnames
foreach rangebit 0 1
  alterparam rangebit = $rangebit
  reset
  tran 2u $&tstop 0 2u
  set stem = upper_3mv
  set range = 3
  if $rangebit < 1
    set stem = upper_1mv
    set range = 1
  end
  .include field.ctl
  meas tran start  find v(xdut.vint) at=199u
  meas tran amp    find v(xdut.vamp) at=2.2m
  meas tran common find v(xdut.vcm) at=2.2m
  let away = (amp - common)*1e3
  echo "vint_start_{$range}mv_v = $&start"
  echo "settled_{$range}mv_mv = $&away"
end
.endc
.end
