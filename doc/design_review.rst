=============
Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had only
the requirements and the plan, worked concrete cases through it by hand, and
reported faults that they could show. The table below keeps each finding with
its failing case, its severity, the fix that the design carries and the test
or run that covers it. A row whose test is not yet built names its entry in
``signoff/pending``.

1. Findings
===========

The first ten findings came from the first review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 50 Hz resistor samples the tooth signal. At 1 kHz and 1.5 times
       the trip point each pulse removes about 5 % of vamp's excursion, so
       the baseline walks off and edges are lost.
     - Serious
     - aa_filter, a gm-C low-pass near 5 Hz, sits between vamp and the
       resistor and is bypassed during SETTLE. The channel bench puts a clock
       edge on a tooth peak.
     - Rows ``baseline_step_1mv`` and ``baseline_step_3mv`` (channel bench,
       at most 2 mV per pulse). Long runs at 1 kHz and 1000.5 Hz belong to
       the model and are pending.
   * - R2
     - ngspice's default gmin puts 0.9 pA into sumi and caps every
       pseudo-resistor near 1 TOhm.
     - Serious
     - The configuration sets gmin 1e-15, abstol 1e-15 and chgtol 1e-18.
     - Rows ``known_reff`` (an ideal 40 GOhm read within 1 %) and
       ``known_leak_open`` (an open T-switch below 0.01 pA at 27 C).
   * - R3
     - A plain switch junction on sumi leaks about 0.29 pA at 85 C.
     - Serious
     - S2 is a PMOS in an n-well tied to VCM, and every device has its
       junction areas.
     - Row ``dcr_leak`` at every corner at 85 C.
   * - R4
     - In the 3 mV range a mismatched resistive network on sumb leaves a lag
       doublet at the servo crossover, 41 to 55 degrees at fast_hot.
     - Serious
     - sumb's bias element is fed from a res_high_po divider of vint and VCM
       whose ratio equals C3 over the node's total capacitance in both ranges,
       so the injection is flat. Each bias element is four back-to-back hvt
       PMOS pairs, each well at its own source.
     - Rows ``servo_pm_1mv`` and ``servo_pm_3mv``, and ``bias_element_pos``
       and ``bias_element_neg`` (at least 600 GOhm at fast_hot).
   * - R5
     - An offset held on vint bleeds through R_A, and at power-up suma and
       sumb take hours to reach VCM.
     - Serious
     - The rising edge of SETTLE fires a reset of suma and sumb to VCM
       through PMOS switches in wells at VCM.
     - Rows of ``trip_offset``, and ``powerup_edges`` (power-up from 0 V
       through SETTLE to 20 edges).
   * - R6
     - A trip bench that measures right after SETTLE never sees the current
       into sumi, which builds over the servo time constant.
     - Serious
     - The trip benches run 105 (1 mV range) and 265 (3 mV range) clock
       periods of duty-cycled operation before the triangle, with no TMAX
       between pulses.
     - Trip rows. CI time is recorded in the README.
   * - R7
     - Delay taken from the nominal trip point turns trip error into delay,
       and OUT's start decides the edge count.
     - Serious
     - Delay runs from the signal crossing the channel's own trip level,
       measured on a ramp in the same run. OUT is set low by nodeset and the
       field starts on its resetting half-cycle.
     - Channel rows at every corner.
   * - R8
     - SETTLE left S3 closed, which parks vamp away from centre.
     - Moderate
     - S3 is driven by NOT (pulse OR SETTLE) with break-before-make.
     - Row ``op_vamp_sumi`` (within 1 mV at the operating point).
   * - R9
     - Unequal totals on suma and sumb gave a common-mode gain of -8.6.
     - Moderate
     - A 0.9 pF dummy on suma makes both nodes 21 pF.
     - Rows ``cm_gain_1mv`` and ``cm_gain_3mv`` (below 0.1).
   * - R10
     - Switching RANGE while running with a stored offset rails vamp.
     - Moderate
     - RANGE may change only while SETTLE is 1, and each RANGE edge fires the
       reset again.
     - A model run toggling RANGE under SETTLE, pending with the model.

2. Cases from the second review
===============================

