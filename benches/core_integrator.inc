* ============================================================================
* core_integrator.inc   servo_core with C_int and the filter output
* ============================================================================
* The including bench drives vfilt_src, clk_src and settle_src, and supplies
* vdd, vcm, iint and ipg. The current into the integrator's summing node is
* i(vsumi), taken between the core and C_int.

* ---------------------------------------------------------------- filter output
rfilter   vfilt_src vfilt 10meg
xcf       vfilt 0     sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=490

* ---------------------------------------------------------------- core and integrator
rclk      clk_src clk 200
rsettle   settle_src settle 200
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
