* range_change.sp   RANGE moved under SETTLE with 25 mV stored on vint
* ============================================================================
* A 25 mV offset steps in after the operating point and is taken up by vint.
* RANGE then changes while SETTLE is still asserted, which fires the reset
* (up to about 0.5 ms), and the channel must give its 20 edges in the new
* range. Up is 1 mV to 3 mV range with V_in above V_R, down the reverse with
* V_in below V_R.

.include stimulus.inc
.include aid.inc

* ---------------------------------------------------------------- sequence
.param direction = 1
.param before    = {direction < 0}
.param after     = {direction > 0}
.param nominal   = {1m + 2m*after}
.include field.inc

vsettle   settle_src 0 pwl(0 {vdd} 2.2m {vdd} {2.2m + 10n} 0)
.include clock.inc
vrange    range_src 0 pwl(0 {before*vdd} 0.2m {before*vdd} {0.2m + 10n} {after*vdd})
voffset   offset 0 pwl(0 0 20u 0 21u {25m*direction})

.control
set wr_singlescale
set wr_vecnames
foreach direction 1 -1
  alterparam direction = $direction
  reset
  tran 2u $&tstop 0 2u
  set stem = range_down
  if $direction > 0
    set stem = range_up
  end
  .include field.ctl
  meas tran reset_on  when v(xdut.rst)=0.8 rise=1
  meas tran reset_off when v(xdut.rst)=0.8 fall=1 td=reset_on
  let width = (reset_off - reset_on)*1e6
  echo "reset_{$stem}_us = $&width"
end
.endc
.end
