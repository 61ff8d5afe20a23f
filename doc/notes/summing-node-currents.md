# Currents into the summing nodes

In the first cut the servo lost its DC path at fast_hot. The reset
switches' drain junctions sat in wells at VCM and carried about 10 pS each,
against bias elements of about 1 pS, so sumb followed VCM rather than the
servo's tap and vint rested up to 0.5 V from VCM with no bridge offset.
This note gives the currents of the guarded network that replaced it.

## 1. Network

Each summing node holds exactly two diffusions, both of 5 V PMOS in one
n-well driven by guard_buf:

| Device | Diffusion on the node | Other end | Gate |
|---|---|---|---|
| bias_res (W 0.42 um, L 1.5 um) | source | VCM (suma) or the divider tap (sumb) | guard |
| reset_switch (four 1 um fingers, L 0.5 um) | drain | VCM | RSTB |

The guard follows the mean of suma and sumb. A node then rests at
r x (guard - node) from its attractor, where r is the node's junction
conductance over its element's conductance, and vint rests at

    vint - VCM = (C_tot/C3) x ((r_a - r_b) V_g - V_os (1 + (r_a + r_b)/2))

with V_g the guard's offset, V_os the main OTA's offset between the nodes,
and C_tot/C3 = 21 in the 1 mV range and 62.7 in the 3 mV range.

## 2. Conductances

The summing_node bench gives, for one element and one reset switch on a
node:

| Corner | Junctions (guard 10 mV off) | Element (10 mV across) | r |
|---|---|---|---|
| tt | 0.51 fS | 1.04 fS | 0.49 |
| fast_hot | 0.303 pS | 0.574 pS | 0.53 |

At slow_cold both currents lie below the bench's resolution of about
1e-19 A. Single-device decks with gmin at 1e-24, read through the devices'
own small-signal conductances (not kept in the project), give 5.6e-21 S of
junction against 1.2e-20 S of element at ss and -40 C, so r is about 0.5
there too. The junction of the 5 V diffusion is 20 to 70 times smaller than
that of a 1.8 V one of the same width at 85 C (0.09 pS against 6.7 pS for
W 0.42 um), which is what lets a single deep-subthreshold channel dominate
it. The bias_element bench reads the element at 2.97 TOhm with +50 mV and
705 GOhm with -50 mV across it at fast_hot.

## 3. Rest, no offset

The rest bench (fast_hot, 16 seeds) gives:

| Figure | 1 mV range | 3 mV range |
|---|---|---|
| vint - VCM | -25.5 to +15.0 mV, sigma 11.7 mV | -76.2 to +44.9 mV, sigma 34.9 mV |
| suma - VCM | sigma 0.20 mV | sigma 0.20 mV |
| sumb - tap | sigma 0.24 mV | sigma 0.24 mV |
| guard - mean of the nodes | sigma 0.34 mV | sigma 0.34 mV |

The nodes' net currents are zero at the rest by definition. Each element
carries its node's displacement times 0.57 pS, about 0.11 fA sigma, and the
junctions carry the same back. The guard's offset mostly cancels between
the nodes, and the term that remains is the main OTA's offset of about
0.33 mV sigma, raised by 1 + r.

At tt the bench's last sweep point falls back to ngspice's transient start,
because the elements carry about 4e-19 A with 1 mV across them, so no true
operating point is printed there. With r at 0.49 the rest follows the same
expression, and the transient benches' aid, which puts each node on its
attractor, starts them within r x (V_g + V_os) (well under 1 mV) of it. At
slow_cold every current on the nodes is below 1e-20 A and the simulator's
own gmin sets the operating point, so the aid's state stands for the rest
for the same reason.

## 4. Offset held on vint

A 25 mV offset that arrives after the reset is taken up by vint and moves
both nodes (an offset at V_in) or the tap (at V_R) by up to 24 mV from
their attractors. The elements then carry about 0.6 to 0.9 pS times that,
14 to 20 fA at first, and the servo tracks the resulting drift with vamp's
baseline off by R_eff x C_int x dI / C3 until the nodes reach their rest
over C_tot / G, about 40 s at fast_hot. The junctions see only the guard's
offset throughout. The trip_offset bench (offset at V_R, fast_hot, nominal)
gives at the start of the triangle:

| Case | suma - VCM | sumb - tap | vfilt - VCM | vamp - vfilt at the trips |
|---|---|---|---|---|
| 1 mV range, V_R 25 mV low, 105 periods | 0.44 mV | -21.5 mV | +106 mV | +200.4, -200.9 mV |
| 1 mV range, V_R 25 mV high | -0.21 mV | +22.6 mV | -54 mV | +200.6, -205.7 mV |
| 3 mV range, V_R 25 mV low, 265 periods | -11.6 mV | -18.0 mV | +135 mV | +199.5, -201.3 mV |
| 3 mV range, V_R 25 mV high | +12.8 mV | +20.2 mV | -66 mV | +200.5, -200.0 mV |

The baseline drift is up to 135 mV, and the thresholds follow it within
6 mV, so the trip points hold within 2.7 % of nominal in all four cases.
The drift is larger for one sign because the element conducts more with
its source on the far end.

## 5. Attempts on the rest row

1. Element of L 2 um (0.30 pS at fast_hot, r 1.12): rest_3mv read -106.7 to
   +61.8 mV, sigma 49.5 mV, with one seed of 16 outside 0.1 V. The seed had
   0.77 mV of main-OTA offset, which 1 + r doubled.
2. Element of L 1.5 um (0.57 pS, r 0.53): rest_3mv -76.2 to +44.9 mV and
   rest_1mv -25.5 to +15.0 mV, both met. The held-offset current rises in
   proportion, which the thresholds on vfilt absorb.

The figures come from `signoff sim signoff/tooth_afe.toml rest --corner
fast_hot` (16 seeds) with each element, from `summing_node --corner tt` and
`--corner fast_hot`, from `bias_element --corner fast_hot` and from
`trip_offset --corner fast_hot`.
