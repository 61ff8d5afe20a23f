* startup.sp   bias start-up on fast and slow supply ramps
* ============================================================================
* Each output feeds a diode-connected NMOS like the input of the block that
* it biases. The settled current is taken from the operating point at the
* full supply.

.param tramp = 10u
.param tsample = {tramp + 100u}
.param tstop = {tsample + 5u}
.csparam tsample = {tsample}
.csparam tstop = {tstop}
vsupply   vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xbias     iota iint icmp iaaf ipg iguard ivcm ithr vdd 0   bias_gen
vsense    iota iota_load 0
xload1    iota_load iota_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2    iint iint 0 0       sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3    icmp icmp 0 0       sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4    iaaf iaaf 0 0       sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload5    ipg ipg 0 0         sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload6    iguard iguard 0 0   sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload7    ivcm ivcm 0 0       sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload8    ithr ithr 0 0       sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
* settled value at the full supply
op
let settled = i(vsense)

foreach ramp 10u 10m
  alterparam tramp = $ramp
  reset
  tran 1u $&tstop uic
  meas tran current find i(vsense) at=$&tsample
  let share = current/op1.settled
  if $ramp < 1m
    echo "settled_fast = $&share"
  else
    echo "settled_slow = $&share"
  end
end
.endc
.end
