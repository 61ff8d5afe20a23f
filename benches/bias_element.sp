* bias_element.sp   one bias element with 50 mV across it
* ============================================================================
* The guard port follows the element's summing-node end, as the guard
* buffer holds it in the channel, from a source of its own, so that the
* well's diode to the substrate is not counted in the element.
vcommon   b 0 0.9
vacross   a 0 0.95
vguard    g 0 0.95
xelement  a b g 0 bias_res

.control
op
let rpos = 0.05/(-i(vacross))/1e9
echo "r_pos_gohm = $&rpos"
alter vacross dc = 0.85
alter vguard dc = 0.85
op
let rneg = -0.05/(-i(vacross))/1e9
echo "r_neg_gohm = $&rneg"
.endc
.end
