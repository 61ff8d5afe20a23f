# alloy-tooth

alloy-tooth is a magnetoresistive tooth-detection front end for SKY130
(sky130A, 1.8 V devices). A GMR half-bridge of 1.3 kOhm at 9 Ohm/mT drives a
capacitively coupled amplifier, and a continuous-time comparator with
hysteresis gives one rising edge on OUT for every passing tooth. The trip
point is 1.0 mV or 3.0 mV at the sensor, selected by the RANGE pin, and is
to hold over a static bridge offset of up to 25 mV without trim or an
external capacitor. The offset is removed by a DC servo whose integrator
resistor is a 1 MOhm res_high_po switched for 500 ns once per 50 Hz clock
period, an effective 40 GOhm. The amplifier's summing nodes carry only 5 V
PMOS diffusions in wells held at the nodes' own mean, and the comparator's
thresholds ride on the servo's filtered baseline, so neither junction
leakage at 85 C nor a held offset moves the trip point. Every block is
drawn in transistors and simulated in ngspice 45, and the servo core is
also drawn as layout, whose extraction every bench that holds it simulates.

## 1. Block diagram

The amplifier gain is C1/C2 (200 or 67), and the servo returns its correction
through C3 to the amplifier's non-inverting node.

```
 VIN ── C1a, C1b (RANGE) ──┐ suma ── R_A, reset ── vcm      guard_buf: wells of
 vamp ───── C2 ────────────┴─(-)                             suma and sumb at
                              ota_main ── vamp ──┬── comparator ── OUT   their mean
 VR ──── C1' ──────────────┬─(+)                 │   (mux of vth_hi / vth_lo,
 vint ── C3a, C3b (RANGE) ─┘ sumb ── R_B ── tap  │    OUT held low by SETTLE)
  ▲                                              │        ▲
  │                             (divider of vint │   threshold_ref: vfilt +- 200 mV
  │                              and vcm)        ▼        │
  └─ ota_integ ◄─ sumi ◄─ S2 ◄─ S1 ◄─ 1 MOhm ◄─ vfilt ◄─ aa_filter (5 Hz)
     C_int 100 pF + 90 kOhm   S3 holds the T-switch middle at vcm
 CLK ── pulse_gen (500 ns per rising edge, TRIM1..0, reset one-shot)
 REF ── ref_ladder (taps 1.1, 0.9, 0.7 V) ── vcm_buf ── vcm      bias_gen ── all
```

## 2. Results

<!-- results begin: written by scripts/results_table.tcl -->
The table below was written from the sign-off run (signoff run signoff/tooth_afe.toml) that .ci/run made on a clean clone of commit 93d0c59 on 2026-12-21, at tt, slow_cold and fast_hot with 16 mismatch samples on the trip and rest rows; Worst is the worst figure over the corners and samples that ran. The column servo_core says extracted where the row's bench holds the drawn core, which is then simulated from its capacitance extraction; the other blocks are simulated from their schematics, which the Status column calls the schematic. That .ci/run took 864 s on 8 cores, against an aim of 30 minutes.

