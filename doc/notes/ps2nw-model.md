# Well diodes unknown to the sign-off library

The first schematic with an explicit ps2nw diode stopped with "unknown
subckt" for the diode.

Cause: signoff loads the kit's combined model library, which carries no
ps2nw device, and turns every kit diode into a subcircuit call. The kit's
ngspice tree has the ps2nw model card, whose capacitances refer to two
corner multipliers that only the ngspice tree defines.

Fix: the configuration includes that model card from the kit and
spice/ps2nw.spice, which sets both multipliers to 1 and wraps the model
under the subcircuit name that the schematics place. The multipliers scale
junction capacitance only. A 4 um2 well at 0.9 V reverse reads 0.11 pA at
85 C, as expected.

The figures come from a scratch deck at ff, 85 C, and from `signoff sim
signoff/tooth_afe.toml rest --corner fast_hot`.
