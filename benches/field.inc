* ============================================================================
* field.inc   two triangles and a tooth field on bfield
* ============================================================================
* The deck defines nominal (the nominal trip point in V). A slow triangle
* (1.25 times nominal, 4 ms) and a fast one (2.5 times, 2 ms) start from
* their negative peaks. Both have the same amplitude over frequency, so the
* filtered baseline under the thresholds ripples alike, and their slopes
* differ by four, so scripts/edges.tcl can take the channel's lag out of the
* trip levels. 20 periods of a 1.5 times tooth follow, starting on the
* resetting half-cycle.

.param slope     = {vdd*9/2600}
.param slow      = {1.25*nominal/slope}
.param fast      = {2.5*nominal/slope}
.param tooth     = {1.5*nominal/slope}
.param tslow     = 2.5m
.param tfast     = 11m
.param tsine     = 15.25m
.param tstop     = 35.5m
.param tslowend  = {tslow + 8.1m}
.param tfastend  = {tfast + 4.1m}
.csparam tslow = {tslow}
.csparam tslowend = {tslowend}
.csparam tfast = {tfast}
.csparam tfastend = {tfastend}
.csparam tsine = {tsine}
.csparam tstop = {tstop}

vramp     bfield sine pwl(0 0 {tslow} 0 {tslow + 50u} {-slow}
+   {tslow + 2.05m} {slow} {tslow + 4.05m} {-slow} {tslow + 6.05m} {slow} {tslow + 8.05m} {-slow}
+   {tslowend} 0 {tfast} 0 {tfast + 50u} {-fast}
+   {tfast + 1.05m} {fast} {tfast + 2.05m} {-fast} {tfast + 3.05m} {fast} {tfast + 4.05m} {-fast}
+   {tfastend} 0)
vsine     sine 0 sin(0 {-tooth} 1k {tsine})
