# Figures that moved with the extracted core

The clean-clone .ci/run of commit 1522fb6 was the first to simulate
servo_core from its capacitance extraction (1385 fF of wiring) in every
bench that holds it. Against the clean-clone run of 6512cf2, which
simulated the schematic with 20 fF on sumi and 50 fF on vint, no row left
its limit. The figures that moved by more than the benches' own scatter
are given in the following table.

| Figure | Schematic (6512cf2) | Extracted (1522fb6) | Limit |
|---|---|---|---|
| R_eff, +25 mV, tt / slow_cold / fast_hot | 45.8 / 50.9 / 63.3 GOhm | 43.3 / 50.6 / 58.4 GOhm | at least 15 GOhm |
| R_eff, -25 mV, tt / slow_cold / fast_hot | 40.3 / 52.7 / 49.7 GOhm | 34.3 / 43.5 / 41.7 GOhm | at least 15 GOhm |
| mean current into sumi at 85 C, worst (fast_hot) | 0.052 pA | 0.083 pA | at most 0.25 pA |
| vamp baseline step per pulse, 1 mV / 3 mV range, worst | 0.20 / 0.069 mV | 0.31 / 0.11 mV | at most 2 mV |
| common-mode gain, worst (fast_hot) | 0.0146 | 0.0160 | at most 0.1 |
| SETTLE loop phase margin, 1 mV range, worst | 80.4 deg | 85.7 deg | at least 60 deg |
| output delay, 1 mV range, worst (slow_cold) | 8.99 us | 7.89 us | at most 20 us |
| rising trip point under mismatch, 1 mV range, worst | 1.053 mV | 1.061 mV | 0.75 to 1.25 mV |

Cause: the extraction adds capacitance on the resistor's far end and on
the T-switch's nodes (the resistor alone is 20 poly segments over the
substrate). Each pulse shares the charge of these nodes with sumi, which
acts as a conductance in parallel with the sampled resistor, so R_eff
falls, and the switch edges inject more charge, so the mean current and
the baseline step rise. The SETTLE loop's margin changed because the
linear benches now hold the drawn core, whose closed T-switch and resistor
replace the ideal 1 MOhm that they used before, and not only because of
the extraction. The changes of the common-mode gain and of the output
delay were not traced; the delay is read from one field crossing, so a
small shift of vamp's baseline against the clock can move it.

Fix: none needed. The lowest R_eff, 34.3 GOhm at tt with -25 mV, raises
the servo corner by about a sixth against the 40 GOhm design value, far
inside the 1.5 Hz limit. The core alone (core_leak, servo_core.toml) reads
0.074 to 0.077 pA at 85 C at the three corners in the same run.
