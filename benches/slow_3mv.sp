* slow_3mv.sp   whole channel on a 2 Hz tooth, 3 mV range
* ============================================================================
.param rangebit = 1
.include slow_tooth.inc

.control
set range = 3
.include slow.ctl
.endc
.end
