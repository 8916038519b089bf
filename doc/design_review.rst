=============================
noatun-lock Design Review
=============================

1 Findings on the Plan
======================

The plan of the clock multiplier was read for failing cases before any block was designed. Table 1 lists each case with its severity, the change that answers it and the test or run that shows the change. A case whose part is not built yet names the step that brings its test, and it stays on signoff/pending until then.

.. list-table:: Table 1. Findings on budgets, operation and limits
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - Lock runs of 2 us on 200 transistors, at every corner and with the faults, need about 265 CPU minutes, over the 60 minutes of CI on 8 cores.
     - High
     - Budget counted per run, 220 transistor ceiling, loop settling in 0.6 us, supply bench started from lock, the 2-core gap kept as an open risk.
     - ``noatun size design/pll.toml`` refuses a loop whose averaged acquisition model locks later than 0.6 us at a corner (test_settle_target_just_past_the_slowest_corner). Measured run costs and a timed whole run come with the PLL top cell and its benches.
   * - B2
     - The per-run budget left out calibration and set no time-out, so a large run reaches signoff's time-out.
     - Medium
     - Measured costs replace estimates at every step, step size chosen on one tt run.
     - Not built yet (step-size study with the lock and track benches).
   * - B3
     - Band codes 23 % apart with a VCO gain of 0.8 GHz/V leave the lock voltage at 0.444 V or 0.756 V and the top of the range at 1.315 GHz.
     - High
     - Geometric band steps, at least 1.15 GHz/V on each half of the range, corner-by-code check in the sizing tool.
     - The vco_gain_low and vco_gain_high rows hold on the VCO schematic in ``signoff run`` (at least 1.15 GHz/V; least 1.258 GHz/V, upper half at ss_hot, in ``noatun vco design/vco.toml``). The band steps are binary (V3); the sizing tool predicts the picked code and both half gains at twelve points of process, supply and temperature from design/vco_table.toml.
   * - B4
     - A lock run capped at 2 us cannot judge a 3 us row, and under the resistor short gives a false pass or a crash.
     - High
     - Lock run extends to 3.1 us and prints its length, in-lock figures from a fixed track run, resistor short judged on frequency error.
     - Not built yet (lock and track benches, faults step).
   * - B5
     - The top-cell and release steps needed several hours of runs each.
     - Low
     - Those steps split into issues of about three hours.
     - Issue sizing; no run.
   * - O1
     - Faults planted in a copy with a clean build are never rebuilt, so a narrowed switch passes its row.
     - High
     - ``make views`` separated from ``make signoff``, every fault built with ``make views``, patches edit the sizing input or the layout generator.
     - ``make views`` rebuilds every schematic, netlist and layout from design/pfd.toml and design/pump.toml. The pump_switch_narrowed fault edits design/pump.toml and is built with ``make views`` (its [[fault]] in signoff/pll.toml). The pump's own prediction runs stay out of the views, so that the narrowed copy still builds. The PFD fault and the filter fault come with their steps.
   * - O2
     - Mixed radians and cycles put the loop off by 2 pi, and a model made from the tool's own numbers agrees with the tool whatever the error.
     - High
     - Fixed units, a second .ac run from measured pump current and VCO gain, failing cases for 2, 2 pi and a swapped sign.
     - The .ac check of ``noatun size`` fails with the pump current doubled, the VCO gain divided by 2 pi and the pump sense swapped (test_check_fails_on_a_wrong_loop in tests/test_sizing.py). ``noatun pump`` compares the measured UP and DN currents with the predicted pump current within 10 % at every corner, refuses a pump whose UP sinks, and repeats the .ac run with the signed, measured current (tests/test_pump.py). ``noatun vco`` repeats the .ac run with the measured VCO gain and pump current on the extracted filter at every corner, within 0.03 MHz and 0.3 deg of the algebra; on the extracted VCO it waits for the layout (missing:sizing:block_check).
   * - O3
     - A parasitic allowance read from extraction is missing on a clean build and stale otherwise.
     - Medium
     - Allowance committed in design/pll.toml with the run that measured it, bounded by a goal on vco.wiring_fF.
     - Not built yet (VCO layout).
   * - O4
     - Equal band steps at ff_cold lock near 0.77 V.
     - High
     - Geometric legs, control current a fixed fraction of the band current, calibration by predicted lock voltage.
     - The band legs scale the fixed current and the control current together (Table 6, V3). The picked code at every corner locks within 0.555 V to 0.648 V on the VCO schematic (``noatun vco``). Calibration and its between-codes case are not built yet (missing:calibration:between_codes).
   * - O5
     - The lock bench sits on the critical path of CI four or five times.
     - High
     - Merged with B1.
     - As B1.
   * - L1
     - A plain NMOS V-to-I device gives a knee at 0.45 V and a gain spread of 4.6 times between corners.
     - High
     - Control current steered as a fixed fraction of the band current, gain checked on each half of the range, calibration error outside the band.
     - The V-to-I is scaled with the band by the legs (Table 6, V5); its gain on each half is a row (B3), and the lock gain spans 1.61 to 2.93 GHz/V over the corners and held ends, which the pump code brings to 0.81 to 1.29 times the design product (V1). The calibration error is not built yet (missing:calibration:out_of_band).
   * - L2
     - The pump bench measured one trim code while calibration can pick any of four.
     - High
     - Every code stepped with alterparam in each run, unit leg sized for code 0.
     - benches/pump.sp steps all four codes in one run and prints the worst; stand-ins with the worst code early and late in the loop, and at either end of the range, are in tests/test_pump.py. The unit leg holds code 0 in the pump_mismatch row of ``signoff run``.
   * - L3
     - A window right after lock still sees about 80 ps of phase error.
     - Medium
     - In-lock figures taken from the fixed track run.
     - Not built yet (track bench).
   * - L4
     - Pending rows with nothing configured under them fail sign-off.
     - Medium
     - signoff's own keys listed only while something fails under them, unbuilt items under missing: keys.
     - signoff/pending of this revision, judged by every ``signoff run`` in CI.
   * - L5
     - No step ran the crossing corners.
     - Medium
     - Crossing runs outside CI, failing cases kept as corners or listed.
     - Not built yet (crossing runs).

