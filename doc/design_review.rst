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
     - Not built yet (VCO schematic and its range check).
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
     - ``make views`` rebuilds every schematic, netlist and layout from design/pfd.toml now; the faults come with the pump, the PFD fault step and the filter.
   * - O2
     - Mixed radians and cycles put the loop off by 2 pi, and a model made from the tool's own numbers agrees with the tool whatever the error.
     - High
     - Fixed units, a second .ac run from measured pump current and VCO gain, failing cases for 2, 2 pi and a swapped sign.
     - The .ac check of ``noatun size`` fails with the pump current doubled, the VCO gain divided by 2 pi and the pump sense swapped (test_check_fails_on_a_wrong_loop in tests/test_sizing.py). The second run from measured pump current and VCO gain waits for the pump and the VCO (missing:sizing:block_check).
   * - O3
     - A parasitic allowance read from extraction is missing on a clean build and stale otherwise.
     - Medium
     - Allowance committed in design/pll.toml with the run that measured it, bounded by a goal on vco.wiring_fF.
     - Not built yet (VCO layout).
   * - O4
     - Equal band steps at ff_cold lock near 0.77 V.
     - High
     - Geometric legs, control current a fixed fraction of the band current, calibration by predicted lock voltage.
     - Not built yet (VCO and calibration, with the between-codes case at ff_cold).
   * - O5
     - The lock bench sits on the critical path of CI four or five times.
     - High
     - Merged with B1.
     - As B1.
   * - L1
     - A plain NMOS V-to-I device gives a knee at 0.45 V and a gain spread of 4.6 times between corners.
     - High
     - Control current steered as a fixed fraction of the band current, gain checked on each half of the range, calibration error outside the band.
     - Not built yet (VCO and calibration).
   * - L2
     - The pump bench measured one trim code while calibration can pick any of four.
     - High
     - Every code stepped with alterparam in each run, unit leg sized for code 0.
     - Not built yet (charge pump).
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
     - Not built yet (missing:calibration:routine:drift_hold).
   * - R2
     - DN held on pulls vctrl to 0 V, where the replica amplifier turns the pump off, so the loop stays there until reset.
     - High
     - A minimum bias of the output devices that the amplifier cannot remove; runs from vctrl at 0 V and at vdd with reset low that must lock.
     - Not built yet (missing:cell:charge_pump:rail_relock, missing:cell:pll:relock_from_rails).
   * - R3
     - With vctrl at vdd the VCO may exceed 2 GHz, the divider misses edges and the loop stays at vdd.
     - High
     - The extracted divider must divide by 6 at the highest frequency of the calibrated band with vctrl at vdd, at every corner.
     - Not built yet (missing:cell:divider:top_frequency).
   * - R4
     - No cell makes the pump and VCO reference currents or the 0.6 V preset; a resistor bias moves the current to 0.7 times between 1.32 V and 1.08 V, beyond what eight band codes span with margin.
     - High
     - A bias cell with start-up and low supply dependence, feeding the pump and VCO benches instead of ideal sources.
     - Not built yet (missing:cell:pll:bias).
   * - R5
     - 10 pF of probe on vctrl moves the reference filter's pole from 22 MHz to 3.8 MHz and its best phase margin from 56 to 18 degrees.
     - Medium
     - A stated largest load on vctrl, with the filter isolated from the pin or sized for it, and a track run with that load.
     - Pole and margin recomputed from R = 7.96 kOhm, C1 = 10 pF, C2 = 1 pF and 11 pF; the track run is not built yet (missing:cell:loop_filter:vctrl_load).