| Row | Limit | Worst | Where | servo_core | Status |
|---|---|---|---|---|---|
| rising trip point, 1 mV range, before trim; transistors, core extracted once drawn | at least 0.75, at most 1.25 mV | 1.0745 | slow_cold sample 13 | extracted | met on the schematic |
| falling trip point, 1 mV range, before trim; transistors, core extracted once drawn | at least -1.25, at most -0.75 mV | -1.0544 | slow_cold sample 14 | extracted | met on the schematic |
| rising trip point, 3 mV range, before trim; transistors, core extracted once drawn | at least 2.25, at most 3.75 mV | 3.2063 | slow_cold sample 13 | extracted | met on the schematic |
| falling trip point, 3 mV range, before trim; transistors, core extracted once drawn | at least -3.75, at most -2.25 mV | -3.1374 | slow_cold sample 14 | extracted | met on the schematic |
| rising trip point, 1 mV range, V_in 25 mV above V_R; transistors | at least 0.75, at most 1.25 mV | 1.03 | slow_cold | extracted | met on the schematic |
| falling trip point, 1 mV range, V_in 25 mV above V_R; transistors | at least -1.25, at most -0.75 mV | -1.0435 | fast_hot | extracted | met on the schematic |
| rising trip point, 1 mV range, V_in 25 mV below V_R; transistors | at least 0.75, at most 1.25 mV | 1.0316 | slow_cold | extracted | met on the schematic |
| falling trip point, 1 mV range, V_in 25 mV below V_R; transistors | at least -1.25, at most -0.75 mV | -1.0319 | slow_cold | extracted | met on the schematic |
| rising trip point, 3 mV range, V_in 25 mV above V_R; transistors | at least 2.25, at most 3.75 mV | 3.076 | slow_cold | extracted | met on the schematic |
| falling trip point, 3 mV range, V_in 25 mV above V_R; transistors | at least -3.75, at most -2.25 mV | -3.0751 | slow_cold | extracted | met on the schematic |
| rising trip point, 3 mV range, V_in 25 mV below V_R; transistors | at least 2.25, at most 3.75 mV | 3.074 | slow_cold | extracted | met on the schematic |
| falling trip point, 3 mV range, V_in 25 mV below V_R; transistors | at least -3.75, at most -2.25 mV | -3.0753 | slow_cold | extracted | met on the schematic |
| effective resistance with +25 mV across it; transistors, core extracted once drawn | at least 15 GOhm | 43.321 | tt | extracted | met on the schematic |
| effective resistance with -25 mV across it; transistors, core extracted once drawn | at least 15 GOhm | 34.285 | tt | extracted | met on the schematic |
| magnitude of the mean current into the integrator summing node over whole clock periods, 0 V across the resistor; transistors, core extracted once drawn | at most 0.25 pA | 0.083128 | fast_hot temp=85 | extracted | met on the schematic |
| servo high-pass corner, 1 mV range; model with parameters from block simulations at the same corner | at most 1.5 Hz |  |  | no bench yet | not measured |
| servo high-pass corner, 3 mV range; model with parameters from block simulations at the same corner | at most 1.5 Hz |  |  | no bench yet | not measured |
| servo high-pass corner below 0.6 Hz in the 1 mV range; model | at most 0.6 Hz |  |  | no bench yet | not measured (stretch) |
| input-referred noise 1 Hz to 10 kHz, 1 mV range; .noise estimate with the resistor at its effective value; schematic | at most 30 uVrms | 4.1326 | fast_hot | extracted | met on the schematic |
| input-referred noise 1 Hz to 10 kHz, 3 mV range; .noise estimate with the resistor at its effective value; schematic | at most 30 uVrms | 11.72 | fast_hot | extracted | met on the schematic |
| rising edges for 20 periods of a 1 kHz tooth field at 1.5 times the trip point, 1 mV range; transistors | at least 20, at most 20  | 20 | tt | extracted | met on the schematic |
| rising edges for 20 periods of a 1 kHz tooth field at 1.5 times the trip point, 3 mV range; transistors | at least 20, at most 20  | 20 | tt | extracted | met on the schematic |
| longest delay from the field crossing the channel's own trip level, measured in the same run, to the output edge, 1 mV range; transistors | at most 20 us | 6.613 | tt | extracted | met on the schematic |
| longest delay from the field crossing the channel's own trip level, measured in the same run, to the output edge, 3 mV range; transistors | at most 20 us | 6.625 | tt | extracted | met on the schematic |
| rising edges for 20 periods of a 1 kHz tooth field at 1.5 times the trip point, 1 mV range; transistors, core extracted once drawn | at least 20, at most 20  | 20 | tt | extracted | met on the schematic |
| rising edges for 20 periods of a 1 kHz tooth field at 1.5 times the trip point, 3 mV range; transistors, core extracted once drawn | at least 20, at most 20  | 20 | tt | extracted | met on the schematic |
| longest delay from the field crossing the channel's own trip level, measured in the same run, to the output edge, 1 mV range; transistors, core extracted once drawn | at most 20 us | 7.666 | slow_cold | extracted | met on the schematic |
| longest delay from the field crossing the channel's own trip level, measured in the same run, to the output edge, 3 mV range; transistors, core extracted once drawn | at most 20 us | 7.502 | slow_cold | extracted | met on the schematic |
| mean current from VDD and REF over whole clock periods, bridge excluded, taken from a transient; transistors | at most 60 uA | 44.031 | tt | extracted | met on the schematic |
| phase margin of the amplifier loop with its real loads, 1 mV range; transistors | at least 60 deg | 88.055 | fast_hot | extracted | met on the schematic |
| phase margin of the amplifier loop with its real loads, 3 mV range; transistors | at least 60 deg | 87.866 | fast_hot | extracted | met on the schematic |
| phase margin of the servo loop, 1 mV range; transistors with the resistor at its effective value | at least 60 deg | 84.976 | fast_hot | extracted | met on the schematic |
| phase margin of the servo loop, 3 mV range; transistors with the resistor at its effective value | at least 60 deg | 86.506 | fast_hot | extracted | met on the schematic |
| phase margin of the integrator OTA loop on its 100 pF capacitor with its real load; transistors | at least 60 deg | 74.125 | fast_hot | extracted | met on the schematic |
| bias current 100 us after a 10 us supply ramp, as a share of its settled value; transistors | at least 0.9, at most 1.1  | 1 | tt | not in the bench | met on the schematic |
| bias current 100 us after a 10 ms supply ramp, as a share of its settled value; transistors | at least 0.9, at most 1.1  | 1 | tt | not in the bench | met on the schematic |
| magnitude of the model's trip point error against the transistors, 1 mV range | at most 5 % |  |  | no bench yet | not measured |
| magnitude of the model's trip point error against the transistors, 3 mV range | at most 5 % |  |  | no bench yet | not measured |
| change of the positive trip point, 3 mV range, between 20 clock periods of lead-in and three servo time constants; transistors | at least -2, at most 2 % | 0.21812 | fast_hot | extracted | met on the schematic |
| change of the negative trip point, 3 mV range, between 20 clock periods of lead-in and three servo time constants; transistors | at least -2, at most 2 % | -0.17423 | fast_hot | extracted | met on the schematic |
| change of the positive trip point, 1 mV range, between 20 clock periods of lead-in and three servo time constants; transistors | at least -2, at most 2 % | -0.24642 | slow_cold | extracted | met on the schematic |
| change of the negative trip point, 1 mV range, between 20 clock periods of lead-in and three servo time constants; transistors | at least -2, at most 2 % | 0.28185 | slow_cold | extracted | met on the schematic |
| fewest rising edges in any tooth from the second on, 1 mV range, wheel at rest on a gap for 1 s and then accelerating to 200 Hz in 0.5 s at 1.5x; transistors | at least 1  | 1 | tt | extracted | met on the schematic |
| most rising edges in any tooth from the second on, 1 mV range, wheel at rest on a gap for 1 s and then accelerating to 200 Hz in 0.5 s at 1.5x; transistors | at most 1  | 1 | tt | extracted | met on the schematic |
| fewest rising edges in any of three periods of a 1.5x tooth at 2 Hz after SETTLE, 1 mV range; transistors | at least 1  | 0 | tt | extracted | missed on the schematic |
| most rising edges in any of three periods of a 1.5x tooth at 2 Hz after SETTLE, 1 mV range; transistors | at most 1  | 0 | tt | extracted | met on the schematic |
| fewest rising edges in any of three periods of a 1.5x tooth at 2 Hz after SETTLE, 3 mV range; transistors | at least 1  | 0 | tt | extracted | missed on the schematic |
| most rising edges in any of three periods of a 1.5x tooth at 2 Hz after SETTLE, 3 mV range; transistors | at most 1  | 0 | tt | extracted | met on the schematic |
| rising trip amplitude read on the third period of a 2 Hz tooth, 1 mV range; transistors | at least 0.75, at most 1.25 mV | 6.6144 | fast_hot | extracted | missed on the schematic |
| falling trip amplitude read on the third period of a 2 Hz tooth, 1 mV range; transistors | at least -1.25, at most -0.75 mV | -8.4679 | fast_hot | extracted | missed on the schematic |
| rising trip amplitude read on the third period of a 2 Hz tooth, 3 mV range; transistors | at least 2.25, at most 3.75 mV | 28.307 | fast_hot | extracted | missed on the schematic |
| falling trip amplitude read on the third period of a 2 Hz tooth, 3 mV range; transistors | at least -3.75, at most -2.25 mV | -21.647 | fast_hot | extracted | missed on the schematic |
| vint minus VCM at the true operating point with SETTLE asserted, no operating-point aid, 1 mV range; transistors | at least -0.1, at most 0.1 V | -0.025521 | fast_hot sample 5 | extracted | met on the schematic |
| vint minus VCM at the true operating point with SETTLE asserted, no operating-point aid, 3 mV range; transistors | at least -0.1, at most 0.1 V | -0.076101 | fast_hot sample 5 | extracted | met on the schematic |
| magnitude of the step of vamp's baseline across one servo pulse at a tooth peak, 1.5x tooth at 1 kHz, 1 mV range; transistors | at most 2 mV | 0.2058 | tt | extracted | met on the schematic |
| magnitude of the step of vamp's baseline across one servo pulse at a tooth peak, 1.5x tooth at 1 kHz, 3 mV range; transistors | at most 2 mV | 0.0683 | fast_hot | extracted | met on the schematic |
| fewest rising edges in any period of a 1.5x tooth at 1 kHz from its second period on, after 10 ms at 20x, 1 mV range; transistors | at least 1  | 1 | tt | extracted | met on the schematic |
| most rising edges in any period of a 1.5x tooth at 1 kHz from its second period on, after 10 ms at 20x, 1 mV range; transistors | at most 1  | 1 | tt | extracted | met on the schematic |
| vamp minus VCM at the end of the shortest SETTLE (2 ms), V_in 25 mV above V_R stepped in 20 us after its start, 1 mV range; transistors | at least -10, at most 10 mV | -6.127 | slow_cold | extracted | met on the schematic |
| vamp minus VCM at the end of the shortest SETTLE (2 ms), V_in 25 mV below V_R stepped in 20 us after its start, 1 mV range; transistors | at least -10, at most 10 mV | 5.4935 | slow_cold | extracted | met on the schematic |
| vamp minus VCM at the end of the shortest SETTLE (2 ms), V_in 25 mV above V_R stepped in 20 us after its start, 3 mV range; transistors | at least -10, at most 10 mV | -2.8173 | slow_cold | extracted | met on the schematic |
| vamp minus VCM at the end of the shortest SETTLE (2 ms), V_in 25 mV below V_R stepped in 20 us after its start, 3 mV range; transistors | at least -10, at most 10 mV | 2.175 | slow_cold | extracted | met on the schematic |
| vamp minus VCM at the end of the shortest SETTLE from vamp and vint at the upper rail, 1 mV range; transistors | at least -10, at most 10 mV | -0.247 | tt | extracted | met on the schematic |
| vamp minus VCM at the end of the shortest SETTLE from vamp and vint at the upper rail, 3 mV range; transistors | at least -10, at most 10 mV | -0.2483 | slow_cold | extracted | met on the schematic |
| rising edges for 20 periods of a 1.5x tooth after SETTLE from vamp and vint at the upper rail, 1 mV range; transistors | at least 20, at most 20  | 20 | tt | extracted | met on the schematic |
| rising edges for 20 periods of a 1.5x tooth after SETTLE from vamp and vint at the upper rail, 3 mV range; transistors | at least 20, at most 20  | 20 | tt | extracted | met on the schematic |
| rising edges for 20 periods of a 1.5x tooth after RANGE moves from the 1 mV to the 3 mV range under SETTLE with V_in 25 mV above V_R held on vint; transistors | at least 20, at most 20  | 20 | tt | extracted | met on the schematic |
| rising edges for 20 periods of a 1.5x tooth after RANGE moves from the 3 mV to the 1 mV range under SETTLE with V_in 25 mV below V_R held on vint; transistors | at least 20, at most 20  | 20 | tt | extracted | met on the schematic |
| rising edges for 20 periods of a 1.5x tooth at 1 kHz after power-up from 0 V in 100 us with no offset, SETTLE from 0.2 to 2.2 ms and the channel bench's two triangles, 1 mV range; transistors | at least 20, at most 20  | 20 | tt | extracted | met on the schematic |
| rising edges for 20 periods of a 1.5x tooth at 1 kHz starting on its rising half 0.5 ms after SETTLE, raised for 2 ms on a running channel with OUT low, 1 mV range; transistors | at least 20, at most 20  | 20 | tt | extracted | met on the schematic |
| rising edges for 20 periods of a 1.5x tooth at 1 kHz starting on its rising half 0.5 ms after SETTLE, raised for 2 ms on a running channel with OUT low, 3 mV range; transistors | at least 20, at most 20  | 20 | tt | extracted | met on the schematic |
| rising edges for 20 periods of a 1.5x tooth at 1 kHz starting on its rising half 0.5 ms after SETTLE, after power-up from 0 V in 10 us with V_in 25 mV below V_R and SETTLE for 2 ms from 0.1 ms later, 1 mV range; transistors | at least 20, at most 20  | 20 | tt | extracted | met on the schematic |
| rising edges for 20 periods of a 1.5x tooth at 1 kHz starting on its rising half 0.5 ms after SETTLE, after power-up from 0 V in 10 us with V_in 25 mV below V_R and SETTLE for 2 ms from 0.1 ms later, 3 mV range; transistors | at least 20, at most 20  | 20 | tt | extracted | met on the schematic |
| an ideal 40 GOhm in place of the switched resistor, read by the dcr measurement | at least 39.6, at most 40.4 GOhm | 40.001 | fast_hot | extracted | met on the schematic |
| magnitude of the mean current into sumi with the T-switch held open, 27 C; transistors | at most 0.01 pA | 1.5869e-06 | tt | extracted | met on the schematic |
| one bias element with +50 mV across it, junctions and gmin included; transistors | at least 600 GOhm | 2969 | fast_hot | not in the bench | met on the schematic |
| one bias element with -50 mV across it, junctions and gmin included; transistors | at least 600 GOhm | 705.14 | fast_hot | not in the bench | met on the schematic |
| vamp minus sumi at the operating point with SETTLE asserted; transistors | at least -1, at most 1 mV | -0.0010103 | fast_hot | extracted | met on the schematic |
| phase margin of the servo loop while SETTLE holds the resistor closed and bypasses the filter, 1 mV range; transistors | at least 60 deg | 85.705 | slow_cold | extracted | met on the schematic |
| phase margin of the servo loop while SETTLE holds the resistor closed and bypasses the filter, 3 mV range; transistors | at least 60 deg | 88.962 | slow_cold | extracted | met on the schematic |
| magnitude of the gain from VIN and VR moved together to vamp at 100 Hz, 1 mV range; transistors with the resistor at its effective value | at most 0.1  | 0.016026 | fast_hot | extracted | met on the schematic |
| magnitude of the gain from VIN and VR moved together to vamp at 100 Hz, 3 mV range; transistors with the resistor at its effective value | at most 0.1  | 0.016021 | fast_hot | extracted | met on the schematic |
<!-- results end -->

