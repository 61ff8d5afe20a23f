* leak.sp   mean current into sumi with no voltage across the resistor
* ============================================================================
.include servo_fixture.inc
.include charge.inc

* The filter output sits at VCM, so only leakage and injection remain.
ecommon   vfilt_src 0 vcm 0 1
vsettle   settle_src 0 pwl(0 {vdd} 2m {vdd} {2m + 10n} 0)
.include clock.inc

.control
tran 1m $&tstop 0 1m
let endfirst = tfirst + window
meas tran charge integ i(vsumi) from=$&tfirst to=$&endfirst
let current = abs(charge/window)*1e12
echo "mean_pa = $&current"
.endc
.end
