# Well diode in a drawn block's schematic

S2's n-well sits on VCM, so tswitch carried a ps2nw diode from VSS to VCM
in its schematic, sized for a 2 um x 2 um well. A first check of a probe
cell drawn the same way failed LVS with "model__parasitic__diode_ps2nw: 0
in the layout, 1 in the schematic": Magic's sky130A extraction rules have
no n-well to substrate device, so a drawn block can never hold one.

The diode now sits at the level above, beside every instance of
servo_core (spice/tooth_afe.spice, the servo and linear fixtures and the
core_leak bench), sized from the drawn well: 2.11 um x 2.34 um, area
4.94 um2 and perimeter 8.9 um. It loads only VCM, which the VCM buffer
drives, and carries no current into sumi.