2 Second Reading of the Plan
============================

A second reading of the plan and the specification gave the cases of Table 2. No block they concern exists yet, so no simulation could show them. Each is kept as a row on signoff/pending with the rule that the block must meet.

.. list-table:: Table 2. Findings of the second reading
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Calibrated cold at 1.32 V, a part that warms to 125 C and drops to 1.08 V with the same codes leaves 0.75 V after 2.4 % of slowing and loses lock at about 17 %, while every bench calibrates afresh.
     - High
     - Runs that calibrate at one end of the temperature and supply ranges, keep the codes and must stay in lock at the other; VCO bias and range sized for that drift.
     - The vco_held_low and vco_held_high rows hold on the VCO schematic in ``signoff run`` (0.3 V to 0.9 V; 0.436 V to 0.735 V over the twelve pairs at tt, ss and ff in ``noatun vco``). The PLL drift runs are not built yet (missing:calibration:routine:drift_hold).
   * - R2
     - DN held on pulls vctrl to 0 V, where the replica amplifier turns the pump off, so the loop stays there until reset.
     - High
     - A minimum bias of the output devices that the amplifier cannot remove; runs from vctrl at 0 V and at vdd with reset low that must lock.
     - The floor follower of P6. The pump_rail_current row (UP at 0 V and DN at vdd, every code, 30 samples at every corner) and the pump_recovery row (benches/recovery.sp) of ``signoff run``. The PLL runs from the rails are not built yet (missing:cell:pll:relock_from_rails).
   * - R3
     - With vctrl at vdd the VCO may exceed 2 GHz, the divider misses edges and the loop stays at vdd.
     - High
     - The extracted divider must divide by 6 at the highest frequency of the calibrated band with vctrl at vdd, at every corner.
     - Not built yet (missing:cell:divider:top_frequency).
   * - R4
     - No cell makes the pump and VCO reference currents or the 0.6 V preset; a resistor bias moves the current to 0.7 times between 1.32 V and 1.08 V, beyond what eight band codes span with margin.
     - High
     - A bias cell with start-up and low supply dependence, feeding the pump and VCO benches instead of ideal sources.
     - The bias cell (Table 4) and the rows bias_startup and bias_pump_supply of ``signoff run``; the pump bench is fed from the bias cell. The VCO bench that it must feed is not built yet (missing:cell:pll:bias).
   * - R5
     - 10 pF of probe on vctrl moves the reference filter's pole from 22 MHz to 3.8 MHz and its best phase margin from 56 to 18 degrees.
     - Medium
     - A stated largest load on vctrl, with the filter isolated from the pin or sized for it, and a track run with that load.
     - The pin gate of the loop filter (Table 5). The filter_pin_load row of ``signoff run`` holds the change of the extracted filter's impedance at 8 MHz with 10 pF on the pin under 1 % (largest 1.1e-3 % at ss_hot in ``noatun filter design/filter.toml``); the bench figure is held against a stand-in with a known coupling resistor (test_pin_load_against_hand_value). The track run of the PLL comes with the PLL (missing:cell:pll).

The changed plan was read once more for faults between the parts, at limits and mode changes, and against the CI budget. Table 2a lists those cases.