A second reading of the plan gave four more cases. Each was run on the
shortest bench that shows it, and the ones that held for the plan are kept
below with their outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A 25 mV offset held on vint moves sumb, and with it suma, about 24 mV
       from VCM. R_A then carries tens of femtoamperes at fast_hot, which
       the servo can only balance with vamp standing well off centre.
     - Serious
     - None yet. The bias elements are junction-limited near 1 TOhm at
       fast_hot, far from the 30 TOhm that would make the error negligible.
     - Rows ``trip_offp_*`` and ``trip_offn_*`` at fast_hot, listed in
       ``signoff/pending`` where they miss.
   * - S2
     - RANGE moved from 1 mV to 3 mV under SETTLE with 25 mV stored leaves
       333 fC on suma that only C3a can cancel, so vint runs out of range.
     - Serious
     - Each RANGE edge fires the reset one-shot again, after the plates
       have switched.
     - Rows ``range_change_up`` and ``range_change_down`` (20 edges after
       the change in each direction with 25 mV held on vint).
   * - S3
     - The reset of suma and sumb alone leaves charge on C2 and C3, so a
       channel saturated before SETTLE stays saturated after it.
     - Serious
     - During the reset the driven plates of C2 and C3 go to VCM through
       transmission gates and return to vamp and vint afterwards.
     - Row ``powerup_edges`` starts from vamp and vint at 0 V. The state
       with both at the upper rail has no bench yet and is pending.
   * - S4
     - SETTLE tied high at power-up gives its only edge before the bias
       runs, so the reset ends before the bridge and V_R have settled.
     - Moderate
     - SETTLE must rise after VDD, REF, VIN and VR are steady, and the
       datasheet states it.
     - Row ``powerup_edges``: the supplies and the bridge ramp together,
       and SETTLE rises 100 us after them.

3. Findings on the first cut
============================

The first transistor cut was read as netlists and run at fast_hot. Four
findings changed the circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At fast_hot the reset switches' drain junctions (about 10 pS to a
       well at VCM) outweigh the bias elements (about 1 pS), so the servo's
       DC gain from vint to sumb falls toward 1/500 and vint rests up to
       0.5 V from VCM with no bridge offset. While a 25 mV offset is held,
       the elements' own currents shift vamp's baseline by about 0.1 V.
       Wells on inner nodes of the old elements would each sink about
       0.1 pA to the substrate.
     - Serious
     - Every diffusion on suma or sumb belongs to a 5 V PMOS whose well is
       driven by guard_buf, a buffer of the two nodes' mean, and every
       n-well off VDD has its ps2nw diode. Each bias element is one 5 V
       PMOS with gate and well on the guard. The comparator's thresholds
       ride on vfilt, so a slow baseline shift no longer moves the trip
       point.
     - Rows ``rest_1mv`` and ``rest_3mv`` (vint within 0.1 V of VCM at
       the true operating point, 16 seeds, fast_hot), the trip and
       trip_offset rows, and the summing-node design note.
   * - F2
     - ota_integ was a two-stage Miller OTA where the specification names
       a single stage.
     - Serious
     - A single-stage current-mirror OTA. A 90 kOhm res_high_po in series
       with C_int turns its right-half-plane zero at gm over C_int into a
       left-half-plane one near 30 kHz.
     - Rows ``integ_pm``, ``settle_pm_1mv`` and ``settle_pm_3mv``.
   * - F3
     - C3 was 0.4 pF in the 3 mV range, so C3/C1 was 0.06.
     - Moderate
     - C3a is three units and a 4.08 um square (0.05 of C1a), C3b six
       units and a 5.615 um square. The two squares make one unit at every
       capacitor corner, so both summing nodes keep equal totals. The
       divider follows at 1/21.0 and 1/62.7.
     - Rows ``cm_gain_1mv`` and ``cm_gain_3mv``.
   * - F4
     - The servo divider's low leg returned into the ladder's VCM tap
       (112 kOhm), so VCM and both thresholds moved with vint.
     - Serious
     - vcm_buf, a two-stage follower of the ladder's tap, carries every DC
       load of VCM. The ladder drives gates only.
     - trip_offset prints vfilt minus VCM under the triangle and vamp
       minus vfilt at each trip, and its rows.

4. Review of the guarded summing-node plan
==========================================

