* settle_loop.sp   phase margin of the servo loop while SETTLE is asserted
* ============================================================================
.include linear_fixture.inc

* SETTLE bypasses the filter and holds the core's resistor closed, so the
* loop runs 40000 times faster than in normal operation. The ideal effective
* resistor is taken out.
.param reff = 1e18
.param settle_level = {vdd}

.param rangebit = 0
vsig      vsig 0 dc 0
vcommon   vcommon 0 dc 0
vrange    range_src 0 {rangebit*vdd}

.control
set probe = servo
set driver = int_a
.include tian_ranges.ctl
.endc
.end
