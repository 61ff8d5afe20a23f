# Channel delay read from a level that holds the lag

With the single-stage integrator the channel bench printed a delay of
999.9 us at fast_hot with all 20 edges present: one output edge came
slightly before the tooth crossed the trip level read on the slow ramp, so
the delay ran to the previous crossing. The powerup bench of the first
cut already printed 1000 us the same way at fast_hot.

Cause: a trip level read on a ramp is the static level plus the ramp's
slope times the channel's lag. With the thresholds on vfilt the ramp has to
be fast, and its level then holds a large part of the lag. On a 4 uV/us
triangle the delay row would report 0.43 of the delay.

Fix: field.inc runs two triangles of equal amplitude over frequency, whose
slopes differ by four, and edges.tcl takes the lag out of the two levels
before it times the tooth edges. The channel bench then reads 6.2 us at tt
and 5.3 us at fast_hot in the 1 mV range, and static levels of 0.999 and
-1.006 mV at tt.

The figures come from `signoff sim signoff/tooth_afe.toml channel --corner
fast_hot` with the old and the new stimulus, and from `--corner tt`.