The plot below was made by `make channel` in the same clean-clone run. It
runs the channel bench at tt (`signoff sim signoff/tooth_afe.toml channel
--corner tt`) and shows the signal V_R minus V_in of a 1.5x tooth field at
1 kHz and OUT, in both ranges.

![Channel at tt](doc/channel_tt.png)

The servo core (ota_integ, tswitch, dcr_res and pulse_gen) is drawn by one
Magic script, `layout/servo_core.tcl`, from the kit's device generators.
Its outline is 150.8 um x 139.3 um, 21006 um2, as `make layout` printed in
the same run. In that run `signoff run signoff/servo_core.toml` ended in
SIGNOFF PASS: no violation in the kit's KLayout deck or in Magic's full
rules, an LVS match of 83 devices and 15 ports against the schematic,
1385 fF of extracted wiring, and a mean current into sumi of 0.074 to
0.077 pA at 85 C (at most 0.25 pA) on the extracted core alone at all three
corners. The picture below was made from that layout by `make layout-png`.

![servo_core layout](doc/servo_core_layout.png)

## 3. Pins

The top cell is `tooth_afe`. Its pins are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VIN | analog in | bridge sense node |
| VR | analog in | reference, about the bridge's nominal output |
| REF | analog in | 1.2 V reference, source of VCM (0.9 V) and both thresholds |
| CLK | digital in | 50 Hz servo clock, CMOS levels |
| RANGE | digital in | 0 selects the 1 mV range (gain 200), 1 the 3 mV range (gain 67) |
| TRIM1, TRIM0 | digital in | servo pulse width, code 01 (500 ns) before trim |
| SETTLE | digital in | settle and reset, see section 4 |
| OUT | digital out | one rising edge per tooth |

