* slow_1mv.sp   whole channel on a 2 Hz tooth, 1 mV range
* ============================================================================
.param rangebit = 0
.include slow_tooth.inc

.control
set range = 1
.include slow.ctl
.endc
.end
