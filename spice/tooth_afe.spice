* ============================================================================
* tooth_afe.spice   GMR tooth-detection channel, top level
* ============================================================================
.include ccia.spice

.subckt tooth_afe VDD VSS VIN VR REF CLK RANGE TRIM1 TRIM0 SETTLE OUT

* ---------------------------------------------------------------- bias and references
xbias     iota iint icmp iaaf ipg iguard ivcm ithr VDD VSS   bias_gen
xladder   REF ref_hi ref_cm ref_lo VSS                     ref_ladder
xdhi      ref_hi VSS  sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=10
xdcm_ref  ref_cm VSS  sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=10
xdlo      ref_lo VSS  sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=10

* ---------------------------------------------------------------- common mode
* The ladder's taps drive gates only. Every DC load of VCM hangs on vcm.
xvcm      ref_cm vcm ivcm VDD VSS                          vcm_buf
xdcm      vcm VSS     sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=49

* ---------------------------------------------------------------- amplifier
xamp      VIN VR vcm vint RANGE rst rstb iota iguard vamp vamp VDD VSS   ccia
cwire_amp vamp VSS 100f

* ---------------------------------------------------------------- servo
xaaf      vamp vfilt SETTLE iaaf VDD VSS                   aa_filter
xcf       vfilt VSS   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=490
xservo    vfilt sumi vint vcm CLK SETTLE RANGE TRIM1 TRIM0 iint ipg rst rstb VDD VSS   servo_core
* S2's n-well on VCM to the substrate, as drawn (2.11 x 2.34 um); Magic
* extracts no well diode.
dwell_s2  VSS vcm   sky130_fd_pr__model__parasitic__diode_ps2nw area=4.94 perim=8.9
* The resistor in series with C_int turns the integrator's right-half-plane
* zero (gm over C_int) into a left-half-plane one near 30 kHz, which the
* SETTLE loop needs. It must stay above 1/gm of ota_integ at every corner.
xcint     sumi cint_plate sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=980
xrint     cint_plate vint VSS sky130_fd_pr__res_high_po_0p35 l=90

* ---------------------------------------------------------------- comparator
* Thresholds ride on the filtered baseline, vfilt plus and minus a resistor
* ratio of REF, so a slow drift of vamp's baseline leaves the trip point.
xthr      vfilt ref_hi ref_cm vth_hi vth_lo ithr VDD VSS    threshold_ref
xcmp      vamp vth_hi vth_lo OUT icmp SETTLE VDD VSS       comparator

.ends tooth_afe
