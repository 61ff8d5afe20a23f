* op.sp   operating point with SETTLE asserted
* ============================================================================
* With S1 and S2 closed and S3 open, no current flows in the resistor at DC,
* so vamp must equal sumi. S3 left closed would pull them apart.

.include stimulus.inc
.include aid.inc

vsettle   settle_src 0 {vdd}
vclock    clk_src 0 0
vrange    range_src 0 0
vfield    bfield 0 0
voffset   offset 0 0

.control
op
let difference = (v(xdut.vamp) - v(xdut.sumi))*1e3
echo "vamp_sumi_mv = $&difference"
.endc
.end