.. list-table:: Table 2a. Findings of the third reading
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - With the pin isolated outside reset, a track bench that reads vctrl sees the calibration force or a floating pin, so the control voltage and ripple rows measure a constant.
     - High
     - The filter node filt is a port of the loop filter, labelled in the PLL top cell and read by the track bench; a test on a node that does not move must fail.
     - filt is a port of loop_filter and is labelled in its layout. The track bench and its test on a node that does not move come with the PLL (missing:cell:pll).
   * - N2
     - A rail figure taken at 0.05 V still shows about half the current of a triode sink, while at exactly 0 V an amplifier offset of a millivolt turns the pump off.
     - High
     - The rail currents are taken at exactly 0 V and at vdd, in every mismatch sample, and a transient of the pump on the loop filter must return from each rail.
     - The pump_rail_current row (at least 25 %; least 73.3 % at ff_hot, sample 25) and the pump_recovery row (at most 500 ns; longest 195.9 ns at ff_hot, from vdd) of the whole ``signoff run`` of this change; the bench figures are held against stand-ins of known rail current and recovery time (tests/test_pump_rails.py).
   * - N3
     - At ss the in-lock reset pulse is 651 ps, so 5 % of pump mismatch alone gives 33 ps, and leakage offsets the lock by its ratio to the pump current times 5 ns.
     - High
     - The offset of pfd, bias and pump under 30 samples at tt, ss_cold and ff_hot is a row of its own (40 ps), and the leakage of the pump's off switches at ff_hot another (0.05 % of the smallest pump current).
     - The pump_offset row of ``signoff run`` (worst +32.1 ps, ss_cold sample 5; its window is open, P10) and the pump_leakage row (open, P7). The offset bench holds the loop filter cell on out with the pin at 0 V and reset low. The gate's own leakage is the filter_gate_leakage row (at most 0.05 %; 0.022 % at ff_hot with the pin at vdd).
   * - N4
     - A held code that runs 30 % fast at another temperature reaches 2.5 GHz at vdd, while a ceiling read only at the calibrating corner shows 1.95 GHz.
     - High
     - The ceiling row takes the largest frequency at vdd over the calibrated code and every held code at the other ends.
     - The vco_ceiling row of ``signoff run`` takes the largest frequency at vdd over the codes picked at the four ends, each at every end, from benches/vco_held.sp. It misses (2.461 GHz at ss, V4).
   * - N5
     - The offset samples and the held voltages add 70 to 110 CPU minutes to CI.
     - Medium
     - Runs priced one by one, the offset window cut to the shortest that settles, held voltages read from one tuning curve per code and end.
     - The 90 extracted offset runs of 61 ns took 41 to 68 CPU s each at a 5 ps limit (a 2 ps limit moved ss_cold by 0.05 ps, a 10 ps limit by 2.9 ps). The window does not settle every sample at ss_cold (P10). ``.ci/run`` on a clean clone of commit ee9fd94 took 29 min 22 s of wall time and 186 CPU minutes on 8 cores, against 8 min 48 s and 37 CPU minutes before this change; the pump bench grew from about 4 CPU s to 7 to 11 CPU s a run with its rail and leakage sweeps, which its 150 runs pay twice with the fault copy. The held voltages come with the VCO.

3 Charge Pump Design
====================

The charge pump was designed after the plan and changed some of its details. Table 3 lists the cases that schematic runs of the pump showed, with the change each caused or the reason none was made yet.

