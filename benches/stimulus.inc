* ============================================================================
* stimulus.inc   supplies, bridges and pins around tooth_afe
* ============================================================================
* Every bench that includes this file drives the nodes bfield (field in mT),
* clk_src, settle_src, range_src and offset (V_in minus V_R in V).

.include ../spice/tooth_afe.spice

* ---------------------------------------------------------------- supplies
* A power-up bench sets power_start to 0 and runs from uic, so that VDD,
* REF and the bridge rise together over tpower.
.param power_start = 1
.param tpower = 1n
vsupply   vdd 0 dc {vdd} pwl(0 {vdd*power_start} {tpower} {vdd})
vreference ref_src 0 dc 1.2 pwl(0 {1.2*power_start} {tpower} 1.2)
rreference ref_src ref 100
vbridge   vbr 0 dc {vdd} pwl(0 {vdd*power_start} {tpower} {vdd})

* ---------------------------------------------------------------- GMR half-bridge
* 1.3 kOhm at 9 Ohm/mT, so V_R minus V_in is 6.2 mV/mT at 1.8 V
rgmr_top  vbr vin r={1300 + 9*v(bfield)}
rgmr_bot  vin 0   r={1300 - 9*v(bfield)}

* ---------------------------------------------------------------- reference half-bridge
rref_top  vbr vrmid 1300
rref_bot  vrmid 0 1300
boffset   vrmid vr v = v(offset)

* ---------------------------------------------------------------- pins
rclk      clk_src clk 200
rsettle   settle_src settle 200
rrange    range_src range 200
rtrim1    0 trim1 200
rtrim0    vdd trim0 200
cpins     clk 0 50f
cset      settle 0 50f
cout      out 0 50f

xdut vdd 0 vin vr ref clk range trim1 trim0 settle out tooth_afe

* The reset one-shot's hold node rests at 0 V, drained by 15 nA. Holding
* it there during the operating point lets Newton converge at slow_cold
* for some mismatch seeds where it otherwise fails, though not for all.
* Those start from ngspice's transient start of 2 ms (the configuration's
* optran), with SETTLE high and the clock low throughout, so it ends in the
* settled SETTLE state that the operating point stands for: the one-shot
* (0.5 ms at most) has run out and the SETTLE servo has settled.
.ic v(xdut.xservo.xpulse_hold)=0

* OUT low at the operating point. The comparator's own nodes must agree,
* or Newton lands in the other state.
.nodeset v(out)=0 v(xdut.xcmp.amp)=0.4 v(xdut.xcmp.drive)=1.8
+        v(xdut.xcmp.ref)=1.1 v(xdut.xcmp.tap)=1.1

* The first cut's bias elements had inner nodes on femtoampere currents,
* and at the default 1 uV the first comparator edge stalled the time step
* on them. The guarded elements have not been run without this setting.
.option vntol=1e-5
