* ============================================================================
* field.ctl   writes a field run for scripts/edges.tcl
* ============================================================================
* The deck sets the control variable stem to the file name without suffix.

let signal = v(vr) - v(vin)
let level  = v(out)/v(vdd)
wrdata {$stem}.txt signal level
let slowend = tslow + 8.1m
let fastend = tfast + 4.1m
echo "$&tslow $&slowend $&tfast $&fastend $&tsine $&tstop" > {$stem}.win
