# Single-stage integrator: swing and effective resistance

ota_integ became a single-stage current-mirror OTA. Two of its figures
moved away from the plan.

Gain at the top of the swing. At 1.62 V the DC gain stays at or above
40 dB only from 0.20 V to 1.465 V (slow_cold) and 0.24 V to 1.446 V (tt);
at 1.5 V it is 32 dB and 27 dB. The input moves 1.8 mV (slow_cold) and
2.4 mV (tt) between 0.9 V and 1.5 V out. A 25 mV offset with its rest
needs 0.4 V to 1.4 V, which keeps 40 dB. Widening the output mirror by
three gained 20 mV of range and cost 5 degrees of margin, so it was not
done. The 2 mV reach sumi and S2's junction, and vfilt under the
thresholds, where they cancel.

Effective resistance. The dcr bench read 42.6 and 38.4 GOhm at tt with the
two-stage block and reads 61.1 and 53.8 GOhm (tt) and 84.4 and 66.3 GOhm
(fast_hot) with the single stage. Cause: the OTA needs a 4.2 pF load to
hold its loop on C_int below its mirror poles, which puts its closed-loop
time constant near 0.25 us, half of the 500 ns pulse, so sumi does not stay
on VCM during the pulse and each pulse moves less charge. The dcr rows
(at least 15 GOhm) hold, and the servo corner falls. The trip benches'
265 periods in the 3 mV range are then about two servo time constants at
fast_hot, not three. The thresholds ride on vfilt, so the settled baseline
no longer enters the trip point.

The figures come from the integrator's scratch decks at the three corners
and from `signoff sim signoff/tooth_afe.toml dcr --corner tt` and
`--corner fast_hot`.
