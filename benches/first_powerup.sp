* first_powerup.sp   first tooth after power-up and SETTLE
* ============================================================================
* VDD, REF and the bridge rise from 0 V in 10 us with V_in 25 mV below V_R.
* SETTLE is asserted 0.1 ms after VDD is up and held for the shortest 2 ms.
* A 1.5 times tooth at 1 kHz starts 0.5 ms after SETTLE falls, on its rising
* half with nothing before it.

.include stimulus.inc
.include aid.inc

.param power_start = 0
.param tpower    = 10u
.param rangebit  = 0
.param nominal   = {1m + 2m*rangebit}
.param slope     = {vdd*9/2600}
.param tooth     = {1.5*nominal/slope}
.param tsettle   = 110u
.param tsine     = {tsettle + 2.5m}
.param tstop     = {tsine + 20.05m}
.csparam tsine   = {tsine}
.csparam tstop   = {tstop}

vsettle   settle_src 0 pwl(0 0 {tsettle} 0 {tsettle + 10n} {vdd}
+                         {tsettle + 2m} {vdd} {tsettle + 2m + 10n} 0)
.include clock.inc
vrange    range_src 0 pwl(0 0 {tpower} {rangebit*vdd})
voffset   offset 0 pwl(0 0 {tpower} -25m)
vfield    bfield 0 sin(0 {tooth} 1k {tsine})

.control
set wr_singlescale
set wr_vecnames
foreach rangebit 0 1
  alterparam rangebit = $rangebit
  reset
  tran 2u $&tstop 0 2u uic
  set stem = first_powerup_3mv
  set range = 3
  if $rangebit < 1
    set stem = first_powerup_1mv
    set range = 1
  end
  .include first.ctl
end
.endc
.end