## 4. Operation

OUT rises when V_R minus V_in rises through the positive trip point and falls
when it falls through the negative one. The comparator compares vamp with
vfilt plus or minus 200 mV, where vfilt is the servo's 5 Hz filtered
baseline and 200 mV is two ninths of the ladder's VCM tap, so the trip
points are a ratio of resistors and capacitors and follow any slow drift
of vamp's baseline. The same filter sets the channel's low corner: a tooth
at frequency f sees its threshold raised by 1/|H| with H = jf/f_c /
(1 + jf/f_c) and f_c near 5 Hz, so a 1.5x tooth gives its edges from
about 5 Hz up, and a 2 Hz tooth gives none.

The table below gives the tooth rates and cases that the benches run at
tt, slow_cold and fast_hot, with the figures of the clean-clone sign-off
run named in section 2.

| Case | Bench | Result over the three corners |
|---|---|---|
| 2 Hz, 1.5x, both ranges, three periods after SETTLE | slow_1mv, slow_3mv | no edge; open in `signoff/pending` |
| 1 kHz, 1.5x, both ranges, 20 periods after two triangles | channel | 20 edges, delay at most 7.7 us |
| 1 kHz, 20x for 10 ms, then 1.5x, 1 mV range | overload | exactly one edge in each period from the second |
| 1 s at rest on a gap, then to 200 Hz in 0.5 s, 1.5x, 1 mV range | restart | exactly one edge in each of teeth 2 to 50 |
| SETTLE from vamp and vint at the upper rail, then the channel's field | upper_rail | vamp within 0.25 mV of VCM at the end of SETTLE; 20 edges |
| SETTLE raised for 2 ms on a running channel with OUT low, then 1 kHz, 1.5x from its rising half 0.5 ms after SETTLE falls, both ranges | first_settle | 20 edges |
| Power-up from 0 V in 10 us with V_in 25 mV below V_R, SETTLE for 2 ms from 0.1 ms after VDD is up, then the same tooth, both ranges | first_powerup | 20 edges |
| 25 mV stepped in 20 us into the shortest SETTLE | settle_end | vamp within 6.2 mV of VCM at its end |

