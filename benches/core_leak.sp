* core_leak.sp   mean current into sumi of the servo core alone
* ============================================================================
* Bench sources stand for the channel's references: VCM as a buffer output
* behind 100 Ohm with its decoupling MIM, 1 uA bias currents with a
* mirror's output resistance, and the filter output held at VCM through
* 10 MOhm onto C_f, so no voltage lies across the resistor.

vsupply   vdd 0 {vdd}

* ---------------------------------------------------------------- references
* One 0.9 V source feeds VCM and, through the filter's 10 MOhm, vfilt.
vcommon   vfilt_src 0 0.9
rcommon   vfilt_src vcm 100
xdcm      vcm 0       sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=49
iinteg    vdd iint    dc 1u
rinteg    vdd iint    100meg
ipulse    vdd ipg     dc 1u
rpulse    vdd ipg     100meg

* ---------------------------------------------------------------- controls
.include clock.inc
vsettle   settle_src 0 pwl(0 {vdd} 2m {vdd} {2m + 10n} 0)

.include core_integrator.inc

* ---------------------------------------------------------------- window
* Four whole periods from 10 ms after the first clock edge
.param tfirst = 11m
.param window = 80m
.csparam tfirst = {tfirst}
.csparam window = {window}
.csparam tstop = {tfirst + window + 1m}

.control
save i(vsumi)
tran 1m $&tstop 0 1m
let endfirst = tfirst + window
meas tran charge integ i(vsumi) from=$&tfirst to=$&endfirst
let current = abs(charge/window)*1e12
echo "mean_pa = $&current"
.endc
.end
