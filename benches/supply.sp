* supply.sp   mean supply current over whole clock periods
* ============================================================================
* The bridge has its own source, so I(VDD) and I(REF) hold the channel alone.

.include stimulus.inc
.include aid.inc

vsettle   settle_src 0 pwl(0 {vdd} 2m {vdd} {2m + 10n} 0)
.include clock.inc
vrange    range_src 0 0
vfield    bfield 0 0
voffset   offset 0 0

.control
tran 1m 43.5m 0 1m
meas tran isupply avg i(vsupply) from=3m to=43m
meas tran ireference avg i(vreference) from=3m to=43m
let idd = -(isupply + ireference)*1e6
echo "idd_ua = $&idd"
.endc
.end
