# noatun-lock

noatun-lock is a 1.2 GHz integer-N clock multiplier on IHP SG13G2 (200 MHz reference, divide-by-6), together with noatun, the Python sizing tool that produces it. noatun writes the device sizes, xschem schematics and netlists, KLayout Python scripts under layout/ draw the cells with the kit's SG13_dev PCells, and ngspice benches under benches/ measure them after extraction.

## 1 Commands

Two commands are needed on a fresh machine, run from the repository root.

| Command     | What it does                                                                                      |
|-------------|---------------------------------------------------------------------------------------------------|
| `make`      | Installs the Python dependencies into .venv, builds every view into build/ and runs sign-off       |
| `make test` | Builds the views, runs the tests of noatun and the benches (pytest), then runs sign-off           |

`make views` builds sizes, the loop sizing, schematics, netlists and layouts only, together with the common-centroid check of the mirror rows of the pump and the bias cell, and `make signoff` runs `signoff run signoff/pll.toml` on what was built. `make reports` runs the block checks that stay out of the views, so that a planted fault still builds, and `make test` runs them before the tests. `make update` copies the generated schematics, symbols and netlists into xschem/, where they are committed and compared with each fresh build by sign-off.

The loop is sized by `noatun size design/pll.toml`, which picks the pump current and the filter for the target crossover and phase margin, draws R as rppd and C1 and C2 as cap_cmim, predicts crossover, margin and lock time at every corner, and checks crossover and margin with an ngspice .ac run of the linearised loop. It writes build/sizing/pll.json and a short report, build/sizing/pll.rst. `noatun size design/reference.toml` analyses the filter of the reference design in the same way. The rppd and cap_cmim values come from design/passives.toml, a table that `make tables` writes from characterisation runs on the kit's models and that is committed.

The charge pump is sized from design/pump.toml, whose mirror widths follow the unit current of the resized loop at the stated current densities. The pump bench (benches/pump.sp) feeds the pump from the bias cell. At every code it prints the UP and DN mismatch over 0.3 V to 0.9 V, the UP current with the output at 0 V and the DN current with the output at vdd as fractions of their values at 0.6 V, and the leakage into the output with UP and DN off at 0 V, 0.6 V and vdd. The recovery bench (benches/recovery.sp) holds the pump and its bias cell at each rail for 200 ns on the loop filter of `noatun size design/pll.toml` and times the return to 0.3 V and to 0.9 V. The offset bench (benches/offset.sp) runs pfd, bias and charge_pump with ref and fb in phase and prints the net charge into the output over one reference period and the static phase offset that it implies. `noatun pump design/pump.toml` runs the pump bench on the schematic at every corner with an ideal reference of the unit current in place of the bias cell and compares the UP and DN currents at 0.6 V with the predicted pump current within 10 %, runs the replica loop broken at the amplifier's inputs at every corner, code, switch state and at 0.3 V, 0.6 V and 0.9 V, repeats the .ac run of the linearised loop with the measured pump current, and runs the offset bench on the schematics at tt. It writes build/sizing/charge_pump.json and build/sizing/charge_pump.rst. The centroid check, `klayout -zz -r layout/centroid.py -rd gds=GDS -rd cell=CELL -rd pairs=PAIRS -rd report=REPORT`, reports the centroid offset and the dummies of each pair listed in layout/charge_pump_pairs.toml, and exits non-zero when one misses.

The bias cell is sized from design/bias.toml. Its pump reference is the unit current of the pump, and its resistor is drawn so that this current flows at the stated gate voltage of the reference device. `noatun bias design/bias.toml` runs the reference loop broken at the gates of its diode mirror at every corner at 1.08 V and 1.32 V (at least 45 deg), runs the bias bench (benches/bias.sp) on the schematic at every corner, and compares the pump reference at tt with the hand calculation from the device widths and the drawn resistor within 10 %. It writes build/sizing/bias.json and build/sizing/bias.rst.

The loop filter is drawn from design/filter.toml with the R, C1 and C2 of the resized loop, together with the gate that joins the filter node filt to the vctrl pin while reset is high. While reset is low, a PMOS pulls the middle of the NMOS pair of the gate to vdd, so that the NMOS on the filter side sees a negative gate voltage and its leakage is moved to the pin. The filter bench (benches/filter.sp) takes R, C1 and C2 from the admittance into filt at 1 MHz and 10 MHz, and prints the filter's zero and pole, the leakage into filt with the pin at 0 V and at vdd over the smaller pump current of code 0, the change of the filter impedance at 8 MHz with 10 pF on the pin, and the time in which the pin forces filt and the zero node to 0.6 V with reset high. `noatun filter design/filter.toml` runs that bench on the extracted netlist that `signoff extract signoff/pll.toml loop_filter` writes, at every corner, and compares R and C1 with the values of the sizing tool within 2 % and C2 within 10 %. It then repeats the .ac run of the linearised loop with the extracted filter cell and the pump current measured by `noatun pump`, and writes build/sizing/loop_filter.json and build/sizing/loop_filter.rst.