Runs by hand outside CI (`signoff/user/user.toml`, design note on the
channel as a user runs it) gave exactly one edge per period at 5, 10, 20
and 50 Hz and at 5 kHz (1.2x and 1.5x), and on a 1.5x tooth at 1 kHz
starting on its mean going up 0.5 ms after the shortest SETTLE (held from
the operating point), at tt.

SETTLE must be asserted only after VDD has reached 1.62 V and REF, VIN and
VR are steady, and held for at least 2 ms. Its rising edge fires a reset of
0.3 to 0.55 ms that returns both amplifier inputs and the driven plates of
C2 and C3 to VCM, which stores the bridge offset on C1. While SETTLE is 1
the servo resistor is held closed and the filter is bypassed. During the
reset the amplifier runs open loop and the servo drives vint toward a
rail, so from a rail the servo needs about 1.2 ms after SETTLE rises to
bring vamp within 10 mV of VCM (slow_cold, 3 mV range), and 2 ms leaves
margin. RANGE may change only while SETTLE is 1 and at least 2 ms before
SETTLE falls, because each RANGE edge fires the reset again.

While SETTLE is 1 the comparator's second stage is held high, so OUT is
low, the state of a gap, whatever the reset does to vamp. When SETTLE
falls, vamp is within 10 mV of VCM and about 200 mV below the upper
threshold, so OUT stays low and the first rising half of a tooth gives the
first rising edge. The wheel should be at rest when SETTLE ends. The
bypass leaves vfilt, the centre of both thresholds, at vamp's value when
SETTLE falls, so a SETTLE that ends at a tooth's peak or trough while the
wheel turns at 1 kHz costs about 40 ms without edges (trial_moving at tt,
open in `signoff/pending`). One that ends at the tooth's mean costs none.

