# Trip benches' lead-in

The trip benches ran 105 (1 mV) and 265 (3 mV) clock periods of
duty-cycled operation before the triangle, so that the current into sumi
had built its offset at vamp over three servo time constants. Those runs
made CI take 2670 to 2846 s against 30 minutes.

Cause: the length was set when the comparator's thresholds were fixed, so
the baseline's offset entered the trip point in full. The thresholds now
ride on vfilt, and a baseline offset moves them with it.

Fix: the trip and trip_offset benches run 20 periods. The trip_lead benches
read both ranges after 20 periods and after three servo time constants at
slow_cold and fast_hot, and their rows allow 2 % of change.

Evidence, from `signoff sim` at fast_hot on two mismatch seeds with the PWL
clock, as the change of the positive and negative trip points from the long
lead-in to 20 periods:

| range | lead-in          | baseline walk | trip change, seed 1 | trip change, seed 2 |
|-------|------------------|---------------|---------------------|---------------------|
| 1 mV  | 20 against 100   | 0.6 / 0.8 mV  | -0.13 % / +0.17 %   | +0.97 % / -0.42 %   |
| 3 mV  | 20 against 300   | 1.0 / 1.0 mV  | -0.18 % / +0.26 %   | +0.09 % / +0.30 %   |

The changes are of the size of the reading's own scatter. Moving every
forced time point of the triangle by 2.5 us moved single readings by up to
0.35 %, and points every 0.25 us around the crossings did no better, so the
scatter comes from the step control on vamp (a reltol of 1e-3 is 0.9 mV
against the 200 mV threshold) and not from the grid.

The sensitivity to the baseline is read from trip_offset, which holds vfilt
54 to 132 mV from VCM at fast_hot while its trip points stay within 2.5 %
of the plain ones: about 0.02 % per mV. At the leakage limit of 0.25 pA and
the highest R_eff (86 GOhm, ss at -40 C with low passives), the settled
offset is 22 mV, so even a lead-in that had covered none of it would leave
under 0.5 % in the trip point.

In the clean-clone CI run of ee6b8f4 the lead rows read -0.27 to +0.61 %
at slow_cold and fast_hot, and that run took 750 s on 8 cores. Its known
answers (an ideal 40 GOhm read as 40.0007 to 40.0012 GOhm, an open T-switch
as 2.1e-6 pA) equal those of the run of 17ae3ae, and its fast_hot sample 1
reads the rising 1 mV trip point as 0.9889 mV against 0.9913 mV then.
