* ============================================================================
* teeth.ctl   writes a run and its period boundaries for scripts/teeth.tcl
* ============================================================================
* The deck sets the control variables stem (file name without suffix) and
* bounds (the period boundaries in seconds).

let signal = v(vr) - v(vin)
let level  = v(out)/v(vdd)
wrdata {$stem}.txt signal level
echo $bounds > {$stem}.win
