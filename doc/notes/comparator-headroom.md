# Comparator without an edge above 1.2 V at slow_cold

With the thresholds riding on vfilt, the comparator's inputs can sit up to
1.3 V (vfilt 1.1 V plus 200 mV). At slow_cold (1.62 V, -40 C) the first-cut
comparator still switched at 1.15 V with 1.9 us of delay, took 9.5 us and
missed its level by 10 mV at 1.2 V, and gave no edge at 1.25 V and 1.3 V.

Cause: its load diode (lvt PMOS, W 2.52 um, L 20 um) sat 0.98 V below VDD,
so at high input common mode the amplifying node could no longer swing low
enough to turn on the next stage.

Fix: the loads M6 and M7 are lvt PMOS of W 10 um, L 4 um in two fingers,
and M8 matches them. The delay on a 1.4 mV/us ramp is at most 3.6 us at
slow_cold for inputs from 0.5 V to 1.3 V, and the offset sigma over 16
seeds is 1.3 to 1.6 mV, against 3 mV.

The figures come from scratch decks of the comparator alone with the
kit's models at the three corners, and from `signoff sim
signoff/tooth_afe.toml channel --corner tt` with the changed comparator.
