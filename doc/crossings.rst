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
