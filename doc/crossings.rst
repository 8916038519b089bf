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

The replica loop margin was not run at the crossings.
