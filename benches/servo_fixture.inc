* ============================================================================
* servo_fixture.inc   servo_core with its real neighbours
* ============================================================================
* The bench drives vfilt_src, clk_src and settle_src.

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

.include core_integrator.inc

* ---------------------------------------------------------------- amplifier as load
* C3 and the servo divider of the amplifier in the 1 mV range, which load
* vint most. The amplifier itself is left out: without its servo it has no
* operating point.
xc3       vcm vint    sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=10
xrdlo     tap vcm     0 sky130_fd_pr__res_high_po_0p35 l=212
xrdmid    vint tap    0 sky130_fd_pr__res_high_po_0p35 l=4258
