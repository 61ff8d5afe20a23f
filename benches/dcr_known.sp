* dcr_known.sp   known answer: an ideal 40 GOhm read as the resistor is
* ============================================================================
.include servo_fixture.inc
.include charge.inc

* The source follows VCM and steps to +25 mV once SETTLE has fallen.
ecommon   vcm_copy 0 vcm 0 1
vfilter   vfilt_src vcm_copy pwl(0 0 2.5m 0 2.51m 25m {tfirst + window + 5m} 25m
+                                {tfirst + window + 6m} -25m)
vsettle   settle_src 0 pwl(0 {vdd} 2m {vdd} {2m + 10n} 0)
vclock    clk_src 0 0

* The T-switch stays open, so only the ideal resistor carries charge.
rknown    vfilt sumi 40g

.control
tran 1m $&tstop 0 1m
let across = v(vfilt) - v(sumi)
let endfirst  = tfirst + window
let endsecond = tsecond + window
meas tran qpos  integ i(vsumi) from=$&tfirst to=$&endfirst
meas tran vpos  avg across     from=$&tfirst to=$&endfirst
meas tran qneg  integ i(vsumi) from=$&tsecond to=$&endsecond
meas tran vneg  avg across     from=$&tsecond to=$&endsecond
let rpos = vpos*window/qpos/1e9
let rneg = vneg*window/qneg/1e9
let reff = (rpos + rneg)/2
echo "reff_gohm = $&reff"
echo "reff_pos_gohm = $&rpos"
echo "reff_neg_gohm = $&rneg"
.endc
.end
