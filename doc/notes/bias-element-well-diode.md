# Bias element read 210 GOhm at fast_hot

The bias_element bench read 210 GOhm at +50 mV and a negative value at
-50 mV at fast_hot for the 5 V PMOS element, which single-device runs put
at several TOhm.

Cause: the bench tied the element's guard port to the driven end, so the
well's ps2nw diode to the substrate (about 0.3 pA at 85 C) was counted in
the element's current. In the channel the guard buffer supplies it.

Fix: the guard port has a source of its own at the same voltage. The
element then reads 6.4 TOhm at +50 mV and 1.46 TOhm at -50 mV.

The figures come from `signoff sim signoff/tooth_afe.toml bias_element
--corner fast_hot` before and after the fix.
