* ============================================================================
* ccia.spice   capacitively coupled amplifier with its servo input network
* ============================================================================
* OTAOUT and VAMP are one node at the level above. They are separate ports
* so that a loop-gain bench can place its probe between them.

.subckt ccia VIN VR VCM VINT RANGE RST RSTB IOTA IGUARD OTAOUT VAMP VDD VSS

* ---------------------------------------------------------------- amplifier
xota      sumb suma OTAOUT IOTA VDD VSS                    ota_main

* ---------------------------------------------------------------- inverting node
* MIM unit 7 um x 7 um (about 102 fF), top plate on the summing node
xc1a      suma VIN    sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=67
xc1b      suma c1b    sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=133
xc2       suma c2b    sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
xcdummy   suma VCM    sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=9
xsw1b     c1b VIN VR RANGE VDD VSS                         range_switch
xswc2     c2b VAMP VCM RST VDD VSS                         range_switch
xra       suma VCM guard VSS                               bias_res
xrsta     suma VCM RSTB guard VSS                          reset_switch
cwire_a   suma VSS 50f

* ---------------------------------------------------------------- non-inverting node
* C3a is 0.05 of C1a, three units and a 4.08 um square. C3b brings C3 to
* ten units with six units and a 5.615 um square. The two squares add up to
* one unit at every capacitor corner, so both nodes keep the same total.
xc1r      sumb VR     sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=200
xc3a      sumb vintr  sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=3
xc3a_part sumb vintr  sky130_fd_pr__cap_mim_m3_1 w=4.08 l=4.08 m=1
xc3b      sumb c3b    sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=6
xc3b_part sumb c3b    sky130_fd_pr__cap_mim_m3_1 w=5.615 l=5.615 m=1
xswc3     vintr VINT VCM RST VDD VSS                       range_switch
xsw3b     c3b vintr VCM RANGE VDD VSS                      range_switch
xrb       sumb tap guard VSS                               bias_res
xrstb     sumb VCM RSTB guard VSS                          reset_switch
cwire_b   sumb VSS 50f

* ---------------------------------------------------------------- guard
* One buffer of the two nodes' mean drives every well that holds a
* diffusion on suma or sumb. Its offset then reaches both nodes alike.
xguard    suma sumb guard IGUARD VDD VSS                   guard_buf

* ---------------------------------------------------------------- servo divider
* tap = VCM + (VINT - VCM) x C3/C_total, so that the bias element into sumb
* carries the same share of vint as the capacitors and the injection is
* flat. Ratios 1/21.0 and 1/62.7 with the kit's end resistance included.
xrdlo     tap VCM     VSS sky130_fd_pr__res_high_po_0p35 l=212
xrdmid    near tap    VSS sky130_fd_pr__res_high_po_0p35 l=4258
xrdhi     far near    VSS sky130_fd_pr__res_high_po_0p35 l=8880
xswd      VINT near far RANGE VDD VSS                      range_switch

.ends ccia
