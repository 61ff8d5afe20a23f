* core_leak.sp   mean current into sumi of the servo core alone
* ============================================================================
* Bench sources stand for the channel's references: VCM as a buffer output
* behind 100 Ohm with its decoupling MIM, 1 uA bias currents with a
* mirror's output resistance, and the filter output held at VCM through
* 10 MOhm onto C_f, so no voltage lies across the resistor.

vsupply   vdd 0 {vdd}

* ---------------------------------------------------------------- references
vcommon   vcm_src 0 0.9
rcommon   vcm_src vcm 100
xdcm      vcm 0       sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=49
rfilter   vcm_src vfilt 10meg
xcf       vfilt 0     sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=490
iinteg    vdd iint    dc 1u
rinteg    vdd iint    100meg
ipulse    vdd ipg     dc 1u
rpulse    vdd ipg     100meg

* ---------------------------------------------------------------- controls
.include clock.inc
rclk      clk_src clk 200
vsettle   settle_src 0 pwl(0 {vdd} 0.3m {vdd} {0.3m + 10n} 0)
rsettle   settle_src settle 200

* ---------------------------------------------------------------- core and integrator
xservo    vfilt sumi vint vcm clk settle 0 0 vdd iint ipg rst rstb vdd 0   servo_core
* S2's n-well on VCM to the substrate, as drawn (2.11 x 2.34 um); Magic
* extracts no well diode.
dwell_s2  0 vcm     sky130_fd_pr__model__parasitic__diode_ps2nw area=4.94 perim=8.9
vsumi     sumi sumi_cap 0

* Gear integration, because the trapezoidal rule leaves a ringing current in
* C_int after each edge, and its integral swamps femtoampere figures.
.option method=gear

* The integrator has no DC feedback of its own here. This conductance gives
* the operating point one and is gone from the first microsecond on.
bhold     vint sumi_cap i = v(vint, sumi_cap)*1n*(time < 1u)
xcint     sumi_cap cint_plate sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=980
xrint     cint_plate vint 0 sky130_fd_pr__res_high_po_0p35 l=90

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