The plan for F1 to F4 was given, with the requirements only, to a reviewer
who had no part in it. The reviewer worked cases by hand and with small
ngspice runs on the kit's models. The findings and their fixes follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The planned differential-difference comparator (vamp and vfilt on
       one pair, VTH and VCM on another) carries 200 mV on each pair at the
       trip point, where a 1 % mismatch of tail or load current moves the
       trip by about 3 %. With the headroom of slow_cold the budget grows
       from 15 % to about 35 %.
     - Serious
     - threshold_ref makes the thresholds explicitly: a follower of vfilt
       drives a res_high_po string that carries REF_CM over nine units, so
       each threshold sits two units (200 mV) from vfilt by resistor
       ratios alone. The comparator compares vamp with a tap as before.
     - Trip rows under 16 seeds, trip_offset rows.
   * - N2
     - A reset switch of eight 1 um fingers puts a junction 19 times the
       element's on the node, so the guard's offset moves the node by
       about five times itself and vint's rest reaches 131 mV sigma in the
       3 mV range.
     - Serious
     - One guard follows the mean of suma and sumb, so its offset reaches
       both nodes alike and cancels in their difference. The reset switch
       has four 1 um fingers, the one-shot grows to 0.3 to 0.5 ms, and the
       element is a 5 V PMOS of L 1.5 um (0.57 pS at fast_hot, twice the
       node's junctions).
       Every junction on a node is counted in the design note.
     - Rows ``rest_1mv`` and ``rest_3mv``.
   * - N3
     - A RANGE change under SETTLE with 25 mV stored needs 0.99 V of vint
       unless the reset fires again.
     - Serious
     - None needed: the reset fires on either RANGE edge since the first
       cut (case S2).
     - Rows ``range_change_up`` and ``range_change_down``.
   * - N4
     - A trip level read on a 4 uV/us triangle already holds the slope
       times the channel's lag, so the delay row would report 0.43 of the
       delay.
     - Moderate
     - The channel bench runs two triangles of equal amplitude over
       frequency whose slopes differ by four, and edges.tcl takes the lag
       out of the levels before it times the tooth edges.
     - Channel delay rows; tests ``known-7`` and ``bad-8`` of
       edges.test.
   * - N5
     - A triangle that starts at zero leaves vfilt with a mean offset of
       A T / (8 tau), 2.7 % of the falling trip; the comparator and
       amplifier lag add about 3.6 %.
     - Minor
     - The triangles start from their negative peak and the trip is read
       on the last of four periods. The lag stays in the trip benches'
       reading and in the budget.
     - Trip rows.
   * - N6
     - The trip benches' duty-cycled lead-in dominates CI time.
     - Moderate
     - Not taken in this change. The lead-in keeps the servo's held-offset
       drift in the reading, and CI time has its own pending item.
     - ``ci_time`` in ``signoff/pending``.
   * - N7
     - A series resistor with C_int adds a pole at the integrator's input
       and costs integ_pm.
     - Minor
     - A 4.2 pF load on the OTA's output keeps its loop below the mirror
       poles, and the resistor (90 kOhm) is in the integ_loop fixture.
     - Rows ``integ_pm``, ``settle_pm_1mv`` and ``settle_pm_3mv``.
   * - N8
     - The reset switch's on-resistance at slow_cold was taken from a
       single finger, and vcm_buf sees both 21 pF nodes during a reset.
     - Minor
     - The switch is four 1 um fingers (1.4 to 1.9 MOhm at slow_cold) and
       the one-shot covers eight time constants. vcm_buf holds at least
       71 degrees with both nodes on switches of 20 kOhm to 4 MOhm.
     - Row ``powerup_edges`` and the range-change rows.
   * - N9
     - Printing the ladder's VCM tap proves nothing, because it drives
       gates only in either design.
     - Minor
     - trip_offset prints vfilt minus VCM under the triangle and vamp
       minus vfilt at each trip.
     - Figures ``*_filt_*``, ``*_above_*`` and ``*_below_*`` of
       trip_offset.

5. Findings on corners, the main command and CI time
====================================================

Three findings on the work after the guarded summing nodes concern rows
that were not measured at every corner, the README's main command, and the
time that CI takes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F5
     - The small-signal fixture found no operating point at slow_cold, so
       the phase margins, noise and common-mode gain were not measured
       there.
     - Serious
     - The reset timer's discharge stack was rebuilt from devices whose
       model is smooth at -40 C, and every n-well off VDD has its ps2nw
       diode. Every small-signal row prints a figure at every corner.
     - The small-signal rows at slow_cold in CI; the design note on the
       reset timer at slow_cold.
   * - F6
     - ``make channel`` needed gnuplot, which nothing installed.
     - Serious
     - ``make channel`` installs gnuplot-nox where it is missing, and
       ``.ci/run`` runs ``make channel`` once after the tests.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - F7
     - ``.ci/run`` took 2144 to 2846 s on 8 cores against 30 minutes. The
       48 trip samples of 105 and 265 clock periods and four sequential
       trip_offset runs of the same length were most of it.
     - Serious
     - Counting time points per clock period showed lost servo pulses
       (L0 below), and the lead-in was cut to 20 periods under the plan
       of section 6. Forced points cover only the triangle period that is
       read, and the rows of the longest benches lead the project rows,
       because the runs start in the order of their rows.
     - The CI time recorded in the README; rows ``lead_pos_1mv``,
       ``lead_neg_1mv``, ``lead_pos_3mv``, ``lead_neg_3mv``; the design
       note on lost servo pulses.

6. Review of the lead-in plan
=============================

The plan for F7 was given, with the requirements only, to a reviewer who
had no part in it and who worked cases on paper. Its starting finding L0
and the reviewer's findings L1 to L9 follow with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L0
     - The benches' PULSE clock at a 1 ms maximum step left out the
       breakpoint at the end of some rising edges. The step then ran over
       the edge and the whole servo pulse, so 2 of 10 periods in the dcr
       bench and 3 of 12 in a trip run moved no charge, and R_eff read up
       to a third high.
     - Serious
     - Every clocked bench includes a PWL clock with a point at each
       corner of 400 periods, written by scripts/clock.tcl. The trip
       benches measure the last of their servo pulses on the switch drive,
       so a pulse lost again voids the run.
     - dcr rows; tests ``clock-*`` of clock.test; the measure
       ``lastpulse`` in every trip run.
   * - L1
     - With 20 periods the 3 mV range covers only 18 % of its settling. At
       the leakage limit (0.25 pA into sumi) the settled baseline is 12 to
       16 mV, and the plan's sensitivity of 0.09 to 0.18 % per mV would
       leave up to 2.3 % of trip hidden. One nominal fast_hot comparison
       is the case where the baseline is smallest.
     - Serious
     - The sensitivity was read again: trip_offset holds vfilt 54 to
       132 mV from VCM at fast_hot and its trip points stay within 2.5 %
       of the plain ones, so a baseline offset moves the trip by at most
       about 0.02 % per mV. 0.09 to 0.18 % per mV was the reading's own
       scatter (L4). At the leakage limit and the longest servo time
       constant the 20-period reading leaves under 0.5 %. The comparison
       runs at slow_cold as well as fast_hot, in both ranges.
     - Rows ``lead_*``; trip_offset's ``*_filt_*`` figures.
   * - L2
     - trip_offset holds 25 mV, so its baseline walks further than the
       plain trip's. A RANGE step between the two readings of a run would
       be another slow step.
     - Moderate
     - trip_offset prints vfilt minus VCM at the triangle's start, and
       its trip rows hold with the baseline up to 132 mV away (L1). Each
       range starts from its own operating point (``reset``), not from a
       RANGE step. The SETTLE loop has its own rows.
     - trip_offset rows and figures; rows ``settle_pm_1mv`` and
       ``settle_pm_3mv``.
   * - L3
     - The evidence for 20 periods might have been taken with the clock
       that lost pulses.
     - Serious
     - It was not: those runs already used the PWL clock. They were
       repeated with it at fast_hot on two seeds for both ranges, and
       20 against 100 (1 mV) and 300 (3 mV) periods moved the trip points
       by 0.09 to 0.97 %.
     - The design note on the trip lead-in.
   * - L4
     - A reading on a 5 us grid may carry up to 2 % of the trip, so a 1 %
       limit on the difference of two readings is flaky.
     - Serious
     - Moving every forced point by 2.5 us moved single readings by 0 to
       0.35 %, and a 0.25 us grid around both crossings moved by 0 to
       0.6 % when its points were moved by 0.1 us. The scatter therefore
       comes from the step control on the slow nodes (reltol of
       1e-3 is 0.9 mV at vamp against the 200 mV threshold), not from the
       grid. The lead rows allow 2 %, twice the scatter of a difference.
     - Rows ``lead_*``; the design note on the trip lead-in.
   * - L5
     - The forced points came from a PULSE source like the clock.
     - Moderate
     - They are an explicit PWL from the same script, a corner every
       5 us over the period read.
     - Test ``clock-ticks-1``.
   * - L6
     - The first triangle periods may leave vfilt off its steady ripple.
     - Moderate
     - With points forced over periods 3 and 4, their readings agreed
       exactly in most of twelve runs (both ranges, two fast_hot seeds)
       and within 0.9 % in all, the scatter of L4.
     - The design note on the trip lead-in.
   * - L7
     - A fixed-length clock gives a long bench no edges past its end, and
       the fix needs the edge's two corners to stay separate breakpoints.
     - Moderate
     - 400 periods (8 s) against 6.3 s for the longest run, and the pulse
       count of L0 fails a run whose clock ended. Every edge kept its
       corners in the dcr, trip and trip_lead runs.
     - Measure ``lastpulse``.
   * - L8
     - Clock levels fixed at 1.8 V would overdrive or underdrive the input
       at the other supplies.
     - Minor
     - None needed: the PWL levels are ``{vdd}`` and the 200 Ohm source
       and 50 fF pin stay.
     - The clock test.
   * - L9
     - One serial lead bench would be the critical path of CI.
     - Minor
     - One bench for each range, each run per corner, and their rows
       first among the project rows.
     - The CI time recorded in the README.

7. Layout of servo_core
=======================

servo_core is drawn by ``layout/servo_core.tcl`` from the kit's device
generators, and its capacitance extraction replaces its schematic in every
bench that holds it. The table below keeps the leakage and matching choices
of the layout and the figures that moved between schematic and extraction.
The runs named are the clean-clone ``.ci/run`` of 6512cf2 (schematic) and
of 1522fb6 (extracted).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Case or choice
     - Severity
     - Layout
     - Covered by
   * - D1
     - S2's junction on sumi is the leak that the mean-current rows judge.
     - Serious
     - S2 stands alone in its own n-well at VCM, one finger, with sumi on
       the smaller diffusion (0.145 um2, 1.58 um of perimeter as
       extracted). The VCM n-tap ring around it is the guard ring of
       sumi.
     - Rows ``dcr_leak`` (0.083 pA worst, 1522fb6) and ``core_leak``
       (0.074 to 0.077 pA at 85 C, same run).
   * - D2
     - sumi and the resistor's end pick up charge from the clock and the
       switch drive.
     - Moderate
     - sumi touches only poly in ota_integ, where it runs 29 um on metal2,
       and 6.5 um of metal2 joins it to the T-switch with VCM beside it.
       The four switch
       drives come down from the pulse generator above the T-switch, and
       the resistor's end leaves on the other side.
     - Row ``baseline_step_1mv`` (0.31 mV against 2 mV, 1522fb6); the
       block extraction reads 0.02 fF from sumi to ONB.
   * - D3
     - Magic extracts no n-well to substrate diode, and LVS refuses one in
       a drawn block's schematic.
     - Moderate
     - The diode stands beside every servo_core instance, sized from the
       drawn well (4.94 um2, 8.9 um). It loads VCM only.
     - Design note on the well diode in a drawn block's schematic.
   * - D4
     - Gradients across the integrator's input pair and mirrors add to
       its offset, which moves the trip point.
     - Moderate
     - The input pair is common centroid (A B B A, each device in two
       halves) with a dummy at each end; the mirrors stand side by side in
       one orientation with dummies.
     - LVS of servo_core. The trip rows' mismatch samples model the
       devices' own mismatch, not gradients, so the centroid's benefit is
       not simulated.
   * - D5
     - The 1 MOhm resistor's segments and ends set R_eff and its RC.
     - Moderate
     - 20 straight segments of 49.75 um in series, with a dummy segment
       at each end tied to VSS. Each segment adds an end contact of about
       590 Ohm, 1 % in all.
     - Rows ``dcr_reff_pos`` and ``dcr_reff_neg``.
   * - D6
     - The pulse width's trim steps depend on the ratio of the trim
       capacitors.
     - Minor
     - CT2, CT3 and CT4 are equal 7.45 um units side by side in one
       orientation, beside CT1. The generator's 30 um limit made CL and
       CR2 four units each, in the schematics too.
     - LVS; design note on MIM units larger than the generator draws.
   * - D7
     - Extraction moves the switched-resistor figures.
     - Moderate
     - None needed. R_eff fell from 45.8 and 40.3 to 43.3 and 34.3 GOhm at
       tt, the mean current into sumi at fast_hot rose from 0.052 to
       0.083 pA and the baseline step from 0.20 to 0.31 mV, all inside
       their limits.
     - Design note on the figures that moved with the extracted core.
   * - D8
     - A contact left out of S2's well tie would leave the well floating
       with no DRC error.
     - Serious
     - Caught by LVS.
     - Planted fault ``s2_well_tie_missing`` in ``servo_core.toml``.

8. Review of the guarded channel
================================

The guarded channel (thresholds centred on vfilt, 5 V PMOS on the summing
nodes, buffered VCM, single-stage integrator, drawn servo core) was read as
netlists and run at all three corners on cases that the benches did not
hold: slow teeth, an overload, a wheel starting from rest and SETTLE from a
rail. Four findings follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The comparator compared vamp with vfilt plus and minus 200 mV, so
       the channel saw vamp high-passed at the filter's 4.8 Hz, while the
       servo's own corner is 0.41 Hz (1 mV range) and 0.14 Hz (3 mV range)
       at tt. A 1.5x tooth in the 1 mV range gave no edge at 2 and 3 Hz
       at tt, none at 3 Hz at fast_hot and none at 2 Hz at slow_cold, and
       a 5 Hz tooth read its trip point about 33 % high. The reference
       must still follow the baseline error that the servo builds while
       it holds an offset (54 to 132 mV at fast_hot over 2 to 5 s) and a
       wheel that starts from rest on a gap.
     - Serious
     - A reference centred on the mid level between vamp's last peak and
       last trough, each held on 20 pF, re-armed on OUT's edges, limited to
       vfilt plus and minus 200 mV and cleared by SETTLE (section 9). Its
       first cut meets the 2 Hz, overload and restart rows in the runs
       named there, but the channel then simulates about four times
       slower and CI would take about an hour, so it is not yet in the
       channel and the 2 Hz rows stay open.
     - Rows ``slow_*`` (2 Hz tooth, both ranges, edges per period and
       trip amplitude), open in ``signoff/pending``; ``restart_*``; the
       trip, trip_offset and channel rows.
   * - G2
     - tt, 1 mV range, a 1 kHz tooth at 20x for 10 ms and then 1.5x: 45
       teeth were missed (the overload bench on the guarded channel gave
       no edge in any of the 19 periods read). vamp clips at both rails,
       and aa_filter's SETTLE bypass, a low-Vt PMOS with zero gate drive
       once vamp sits at VDD, charged C_f until vfilt had moved by
       hundreds of millivolts.
     - Serious
     - Each side of the bypass is two devices in series whose middle node
       is clamped to the far rail while SETTLE is low, so the device next
       to vfilt keeps its gate beyond its source at either rail of vamp.
       With vamp at a rail it now puts under 0.9 pA into C_f at fast_hot
       (up to 0.8 uA before). The new reference keeps the overload from
       leaving a lopsided centre.
     - Rows ``overload_*``; design note on the filter bypass.
   * - G3
     - The benches held SETTLE for 0.3 ms while the datasheet asked for
       at least 1 ms. At slow_cold in the 3 mV range, with the 25 mV step
       of trip_offset, vamp was still 109 mV off VCM when SETTLE ended.
       From vint at the upper rail the reset one-shot opens the
       amplifier's loop while the servo resistor stays closed, so vint
       runs to the lower rail during the reset and vamp reaches 10 mV of
       VCM only about 1.2 ms after SETTLE rises (slow_cold, 3 mV range).
     - Moderate
     - The datasheet's shortest SETTLE is 2 ms, and every bench holds
       SETTLE for 2 ms.
     - Rows ``settle_off*`` and ``upper_rail_settled_*``; design note on
       the SETTLE minimum.
   * - G4
     - No bench started SETTLE from the upper rail.
     - Moderate
     - Bench ``upper_rail``: vamp and vint start at VDD with SETTLE low,
       then SETTLE for 2 ms and the channel bench's field.
     - Rows ``upper_rail_*``.

9. Review of the threshold-reference plan
=========================================

The plan for G1 first centred the thresholds on the mean of two peak
followers whose held values drooped toward their mean with a 4 s time
constant. It was given, with the requirements only, to a reviewer who had
no part in it. The reviewer worked cases on a behavioural emulation of the
loop (the sampled servo, aa_filter as a limited gm-C, vamp's clip levels,
the reference and the comparator) and with two small ngspice runs of
device figures at slow_cold. Its findings P1 to P10 follow with the fixes
that the first cut of the reference carries. That cut (peak_ref,
peak_droop and a second threshold_ref on vfilt) is kept on the branch
``threshold-centre`` and is not in the channel that CI signs off, for the
reason given after the tables.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A wheel at rest on a gap for 1 s, then to 200 Hz in 0.5 s (1 mV
       range): the servo takes the 300 mV jump of the mean back out at
       about 0.77 V/s, and the held peak can only follow it down by droop.
       The centre sat 90 mV above the tooth's middle, and 17 to 288 teeth
       were lost over R_eff and droop constant. Following 0.77 V/s by
       droop would move the 2 Hz trip by about 45 %.
     - Serious
     - The peak is re-armed at each rising edge of OUT and the trough at
       each falling edge, so each holds the extreme of the current half
       cycle. The reviewer's own proposal, thresholds at the trough plus
       400 mV and the peak minus 400 mV, was not taken, because the
       switching level of a tooth would then move with its amplitude.
     - Rows ``restart_*`` at every corner.
   * - P2
     - With the first plan the trip bench's triangle from rest tripped at
       vamp 400 mV above rest, and the falling trip read at the peak minus
       400 mV, which fails the trip rows; the model would compare the
       transistors with a reference that it does not hold.
     - Serious
     - Peak and trough follow vamp only inside vfilt plus and minus
       200 mV, so on teeth above about 10 Hz (the 500 Hz trip triangle,
       the 1 kHz channel field) they sit at the window's edges and the
       thresholds are those of the guarded channel. The trip benches read
       the last of four triangle periods. The model of the channel comes
       later and must hold the reference's states.
     - Trip, trip_offset, trip_lead and channel rows; pending ``model``.
   * - P3
     - The first tooth after SETTLE, starting on its mean, gave no edge in
       its first period, so a channel bench counting from the first tooth
       reads 19.
     - Serious
     - The benches' tooth windows follow the triangles or start on the
       resetting half-cycle. The window limits the first excursion's
       effect (Q1). The datasheet states the first tooth's behaviour.
     - Channel, upper_rail and tooth_2hz rows.
   * - P4
     - A 25 mV step while running blinded the first plan's channel until
       5.8 to 8.4 s, and a 4 V spike of 0.3 to 1 ms cost 82 to 458
       periods.
     - Moderate
     - Re-arm on the edges and the window: in emulation the step's edges
       return at 2.8 s, when vamp leaves the rail, and spikes of 0.05 to
       1 ms cost no period.
     - Emulation; sweeps on the model.
   * - P5
     - Followers of 0.3 to 1.5 V do not fit standard-Vt pairs at 1.62 V
       (Vsg of pfet_01v8 is 1.02 V at slow_cold and 100 nA).
     - Moderate
     - The window keeps the held nodes within vfilt plus and minus
       200 mV, about 0.5 to 1.3 V. peak_ref's pairs use low-Vt devices
       where the range needs them.
     - tooth_2hz, overload and restart rows at slow_cold.
   * - P6
     - Inverter-delay phases for the droop's switched capacitor can
       overlap, and 1 ns of overlap already doubles the droop.
     - Moderate
     - peak_droop makes its phases with a cross-coupled non-overlap
       generator.
     - The droop's own runs at the three corners.
   * - P7
     - After an overload the peak and trough sit at vamp's clip levels,
       whose mean is VDD/2, 90 mV from VCM at slow_cold and fast_hot, and
       with a 9 mV comparator offset 1360 periods were lost.
     - Moderate
     - The window: the held nodes cannot leave vfilt plus and minus
       200 mV, and vfilt stays near VCM through a 10 ms overload.
     - Rows ``overload_*``.
   * - P8
     - The droop's effect on the 2 Hz trip always raises it, and the
       servo's peaking at 2 Hz (up to 1.12 times) was not budgeted.
     - Minor
     - Both are in the emulated 2 Hz trip amplitude, -8.4 % to +2.3 % of
       nominal.
     - Rows ``slow_trip_*``.
   * - P9
     - Leakage in the same direction on both held nodes shifts the
       centre by the leakage times the droop's 200 GOhm, 40 mV per 0.2 pA.
     - Minor
     - Measured at fast_hot on the drawn devices (Q4).
     - peak_ref's runs at fast_hot.
   * - P10
     - A minimum transmission gate at 0.9 V at slow_cold is about 3 MOhm,
       so clearing 20 pF takes about 60 us per time constant.
     - Minor
     - The clear and re-arm switch is sized for 20 pF at slow_cold.
     - peak_ref's runs at slow_cold.

The revised plan (re-arm on the edges, the window, a clear on SETTLE and a
clocked droop toward vamp) was given to a second reviewer who had no part
in it, with the emulator. That review ran while the first cut of the new
blocks was drawn. Its findings Q1 to Q5 follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - After SETTLE the peak and trough equal vamp, so a first excursion
       that stays inside the window trips at 1.5 times the threshold: a
       1 kHz tooth starting on its mean going up at 1.2x or 1.5x lost its
       first edge. Presetting the peak and trough to the window's edges
       fixes that case but leaves a stale trough after a rest, and the
       wheel then lost tooth 2 in emulation.
     - Serious
     - Kept as a stated limit. The benches start their teeth on the
       resetting half-cycle or after the triangles. The datasheet states
       that the first excursion after SETTLE or after a rest trips at up
       to 1.5 times the trip point.
     - README, operation.
   * - Q2
     - A re-arm that ties the peak to vamp copies a spike into the held
       node (588 to 732 mV for a 2 to 5 us pulse), which then costs 132
       to 222 teeth; a wheel stopped on a tooth for 3 s lost 1 (1 mV) to
       6 (3 mV range) teeth on restart; SETTLE ending before the supply is
       up left the nodes at 0 V.
     - Serious
     - The re-arm ties the peak to the window's lower edge (the trough to
       its upper edge), and the gated attack of 5 V/ms brings it back to
       vamp, never above the window. In emulation spikes then cost no
       period, and the 2 Hz trip is unchanged. The stop-on-a-tooth
       restart stays a stated limit, and the datasheet counts SETTLE from
       VDD at 1.62 V. A clamp that depends on OUT, the reviewer's fix for
       all three, moves the 2 Hz switching level toward half of nominal,
       so it was not taken.
     - Emulation; README, operation.
   * - Q3
     - On fast teeth the centre is the window's middle, so peak_ref's
       centre error and the second threshold_ref's error add to the trip
       budget, which then exceeds 25 %.
     - Moderate
     - Measured: the trip rows run with 16 seeds at every corner with
       peak_ref and the second threshold_ref in place.
     - Trip rows under mismatch.
   * - Q4
     - A minimum diffusion leaks 0.28 pA (nfet) or 0.31 pA (pfet) at
       fast_hot, 56 to 62 mV against the 200 GOhm droop, so the held nodes
       at rest do not settle on vamp.
     - Moderate
     - The held nodes carry as few and as small diffusions as the switches
       allow; the centre at rest is measured at fast_hot.
     - peak_ref's runs at fast_hot.
   * - Q5
     - An asymmetric tooth (10 to 30 % duty) whose excursion below its
       mean is smaller than the trip gives no edge from 10 Hz up, as in the
       guarded channel.
     - Minor
     - None in the circuit. The datasheet states that each excursion from
       the tooth's mean must exceed the trip point.
     - README, operation.

