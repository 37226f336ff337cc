.. ------------------------------------------------------------------
.. design_review.rst  faults found in the plan and where they close
.. ------------------------------------------------------------------

=======================
thefloatcdc plan review
=======================

1 Findings
==========

The plan was read before design work by reviewers who had no part in it, working concrete cases by hand and with small
loop models. Each fault below was shown with its failing case. The table gives the fix taken into the design and the
test or run that covers it. Cases marked "second round" came from a later reading of the plan against the
specification, and those marked "third round" from a reading of the modes added once the specification was built.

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
     - modulator bench, PCH starting low, rows density_typical and density at every corner; balance bench at typical,
       6 pF, with PCH starting low and high (deck parameter pch0): -0.0446 and -0.0447% FS
   * - R2
     - The SAR clocked on PL counts a bit whose charge never entered the released integrator, and misses one that did.
     - major
     - Logic clocked on P2 falling, int_rst moves between cycles, exactly the 24 counted bits whose charge entered the
       released integrator, bit latch held low in reset, X never counted.
     - logic testbench (reset-cycle bits 0, 1, X and Z lock one code); rows calibration_time and calibration_density
       at every corner in CI
   * - R3
     - A 12-cycle power-up reset is shorter than the 20 us start-up the startup row allows.
     - major
     - 24 reset cycles after RSTN, lock at 164 us, calibration deck from a 2 us supply ramp.
     - startup bench at every corner; calibration bench from a 5 us ramp at every corner in CI
   * - R4
     - Peak X1 of 2.6 steps with 50 pF of C_int leaves 0.13 V for each stacked device at slow_cold.
     - major
     - C_int of 72 pF a side, integ2 gain 0.5 with equal adder weights (peak X2 halved), OTA1 gain held across the swing.
     - ota1 bench (gain at the peak swing, every corner); balance bench at slow_cold and mu near 0.7 prints the settled
       peak OTA1 output
   * - R5
     - Input pair VSG of 0.42 to 0.48 V at ss and -40 C leaves too little for the tail.
     - major
     - Input pair at W/L 800 and L = 1 um first, which left 27 mV of tail margin at slow_cold. The pair is now 1600 um
       by 0.5 um a side, the same gate area with 27 mV less VSG, outside the plan's L of 1 um. The bias replica and the
       integ2 pair follow the same density.
     - ota1 bench prints the tail node and the input range (extracted, every corner); the schematic-only device run
       gives 55 mV of tail margin at slow_cold and 137 mV at ss, 1.08 V, 105 C
   * - R6
     - Summing-node switch leakage at 105 C accumulates like sensor capacitance.
     - major
     - Every switch open against a rail on a summing node, and the C_int reset switch, is a T-switch with its midpoint at
       VCM.
     - density row at fast_hot; leakage bench at fast_hot and at the hot crossings (make crossings): 15 to 18 fC a
       cycle into each summing node, over the 12 fC budget but common mode, and at most 0.0044 fC that follows the swap
       state and integrates like sensor charge; the model and agreement benches run the leakage bench at each corner in
       CI and carry that swap-following charge into the model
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
     - CPU budget: measured at about 16 s a cycle on the first converter, then recounted (R12)
   * - R10
     - PL at 492 ns left 18 ns for the comparator, the bit latch and the C_fb steering.
     - minor
     - P1 ends at 480 ns, PL rises at 482 ns, P2 starts at 505 ns, 15 ns budget from PL to the steered gate.
     - comparator bench, measured to the steered C_fb gate
   * - S1
     - Second round. Stray capacitance on every driven outer plate transfers charge like its capacitor. At code 31 with
       6 pF of signal and 5 pF of standoff, 40 fF a plate gives -1.6% FS.
     - major
     - Sensor and C_fb outer plates each have a dummy node with the same driver, switches and wire but no capacitor,
       driven opposite, so their strays cancel. The zoom common nodes and every zoom bit's select gate and plate have
       the same dummies.
     - balance bench at typical, forced codes 0, 10 and 31 (density budget, section 2); density rows at code 10
   * - S2
     - The bench's 2 pF of pin capacitance on each electrode sits at a fixed potential, as the still target does, so the
       converter reads it as standoff. At 0.6 pF of signal and 5 pF of standoff the largest zoom code leaves mu = 0.14,
       and 0.22 with bcs capacitors.
     - major
     - The expected density counts the pin capacitance with the sensor, so forced-code rows compare like with like.
       The benches carry 1 pF a side (R11).
     - calibration bench at 5 pF of standoff at every corner
   * - R11
     - Second round. With 2 pF of pin capacitance, 0.6 pF of signal and 5 pF of standoff, code 31 leaves mu = 0.22 at
       fast_hot (bcs), above the 0.14 limit.
     - major
     - Every converter bench carries 1 pF a side. The fixed electrode capacitance (standoff, pin and strays) must stay
       at or below 6.24 pF at bcs.
     - calibration rows at fast_hot with 5 pF of standoff in CI
   * - R12
     - Second round. At 13 to 16 s a cycle a 240-cycle calibration run took over 30 minutes and the converter decks alone
       came to 50 minutes on 8 cores.
     - major
     - 24 counted cycles a step (threshold 161, lock at 164 us, deck of 172 cycles), minutes = 40 on the
       calibration bench, simulator settings taken only where paired runs agree, CI allowed 60 minutes.
     - CPU budget; CI wall time and each bench's time from the CI run
   * - R13
     - Second round. Once integ1 is drawn, a patch to its schematic no longer reaches the simulation, so the booster
       fault is no catch.
     - major
     - The booster slip is planted in the layout script and caught by LVS in the integ1 configuration. The circuit
       fault moved to integ2, aimed at the startup row, and then to the top netlist (R20).
     - faults check of both configurations
   * - R14
     - Second round. The ota1 bench probed devices by name, and the extracted integ1 renames them, so both OTA1 rows
       would fail.
     - major
     - On the extracted cell ota1.sp prints only figures taken from nets (loop gain, the tail node, the input range
       from a DC sweep). Device figures are a schematic-only diagnostic run.
     - ota1 bench at three corners in the integ1 configuration
   * - R15
     - Second round. At code 31 the landing reaches 0.112 at fast_hot, above the 0.06 to 0.10 planned below code 31.
     - minor
     - The landing is 0.06 to 0.10 below code 31 and up to 0.14 at code 31. The README gives the limit on standoff plus
       pin capacitance.
     - one calibration run at fast_hot with a 1.24 pF pin and 5 pF of standoff, outside CI
   * - R16
     - Second round. A mismatch seed also moves the comparator and OTA1 offsets and so the bit pattern, which alone
       moves one sinc3 output by up to 0.08% FS.
     - minor
     - The transistor point of the mismatch runs is an incremental estimate, taken here from the first integrator's
       charge each cycle (balance bench), which the bit pattern does not move.
     - balance bench, nominal and three seeds at typical, outside CI; in CI the agreement bench takes the transistor
       density by the same charge-balance estimate at every corner, and the model bench gives mismatch_shift from ten
       fixed seeds of the pair and offset benches at each corner, against the same blocks without the draws
   * - R17
     - Second round. The PB1 servo and the four gain boosters are feedback loops with no stability row, and a booster
       near the main loop's non-dominant pole rings.
     - major
     - Locked row loop_stability. Each booster output carries 75 fF of cap_cmim, which keeps its crossing below the
       folding-node pole.
     - loops bench at every corner in CI
   * - R18
     - Third round. A free random swap spreads the OTA1 offset charge (C_x + C_zoom + C_fb)·Vos flat over the half-clock
       band, so 1.5 mV of offset leaves 79 dB of dynamic range, and a row taken from nominal block runs with almost no
       offset never sees it.
     - major
     - The LFSR chooses only the order within each pair of cycles, so the offset cancels every two cycles. dynamic_range
       is the worst over 13 densities from 0.02 to 0.9 (1/3, 1/2, 2/3 and 4/5 among them) in both swap modes, at the
       largest OTA1 offset of the ten fixed-seed mismatch draws of the corner.
     - model bench at every corner in CI (dr_db, dr_periodic_db, dr_paired_db, worst_offset_mv); model tests of a free
       and a paired sequence at 1.5 mV (the free one loses more than 10 dB, the paired one less than 2 dB)
   * - R19
     - Third round. Tones near the clock reach the integrator with a target step of 2.0 of their amplitude, against
       1.39 near half the clock, and a single-bin measure read the random swap 5 dB too well.
     - major
     - The rejection is one electrode's in-band amplitude over the in-band rms of the difference between runs with and
       without the tone, times √2, the worst over tones within the band of 0, 500 kHz, 1 MHz, 1.02 MHz and 1.5 MHz.
       The trim of the pair mismatch is planned for margin.
     - interference bench at every corner in CI, rows interference_rejection (paired swap) and
       interference_rejection_periodic; model tests with a hand-computed answer in both swap modes
   * - R20
     - Third round. Once integ2 and zoom are drawn, patches of their schematics no longer reach any deck, so both
       planted circuit faults would pass unseen.
     - major
     - Both circuit faults patch the top netlist circuits/floatcdc.spice, which is never drawn: the zoom pair's
       summing-node ports crossed, and code bits 1 and 2 crossed at the zoom pair. Both are caught by model_agreement,
       the shortest locked row on the whole converter, since the model's block runs never read the top netlist (the
       sides-crossed fault was first judged by density_typical, three runs of 136 cycles).
     - faults check of signoff/thefloatcdc.toml in CI
   * - R21
     - Third round. With the configurations run one after another, the slowest run of each leaves most cores idle, and
       CI does not fit 80 minutes.
     - major
     - ``make check`` runs the configurations side by side with one core limit, and the code-31 case is only the pairs
       configuration's row. Both circuit faults are judged by the 32-cycle agreement row, and the comparator and
       leakage decks take the converter decks' 5 ns largest step in place of their 1 ns print step.
     - CI wall time and the CPU of each bench from report.json (CPU budget)
   * - R22
     - Third round. A filter that emits every R bits from its restart covers other bits than the model's words, and the
       modulator deck's 128 bits hold no whole ratio-43 word.
     - minor
     - The decimator's phase is aligned so that a word ends on the 127th counted bit, and two words are dropped after
       a restart.
     - not built yet: the synthesisable decimator is still to come and stands in signoff/pending
   * - S3
     - Broken at its output, where XCM closed a second path, the PB1 servo read 68 deg; broken at the gate of XA1,
       49 deg at fast_hot.
     - major
     - About 10 kohm in series with a 3 pF XCM.
     - loops bench, own row servo_margin, in CI
   * - S4
     - After a reset without a P2 edge the swap mode stayed unknown, so SWAPRND was ignored.
     - minor
     - swap_random is a latch open while RSTN is low.
     - logic testbench, case release_without_clock
   * - S5
     - The documents gave neither the OTA1 margin's input load, nor the density rows' decimator, nor the converter
       decks' simulator settings.
     - minor
     - Stated in datasheet section 4 and README sections 2 and 5.
     - documents only
   * - S6
     - With one core limit for all three configurations, thefloatcdc's own rows and its faults ran last on a few cores,
       and the landing CI run went past its 120 minutes.
     - major
     - ``make check`` gives thefloatcdc one and a half simulations a core, pairs two runs and integ1 one; the converter
       time-outs allow for the load (failures, section 8.2).
     - CI wall time, and the run folders' times by scripts/run_times.py (CPU budget)