.. list-table:: Table 3. Findings of the charge pump design
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - With the amplifier on the PMOS gates, its NMOS pair cannot pull its output below its own tail, 0.4 V to 0.6 V at a control voltage of 0.9 V, while the PMOS in triode at 1.08 V needs a lower gate. The mismatch reached 9 % at ss_cold and 15 % at ss_hot at 0.9 V.
     - High
     - The amplifier sets the NMOS gates and the PMOS gates follow the reference diode. The NMOS pair drives the output through mirrors both ways, so that its output swings to either rail, and a PMOS pair covers the low end of the input range.
     - ``noatun pump`` (Table 1 of build/sizing/charge_pump.rst) and the pump_mismatch row of ``signoff run``.
   * - P2
     - The replica drain and the NMOS gate line are both high-impedance nodes. Without compensation the replica loop of a schematic probe had a negative phase margin at 22 of 30 points and at most 50 deg at the rest.
     - High
     - A 2 pF MIM capacitor from the NMOS gate line to the replica drain, through a 20 kOhm rppd that puts the zero of the Miller capacitor in the left half plane.
     - The replica loop .ac run of ``noatun pump`` at every corner, code, switch state and control voltage must reach 45 deg; its measurement is held against a two-pole loop of known margin (test_replica_margin_against_hand_value).
   * - P3
     - With ref and fb in phase, the pump's mirror sources float while their switches are off and draw charge from the output, and the switching kicks the NMOS gate line by about 50 mV, which the replica loop takes about 100 ns to restore. The schematic of pfd and charge_pump at tt left 2.41 fC in the period ending at 102 ns (-99 ps of static phase offset) and 2.58 fC at 152 ns, beyond the 40 ps of the project's offset row.
     - High
     - A series pair per leg (MPH gated by the DN drive, MNH by the UP drive) joins the PMOS and NMOS mirror sources while UP and DN are both off, so that neither source floats into conduction. That brought the schematic at code 1 from +2.68 fC (tt), +3.53 fC (ss_cold) and -0.75 fC (ff_hot) to +1.84, +2.71 and +1.44 fC, settled within three periods. What remained followed the difference of the UP and DN drive widths, which the UP inverter and the DN transmission gate moved from -7 ps to +42 ps over the corners; three inverters for UP and two for DN, with the same first stage, left +1.28, +1.66 and +1.05 fC, and UP switches of 4 um instead of 8 um +0.46, +0.66 and +0.40 fC. A switch of the same width in front of the reference diode (MPSR) keeps the mirror ratio, which the narrower switches had moved by up to -11.7 % at ss_cold.
     - The pump_offset row of ``signoff run`` (P10); the offset bench is held against an ideal PFD and pump of known charge (test_offset_bench_against_ideal_pfd_and_pump).
   * - P4
     - The pump holds 80 transistors, 18 of them in the two mirror rows with their dummies; the holds, drivers, floor and MPSR of P3 and P6 added 17. With the 74 of the PFD and the 39 of the bias cell that leaves 87 of the 280 instance ceiling, against the 55 of the VCO, 45 of the divider and clock buffer and 4 of the pin gate.
     - High
     - The pump takes 17 from the share of the divider and clock buffer, which falls to 28; the divider step states where its count comes from or takes it from the VCO.
     - Instance count of build/xschem/charge_pump/charge_pump.spice.
   * - P5
     - The worst of the 150 extracted samples of pump_mismatch was 4.35 % (ff_cold, sample 29, code 0), against 2.87 % for the schematic, because the extracted netlist draws each finger apart. Its mismatch is flat over 0.3 V to 0.9 V, so it comes from the mirrors, not from the amplifier offset. NMOS mirrors of 8 um by 8 um brought the schematic's worst to 2.52 %, while PMOS mirrors of other lengths at the same area did not help.
     - Medium
     - None. The row holds; with the changes of P3 and P6 the worst of the 150 extracted samples is 2.53 % (ff_hot, sample 17).
     - The pump_mismatch row of ``signoff run``, 30 samples at every corner.
   * - P6
     - With the output at vdd the replica cannot follow, the amplifier pulls nbias to about 0.2 V, and the DN current falls to 20 % to 28 % of its value at 0.6 V (schematic, code 0 to 3); an amplifier offset in the other sense turns it off.
     - High
     - A floor follower MNF from vdd to nbias, whose gate sits one diode above MNFB. MNFB runs at a quarter of the unit current and a sixth of the mirror density, so the floor lies far enough below the working nbias that the nominal mismatch moved by under 0.1 % at tt and ff_hot; floors at a half or a third of the density raised it to 4.0 % and 1.3 % at ff_hot.
     - The pump_rail_current row, least 73.3 % in 150 extracted samples (ff_hot, sample 25), and the pump_recovery row.
   * - P7
     - With UP and DN off, the off switches leak into the output at ff_hot: 188 nA to 205 nA at 0 V and 31 nA to 59 nA at vdd over the codes (schematic), 1.66 % of the 12 uA of code 0 after extraction, against 0.05 %. A PMOS of 0.13 um leaks about 12 nA per um there with 1.32 V across it and an NMOS about 8 nA per um, so one unit leg alone exceeds the row.
     - High
     - None found. Three attempts on the schematic: as drawn before (8 um UP switches, no holds) 1.7 %; with the holds and 4 um switches 1.75 %, where the holds let the off legs' UP switches leak through their NMOS mirrors; UP switches of 0.5 um length 0.60 %, which spread the in-phase charge over the corners to 1.15 fC and raised the mismatch at ff_hot to 1.9 %. At 0.6 V the leakage is 24 nA to 53 nA.
     - The pump_leakage row of ``signoff run`` (ff_hot), open in signoff/pending; the bench figure is held against stand-ins of known leakage (tests/test_pump_rails.py).
   * - P8
     - The narrower UP switches drop more voltage than the reference diode sees, and the pump current with the ideal unit reference fell to -11.7 % of the prediction at ss_cold.
     - Medium
     - MPSR, a switch of the replica's width that is always on, in front of the reference diode MPR. The currents now lie within -0.5 % to +1.9 % of the prediction.
     - ``noatun pump`` (Table 1 of build/sizing/charge_pump.rst), within 10 %.
   * - P9
     - The switching edges of the sources kick the gate lines, so the pump delivers less than its DC current within a pulse. With fb late by 20 ps, 100 ps, 500 ps and 1000 ps at tt (schematic, code 1) the charge grew by 0.14, 1.13, 5.98 and 12.73 fC, against 22.5 uA times the width difference, 0.45, 2.22, 11.3 and 22.5 fC.
     - High
     - None yet. The loop gain near lock is about half of that of the sizing tool, at the lower end of its gain spread of 0.6 to 1.6, and must be measured with the VCO (missing:sizing:block_check). Decoupling of the gate lines is the likely fix.
     - test_offset_change_against_hand_calculation, a listed miss.
   * - P10
     - The offset bench does not settle every sample within its 61 ns at ss_cold. Without a clear of the PFD at the start, two ss_cold samples found no operating point and sample 16 read -40.9 ps; with the clear it read +10.6 ps, and run for 201 ns -13.9 ps without the clear and -4.7 ps with it. nbias still moved by 0.5 mV between 40 ns and 200 ns. The PFD's own UP minus DN width spread from -44 ps to +24 ps over the ss_cold samples, the larger part of the spread.
     - The bench clears the PFD for its operating point. With that, the 90 extracted samples read -6.7 ps mean with 6.4 ps deviation at tt (-20.3 ps to +7.8 ps), +2.6 ps and 14.7 ps at ss_cold (-25.3 ps to +32.1 ps) and -4.2 ps and 3.4 ps at ff_hot (-10.9 ps to +1.2 ps), all within 40 ps, in the ``signoff run`` of ``.ci/run`` on a clean clone of commit ee9fd94. A window or start that settles every sample within the CI budget is still open (missing:cell:charge_pump:offset).
     - The pump_offset row of ``signoff run``.
   * - P11
     - Single width changes that no row of the pump sees. On the schematics at tt, MNS1 (DN switch of the unit leg) at twice its width moved the code-1 offset from -25.2 ps to -12.8 ps (ss_cold -23.7 ps to -18.0 ps, ff_hot -20.0 ps to -18.4 ps), all inside 40 ps. MPP1 (PMOS of the pass gate of the leg of weight 2) at 0.7 times moved the code-3 offset from -50.3 ps to -49.6 ps at tt and from -1.3 ps to +2.8 ps at ss_cold, and no row runs code 3. MPIB (PMOS input of the replica amplifier on the out side) at half its width raised the mismatch from 0.07 % to 0.49 % at tt (0.16 % to 0.61 % at ss_cold, 0.04 % to 0.38 % at ff_cold) and left the rail current at 81 %, while the DN current at 0.1 V fell by 10.7 % at tt, 12.9 % at ss_cold and 12.5 % at ff_cold, a point that no row measures.
     - Medium
     - None yet. Each change is a patch under tests/faults that a test applies to a copy, and each stays a listed miss until a row sees it.
     - test_a_pump_row_sees_the_change in tests/test_pump_faults.py, a listed miss for each of pump_dn_switch_widened, pump_pass_gate_narrowed and pump_replica_input_halved; the offsets come from the runs named in P12.
   * - P12
     - The pump_offset row runs code 1 only, while calibration may pick any code. At code 3 the offset of PFD and pump on the schematics is -50.3 ps at tt and -41.2 ps at ff_hot, past 40 ps, against -25.2 ps and -20.0 ps at code 1.
     - High
     - None yet. The offset at the calibrated code is judged in the PLL by the phase_offset row; an offset row at every code would add 90 extracted runs for each code to CI.
     - Runs of benches/offset.sp on the schematics of commit 77c3129 at the specification's corner settings, with pump1 high for code 3 and with each patch of P11 applied to a copy; at tt and code 1, ``signoff sim signoff/pll.toml offset --corner tt --schematic --samples 0`` prints the same -25.2 ps. No row holds it yet, and the pending row missing:cell:charge_pump:offset names it.
   * - P13
     - Closed into a loop with stand-ins for divider and clock buffer, the built blocks miss the control ripple at tt and ff_hot: filt steps each period while UP and DN are both on.
     - High
     - None yet.
     - None yet (signoff/pending).

