* rest.sp   vint at the true operating point with SETTLE asserted
* ============================================================================
* Newton cannot start through bias elements of TOhm, so the operating point
* is first found with a 10 pS conductance across each element. A DC sweep
* then steps that conductance down as the fourth power of vaid, to exactly
* zero, each point by Newton from the one before. The last point is the
* channel's own rest. It must also be a true SETTLE state, with vamp on
* sumi, or its figures are not printed.

.include stimulus.inc

.param rangebit = 0
vsettle   settle_src 0 {vdd}
vclock    clk_src 0 0
vrange    range_src 0 {rangebit*vdd}
vfield    bfield 0 0
voffset   offset 0 0

vaid      aid 0 1
baid_a    xdut.xamp.suma xdut.vcm i = v(xdut.xamp.suma, xdut.vcm)*10p*pow(v(aid), 4)
baid_b    xdut.xamp.sumb xdut.xamp.tap i = v(xdut.xamp.sumb, xdut.xamp.tap)*10p*pow(v(aid), 4)

* A sweep point has 50 iterations by default, too few for the servo's
* high-gain DC loop once the aid is small.
.option itl1=1000 itl2=1000

* The elements carry 1e-18 A at tt, so the rest is solved with gmin and
* abstol well below that.
.option gmin=1e-18 abstol=1e-20

.control
foreach rangebit 0 1
  alterparam rangebit = $rangebit
  reset
  dc vaid 1 0 -0.25
  let last = length(v(aid)) - 1
  let aid = v(aid)[last]
  let settled = abs(v(xdut.vamp)[last] - v(xdut.sumi)[last])
  set range = 3
  if $rangebit < 1
    set range = 1
  end
  if abs(aid) < 1e-6
    if settled < 1m
      let rest = v(xdut.vint)[last] - v(xdut.vcm)[last]
      let suma = (v(xdut.xamp.suma)[last] - v(xdut.vcm)[last])*1e3
      let sumb = (v(xdut.xamp.sumb)[last] - v(xdut.xamp.tap)[last])*1e3
      echo "vint_{$range}mv_v = $&rest"
      echo "suma_{$range}mv_mv = $&suma"
      echo "sumb_{$range}mv_mv = $&sumb"
      let guard = (v(xdut.xamp.guard)[last] - (v(xdut.xamp.suma)[last] + v(xdut.xamp.sumb)[last])/2)*1e3
      echo "guard_{$range}mv_mv = $&guard"
    else
      echo "rest.sp: the last point is no SETTLE state (vamp - sumi = $&settled V)"
    end
  else
    echo "rest.sp: the sweep stopped at vaid = $&aid"
  end
end
.endc
.end
