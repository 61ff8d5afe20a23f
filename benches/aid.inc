* ============================================================================
* aid.inc   operating-point aid across the bias elements
* ============================================================================
* A 1 nS conductance across each bias element during the operating point
* puts suma on VCM and sumb on the tap, which Newton cannot find through
* elements of TOhm. The channel's own rest lies within a millivolt of that
* state (rest bench and the summing-node design note). The aid is gone from
* the first nanosecond on.
bhold_a   xdut.xamp.suma xdut.vcm i = v(xdut.xamp.suma, xdut.vcm)*1n*(time < 1n)
bhold_b   xdut.xamp.sumb xdut.xamp.tap i = v(xdut.xamp.sumb, xdut.xamp.tap)*1n*(time < 1n)

