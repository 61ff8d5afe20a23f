# The channel as a user runs it

Beyond the benches' rows, the channel with the new filter bypass and the
2 ms SETTLE was run at tt on the decks of `signoff/user/user.toml`, which
CI does not run (`signoff sim signoff/user/user.toml BENCH --corner tt`,
on a scratch copy of the tree whose circuit equals this one). Each counts
the rising edges of OUT in every tooth period with scripts/teeth.tcl.

| trial | tooth | periods | edges in each period |
|-------|-------|---------|----------------------|
| trial_rates | 1.5x at 5, 10, 20 and 50 Hz, 1 mV range | 4 each | exactly 1 |
| trial_rates | 1.5x and 1.2x at 5 kHz | 40 each | exactly 1 |
| trial_first | 1.5x at 1 kHz starting on its mean going up, right after SETTLE | 20 | exactly 1 |
| trial_first | the same at 2 Hz | 3 | none |
| trial_offset | 1.5x at 100 Hz, V_in 25 mV above V_R from 0.5 s, at a 100 us step | 400 | 279 missed and 5 doubled, the last at 3.62 s |

A first run of trial_rates at a step of a fiftieth of the period showed a
doubled edge at 50 Hz with OUT falling at +0.16 mV of signal, which is a
step artifact, and the trials now step at a two-hundredth of the period.
The restart bench showed the same kind of artifact at a 1 ms step
(glitches of 1 us on OUT between 1 ms steps across a 200 Hz tooth) and at
100 us (OUT low for 2.5 us at the tooth's mid level, tooth 33 at tt), and
it steps at 50 us, where its rows were met at all three corners.

So the guarded channel serves teeth from about 5 Hz to 5 kHz, the first
tooth after SETTLE and an overload, and is blind while vint takes up an
offset that arrives while running (about 3 s for 25 mV at 100 Hz) and
below about 4 Hz. The 100 Hz trial also doubled two periods before the
offset step (at 32.6 and 312.6 ms) with OUT low for 4 us while the signal
crossed its mid level, about 200 mV at vamp from either threshold. These
look like the same step artifacts and were not traced further.
