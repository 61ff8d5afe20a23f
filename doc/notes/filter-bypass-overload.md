# Filter bypass leaking while vamp clips

A 1 kHz tooth at 20 times the trip point for 10 ms, followed by a 1.5x
tooth, left the channel without an edge for 45 ms at tt in the 1 mV range.
The overload bench on the guarded channel gave no rising edge in any of
the 19 periods that it reads after the overload.

Cause: aa_filter's SETTLE bypass was one nfet_01v8 and one low-Vt pfet
between vamp and vfilt. With vamp clipped at a rail, one of the two had
zero gate drive and conducted into the 50 pF filter capacitor: 10 nA at tt
and 0.8 uA at fast_hot with vamp at VDD, 43 to 107 pA at fast_hot with vamp
at 0 V. vfilt then moved by hundreds of millivolts in 10 ms, and the
thresholds, centred on vfilt, moved past the tooth's peaks.

Fix: each side of the bypass is two devices in series. While SETTLE is
low, a minimum-size clamp pulls their middle node to the far rail, so the
device next to vfilt has its gate at least 0.5 V (n side) or 0.3 V (p side)
beyond its source whatever vamp does. The series devices are twice as
wide, which keeps the on-resistance within 5 % (at most 14.4 kOhm at
slow_cold over vamp from 0.4 to 1.4 V), and the SETTLE loop's phase
margins stay at 85.7 to 89.6 degrees.

| vamp | vfilt | fast_hot before | fast_hot after | tt before | tt after |
|------|-------|-----------------|----------------|-----------|----------|
| VDD  | 0.5 / 0.9 / 1.3 V | +805 / +627 / +448 nA | -0.80 / -0.80 / -0.87 pA | +10.1 / +7.4 / +4.7 nA | below 0.01 pA |
| 0 V  | 0.5 / 0.9 / 1.3 V | -43 / -72 / -107 pA | -0.80 / -0.80 / -0.87 pA | -0.44 / -0.78 / -1.21 pA | below 0.01 pA |

What remains at fast_hot is the junction leakage of vfilt's own diffusion.
A clipped vamp now drains into the clamps instead, up to 1.3 uA at
fast_hot, which the amplifier supplies. With the filter alone and vamp
clipped for 10 ms, vfilt moved +833 mV at tt before and moves 139 mV
after, which is the transconductor's own limited output current.

The currents come from DC runs of aa_filter alone with vfilt held by a
source, and the margins from `signoff sim signoff/tooth_afe.toml
settle_loop` at the three corners on a scratch copy of the tree.
