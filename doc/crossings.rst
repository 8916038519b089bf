==============================
noatun-lock Crossing Corners
==============================

1 PFD Cells
===========

The shortest benches of the PFD cells were run on the extracted netlists at the crossings that the supply and temperature ranges allow beyond the five signed-off corners: fast processes at the low supply and slow processes at the high supply. The cells contain no rppd or cap_cmim, so the crossings of passives against transistors do not apply to them. Table 1 lists the results of ``signoff sim signoff/pll.toml pfd nand2 --corner CORNER --at vdd=SUPPLY`` on commit 105e33a. Every row was met, and no corner was added.

.. list-table:: Table 1. PFD and NAND2 figures at the crossings
   :header-rows: 1

   * - Corner
     - Supply (V)
     - NAND2 input mismatch (%)
     - In-phase UP minus DN (ps)
     - Worst transfer error (%)
     - In-phase UP width (ps)
   * - ff_hot
     - 1.08
     - 3.3e-5
     - 0.011
     - 1.74
     - 392
   * - ff_cold
     - 1.08
     - 1.6e-5
     - 0.008
     - 2.33
     - 392
   * - ss_hot
     - 1.32
     - 2.8e-5
     - 0.011
     - 1.90
     - 422
   * - ss_cold
     - 1.32
     - 2.8e-5
     - 0.007
     - 2.26
     - 381

The limits are those of the project's rows nand2_input_match (at most 2 %), pfd_inphase (within 5 ps) and pfd_dead_zone (at most 20 %).

2 Charge Pump
=============

The pump bench was run on the extracted charge_pump at the supply crossings, fast processes at 1.08 V and slow processes at 1.32 V, with 30 mismatch samples each. Its figures are DC currents, which the rppd and cap_cmim of the replica compensation do not carry, so the crossings of passives against transistors do not apply to them. Table 2 lists the results of ``signoff sim signoff/pll.toml pump --corner CORNER --at vdd=SUPPLY`` on the layout of commit c53965f. Every sample met pump_mismatch (at most 5 %), and no corner was added.

.. list-table:: Table 2. Pump figures at the crossings, worst of 30 samples
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Worst mismatch (%)
     - Sample
     - UP current at 0.6 V, code 1 (uA)
   * - ff_hot
     - 1.08
     - 3.61
     - 29
     - 23.39 to 23.95
   * - ff_cold
     - 1.08
     - 4.32
     - 29
     - 23.05 to 23.82
   * - ss_hot
     - 1.32
     - 2.91
     - 29
     - 23.38 to 23.92
   * - ss_cold
     - 1.32
     - 4.27
     - 29
     - 23.16 to 23.90

The replica loop margin was not run at the crossings. Tables 2 and 3 were made on the charge pump before its source holds, drivers, floor follower and reference switch (doc/design_review.rst, P3 and P6), and the pump of this revision has not been run at the crossings yet.

The pump bench feeds the pump from the bias cell since commit db7e2c1, and the bias cell's rppd sets the pump current, so the bench was run again with 30 mismatch samples at the supply crossings and at the crossings of passives against transistors. Each run took the extracted bias and charge_pump that ``signoff run`` wrote from the layout of commit db7e2c1, with the models, supply and temperature of the crossing and the seeds 1 to 30 (240 runs, 21.8 CPU minutes). The first runs of that set found 8.18 % at ss_cold and 1.32 V in sample 14, at the first point of the sweep only. That point was solved from scratch and fell on a wrong solution, since the same point reached from 0.34 V gave 2.01 %, so the bench now starts each sweep at 0.29 V and drops that point (doc/design_review.rst, A8). Table 3 lists the runs with that bench. Every sample met pump_mismatch (at most 5 %), and no corner was added.

.. list-table:: Table 3. Pump figures fed from the bias cell at the crossings, worst of 30 samples
   :header-rows: 1

   * - Process
     - rppd, cap_cmim
     - Temperature (C)
     - Supply (V)
     - Worst mismatch (%)
     - Sample
     - UP current at 0.6 V, code 1 (uA)
   * - ff
     - bcs
     - 125
     - 1.08
     - 2.97
     - 12
     - 22.39 to 24.70
   * - ff
     - bcs
     - -40
     - 1.08
     - 3.17
     - 12
     - 22.14 to 24.95
   * - ss
     - wcs
     - 125
     - 1.32
     - 2.20
     - 12
     - 21.92 to 24.01
   * - ss
     - wcs
     - -40
     - 1.32
     - 3.06
     - 12
     - 21.69 to 24.36
   * - ss
     - bcs
     - 125
     - 1.08
     - 4.14
     - 9
     - 28.34 to 30.79
   * - ss
     - bcs
     - -40
     - 1.08
     - 2.98
     - 12
     - 26.58 to 29.57
   * - ff
     - wcs
     - 125
     - 1.32
     - 3.49
     - 12
     - 16.74 to 18.66
   * - ff
     - wcs
     - -40
     - 1.32
     - 3.31
     - 12
     - 17.75 to 20.22

At the crossings of passives against transistors the pump current moves from -31 % to +26 % of the 24.37 uA of the design, because the bias reference is a gate voltage over an rppd, and the signed-off corners pair the slow NMOS with the high resistor. That range lies inside the loop's gain spread of 0.6 to 1.6 in design/pll.toml, which must also hold the VCO gain once the VCO is measured.

3 Bias Cell
===========

The bias bench (benches/bias.sp) was run on the extracted bias cell of the layout of commit db7e2c1 at the supply crossings and at the crossings of passives against transistors (8 runs, 1.1 CPU minutes). Table 4 lists the figures of its rows bias_startup (at most 1000 ns), bias_restart (at most 1000 ns) and bias_pump_supply (at most 5 %), with the pump and VCO references at 1.08 V. Every row was met, and no corner was added.

.. list-table:: Table 4. Bias figures at the crossings
   :header-rows: 1

   * - Process
     - rppd, cap_cmim
     - Temperature (C)
     - Supply (V)
     - Start-up (ns)
     - Restart (ns)
     - Pump reference change (%)
     - Pump reference at 1.08 V (uA)
     - VCO reference at 1.08 V (uA)
   * - ff
     - bcs
     - 125
     - 1.08
     - 71.3
     - 0.5
     - 1.10
     - 12.00
     - 17.99
   * - ff
     - bcs
     - -40
     - 1.08
     - 43.3
     - 0.5
     - 1.51
     - 12.16
     - 18.22
   * - ss
     - wcs
     - 125
     - 1.32
     - 63.1
     - 0.5
     - 1.19
     - 11.60
     - 17.40
   * - ss
     - wcs
     - -40
     - 1.32
     - 32.2
     - 0.5
     - 1.96
     - 11.71
     - 17.56
   * - ss
     - bcs
     - 125
     - 1.08
     - 324.2
     - 0.5
     - 1.14
     - 15.61
     - 23.41
   * - ss
     - bcs
     - -40
     - 1.08
     - 88.2
     - 0.5
     - 1.66
     - 15.06
     - 22.60
   * - ff
     - wcs
     - 125
     - 1.32
     - 33.5
     - 0.5
     - 1.06
     - 8.70
     - 13.06
   * - ff
     - wcs
     - -40
     - 1.32
     - 21.1
     - 0.5
     - 2.07
     - 9.41
     - 14.12

A restart of 0.5 ns means that the reference was back above 90 % of its final value when the supply settled.
