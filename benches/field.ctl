* ============================================================================
* field.ctl   writes a field run for scripts/edges.tcl
* ============================================================================
* The deck sets the control variable stem to the file name without suffix.

let signal = v(vr) - v(vin)
let level  = v(out)/v(vdd)
wrdata {$stem}.txt signal level
echo "$&tslow $&tslowend $&tfast $&tfastend $&tsine $&tstop" > {$stem}.win