In the channel at tt, with the revised re-arm, the first cut gave one
rising edge in every period of the 2 Hz tooth in both ranges, with trip
amplitudes of 0.965 and -0.963 mV (1 mV range) and 3.036 and -3.014 mV
(3 mV range), and read 0.974 and -0.970 mV and 3.061 and -3.021 mV at
slow_cold and 0.970 and -0.973 mV and 3.026 and -3.021 mV at fast_hot. Every period after the 20x overload gave one edge at tt,
slow_cold and fast_hot, and the wheel from rest gave exactly one edge in
each of teeth 2 to 50 at all three corners. The channel bench met its rows
at all three corners, with the delay figure up from 6.6 to 9.8 us at tt
and from 7.9 to 13.0 us at slow_cold. That rise is mostly in the reading:
the peak overshoots the window by 8 to 10 mV (the 5 V/ms attack times the
gate comparator's delay) and the trough by 0 to 10 mV, so the centre sits
0.6 mV above vfilt on the slow triangle and 3 to 6 mV above it on the fast
triangle and the tooth, and the two-slope reading takes that difference
for lag. The trip rows under mismatch were not run with the reference in
place, so Q3 is not closed. A 16-sample trip run of an earlier netlist of
the first cut (re-armed to vamp, with a 20 mV kick after each re-arm and
no droop) read one sample at -3.914 mV in the 3 mV range, outside the
-3.75 mV limit; it was not investigated. That earlier netlist also gave
two rising edges in some periods of the 2 Hz tooth at tt: its re-arm tied
the 20 pF held node to vamp and dumped up to 8 pC into it at each edge.
Tying to the window's far edge instead removed the doubled edges.

The reference is not in the channel because of its simulation time. A
nominal trip run at tt took 76 s without it, 208 s with peak_ref alone and
334 s with peak_ref and peak_droop: 14102 time steps against 8494 for the
1 mV range, and about twice the time a step. The droop's clock edges add
most of the extra steps, and the six high-gain stages on the held nodes
most of the time a step. With 48 mismatch samples of the trip bench and
the 300-period lead run, CI would take about an hour against its aim of
30 minutes, and the lead run would pass its 40-minute limit. The
reference must first simulate faster, for example with a droop that
switches on the servo pulse's own edges and fewer high-gain stages.


10. Review of the SETTLE hold
=============================

The comparator's SETTLE hold (an inverter and a PMOS that hold its second
stage high, and so OUT low, while SETTLE is 1) was given, with the
requirements only, to a reviewer who had no part in it. The reviewer ran
13 small ngspice runs of the comparator alone, with and without the hold,
at the three corners, with vfilt and the thresholds as behavioural
stand-ins. The table below gives the fault that led to the hold and the
reviewer's finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The reset's end kicked vamp past VTH_HI, OUT left SETTLE high, and
       the first tooth gave no edge.
     - Serious
     - A PMOS holds the comparator's second stage high while SETTLE is 1.
     - Rows ``first_settle_*`` and ``first_powerup_*``.
   * - H2
     - SETTLE ending while the wheel turns. The bypass holds vfilt at
       vamp's value when SETTLE falls, so a release at a tooth's peak or
       trough centres both thresholds half a tooth away from its mean.
       In the reviewer's emulation a release at 90 degrees gave no edge
       in 20 periods, and at 270 degrees one. In the channel at tt in the
       1 mV range (trial_moving, 1.5x at 1 kHz) a release at the peak gave
       3 edges in 40 periods and one at the trough gave 1, with edges
       back after about 38 ms, and a release at the mean 40 of 40.
     - Serious
     - None in the comparator, whose hold is not the cause. The datasheet
       asks that SETTLE end with the wheel at rest. The peak-centred
       reference of section 9 would centre the thresholds on the tooth.
     - ``settle_moving_wheel`` in ``signoff/pending``; trial_moving in
       ``signoff/user``.

The reviewer also ran cases that passed. With SETTLE at 1 and the input
swept from 0 V to VDD, OUT stayed below 0.1 mV and the held node at least
1.567 V (ss, 1.62 V). OUT fell 5 to 9 ns after SETTLE rose, and no glitch
followed SETTLE's fall with the input at 0.9 V. The delay on a 1.4 mV/us
ramp was 1.5 to 2.9 us rising and 1.6 to 1.8 us falling, the same to four
digits with and without the hold at ff. The off hold leaked 2.3 pA at ff
and 85 C, against the stage's 1 uA load, and the supply current moved by
less than 0.1 nA. The reviewer did not run the whole channel, mismatch,
or a RANGE edge less than 2 ms before SETTLE falls.
