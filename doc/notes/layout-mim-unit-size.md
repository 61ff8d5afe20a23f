# MIM units larger than the generator draws

The kit's Magic generator for sky130_fd_pr__cap_mim_m3_1 draws at most
30 um x 30 um. Two schematic capacitors were larger: ota_integ's load CL
(two units of 32 um, 2048 um2) and pulse_gen's reset hold CR2 (one unit
of 50 um, 2500 um2). They were redrawn in the schematics as four units
each, CL of 22.6 um (2043 um2) and CR2 of 25 um (2500 um2), before the
layout was drawn, so the schematic and the layout hold the same units.
CL's area is 0.25 % lower and its perimeter larger; with 0.19 fF/um of
perimeter the total stays within 0.5 % of the old value.
