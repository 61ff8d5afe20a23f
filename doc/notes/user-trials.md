# The channel as a user runs it

Beyond the benches' rows, the channel with the comparator's SETTLE hold
was run at tt on the decks of `signoff/user/user.toml`, which CI does not
run (`signoff sim signoff/user/user.toml trial_rates trial_first
trial_offset trial_moving overload --corner tt`, on the working tree whose
circuit equals this one). Each counts the rising edges of OUT in every
tooth period with scripts/teeth.tcl.

| trial | tooth | periods | edges in each period |
|-------|-------|---------|----------------------|
| trial_rates | 1.5x at 5, 10, 20 and 50 Hz, 1 mV range | 4 each | exactly 1 |
| trial_rates | 1.5x and 1.2x at 5 kHz | 40 each | exactly 1 |
| trial_first | 1.5x at 1 kHz starting on its mean going up, right after SETTLE | 20 | exactly 1 |
| trial_first | the same at 2 Hz | 3 | none |
| overload | 1 kHz at 20x for 10 ms, then 1.5x | 19 | exactly 1 |
| trial_offset | 1.5x at 100 Hz, V_in 25 mV above V_R from 0.5 s, at a 50 us step | 400 | none from 0.5025 to 3.2925 s (279 periods), exactly 1 in every other |
| trial_moving | 1.5x at 1 kHz through SETTLE, SETTLE falling at the tooth's mean going up or down | 40 each, from 5 ms | exactly 1 |
| trial_moving | the same, SETTLE falling at the tooth's peak | 40 | 3 edges, none before 42 ms (38 ms after SETTLE) |
| trial_moving | the same, SETTLE falling at the tooth's trough | 40 | 1 edge, at 44.1 ms (OUT rose at 4.95 ms, before the counted periods, and stayed high until 43.7 ms) |

A first run of trial_rates at a step of a fiftieth of the period showed a
doubled edge at 50 Hz with OUT falling at +0.16 mV of signal, which is a
step artifact, and the trials now step at a two-hundredth of the period.
The restart bench showed the same kind of artifact at a 1 ms step
(glitches of 1 us on OUT between 1 ms steps across a 200 Hz tooth) and at
100 us (OUT low for 2.5 us at the tooth's mid level, tooth 33 at tt), and
it steps at 50 us, where its rows were met at all three corners.

So the channel serves teeth from about 5 Hz to 5 kHz, the first tooth
after SETTLE and an overload. It is blind while vint takes up an offset
that arrives while running (about 2.8 s for 25 mV at 100 Hz) and below
about 4 Hz. It is also blind for about 40 ms when SETTLE ends while the
wheel turns and the tooth is away from its mean, because the filter
bypass leaves vfilt, and so the centre of both thresholds, at vamp's
value at that moment. That case is open in `signoff/pending`.
