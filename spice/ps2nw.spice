* ============================================================================
* ps2nw.spice   n-well to substrate diode for ngspice
* ============================================================================
* The kit's combined model library has no ps2nw device, so the kit's own
* ngspice model card is included by the sign-off configuration and wrapped
* here under the name that the schematics place. Its two multipliers scale
* junction capacitance only, and stand at their nominal value of 1.

.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1

* area in um2, perim in um
.subckt sky130_fd_pr__model__parasitic__diode_ps2nw a c area=1 perim=1
dwell a c sky130_fd_pr__model__parasitic__diode_ps2nw area={area} pj={perim}
.ends