4 Bias Cell Design
==================

The bias cell was designed after the charge pump. Table 4 lists the cases that schematic runs of the bias cell showed, with the change each caused or the reason none was made.

.. list-table:: Table 4. Findings of the bias cell design
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - A reference of the difference of two gate voltages over an rppd gives, by the square law and its weak-inversion form, a current that grows with temperature by 1.7 to 2.2 times over -40 C to 125 C, and falls with the wcs resistor, so the pump would run at about 60 % of its current at ss_cold. The mismatch of code 0 grows as the current falls, and was already 4.26 % at ss_cold with the full current.
     - High
     - A reference of one gate voltage over the rppd. MN1 runs near the point where its gate voltage at a fixed current does not move with temperature (0.46 V at tt for a 4 um channel), and the NMOS corners move that voltage the same way as the rppd corners move the resistor (ss with wcs, ff with bcs).
     - ``noatun bias`` (Table 2 of build/sizing/bias.rst) gives the pump reference at every corner and compares it at tt with the hand calculation from the widths and the drawn resistor within 10 % (test_reference_current_agrees_with_hand_calculation).
   * - A2
     - The pull-up MPY takes its gate from the PMOS diode line, which is a positive path from vbp to y that bypasses x. Its gain at high frequency is the ratio of pull-up to diode current, 3, so a probe of the loop crossed 0 dB at 26 MHz with no margin at any corner.
     - High
     - MPY's gate is fed through an 80 kOhm rppd and a 0.8 pF PMOS capacitor, which removes that path above the pole of x.
     - The loop .ac run of ``noatun bias``, broken at the gates of MNRA and MNRB at every corner and at 1.08 V and 1.32 V, must reach 45 deg (Table 1 of build/sizing/bias.rst); its break is tested on moved and missing gates.
   * - A3
     - The NMOS mirrors of 4 um length move their current by about 16 % per volt of drain voltage near 0.46 V of gate voltage. The drain of the pump reference follows the supply less the pump's reference diode, so the reference moved by about 4 % between 1.08 V and 1.32 V from the output alone.
     - High
     - Cascodes on MN1, MNR and both outputs, biased from the diode MNCB at about 0.6 V, which leave 0.2 V to 0.4 V across the mirror devices.
     - The bias_pump_supply row of ``signoff run`` at every corner.
   * - A4
     - A strong start-up injector lifts x to about 0.7 V, MN1 then pulls y to 0 V, and the latch lets go with the loop off, so the reference falls back to zero and the latch does not fire again. A PMOS capacitor on x coupled x up on the 1 ns ramp and let the latch go before the loop ran. Both were seen at ss_cold.
     - High
     - Injectors of 0.15 um by 0.5 um into y and vc, no capacitor on x, and capacitors on st that lift it with the supply. A probe with injectors 2.7 times stronger and 4 times weaker still started at every corner.
     - The bias_startup row of ``signoff run`` after a 1 ns and a 10 us ramp at every corner; the bench on a copy without injectors reports no start at tt (test_no_startup_copy_reports_no_start).
   * - A5
     - The latch fires while the supply rises. A reference that stops in a supply dip would stay off if the returning supply did not fire the latch again.
     - Medium
     - None needed. The capacitors on st lift it again with the returning supply, so the latch fires again. A schematic probe of dips to 0 V, 0.3 V, 0.5 V and 0.7 V for 1 us, returning in 1 ns or in 10 us, restarted at every corner. The first restart bench dipped to 0.4 V for 1 us and printed 0.5 ns everywhere, because the reference kept 1.18 uA at ff_hot and came back with the supply elsewhere, so a restart was never told from a reference that had not stopped. The bench now falls in 1 us (about 1 V/us) to 0.2 V, holds 2 us and returns in 10 us (about 0.1 V/us), prints the least pump reference in the dip, and prints the whole window unless that fell under 1 uA. On the schematic the least was 0.065 uA at ff_hot and under 0.008 uA at the other corners, and the reference came back before the supply settled at every corner.
     - The bias_restart row of ``signoff run`` at every corner; stand-ins that stay off after the dip, or that run through it at 1.008 uA rather than 0.999 uA, print the whole window (test_no_restart_after_the_dip, test_restart_counts_only_after_a_stop).
   * - A6
     - Without its injectors the reference still starts from leakage at ff_hot within about 0.9 us of the 1 ns ramp, so the start-up bench cannot tell the copy without injectors from the cell at that corner.
     - Low
     - None; leakage helps the start and the cell's own start is under 0.2 us.
     - test_no_startup_copy_reports_no_start_at_fast_hot, a listed miss.
   * - A7
     - The bias cell holds 39 transistors, 21 of them in the three mirror rows with their dummies. With the 74 of the PFD and the 63 of the pump that leaves 44 of the 220 instance ceiling for the VCO, divider, clock buffer and the gate of the loop filter.
     - High
     - None yet; the count is stated so that the later blocks are sized against it, and the ceiling of section 7.3 of the architecture is the budget to revisit when the VCO and divider are drawn.
     - Instance count of build/xschem/bias/bias.spice.
   * - A8
     - The bias loop also has a zero-current DC solution, and the DC operating point of the pump bench with the bias cell needed gmin or source stepping in about half of the extracted runs. At ss_cold and 1.32 V (a crossing) ngspice fell back to a transient operating point, and in sample 14 the first point of the sweep, 0.3 V, gave 8.18 % where the same point reached from 0.34 V gave 2.01 %.
     - Medium
     - The pump bench starts the bias loop near its running point with .nodeset on the inner nets x, y, vbp, vc, st and t, which a netlist must have or the run fails. Each sweep starts at 0.29 V and drops that point, so that every measured point is reached from a solved neighbour.
     - The pump_mismatch row of ``signoff run``, and the crossing runs of doc/crossings.rst, Table 3.
   * - A9
     - The reference is a gate voltage over an rppd, so it holds its current only while the NMOS and the rppd move together, as they do at the signed-off corners. At the crossings of passives against transistors the pump reference moves to 15.6 uA (ss with bcs, 125 C) and 8.7 uA (ff with wcs, 125 C).
     - Medium
     - None; the pump current then lies between 0.69 and 1.26 times that of the design, inside the loop's gain spread of 0.6 to 1.6, which must also hold the VCO gain. pump_mismatch holds there (worst 4.14 % at ss with bcs, 125 C, 1.08 V).
     - The crossing runs of doc/crossings.rst, Tables 3 and 4.
   * - A10
     - With the bias cell in the pump bench, a DC run of bias and pump costs 3.6 to 4.3 CPU s against about 2.8 s with the ideal reference, so the 150 runs of pump_mismatch take about 10 CPU minutes, and the same again in the copy of the pump_switch_narrowed fault, over the 8 minutes that section 7.3 of the architecture gives that fault. The bias bench adds 8.6 CPU s at each corner.
     - Low
     - None yet; a whole ``signoff run`` took 4 min 25 s of wall time and 30 min 53 s of CPU on 8 cores (commit db7e2c1 with the dip row), against 3 min 14 s and 18 min 42 s before the bias cell.
     - Timed ``signoff run signoff/pll.toml``.

