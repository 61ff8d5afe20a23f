# No operating point at slow_cold after the reset timer grew

The reset one-shot had to grow from 3 us to about 0.3 ms for the 5 V reset
switches, and the first cut of it discharged the timer through four
nfet_01v8 of W 0.42 um and L 20 um in series. Every transient bench then
lost its operating point at slow_cold (op, channel, range_change, dcr,
leak), while the small-signal benches, which hold no pulse_gen, converged.

Cause: the stack itself. With the old single discharge device the dcr
bench converged at slow_cold, and with the stack and the old timer
capacitors it failed. A DC sweep of one W 0.42 um, L 20 um device at ss
showed a fivefold current step between 1.3 V and 1.4 V of gate drive, so
that bin of the kit's model is not smooth at -40 C.

Fix: eight devices of W 1 um and L 16 um in series (the size the first cut
used alone) discharge a 50 um square MIM of about 5 pF at IB/64.

That capacitor then charged to only 0.33 V at slow_cold and 0.99 V at tt
within the triggers' 120 ns windows, so the reset did not fire at
slow_cold and lasted 100 us at tt. The first cut's 3 us timer now makes a
kick that charges the 5 pF hold node through a W 4 um PMOS, and the stack
drains that node. The reset then lasts 514, 386 and 286 us at slow_cold,
tt and fast_hot, over eight time constants of the reset switch at
slow_cold.

The failures come from `signoff sim signoff/tooth_afe.toml op channel
range_change dcr leak --corner slow_cold`, the trials from the same dcr
bench on a scratch copy of the tree, and the widths from a scratch deck of
pulse_gen and bias_gen with SETTLE and RANGE edges at the three corners.

Under mismatch the clean-clone sign-off run then lost the trip bench's
operating point at slow_cold in 12 of its 48 runs, and ngspice's transient
start left the reset active and vamp at a rail. The hold node rests at
0 V, drained by 15 nA against pull-ups of microamperes, and Newton fails
on it: with the same sample, the operating point converged with a 125 nA
drain on the node, or with the kick's PMOS on a dummy node, and pulse_gen
alone converged with the 15 nA drain. The transient benches therefore
hold the node at its own DC value during the operating point (`.ic`),
which converges by gmin stepping for that sample.

Another seed (14) still failed Newton with every node of the reset timer
held, and passed with the first cut's pulse_gen, so the whole channel's
Newton at slow_cold is marginal and tips with small changes. The failing
runs ended inside the reset because ngspice's transient start ran only
10 us. The configuration now gives that start 2 ms (`optran`), longer than
the reset and the SETTLE servo's settling, and for seed 14 it ends with
vamp on sumi, RST low and the summing nodes on VCM, the state that the aid
gives by Newton.

The trials come from copies of those runs' decks (trip, slow_cold, seeds 2
and 14) with pulse_gen's netlist or the options edited.
