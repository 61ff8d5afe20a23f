* summing_node.sp   conductances on a guarded summing node at zero bias
* ============================================================================
* One bias element and one reset switch share a node, as on suma. The first
* operating point holds the node at VCM with the guard 10 mV above it, so
* the node's current is what a guard offset drives through the junctions.
* The second moves the node 10 mV above VCM with the guard on it, so the
* current is the element's own. Their ratio r is how far the node rests
* from VCM per volt of guard offset. The node's current is resolved to
* about 1e-19 A, which at slow_cold is more than either current.

vdd       vdd 0 {vdd}
vcm       c 0 0.9
vnode     x 0 0.9
vguard    g 0 0.91
xelement  x c g 0 bias_res
xreset    x c vdd g 0 reset_switch

* The currents are attoamperes at slow_cold, so they are solved far below
* the configuration's own tolerances.
.option gmin=1e-24 abstol=1e-24

.control
op
let junction = -i(vnode)/10m
alter vnode dc = 0.91
alter vguard dc = 0.91
op
let element = -i(vnode)/10m
let junction_ps = op1.junction*1e12
let element_ps = element*1e12
echo "junction_ps = $&junction_ps"
echo "element_ps = $&element_ps"
if abs(element) > 1e-17
  let ratio = abs(op1.junction/element)
  echo "ratio = $&ratio"
end
.endc
.end