5 Loop Filter Design
====================

The loop filter was drawn after the bias cell. Table 5 lists the cases that schematic probes and runs of the filter and its pin gate showed, with the change each caused or the reason none was made.

.. list-table:: Table 5. Findings of the loop filter design
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - A plain transmission gate leaks too much while off. An lv NMOS at 0 V on its gate leaks 12 to 17 nA at ff and 125 C almost whatever its width and length (8 nA at 4 um long), against the 6 nA that 0.05 % of the 12 uA pump current of code 0 allows. A stack of two leaked 4 to 7 nA and a stack of three about 3.6 nA.
     - High
     - The NMOS side is a pair whose middle MPU pulls to vdd while reset is low, so that the device on the filter side sees its gate below its source and the pin side leaks from vdd into the pin. The PMOS then leaks most, 2.7 nA with the pin at vdd.
     - The filter_gate_leakage row of ``signoff run`` (at most 0.05 %; 0.022 % at ff_hot in ``noatun filter design/filter.toml``); the bench figure is held against stand-ins of known leakage at either pin level and filter voltage (test_leakage_takes_the_largest_over_the_smallest_pump).
   * - F2
     - The gate takes 6 transistors (the NMOS pair, the pull-up, the PMOS and an inverter for its gate) against the 4 of the plan. With the PFD at 74, the pump at 80 and the bias cell at 39, the drawn blocks hold 199 of the 280 instances.
     - Medium
     - None; the split of the rest is now 55 for the VCO and 26 for the divider and the clock buffer, which leaves the divider with one static flip-flop and two dynamic stages. A block that needs more takes it from the VCO's share and states the new split.
     - Instance counts of build/xschem/*/*.spice.
   * - F3
     - On-resistance of the gate is highest near 0.54 V at ss_cold (21.5 kOhm at 1.08 V against 3.0 kOhm at 0 V), so forcing the filter through the pin is slowest in the middle of the range, where calibration forces it.
     - Low
     - None; the pin forces filt and the zero node to within 6 mV of 0.6 V in 1.31 us at ss_cold after extraction, and calibration waits 2 us after setting the pin.
     - The filter_force row of ``signoff run`` (at most 2000 ns); the bench figure is held against the settling of the same network computed from its eigenvalues (test_forcing_time_against_hand_value).
   * - F4
     - C2 of the extracted filter carries the gate's junctions, the plate straps and the end of the resistor, 2.2 % above the drawn MIM at tt, which moves the pole from 29.9 MHz to 29.3 MHz.
     - Low
     - None; crossover and margin with the extracted cell and the measured pump current stay within 0.1 MHz and 0.3 deg of the sizing tool's at every corner (8.03 MHz and 59.8 deg at tt).
     - The filter_c2 row of ``signoff run`` and the comparison of ``noatun filter`` within 10 %.

6 VCO Design
============

The VCO was drawn after the loop filter, as a schematic held to its rows until its layout follows. Table 6 lists the cases of the third reading that concern it, in the project's words, and the cases that schematic probes and runs of the ring showed, with the change each caused or the reason none was made. The figures are those of ``noatun vco design/vco.toml`` on the schematics of the VCO and the bias cell, in ``.ci/run`` on a clean clone of commit 2fe6bf9, unless a row says otherwise; the ``signoff run`` of that CI gave the same row figures.

.. list-table:: Table 6. Findings of the VCO design
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - With the codes held, a ring whose frequency follows the supply moves the loop product by 1.8 to 3.2 times between the ends, to about 30 deg after the sampling lag or to 1.6 us of settling.
     - High
     - The ring runs on a rail fed by one current, so its frequency follows that current and not the supply. A supply branch (a PMOS diode and R_T, subtracted from the sum current) makes the band current fall with the supply, and the sizing tool picks R_T and R_V from the characterisation table. The V-to-I's own transconductance does not fall with the supply.
     - Held products 0.679 to 1.458 of the design, within 0.6 to 1.6. The sizing tool's corner check at both ends of that span gives lock within 0.355 us and at least 44.9 deg after the sampling lag at every corner (Table 5 of build/sizing/vco.rst). At each corner the product of the lock gain and the nearest pump code is 0.808 to 1.289.
   * - V2
     - Fault copies run last on split cores, the offset row was priced for 20 to 40 ns, and the held voltages add runs, so CI may pass 60 minutes on 8 cores and 120 minutes on 2.
     - High
     - The held voltages are read from one tuning curve per code and end, ramped up and down, at the three processes only, and the VCO benches cost about 19 CPU s per corner (vco) and 150 CPU s per process (vco_held).
     - ``.ci/run`` on a clean clone of commit 2fe6bf9, timed with the time command: 1705 s of wall time and 152 CPU minutes (9017 s user, 87 s system) on 8 cores, the first whole count of this project. The VCO adds about 9.8 CPU minutes in ``noatun vco`` (measured), about 9.1 in ``signoff run`` and under 1 in the tests.
   * - V3
     - The VCO with band and pump multiplexers, a level restorer and dummies needs at least 50 transistors, over a share of 45.
     - Medium
     - The VCO holds 38: a five-inverter ring, six restorer devices, three band legs with PMOS switches and inverters for their gates, the band reference and the V-to-I. The pump code's multiplexer is the trim pass gates of the charge pump, so the VCO holds none. Binary legs of 2, 4 and 8 half units beside a base of 5 give a first step of 1.4 in current; the band is sized for it.
     - Instance count of build/xschem/vco/vco.spice. The drawn blocks hold 237 of the 280 instances, which leaves 43 for the VCO's dummies, the divider and the clock buffer. The scan at tt gives a step of 21.3 % about the picked code, against a mismatch sigma of 1.91 % over 30 samples there.
   * - V4
     - A degenerated V-to-I rises to about 3.5 times its current at 0.6 V near 1.1 V, so the ring passes 2.0 GHz about 0.26 V above lock.
     - High
     - The control current flows through MNK, four band units of the band reference, which caps it.
     - Open. The vco_top row misses at ff_cold (2.129 GHz) and the vco_ceiling row at ss (2.461 GHz). On the schematic, caps of 4 units with legs 1 um long, 3 units and 2.5 units gave ceilings of 2.29, 2.37 and 2.35 GHz, and 2.5 units cut the upper half's gain at ss_hot to 1.058 GHz/V. The sizing tool's model over caps of 2 to 4 units, R_V of 6 to 12 kOhm and R_T of 35 to 100 kOhm found no setting with a ceiling under 2.0 GHz and both half gains at least 1.15 GHz/V, and even an ideal clamp of the control voltage at 0.9 V left 2.04 to 2.19 GHz wherever both half gains reach 1.15 GHz/V. A threshold branch that adds the gate voltage of an NMOS over 2 or 3 times R_V to the sum current, with the fixed current at 0.2 to 0.8 band units, narrowed the spread of the lock gain from 1.8 to 1.6 times in the same model, but no setting reached both half gains of 1.15 GHz/V and a ceiling under 2.0 GHz, so it was not kept. The code picked at 1.08 V and -40 C has 2.93 GHz/V at 1.32 V and -40 C, so it passes 2.0 GHz near 0.9 V; the fix is a gain that falls less with temperature and rises less with the supply, so that the cold, high-supply end does not need a high code (K4).
   * - V5
     - A degenerated NMOS V-to-I has no gain below its threshold, so a large fixed current holds f(0.3 V) above 1.0 GHz for a fast residual code.
     - High
     - The fixed current is 0.8 band units and the sizing tool reads the characterised front currents with their knee at every point, never a straight line.
     - The vco_range_low row holds on the VCO schematic in ``signoff run`` (at most 1.0 GHz; highest 0.767 GHz at ff_hot). The prediction of the sizing tool gives the frequency at 0.3 V at each of its twelve points (build/sizing/vco.json).
   * - K1
     - A ring whose five stages are each starved by an NMOS and a PMOS stalled near 0.76 to 0.99 GHz at 1.08 V and -40 C in the ss and tt probes, because four devices in series leave no headroom.
     - High
     - The ring's inverters share one rail fed by the band legs. In a probe with an ideal rail current, the ring gave the same frequency at 1.08 V and 1.32 V and moved by 1.2 times across the processes.
     - The ring table of design/vco_table.toml (`noatun characterise vco`, 3 processes and 4 ends).
   * - K2
     - At 1.08 V the ring needs about 1.0 V of rail for 1.6 GHz at ss, so the headroom of the legs bounds the upper half. Legs of 2 um by 1 um fingers gave 0.94 GHz/V on the upper half at ss, 1.08 V and 125 C in the sizing model, and legs of 4 um by 1 um fingers 1.087 GHz/V at ss_hot on the schematic.
     - High
     - Legs of 4 um by 0.5 um fingers and switches 4 um wide, which gave 1.258 GHz/V there.
     - The vco_gain_high row on the schematic (least 1.258 GHz/V at ss_hot).
   * - K3
     - A kit PMOS drawn as one finger of 32 um carried almost twice the current of its width ratio in a mirror probe.
     - Medium
     - Every mirror device of the VCO is drawn in fingers of one unit (4 um or less), and the band legs and diode count their units as fingers.
     - The gain of the characterisation's prediction agrees with the bench within 4.7 % at all twelve points (Table 3 of build/sizing/vco.rst), which a mirror off by two would not.
   * - K4
     - The V-to-I's threshold falls with temperature, so a held code runs 15 to 20 % faster at 125 C than at -40 C, which moves the held lock voltage by about 0.13 V.
     - Medium
     - None beyond the supply branch, whose current rises as its diode voltage falls with temperature. The held voltages keep at least 0.136 V from either end of 0.3 V to 0.9 V.
     - The vco_held_low and vco_held_high rows (least 0.436 V at ff, greatest 0.735 V at ss).
   * - K5
     - A cross-coupled level shifter from the rail swing failed to toggle at 0.6 to 0.8 GHz with a rail of 0.74 V at tt in a probe.
     - Medium
     - The restorer is a small inverter on the rail, a ratioed inverter from vdd whose NMOS is four times its PMOS, and an output inverter. Its static current is part of the VCO's 117 to 163 uA.
     - The vco bench prints 0 GHz for an output that does not swing from 10 % to 90 % of the supply, and every point of every corner gave a frequency.
   * - K6
     - The ring lags a control ramp by about 2 ns, 25 to 50 mV of control voltage on a 60 ns ramp.
     - Medium
     - Each tuning curve ramps up and back down, and the held voltage and gain are the mean of the two.
     - The held voltage from the ramps agrees with fixed-point runs within 3 mV on the stand-in (tests/test_vco_bench.py) and within 0.4 mV on the VCO at tt, 1.08 V and -40 C, code 3.
