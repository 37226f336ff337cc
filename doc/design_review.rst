.. ------------------------------------------------------------------
.. design_review.rst  faults found in the plan and where they close
.. ------------------------------------------------------------------

=====================
thefloatcdc plan review
=====================

1 Findings
==========

The plan was read before design work by reviewers who had no part in it, working concrete cases by hand and with small
loop models. Each fault below was shown with its failing case. The table gives the fix taken into the design and the
test or run that covers it. Cases marked "second review" came from a later reading of the plan against the
specification.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - C_fb steered by BIT alone while the sensor and zoom pairs follow PCH nets the feedback to zero over two cycles, and
       the bits lock at all ones. An integ2 swap of its own loses its integration.
     - blocker
     - Sign rules of the sensor, zoom, C_fb, integ2 and adder paths (datasheet section 2). C_fb crosses when the PCH
       state equals BIT.
     - modulator bench, PCH starting low, rows density_typical and density at every corner; the run with PCH starting
       high (deck parameter pch0) has not been made and is an open item
   * - R2
     - The SAR clocked on PL counts a bit whose charge never entered the released integrator, and misses one that did.
     - major
     - Logic clocked on P2 falling, int_rst moves between cycles, exactly 36 counted bits, bit latch held low in reset,
       X never counted.
     - logic testbench (reset-cycle bits 0, 1, X and Z lock one code); calibration bench by make calibration, outside
       CI (typical: locked at 223.99 us at 0, 2.5 and 5 pF of standoff)
   * - R3
     - A 12-cycle power-up reset is shorter than the 20 us start-up the startup row allows.
     - major
     - 24 reset cycles after RSTN, lock at 224 us, calibration deck from a supply ramp.
     - startup bench at every corner; calibration bench from a 5 us ramp by make calibration, outside CI, run at
       typical only
   * - R4
     - Peak X1 of 2.6 steps with 50 pF of C_int leaves 0.13 V for each stacked device at slow_cold.
     - major
     - C_int of 72 pF a side, integ2 gain 0.5 with equal adder weights (peak X2 halved), OTA1 gain held across the swing.
     - ota1 bench; the peak OTA1 output at slow_cold near mu 0.7 closes with the corners
   * - R5
     - Input pair VSG of 0.42 to 0.48 V at ss and -40 C leaves too little for the tail.
     - major
     - Input pair at L = 1 um and W/L 800, its Cgs counted in the feedback factor.
     - ota1 bench prints the tail margin at each corner
   * - R6
     - Summing-node switch leakage at 105 C accumulates like sensor capacitance.
     - major
     - Every switch open against a rail on a summing node, and the C_int reset switch, is a T-switch with its midpoint at
       VCM.
     - density row at fast_hot; the leakage bench at fast_hot and at ff, 1.08 V, 105 C is an open item
   * - R7
     - With static phases the CMFB node and the summing nodes have no DC path, so the OTA benches have no operating
       point.
     - major
     - FBP and FBN ports at the C_int output plates, CMRST ties the CMFB node to its bias.
     - ota1 and ota2 benches
   * - R8
     - Without a forced code the SAR runs inside the modulator deck and locks a far code.
     - major
     - FORCE and FCODE pins, DONE and CODE outputs, logic in every converter deck.
     - modulator bench (forced code from the first cycle), logic testbench (force_en both ways)
   * - R9
     - The CI CPU count was short by about a third.
     - major
     - Budget counted run by run, seconds a cycle measured on the first converter deck.
     - CPU budget, section 1 and 2: measured at about 16 s a cycle, so the calibration rows run outside CI
   * - R10
     - PL at 492 ns left 18 ns for the comparator, the bit latch and the C_fb steering.
     - minor
     - P1 ends at 480 ns, PL rises at 482 ns, P2 starts at 505 ns, 15 ns budget from PL to the steered gate.
     - comparator bench, measured to the steered C_fb gate
   * - S1
     - Second review. Stray capacitance on every driven outer plate transfers charge like its capacitor. At code 31 with
       6 pF of signal and 5 pF of standoff, 40 fF a plate gives -1.6% FS.
     - major
     - Sensor and C_fb outer plates each have a dummy node with the same driver, switches and wire but no capacitor,
       driven opposite, so their strays cancel. The zoom bits have switches scaled with their capacitance but no
       dummies yet.
     - density rows at code 10; forced codes 0 and 31 and zoom dummies are open items
   * - S2
     - The bench's 2 pF of pin capacitance on each electrode sits at a fixed potential, as the still target does, so the
       converter reads it as standoff. At 0.6 pF of signal and 5 pF of standoff the largest zoom code leaves mu = 0.14,
       and 0.22 with bcs capacitors.
     - major
     - The expected density counts the pin capacitance with the sensor, so forced-code rows compare like with like.
       The zoom range is fixed by the specification, so the calibration row at 5 pF of standoff stays open.
     - calibration bench at 5 pF of standoff
