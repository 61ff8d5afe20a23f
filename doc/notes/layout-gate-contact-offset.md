# Transistor generator shifts the channel without its lower gate contact

The first tswitch layout failed LVS with both PMOS wells unconnected, and
Magic reported li spacing and mcon enclosure errors on every guard ring tie.

Cause: with `botc 0` the kit's MOSFET generator leaves off the lower gate
contact and shrinks the cell from below, but keeps the origin at the centre
of the new bounding box. The channel, the source and drain pads and the
guard ring strips therefore move relative to the `device` origin (for a
W = 2 um PMOS the pads span -1.18 to 0.82 um and the ring strips sit at
+/-1.57 to 1.74 um, not +/-1.745 to 1.915 um). Ties drawn from the
symmetric cell's numbers missed the rings.

Fix: the offsets were read from the generated .mag of each size with the
options actually used, and the wire rows of tswitch are set from them.
