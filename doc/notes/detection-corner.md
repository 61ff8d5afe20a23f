# Detection corner set by the filtered baseline

The comparator compares vamp with vfilt plus and minus 200 mV, so the
channel sees vamp high-passed at the anti-alias filter's 4.8 Hz, ten times
the servo's own corner. On the guarded channel with the new filter bypass,
a first version of the 2 Hz bench (both ranges in one deck, since split
into slow_1mv and slow_3mv) gave no rising edge in any of three periods of
a 1.5x tooth at 2 Hz in either range at tt, and read the trip amplitude as
2.44 mV (1 mV range) and 7.56 mV (3 mV range).

Cause: a reference that follows the signal path's own low-pass sets the
channel's low corner. It had been chosen so that the trip point ignores
the baseline error that the servo builds while it holds an offset (54 to
132 mV at fast_hot), and it also re-centres the thresholds within a tooth
when a wheel starts from rest on a gap.

Fix, not yet in the channel: the thresholds are centred on the mid level
between vamp's last peak and last trough (peak_ref), each held on 20 pF.
The peak is re-armed at each rising edge of OUT and the trough at each
falling edge, so each holds the extreme of the current half cycle. Both
follow vamp only inside vfilt plus and minus 200 mV (a second
threshold_ref on vfilt), so a fast tooth sees vfilt as before while a slow
tooth, which vfilt follows, sees its own extremes. The re-arm ties the
peak to the window's lower edge (the trough to its upper edge), and a
gated attack of 5 V/ms brings it back to vamp. SETTLE holds the same
switches, so the held nodes start on vamp. A switched capacitor clocked by
CLK (peak_droop) pulls both toward vamp with a time constant of 3.4 to
4.4 s.

That first cut is kept on the branch `threshold-centre`. With it in the
channel, `signoff sim` of the 2 Hz benches gave one rising edge in every
period and trip amplitudes within 3.5 % of nominal at all three corners,
and the overload, restart and channel benches met their rows at all three
corners. It is not in the channel on main because a nominal trip run at tt
takes 334 s with it against 76 s without, which would take CI to about an
hour. The design review's section on the threshold-reference plan gives
the figures and what must change.

The variants below were tried on a behavioural emulation of the loop
(sampled servo, aa_filter as a limited gm-C, vamp's clip levels, the
reference, a comparator with 0 and plus or minus 9 mV of offset, R_eff 34
to 86 GOhm) before any was drawn. It is a Python script used for the
design reviews and is not part of the project.

| variant | wheel from rest, teeth lost from the 2nd | overload, periods lost | 2 Hz trip amplitude | spikes |
|---------|------------------------------------------|------------------------|---------------------|--------|
| thresholds on vfilt (the guarded channel) | 0 | 0 (the emulation has no bypass leak) | no edge | none lost |
| peak and trough with droop toward their mean, 4 s | 17 to 288 | up to 1360 with 9 mV offset | about +3 % | 82 to 458 periods |
| re-arm on OUT's edges, no window | 0 | 288 | not run | not run |
| re-arm, window VCM plus and minus 500 mV, preset to plus and minus 200 mV | 1 to 13 | 10 to 150 | -8.4 to +2.3 % | none lost |
| re-arm, window vfilt plus and minus 200 mV, preset | 1 to 13 | 0 | -8.4 to +2.3 % | none lost |
| re-arm, window vfilt plus and minus 200 mV, clear to vamp (chosen) | 0 | 0 | -8.4 to +2.3 % | none lost |
| the same, re-armed to the window's near edge | 0 | 0 | +6.6 to +30.5 % | none lost |