An overload that clips vamp at either rail leaves vfilt near VCM, because
the filter's bypass stays off at both rails, so OUT gives its edge from the
second period of a normal tooth on. The servo samples vamp once per clock
period through the 5 Hz filter, so a tooth rate near a multiple of 50 Hz
leaves a small residual alias that the thresholds follow. An offset that
arrives while running is first taken up by vint (0.5 V for 25 mV) and then
moves onto C1 through the bias elements over tens of seconds at 85 C and
far longer cold. While vint takes a 25 mV step up, vamp sits at a rail for
about 2 to 3 s and OUT gives no edge.

## 5. Commands

The whole channel at the typical corner, with a plot of the tooth signal and
OUT in `doc/channel_tt.png` (it installs gnuplot where it is missing):

    make channel

The tests, which `.ci/run` calls on every landing before it runs
`make channel` once: the tcltest suite of the project's scripts, then the
servo core's layout from its Magic script (`make layout`), then
`signoff run` on every configuration in `signoff/` (`tooth_afe.toml` for
the channel, `servo_core.toml` for the drawn core), then the list of open
items in `signoff/pending`. The time of the last clean-clone run is given
with the results above.

    make test

The layout picture in `doc/servo_core_layout.png` is remade by
`make layout-png`, which needs KLayout's Python module (`PYTHON_EXE`).

