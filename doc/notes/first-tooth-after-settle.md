# First tooth lost when OUT left SETTLE high

A 1.5x tooth at 1 kHz that starts on its rising half 0.5 ms after SETTLE
falls gave 19 rising edges in its 20 periods, not 20, whenever OUT was high
at the end of SETTLE. The benches first_settle (SETTLE raised for 2 ms on a
running channel with OUT low) and first_powerup (from 0 V in 10 us with
V_in 25 mV below V_R, SETTLE 0.1 ms after VDD is up) gave these counts
before the fix.

| Bench | Range | tt | slow_cold | fast_hot |
|-------|-------|----|-----------|----------|
| first_settle | 1 mV | 20 | 20 | 20 |
| first_settle | 3 mV | 20 | 19 | 20 |
| first_powerup | 1 mV | 19 | 19 | 20 |
| first_powerup | 3 mV | 19 | 19 | 19 |

Every 19 had OUT at VDD when the tooth started, and its first period gave
no edge. The other 19 periods each gave exactly one.

Cause: SETTLE's rising edge fires the reset, which opens the amplifier's
loop. During the reset vamp drifted 100 to 200 mV below VCM while vint
climbed, and when the reset ended vamp kicked toward the upper rail (to
1.76 V at tt and 1.61 V at slow_cold in the 1 mV range of first_settle),
so OUT went high. The filter bypass keeps vfilt, and so both thresholds,
on vamp, and once the servo had brought vamp back to VCM it sat between
the thresholds, where the hysteresis kept whatever state the kick had
left. Whether OUT came back low was a race between vamp and vfilt, so it
changed with corner, range and starting state. Nothing in the channel set
OUT to the gap state before the first tooth.

Fix: the comparator takes SETTLE. An inverter and a PMOS of W 0.42 um and
L 1 um hold its second-stage output (drive) at VDD while SETTLE is 1, so
OUT is low and the mux selects VTH_HI, whatever the reset does to vamp.
The hold fights only the second stage's 1 uA load and adds no current
path. When SETTLE falls, vamp is within 10 mV of VCM and about 200 mV
below VTH_HI, so the comparator's own decision is low as well and OUT
stays low. A first idea, an NMOS pulling the first-stage output to VSS,
was dropped because the input device on that side then conducts from the
tail into the pulled node, the tail leaves its current source's control,
and tens of microamperes flow through the load mirror.

With the hold, both benches gave 20 in both ranges at all three corners,
and upper_rail gave 20 in both ranges at all three corners, where it had
given 21 at slow_cold in the 3 mV range.

The counts come from `signoff sim signoff/tooth_afe.toml first_settle
first_powerup --corner tt,slow_cold,fast_hot`, before and after the change,
and upper_rail from the same command after it. vamp, vint and the reset
were read from a rerun of the first_settle run folders at tt and slow_cold
that also wrote those nodes.
