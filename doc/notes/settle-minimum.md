# SETTLE shorter than the servo needs

The benches held SETTLE for 0.3 ms, while the datasheet asked for at least
1 ms, and at slow_cold in the 3 mV range trip_offset's 25 mV step left
vamp 109 mV off VCM when SETTLE ended. The residue then decayed over
seconds, hidden by the thresholds' ride on vfilt.

Two cases set the minimum. With the offset stepping in 20 us after SETTLE
starts (as trip_offset applies it), vamp came within 10 mV of VCM after
0.35 ms at the latest (slow_cold, 3 mV range, +25 mV) and sat at -6.1 to
+5.5 mV at 1 ms. With vint and vamp at the upper rail and SETTLE rising
from low, its rising edge fires the reset one-shot (0.3 to 0.55 ms). The
reset ties C2's and C3's driven plates to VCM, so the amplifier runs open
loop and sits at a rail while the servo resistor stays closed. vint then
runs to the lower rail during the reset and must come back once it ends.
At slow_cold in the 3 mV range vamp reached 10 mV of VCM about 1.2 ms
after SETTLE rose.

Fix: the datasheet's shortest SETTLE is 2 ms, and every bench holds SETTLE
for 2 ms. SETTLE then swallows the clock edge at 1 ms, so the trip benches
count their lead-in from the pulse at 21 ms, and the channel bench's two
triangles start 1 ms later, after SETTLE.

Holding the integrator during the reset would shorten the minimum, but
the pulse generator sits inside the drawn servo core, so it was not
changed here.

The figures come from exploratory versions of benches/settle_end.sp and
benches/upper_rail.sp with SETTLE held 5 ms and 3 ms, run with `signoff
sim` at the three corners, which wrote vamp minus VCM over time. The
upper-rail run read the channel bench's slow triangle (which then started
inside SETTLE) as a late residue of 18 mV, which is why the triangles now
start after SETTLE.
