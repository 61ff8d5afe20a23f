# True operating point needs a stepped aid

With the guarded summing nodes the transient benches still start from an
operating point found with a 1 nS aid across each bias element. The rest
bench must find the channel's own operating point with no aid at all.

A plain `op` with SETTLE asserted failed Newton, gmin stepping and source
stepping at fast_hot, and ngspice's transient fallback then printed a state
with vamp at 0.19 V and vint 51 mV from VCM. That state looked like a
result and was not one.

Cause: the servo's DC loop runs through R_B, a 5 V PMOS of about 3 TOhm at
fast_hot, so the Jacobian is nearly singular until some conductance holds
sumb. A 50-point sweep of the aid from 1 nS to zero with the default
50 iterations a point fell back to the transient start at 16 points.

Fix: the rest bench sweeps an aid of 10 pS times vaid to the fourth power
from vaid = 1 to exactly 0 in five points, with 1000 iterations a point,
gmin 1e-18 and abstol 1e-20. It prints its figures only when the last
point has no aid and vamp sits within 1 mV of sumi, which a transient
fallback does not give. At fast_hot each range takes about 40 s and the
four sweep variants tried agree on vint within 0.06 mV. At tt the last
point still falls back to the transient start, because the elements carry
about 4e-19 A there, so the row is held at fast_hot only.

The figures come from `signoff sim signoff/tooth_afe.toml rest --corner
fast_hot` and `--corner tt`, and from four copies of its deck with other
sweeps.
