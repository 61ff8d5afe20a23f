* ============================================================================
* trip_sequence.inc   SETTLE, duty-cycled lead-in and triangle for trip benches
* ============================================================================
* The deck defines rangebit and periods (clock periods after SETTLE).
* SETTLE is held for the datasheet's minimum of 2 ms, which swallows the
* clock edge at 1 ms, so the first pulse after it is at 21 ms.

.param amplitude = {0.32 + 0.64*rangebit}
.param tsettle   = 2m
.param tclock    = 21m
.param tlast     = {tclock + (periods - 1)*20m}
.param ttriangle = {tlast + 2m}
.param tstop     = {tlast + 18.5m}
.csparam ttriangle = {ttriangle}
.csparam tstop     = {tstop}
.csparam periods   = {periods}

vsettle   settle_src 0 pwl(0 {vdd} {tsettle} {vdd} {tsettle + 10n} 0)
.include clock.inc
vrange    range_src 0 {rangebit*vdd}
.include triangle.inc
