# Servo pulses lost between time points

While the CI time was being cut, a time-point count of one fast_hot trip
run showed that three of its twelve rising clock edges had no time point
inside them. In those periods the clock went from 0 V to VDD in one step of
about 13 us, the ramp of the pulse generator from VDD to 0 V in the same
step, and the T-switch never closed in the solution, so the period moved no
charge through the resistor. The dcr bench lost one pulse of the four in
each of its windows at slow_cold and fast_hot and one at tt.

Cause: the clock was an ngspice PULSE source with a 1 ms maximum step. For
some periods the source set no breakpoint at the end of its rising edge
(the period's start is found from the floor of time over period, which
rounds down there), and the step after the edge's start is a tenth of the
step before it. A 50 us maximum step lost the same pulses.

Fix: the clocked benches include benches/clock.inc, a PWL source with a
point at each corner of 300 periods, written by scripts/clock.tcl. Every
rising edge then has over 300 time points in its first 2 us.

| corner    | R_eff +25 mV, PULSE | R_eff -25 mV, PULSE | R_eff +25 mV, PWL | R_eff -25 mV, PWL |
|-----------|--------------------:|--------------------:|------------------:|------------------:|
| tt        |          46.1 GOhm  |          53.8 GOhm  |        45.8 GOhm  |        40.3 GOhm  |
| slow_cold |          67.9 GOhm  |          70.3 GOhm  |        50.9 GOhm  |        52.7 GOhm  |
| fast_hot  |          84.3 GOhm  |          66.3 GOhm  |        63.3 GOhm  |        49.7 GOhm  |

The figures come from the dcr bench under `signoff sim` at each corner on a
scratch copy with the time points written out, first with the PULSE clock
at a 1 ms and at a 50 us maximum step, then with the PWL clock.