The VCO is sized from design/vco.toml. It is a ring of five inverters on a rail fed by one current, which the band legs mirror from the sum of a fixed band current, the control current of a degenerated NMOS V-to-I and a supply branch that subtracts a current rising with the supply. The band bits switch legs of 2, 4 and 8 half units beside a base leg, so the fixed and the control current scale together, and a small inverter on the rail with a ratioed inverter from vdd restores full-rail edges. The VCO reference comes from the bias cell. `make tables` runs `noatun characterise vco`, which writes design/vco_table.toml from runs of the ring with its legs and of the bias cell with the V-to-I at tt, ss and ff at 1.08 V and 1.32 V and -40 C and 125 C, and the sizing tool picks the diode of the band legs, R_V and R_T from that table, with a predicted band code, lock voltage and gain at each of those twelve points. The vco bench (benches/vco.sp) picks at each corner the code whose frequency at 0.6 V is nearest 1.2 GHz, and prints the frequencies of that code at 0.3 V, 0.9 V and vdd, the gain on each half and at the lock point, and the VCO supply current. The held bench (benches/vco_held.sp) picks the code at each of the four ends and reads, from one tuning curve ramped up and down per code and end, the control voltage at which it makes 1.2 GHz at every end and the frequency at vdd. A ring that stops prints 0 GHz. `noatun vco design/vco.toml` runs both benches on the schematics at every corner, 30 mismatch samples at tt, compares the gain with the prediction within 20 %, picks the pump code whose product with the gain is nearest the design product, repeats the .ac run of the loop with the measured gain and pump current on the extracted filter, and checks the loop at the extremes of the product with the codes held. It writes build/sizing/vco.json and build/sizing/vco.rst.

Tests that fail on a known weakness stay in the suite, marked as expected failures, and are listed below.

| Test | Weakness |
|------|----------|
| test_no_startup_copy_reports_no_start_at_fast_hot | At ff_hot, leakage starts the bias reference without its start-up injectors within the bench's window |
| test_offset_change_against_hand_calculation | With fb 100 ps late at tt, the offset bench gains 1.13 fC against 2.22 fC from the pump's DC current and the measured widths, because the switching edges kick the gate lines and the pump delivers about half of its DC current within a short pulse |
| test_a_pump_row_sees_the_change | No row of the pump sees MNS1 at twice its width (code-1 offset -12.8 ps against -25.2 ps at tt), MPP1 at 0.7 times (acts at code 3 only) or MPIB at half its width (mismatch 0.49 %, DN current at 0.1 V 10.7 % lower); the patches are in tests/faults |

## 2 Sign-off

Sign-off is the machine's `signoff` command, which the project needs but does not contain. It runs the kit's DRC and LVS on every cell, extracts parasitics, runs the benches on the extracted netlists at every corner and holds each figure against the specification in signoff/pll.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. Items that are not met or not built yet stand in signoff/pending, one row each with its reason, and CI prints that list.

## 3 Tools

The tools below must be installed. The versions are those used for the present revision.

| Tool                   | Version                      |
|------------------------|------------------------------|
| signoff                | 1.6c                         |
| ngspice                | 45                           |
| xschem                 | 3.4.7                        |
| KLayout                | 0.30.8                       |
| Magic, Netgen          | 8.3.629, 1.5.321 (used by signoff) |
| IHP SG13G2 kit         | under $PDK_ROOT/ihp-sg13g2 (changelog head Unreleased, 2024-10-14) |
| Python                 | 3.11.7                       |
| numpy, scipy, sympy    | 2.4.6, 1.17.1, 1.14.0        |
| jinja2, spicelib       | 3.1.6, 1.6.4                 |
| pytest                 | 9.2.0                        |

## 4 Repository

The repository is laid out by function.

| Folder    | Holds                                                                     |
|-----------|---------------------------------------------------------------------------|
| noatun/   | Sizing tool, schematic writer and ngspice runner                          |
| design/   | Inputs of the sizing tool and the committed device tables                 |
| xschem/   | Generated schematics, symbols and netlists, with xschemrc                 |
| layout/   | KLayout Python layout generators and the centroid check                   |
| benches/  | ngspice decks                                                             |
| signoff/  | pll.toml, the locked limits and the pending list                          |
| doc/      | Design review table and crossing results                                  |
| tests/    | pytest tests, own inputs in tests/cases, planted faults in tests/faults   |
