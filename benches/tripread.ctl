* ============================================================================
* tripread.ctl   trip points on the last triangle period
* ============================================================================
* The deck sets the parameters ttriangle and periods (as csparams). pos and
* neg are the signal at OUT's last rising edge and at the falling edge after
* it. A servo pulse that the solver stepped over leaves fewer than periods
* rising edges on the switch drive, and the failed measure of the last one
* voids the run.

let signal = v(vr) - v(vin)
let level  = v(out)/v(vdd)
let drive  = v(xdut.xservo.on)/v(vdd)
meas tran lastpulse when drive=0.5 rise=$&periods
meas tran tup   when level=0.5 rise=last td=$&ttriangle
meas tran tdown when level=0.5 fall=1 td=$&tup
meas tran vup   find signal at=tup
meas tran vdown find signal at=tdown
let pulsed = lastpulse*1e3
let pos = vup*1e3
let neg = vdown*1e3
