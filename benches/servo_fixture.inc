* ============================================================================
* servo_fixture.inc   servo_core with its real neighbours
* ============================================================================
* The bench drives vfilt_src, clk_src and settle_src. The current into the
* integrator's summing node is i(vsumi), taken between the core and C_int.

vsupply   vdd 0 {vdd}
vreference ref_src 0 1.2
rreference ref_src ref 100

* ---------------------------------------------------------------- references
xbias     iota iint icmp iaaf ipg iguard ivcm ithr vdd 0   bias_gen
xladder   ref ref_hi ref_cm ref_lo 0                       ref_ladder
xvcm      ref_cm vcm ivcm vdd 0                            vcm_buf
xdcm      vcm 0       sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=49
rcmp      icmp 0 100k
raaf      iaaf 0 100k
rota      iota 0 100k
rguard    iguard 0 100k
rthr      ithr 0 100k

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

* ---------------------------------------------------------------- amplifier as load
* C3 and the servo divider of the amplifier in the 1 mV range, which load
* vint most. The amplifier itself is left out: without its servo it has no
* operating point.
xc3       vcm vint    sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=10
xrdlo     tap vcm     0 sky130_fd_pr__res_high_po_0p35 l=212
xrdmid    vint tap    0 sky130_fd_pr__res_high_po_0p35 l=4258
