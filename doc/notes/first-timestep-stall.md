# Transients stalled at the first time step

With the operating point solved, transients stopped with "Timestep too
small" at the first time points, naming the bridge node or an inner node of
a bias element.

Cause: two things. A 1e18 H inductor as the operating point aid put entries
of 1e31 into the matrix at the first step, next to the bridge's nonlinear
resistors. Separately, the inner nodes of the bias elements sit on
femtoampere currents and femtofarad junctions, and the time step collapsed
on them once the comparator switched.

Fix: the transient benches use a conductance that switches off at 1 ns in
place of the inductor, and the configuration adds rshunt of 1e18 Ohm (under
2 aA at any node), while the channel benches set vntol to 10 uV. The known
answers (an ideal 40 GOhm read as 40.0 GOhm, an open T-switch below 1e-5 pA)
show that neither moves the femtoampere figures.

The known answers come from `signoff sim signoff/tooth_afe.toml dcr_known
leak_known` at tt, slow_cold and fast_hot.

The guarded bias elements have no inner nodes, and rshunt was taken out
with them. Its 1e-18 S to ground draws about 1e-18 A from a summing node at
0.9 V, more than an element carries at tt with 1 mV across it (about
4e-19 A).
