* first_settle.sp   first tooth after SETTLE raised on a running channel
* ============================================================================
* SETTLE falls after the operating point and the channel runs with OUT low
* until SETTLE is raised again for the shortest 2 ms. Its rising edge fires
* the reset, which takes vamp to a rail. A 1.5 times tooth at 1 kHz starts
* 0.5 ms after SETTLE falls, on its rising half with nothing before it.

.include stimulus.inc
.include aid.inc

.param rangebit  = 0
.param nominal   = {1m + 2m*rangebit}
.param slope     = {vdd*9/2600}
.param tooth     = {1.5*nominal/slope}
.param tsine     = 4.5m
.param tstop     = {tsine + 20.05m}
.csparam tsine   = {tsine}
.csparam tstop   = {tstop}

vsettle   settle_src 0 pwl(0 {vdd} 0.5m {vdd} {0.5m + 10n} 0
+                         2m 0 {2m + 10n} {vdd} 4m {vdd} {4m + 10n} 0)
.include clock.inc
vrange    range_src 0 {rangebit*vdd}
voffset   offset 0 0
vfield    bfield 0 sin(0 {tooth} 1k {tsine})

.control
set wr_singlescale
set wr_vecnames
foreach rangebit 0 1
  alterparam rangebit = $rangebit
  reset
  tran 2u $&tstop 0 2u
  set stem = first_settle_3mv
  set range = 3
  if $rangebit < 1
    set stem = first_settle_1mv
    set range = 1
  end
  .include first.ctl
end
.endc
.end
