* ============================================================================
* linear_fixture.inc   channel with the resistor at its effective value
* ============================================================================
* The servo core sits with its clock low, so the T-switch is open, and an
* ideal 40 GOhm from vfilt to sumi stands for the sampled resistor, as for
* .noise and .ac, where ngspice cannot sample. Three probe pairs sit in the
* loops at zero value: amp (OTA output to vamp), servo (integrator output
* to the amplifier's vint input) and integ (integrator output to C_int).
* The bench drives vsig (the bridge signal), vcommon (moved on both inputs)
* and range_src. SETTLE is low unless the bench raises settle_level, which
* closes the core's own 1 MOhm, and a bench for that mode takes reff out.

.include ../spice/ccia.spice

.param reff = 40g
.param settle_level = 0

vsupply   vdd 0 {vdd}
vreference ref_src 0 1.2
rreference ref_src ref 100

* ---------------------------------------------------------------- bridge
* Thevenin form of the half-bridge (650 Ohm) on each input
vbridge   vbr0 0 {vdd/2}
ecommon   vbr vbr0 vcommon 0 1
esignal_i vin_s vbr vsig 0 -0.5
esignal_r vr_s vbr vsig 0 0.5
rbridge_i vin_s vin 650
rbridge_r vr_s vr 650

* ---------------------------------------------------------------- references
xbias     iota iint icmp iaaf ipg iguard ivcm ithr vdd 0   bias_gen
xladder   ref ref_hi ref_cm ref_lo 0                       ref_ladder
xvcm      ref_cm vcm ivcm vdd 0                            vcm_buf
xdcm      vcm 0       sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=49

* ---------------------------------------------------------------- amplifier
rrange    range_src range 200
xamp      vin vr vcm servo_b range 0 vdd iota iguard amp_a amp_b vdd 0   ccia
vprobe_amp amp_b amp_a dc 0 ac 0
iprobe_amp 0 amp_b dc 0 ac 0
cwire_amp amp_b 0 100f
xthr      vfilt ref_hi ref_cm vth_hi vth_lo ithr vdd 0      threshold_ref
xcmp      amp_b vth_hi vth_lo out icmp settle vdd 0        comparator
cout      out 0 50f

* ---------------------------------------------------------------- operating point aid
* Each 1e18 H inductor lies across a bias element. It is a short at DC, so
* the operating point puts suma and sumb on their attractors, which Newton
* cannot find through elements of TOhm. At 1 mHz it is 6e15 Ohm, above the
* elements at tt and fast_hot and far above the nodes' 21 pF at every
* frequency that the benches read.
lhold_a   xamp.suma vcm 1e18
lhold_b   xamp.sumb xamp.tap 1e18

* ---------------------------------------------------------------- servo
vsettle   settle 0 {settle_level}
xaaf      amp_b vfilt settle iaaf vdd 0                    aa_filter
xcf       vfilt 0     sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=490
reff      vfilt sumi {reff}
xservo    vfilt sumi int_a vcm 0 settle range 0 vdd iint ipg rst_open rstb_open vdd 0   servo_core
* S2's n-well on VCM to the substrate, as drawn (2.11 x 2.34 um); Magic
* extracts no well diode.
dwell_s2  0 vcm     sky130_fd_pr__model__parasitic__diode_ps2nw area=4.94 perim=8.9
vprobe_servo servo_b int_a dc 0 ac 0
iprobe_servo 0 servo_b dc 0 ac 0
vprobe_integ integ_b int_a dc 0 ac 0
iprobe_integ 0 integ_b dc 0 ac 0
xcint     sumi cint_plate sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=980
xrint     cint_plate integ_b 0 sky130_fd_pr__res_high_po_0p35 l=90