## 6. Open items

The unmet rows and the parts not built yet are listed in `signoff/pending`,
each with its figure and reason, and `make test` prints the list. The
model and the model's circuit fault come later. The 2 Hz rows are open:
the channel's thresholds ride on the 5 Hz filtered baseline, so a 2 Hz
tooth gives no edge. A reference centred on the tooth's own peak and
trough meets those rows in simulation and is kept on the branch
`threshold-centre`, but with it the channel simulates about four times
slower, which would take CI to about an hour. The same filtered baseline
leaves the channel blind for about 40 ms when SETTLE ends at a tooth's
peak or trough while the wheel turns, which is open as
`settle_moving_wheel`. Two planted faults are in
`tests/faults/`. The circuit fault ties S2's n-well to VSS in both the
schematic and the layout, so LVS passes, and must fail the mean-leakage row
at every corner. The layout fault leaves out the contact that ties S2's
n-tap ring to VCM, and must fail LVS. The design notes in `doc/notes/` keep
each failure met so far with its cause and fix, and `doc/design_review.rst`
keeps the reviews' findings with the rows that cover them.

## 7. Tools

The project needs the sign-off command `signoff`, ngspice 45, xschem,
Magic, netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, Tcl 8.6 with
tcltest, GNU make and, for the plot only, gnuplot (Debian's gnuplot-nox).
The layout picture also needs KLayout's Python module. `signoff` is the project's sign-off: only SIGNOFF PASS,
its last line, is signed off. SIGNOFF OPEN means that every failing item is
listed in `signoff/pending` with its reason.

## 8. Files

The following table gives the layout of the repository.

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, one block a file, with the reason for each size beside the device |
| `spice/` | the levels above the leaves: `ccia` (amplifier and servo input network) and `tooth_afe` |
| `layout/` | `servo_core.tcl`, the Magic script that draws the servo core from the kit's device generators |
| `benches/` | ngspice decks and their shared fixtures; `clock.inc` and `tick.inc` are written by `scripts/clock.tcl` |
| `scripts/` | Tcl measurement, report and source-generating scripts, and the layout picture's KLayout script |
| `tests/` | tcltest files, `tests/cases/` for inputs written here, `tests/faults/` for planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list; `signoff/crossed/` holds the crossed corners and `signoff/user/` the trials of the channel as a user runs it, both run by hand |
| `doc/` | design review, design notes, plots |
