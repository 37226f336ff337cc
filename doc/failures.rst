.. ------------------------------------------------------------------
.. failures.rst  design failures met on the way, cause and fix
.. ------------------------------------------------------------------

=====================
thefloatcdc failures
=====================

Each entry names what failed, why, and what was changed. Runs are the ones named in the datasheet (section 6) unless
the entry says otherwise.

1 Converter
===========

1.1 Operating point of the whole converter
   With every phase low at time zero, the CMFB control node, the C_fb and zoom plates, the electrodes and the adder
   outputs have no DC path, and ngspice's gmin and source stepping both failed. The modulator deck now ramps the supply
   from zero over 2 us, as the calibration deck already did, so the operating point is the trivial one.

1.2 Timestep too small in the converter decks
   The full modulator and calibration runs stopped with "Timestep too small ... cause unrecorded", always on the step
   after a P2 or PL source breakpoint (17.6, 31.5, 39.5, 41.5 and 53.5 us in different runs). Three causes were tried
   in turn. A deck with `.meas` lines and a `run` in its .control section makes batch ngspice simulate twice, and the
   co-simulated logic keeps its time from the first run, so the converter decks now measure in .control after a
   single `run`. ngspice lowers trtol to 1 whenever an XSPICE device is present, and the configuration had raised it
   back to 7 for speed; that override is gone. Neither removed the stop, and neither did itl4 = 100, gmin = 1e-10,
   maxord = 2, a wider chgtol, reltol = 1e-3, trapezoidal integration or a 1 ps logic timescale. The stop came from a
   long step landing on the breakpoint: with the largest transient step cut from 100 ns to 5 ns, the deck that had
   stopped at 39.5 us ran through, for 11% more timepoints. The converter decks now run with a 5 ns largest step.

1.3 Logic clock during the supply ramp
   The logic's clock was first taken from the local K2 buffer. During the ramp K2 follows the supply and sat between the
   bridge's two thresholds for hundreds of nanoseconds, giving unknown clock events and 133 timestep backups in 1.6 us.
   The bridge now reads the P2 pin and has a single threshold at VDD/2.

1.4 Simulation time
   The first blocks deck took 13 s of CPU a cycle at typical, ten times the plan's estimate, because each phase edge
   costs 50 to 100 timepoints and each timepoint evaluates about 500 PSP devices. The zoom pair was rebuilt around one
   shared driver and T-switch a side with a select gate a bit (182 devices down to 90), the phase buffers were cut to
   three stages, and reltol is 3e-4 in place of 1e-4. With trtol held at 1 and steps of at most 5 ns (1.2), a
   136-cycle modulator run still takes about 36 minutes on one core, so the nine 240-cycle calibration runs do not fit
   in CI's two hours and run by `make calibration` (CPU budget, section 2).

1.5 Summing node driven by a gate, and the PCH pin by a buffer
   The first converter runs never left their power-up state: in reset, SA sat at 1.1 V and SB at 0.6 V while the OTA
   sank 76 uA through the reset switch. Current probes on every branch of SA found a NAND output on it. In cfb.spice the
   steering gate's output net was named `sa`, which ngspice reads as the port SA, and in phases.spice the buffered PCH
   was named `pch`, the same node as the PCH pin. Both nets were renamed, and the block files were checked for any net
   spelled in two cases.

1.6 Zoom driver fighting its hold-down
   In the first zoom slice the tri-state driver of an unselected bit was enabled while the hold-down transistor pulled
   the same plate to VSS. It was found by reading the netlist before the first run and removed with the rebuilt zoom
   pair (1.4).

1.7 Zoom bit strays read as zoom capacitance
   Forced-code runs of the balance bench at typical read low by 0.088, 0.433 and 1.146% FS at codes 0, 10 and 31, so
   code 31 would have missed the specification's 1%. A selected bit's plate carries its select gate's junctions, its
   hold-down and about 10 fF of wire, and it swings with the capacitor. Only the strays of the common plate nodes had
   dummies. Every bit now has the same select gate, hold-down and plate wire on the dummy side, selected by the same
   bit, and the errors at codes 10 and 31 are -0.045 and -0.107% FS (density budget, section 2).

1.8 Timestep too small with looser step control
   Every loosening of the step control tried with the bench's pulse edges stopped some converter run with "Timestep too
   small", always on a phase edge or just after one (2.505 us at the first P2 rise at slow_cold, 7.58 and 13.58 us at
   PL falling, 34.48 us at PL rising at fast_hot). No node without capacitance caused it: 1 fF on every node, 100 pF on
   VDD, gmin, rshunt, itl4, abstol, vntol and trapezoidal integration left the stop in place, while moving the P2 edge
   by 0.3 ns let the same run through. What the stops share is a long step inside a 1 ns edge. The phase sources are now
   PWL with vertices through each edge and 2.5 ns after it, which ngspice takes as breakpoints, and every run tried since
   with trtol 7 and chgtol 1e-13 ran through, on the extracted integ1 too. The waveform is the pulse's within 2 pV.

1.9 Strict settings past the bench limit
   The slow_cold modulator run at the strict settings (trtol 1) passed the 40-minute bench limit on a loaded machine, so
   the strict and new settings were not compared on a whole deck at slow_cold (CPU budget).

1.10 Calibration runs stopped during the supply ramp
   In the first whole CI run with the calibration rows, all three typical calibration runs stopped with "Timestep too
   small" at 2.045 us, during the 5 us supply ramp at about 0.49 V. The same deck ran through with trtol 1, with the
   default chgtol, with reltol 1e-4 or with a 2 us ramp, each of which changes the step history. The calibration deck
   now ramps the supply in 2 us, as the modulator deck does, and releases RSTN at the ramp's end. The first 14 us of
   every calibration case at the three corners then ran through.

2 Integrators and bias
======================

2.1 OTA bench without an operating point
   The first ota1 run printed no gain or phase margin, because its PWL clock sources are 0 V at DC and the operating
   point failed. DC sources now hold the clocks.

2.2 Output common mode off by 100 mV with CMRST high
   Plain mirrors miss by about 1%, and with the CMFB node tied to its bias almost nothing pulls the output common mode
   back. PB1 now comes from a servo that holds a replica of one OTA half at VCM.

2.3 Gain of 66 dB at fast_hot
   The folding sinks entered triode. Their current density was halved, NB2 raised to 0.22 V and the boosters
   strengthened.

2.4 Start-up of 20 us
   The refresh capacitors of the SC CMFB were smaller than the sense capacitors, and a 10 mV glitch at each swap edge
   disturbed the figure. The refresh capacitors now equal the sense capacitors, and the common mode is judged through a
   10 ns filter.

2.5 Swap switches too slow at slow_cold
   At 2 kohm at VDD/2 the settling ran past 700 ns. The switches are now 100 um and 200 um wide in 10 um fingers,
   because a single PSP finger wider than about 15 um reads a threshold 0.15 V off.

2.6 Tail headroom at slow_cold
   The input pair needed 0.42 V of VSG at ss and -40 C even at W/L 800 with its wells on the tail, where the plan
   assumed 0.38 V, and the tail kept 27 mV above saturation against a 50 mV budget. The pair is now 1600 um by 0.5 um
   a side (the same gate area, 27 mV less VSG at slow_cold), and the tail keeps 55 mV at slow_cold and 137 mV at ss,
   1.08 V, 105 C. The bias replica and the integ2 pair followed to the same density, which brought the OTA1 output
   common mode with CMRST high from 28 to 60 mV off VCM back to within 14 mV, and the integ2 tail from 28 mV to 56 mV
   at slow_cold. This departs from the plan's L of 1 um for the pair (design review, R5).

2.7 Booster margin with the wider input pair
   The first loops bench gave 63 and 58 degrees for the integ1 and integ2 boosters at typical and 56 degrees for integ2
   at slow_cold. With the integ1 input pair doubled for tail headroom, the integ1 booster fell to 54 degrees at
   slow_cold, because the pair's drains load the folding node and its pole came close to the booster crossing. Each
   booster output now carries 7 um by 7 um of cap_cmim (75 fF), which moves the crossings from 36 to 53 MHz down to 13
   to 25 MHz and gives 71 to 81 degrees at every corner.

2.8 Tail margin that did not move in the ota1 bench
   With CMRST high the CMFB is bypassed, so the loop's input common mode settles where the tail and the loads balance.
   After the pair change the outputs rose 28 mV and the printed margin stayed at 27 mV. The margin is now read in a
   schematic-only deck with the inputs and outputs held at VDD/2.

2.9 First DRC and LVS of the integ1 layout
   The gate contacts ran past the ends of the poly strap (96 Cnt.g errors), so the strap now runs 0.16 um past the outer
   fingers. The gate pads were under the Metal2 minimum area (M2.d) and were enlarged to 0.15 um². Ties only at the row
   ends broke the latch-up distance (LU.a, LU.b), so every row stands on a line of ties every 8 um. Full-size dummy
   capacitors took the MIM area to 197,053 um² (MIM.gR), so the dummy ring is 20 um wide. The first LVS missed the two
   booster capacitors, which had been added to the schematic meanwhile, and the non-square cmim PCells inset TopMetal1 by
   0.55 um, which left 16 dummy top plates floating (TM1.b), so the strap now overlaps by 1 um.

2.10 Extracted integ1 too slow to simulate
   Magic writes every finger as a device of its own (862 of them), and the spec check took 662 s on that netlist. The
   fingers of each PCell are now merged back into one multi-finger device (69 MOS), which signoff checks against the
   schematic, and the same check takes 46 s.

2.11 PB1 servo margin read through a second path
   The loops bench broke the PB1 servo between its output and PB1, with XCM on the servo side, so XCM still joined the
   servo output to RO and the gate of XA1, a second and positive path that the break left closed, and the bench's CMC
   nodes sat on PB1. It read 72.12 deg at typical and 68.29 deg at fast_hot (tree of commit a749288). Broken at the gate
   of XA1, the one point that every path of the loop passes, with both integrators whole on PB1 as in the converter
   (integ1 extracted, CMRST low, static P1), the servo gave 51.07, 48.96 and 60.19 deg at typical, fast_hot and
   slow_cold (tree of commit 848549e), against the specification's 55 deg. The OTA tails and refresh capacitors on PB1
   put the servo's second pole near 2 MHz, where the loop crossed. A 3 pF XCM alone gave 56.6 deg at fast_hot, 4 pF
   61.5 deg, and 2 pF with 20 kohm 69.4 deg at fast_hot but 93.0 deg at slow_cold. The servo now has about 10 kohm of
   rppd in series with a 3 pF XCM: 73.10, 68.17 and 83.30 deg at typical, fast_hot and slow_cold, 70.46 deg at ff,
   1.32 V, −40 C, bcs and 75.12 deg at ss, 1.08 V, 105 C, wcs (signoff sim on the tree of commit 936b692), and the
   same three corners in the local CI run of commit 8d2436e, with start-up at 8.05 us at worst. The new
   deck's operating point at slow_cold is found only from a .nodeset of the outputs at VCM.

   The closed loop was checked with a step of 20 nA into RO, in the deck that signoff sim wrote at typical and
   fast_hot, run by ngspice alone with 1 Gohm in place of each 1e12 H DC path (with the inductors the transient stopped
   at its first time point). The old servo (tree of commit 848549e) overshot by 39% and 42% and rang at about 2.5 MHz,
   each extremum 4.6 to 5.3 times smaller than the one before. The new one (tree of commit 936b692) peaks 26% and 29%
   above its final value at 124 to 139 ns, from the charge that the step pushes through XRZ and XCM, and its next
   extremum is under 0.3% of the step.

3 Comparator and adder
======================

3.1 Every decision one way
   One latch output drove a NOR and the other a NAND, and the latch read the load difference as a large offset while
   the preamplifier gain was only 2.3. Both outputs now drive identical gates, and cross-coupled PMOS pairs across the
   diode loads raise the preamplifier gain.

3.2 KL to BIT of 6.1 ns at slow_cold
   The latch input pair sat near threshold with its inputs 0.52 V above VSS. A wider input pair and second-stage loads
   twice as wide (outputs about 40 mV higher) gave 1.9 ns.

3.3 A +13 uV input decided wrong at fast_hot
   SET drove a NOR2 while CLR drove a NOR3. Both sides now use a NOR3 with the spare input grounded.

3.4 X1 and X2 weighted 2% apart
   The two inputs reached the adder through different switch impedances. X2 now passes through a copy of the X1
   crossing gates that is always on.

3.5 Operating point of the comparator bench at slow_cold
   With P1 held low in the bench, the inner stack nodes of the cfb drivers float and the operating point failed once.
   A `.nodeset` on those nodes in the bench fixed it.

3.6 Comparator bench stopped at slow_cold under the converter settings
   In the CI run of commit 3e1e6f0 the comparator bench stopped with "Timestep too small" at 3.48 us at slow_cold, under
   the chgtol of 1e-13 that the configuration sets for the converter decks. The comparator deck now sets the default
   chgtol again, and its slow_cold run gives 2.91 ns.

3.7 Calibration stopped at a strobe on the reset integrators
   Calibration runs at standoffs between the locked values stopped with "Timestep too small" about 1.8 ns after PL
   rose in a reset cycle and never asserted DONE. At slow_cold with 3.75 pF of standoff the run stopped at 11.484 us,
   in cycle 11 of the 24 start-up reset cycles (tree of commit 7005767). With both integrators in reset the adder
   output is a few microvolts, so the strobed latch started from its metastable point. The decision was never used,
   because RST holds the bit latch.

   Two mends were tried and both were taken out again. First the strobe was gated by RST with a NOR2 inside the
   comparator (commit f5f5397). The same case then locked code 21 at mu = 0.0663, but the calibration sweep on that
   tree stopped four of ten slow_cold runs 2 ns after PL rose in counted cycles of a SAR step (CPU budget, section 6),
   and a slow_cold modulator run at code 0 stopped at 7.504 us, where RSTN is released inside a strobe under FORCE.
   Second, RST reached the gate through a latch that was open only while KL was low (commit d505a2c). The generated
   deck of the code-0 run then went through 12 us, but in the CI run of that commit all three typical calibration
   runs stopped at 0.863 us, during the supply ramp, and both fast_hot modulator runs stopped 2 ns after PL in counted
   cycles (103.483 us and 113.483 us), where the landed comparator had run through in every earlier CI run. The
   comparator was therefore put back to its landed form for a while (see below for the gate's return).

   The landed comparator then stopped the slow_cold modulator run at 0.6 pF in the CI run of commit 6f2f1f8, at
   64.484 us, 2 ns after PL in a counted cycle. The regeneration nodes of the latch (LN, LP, DN and DP) held only the
   1 um gates and no wire. With 2 fF of estimated wire on each, the generated deck of that run went through 70 us,
   and so did it with 1 fF on LN and LP alone or 5 fF on the four nodes and the tail, while the same deck without them
   stopped again at 64.484 us. The default chgtol of 1e-14 alone, with no wire loads, also let it through. The deck of the reset-cycle stop above (slow_cold, 3.75 pF) also ran past 11.484 us
   to 16 us with the wire loads. But in the CI run with the wire loads (commit 6e0325e) the typical calibration run at
   0 pF of standoff stopped at 0.873 us, during the supply ramp, as it had with the second gate. Each change to the
   latch moved the stops to another edge. The comparator is therefore in its landed form, and the converter decks
   keep the default chgtol, which let the stopped slow_cold modulator deck through without any change to the circuit.
   That costs simulation time (the rerun took about twice as long to 70 us). The comparator bench sets the latch at
   its precharge state with a nodeset for its slow_cold operating point.

   The supply-ramp stops of the d505a2c and 6e0325e CI runs had a cause of their own, which is now mended (section
   7.4), and the stops at the strobe were met again with the default chgtol and are mended by short steps through the
   latch's start and regeneration (section 3.9). With both mends in (tree of commit 4a39521, landed comparator, no
   strobe gate), the calibration sweep locked all eight runs of its first round (0.25 to 1.75 pF at slow_cold and
   fast_hot, codes 5 to 15, mu = 0.059 to 0.085), but the fast_hot run at 2.75 pF stopped at 26.4826 us, 0.6 ns after
   PL rose in cycle 26, a reset cycle. Its deck rerun with every node saved showed KL just starting to rise, the
   latch outputs still equal at VDD, the preamplifier outputs 1 mV apart and NaN node voltages in ngspice's debug
   output, after a step of 0.13 ns between two vertices of the PL edge. That is the null-input strobe of the reset
   cycle that the KL-latched gate of commit d505a2c takes out, so the gate is back: RST, taken only while KL is low,
   holds the strobe off, and the PL edge now has a vertex every 0.1 ns from its middle (commit 760cd3f). With the
   gate, before the 0.1 ns vertices, the comparator deck gave 3.12, 1.43 and 0.97 ns at slow_cold, typical and
   fast_hot (signoff sim, one corner each), one gate delay more than without the gate. The calibration sweep of ten
   standoffs at slow_cold and fast_hot then reached DONE in all twenty runs (CPU budget, section 6).

3.8 Comparator bench operating point with the swap flip-flops
   Once the phases block held the double-edge flip-flops of the swap inputs, the comparator bench found no operating
   point at slow_cold. Every gmin and source step diverged, with every node at nan, although the same deck with the
   earlier phases block converged. The deck now takes the KLU solver, which converges at once, and gives 3.05 ns at
   slow_cold and 0.96 ns at fast_hot with no wrong decision (tree of commit 0f1e229).

3.9 Latch regeneration on a long step
   With the RSTN input of the phases block (section 7.4), the comparator deck stopped with "Timestep too small" at
   slow_cold at 1.48396 us, 2 ns after the first counted strobe, with the default chgtol, the landed comparator and a
   100 uV input. Both latch outputs were falling and 0.11 V apart, the steps had grown from 0.04 ns to 0.19 ns
   through the regeneration, and the next one failed down to 1e-21 s. The same deck stopped at the same point without
   its XSPICE bridge and with 100 Newton iterations a time point, while the trapezoidal rule, maxord 1, the sparse
   solver in place of KLU, chgtol 1e-15 or 1e-16 each went through; the stop follows the step history, as the converter
   stops of section 3.7 did, and the small-chgtol runs took 1.2 and 1.5 times as long as the passing trapezoidal one.
   The PL source of the comparator deck and of the converter harness now has a vertex every 0.25 ns for 4 ns after it
   rises. The vertices are breakpoints, so the step through the regeneration stays below about 0.1 ns, and the
   slow_cold deck then went through in 72 s (one pass, ngspice alone). The full comparator deck gave 2.94 ns at
   slow_cold, 1.30 ns at typical and 0.87 ns at fast_hot (signoff sim, one corner each, tree of commit 4a39521).
   With the regeneration held short, the converter decks again take chgtol 1e-13 in the harness, which took 78 s
   against 116 s for the first 12 us of the typical calibration deck at the default (ngspice alone, same netlist).

4 Logic
=======

4.1 Unknown test in Icarus
   `$isunknown` on a concatenation returned 1 with every bit known. The testbench uses an XOR reduction instead.

4.2 Two Icarus versions
   /usr/bin/iverilog is version 12 and the one on PATH is version 13. build/cal_sar.vvp must be built by the version
   whose libvvp ngspice loads, so the Makefile calls the one on PATH.

4.3 Planted logic fault read as a crash
   In the CI run of commit 015f3cf the off-by-one SAR threshold was not counted as caught: the testbench printed each
   miss as "error: ...", a word that marks a run as broken, so the bench gave no figure instead of failures = 1. The
   testbench now prints misses as "miss: ...". With the patch applied it prints failures = 1 and exits 0, and without
   it failures = 0.

4.4 Swap mode unknown after a reset without a clock edge
   The swap-mode flip-flop had no reset and loaded SWAPRND only at a P2 falling edge while RSTN was low. A reset with
   the phases stopped left swap_random unknown in Icarus, and at SMODE through the bridge, so SWAPRND was ignored. The
   testbench had masked swap_random until the first edge in reset, and ran P2 in every reset. Its case
   release_without_clock now lets RSTN fall and rise with no edge between and checks every output for 200 cycles; the
   old logic failed it in all 200 (unknown_outputs = 205 with the mask removed). swap_random is now a latch that is
   open while RSTN is low, so it follows SWAPRND without a clock and holds from RSTN rising, the same mode at every
   edge as the flip-flop gave when P2 ran. The flow maps it to sg13g2_dllrq_1. An initialiser of 0 on RSTN gives
   Icarus no falling edge, so the case starts with RSTN high.

5 Benches
=========

5.1 Peak OTA1 output read at the phase edge
   The first peak-swing print of the balance bench took the largest OTA1 output over the run, 0.76 V at typical, which
   lasts a few nanoseconds at the start of P2 while the C_fb charge is taken up. The bench now reads the output at the
   ends of P1 and P2, where the gain matters (0.327 V at typical, 6 pF).

5.2 Leakage bench without an operating point at slow_cold_bcs
   Each state of the leakage bench had its own operating point, and the bias block's failed in the states with PCH
   high; a 1 Tohm shunt on every node did not help. The bench now runs one transient through the four states in their
   order of operation and integrates each from 1.5 us after its edge. At 100 ns, 30 fC of C_fb transfer and 540 fC of
   C_int swap current were still in the window.

5.3 Capacitor mismatch bench without an operating point at slow_cold
   With every switch open many nodes float, and 5 of 10 slow_cold seeds failed. A 1 Tohm shunt left one failure,
   10 Gohm none, with the typical figures unchanged.

5.4 Comparator offset bench at slow_cold
   Each trial needs its own operating point, and the bias block's failed in 2 of 10 slow_cold seeds (gmin and source
   stepping both failed, with the rppd resistors past their voltage limit). ICMP and VCM now come from bench sources.

5.5 First OTA1 offset bench
   In unity feedback with CMRST high the output common mode sat 36 to 305 mV off under mismatch and 2 of 3 seeds
   stopped. The bench now holds the outputs at VDD/2 and sweeps the input to where the two output currents balance.

5.6 Comparator offset without mismatch
   The model bench also runs the offset benches with the kit's mismatch draws taken out, as the nominal side of the
   mismatch shift. The comparator is then exactly symmetric, and the third trial of the search, at exactly zero
   input, left the latch metastable, so no decision was read. The upper end of the search now sits 3% further out,
   and no trial lands on zero.

5.7 Comparator offset bench under the converter settings
   In the model bench the offset deck runs with the options of signoff/thefloatcdc.toml, whose chgtol of 1e-13 suits
   the converter decks. A typical mismatch sample stopped at a strobe with "Timestep too small". The deck now sets
   chgtol back to 1e-14, as the comparator deck does. One slow_cold sample still stopped at the strobe of its 15th
   trial, within a few microvolts of the threshold. A trial whose decision can't be read is now run again once with a
   50 ps largest step, and it counts as unread only if the rerun fails too. The generated deck of that sample (seed 2,
   slow_cold, tree of commit 7ded29a), rerun with the change, read every trial and gave an offset of 2.58 mV, and all
   ten slow_cold samples of the model bench then ran through.

5.8 Demo that printed no density
   `make demo` ran both decks and then ended with "demo: no density printed", because signoff sim prints the figures
   of a run on one line and the script looked for a line that starts with the figure's name. The demo now reads its
   figures with scripts/sim_figure.py, which is tested on recorded signoff output, and it says what each deck is and
   about how long it takes before starting it.

6 Model
=======

6.1 OTA noise charged onto the whole summing node
   The first cut of the model charged the OTA1 noise and offset onto every capacitance on the summing node, C_int
   included (97 pF), and the kT/C of both sides onto the differential charge in full. It gave 88 dB of dynamic range
   at the design values. Only the capacitors switched off the node at the end of a phase keep the noise sampled there
   (the sensor and zoom pairs in P1, C_fb in P2), a capacitor that stays on the node only sees the difference of two
   samples, and the differential charge is half the difference of the two sides in the units of the signal. With
   those corrections the design values give 106 dB, and the tests hold the white noise and kT/C against their
   equations.

6.2 Dynamic-range curve against the new figure
   The datasheet's spectrum script recomputed the model's figure at mu = 0.375 with the periodic swap, so it no longer
   agreed with dr_db once that became the worst point of a table in both swap modes at the worst sample's offset. The
   script now reads worst_offset_mv, takes the worst point of the same table and draws the bitstream there.

7 Phases and swap
=================

7.1 Internal net names that equal the new ports
   The first phases block named two internal NOR outputs na and nb. SPICE names are not case sensitive, so they joined
   the new drive-polarity ports NA and NB. They are now nora and norb.

7.2 Held latch flipped at a logic edge
   With transmission gates as the mux of the double-edge flip-flops, a held latch was joined to the output node, and
   in converter runs whose time step spanned the logic's edge it flipped. CA then moved at 992 ns in place of 1000 ns
   and the swap margin fell to 2.3 ns. Smaller time steps showed that the flip was numerical. The mux is now made of
   tri-state inverters, so no channel joins a storage node to the output, and the margin is 8.7 to 9.7 ns at the three
   corners.

7.3 Flip-flops without a start-up state
   With symmetric latches the converter runs stopped with "Timestep too small" at about 0.78 us of the supply ramp.
   Each latch was then skewed (a strong inverter pull-down and a strong keeper pull-up), so that it powers up holding
   a high input. That did not end the ramp stops (section 7.4). The block decks that held the phases block at an
   operating point set the mode latches with a .nodeset, since without it the comparator deck came up in the random
   mode and gave five wrong decisions. They now hold the block's RSTN input low instead, so both latches of each
   flip-flop pass their input and no nodeset is needed.

7.4 Supply-ramp stops with the swap flip-flops
   With the swap circuits, typical calibration runs stopped with "Timestep too small" during the 2 us supply ramp, at
   0.863 us (CI run of commit d505a2c), 0.873 us (CI run of commit 6e0325e) and 0.706 us (signoff sim at 0 pF of
   standoff on the tree of commit 318cfed), with VDD between 0.42 V and 0.52 V, and the pairs configuration's typical
   modulator run stopped at 0.706 us in the CI run of commit 2d378bb. 1 fF on each storage node of the double-edge
   flip-flops, or 2 fF on the two latch inputs, did not move the stop.

   The generated deck of the 0.706 us stop, rerun with ngspice alone and every node saved, showed the cause. At the
   stop the three swap flip-flops' held latches were still resolving from their power-up state (the storage node
   rising 5.7 mV a nanosecond at VDD = 0.42 V). With ngspice's debug output on, the last Newton iterations gave NaN
   node voltages, and the step then fell from 5 ns to 6e-21 s. KLU in place of the sparse solver, gmin 1e-10, rshunt
   1e12 or 1e15, or ideal resistors in the bias block each stopped at the same time point, while a 2 ns largest step
   went through. With a breakpoint moved the stop moved to 0.874 us, where the bit latch of the comparator was the
   node still resolving. Two faults of the design let those latches regenerate slowly through the ramp:

   - The logic's reset did not reach IRST before the first clock edge. Its registers have asynchronous resets, and an
     event-driven simulation starts them only on an RSTN edge, but RSTN is low from time zero in the decks, so the
     co-simulated logic gave IRST low until the first P2 falling edge at 0.99 us, and RST never held the bit latch
     during the ramp. int_rst is now also high while RSTN is low, without a clock edge, as it is in silicon, and the
     logic testbench checks it on an instance with RSTN low from time zero and no clock (case reset_without_clock;
     the earlier RTL gives int_rst = x there).
   - The swap flip-flops held their power-up state through the ramp. The phases block now takes RSTN, and each latch
     has its own clock: while RSTN is low both latches pass their input and neither keeper drives, so nothing
     regenerates while the supply ramps and the flip-flops come out of reset with the logic's reset values.

   With both changes the 0.706 us deck and the same deck with breakpoints at 0.707, 0.711 and 0.93 us went through
   the ramp, and the typical calibration run at 0 pF locked code 4 at 163.99 us with mu = 0.0798, as in the CI run of
   commit 4673e94 (signoff sim on the tree of commit 4a39521).

7.5 Supply-ramp stop of the balance deck at slow_cold
   In the local .ci/run of commit 6f680da the agreement bench's balance deck at slow_cold stopped with "Timestep too
   small" at 0.921 us of the supply ramp (VDD = 0.55 V), so model_agreement gave no value there. Its deck, rerun with
   ngspice alone and every node saved, stopped at the same point with NaN node voltages in the debug output, while NA,
   the swap state NORs and the drivers of the sensor and zoom pairs all moved at 3e7 V/s as VDD passed the device
   thresholds, on 5 ns steps. The harness now holds a 0 V source whose vertices, every 2 ns from 0.4 us to 1.6 us, are
   breakpoints there. With it the slow_cold balance deck, the typical and fast_hot balance decks, the modulator
   decks at slow_cold 0.6 pF, typical 3.3 pF and fast_hot 6 pF and the slow_cold calibration deck at 5 pF of that CI run each went through 4 us (ngspice
   alone, commit 73c0a3b). Whole runs on the tree of commit bb48bed then went through: the agreement bench at
   slow_cold (0.0333% FS) and the modulator deck at slow_cold 0.6 pF, typical 3.3 pF and fast_hot 6 pF (0.0637, 0.106
   and 0.1145% FS), each by signoff sim outside CI. The landing CI run of commit a68c5fa, the first with the
   breakpoints, passed.

8 Continuous integration
========================

8.1 CI over its 80 minutes
   The landing CI run of commit a68c5fa passed, but took 6523 s on eight cores against the 80 minutes planned for it.
   Three causes were found in the configuration and the block decks:

   - The own rows of signoff/thefloatcdc.toml (density with the paired swap, and at code 0 at slow_cold and
     fast_hot) start only after every locked row of that configuration, so their three runs of 136 cycles end its
     spec check with most cores idle. Moved into signoff/pairs.toml, whose runs start at once, they failed in the
     local CI run of commit 2a01f6e with "has no layout yet; met on the schematic": a configuration of kind analog
     meets a row only on drawn blocks, so there they would have stood on the pending list and gated nothing until
     the pairs are drawn. They are back in signoff/thefloatcdc.toml, where they gate CI, and their tail stays.
   - The zoom-sides fault was judged by density_typical, three more runs of 136 cycles after the spec check. Both
     circuit faults are now judged by model_agreement, 32 cycles a corner; the sides-crossed fault put the
     transistors 39.77% FS from the model there (agreement bench at typical on the patched tree of commit a68c5fa).
   - The comparator and leakage decks, which the comparator row, the model bench and the agreement bench run, had
     no largest step, so ngspice took their 1 ns print step as one. With 5 ns, as in the converter decks, the
     comparator deck gave the same delays to 0.1 ps at the three corners in about a quarter less time, and the
     leakage deck the same signal leak within 0.0001 fC in 40% of the time.

   The cost of a converter cycle itself is unchanged (CPU budget, section 7). In the same local run, with 14
   simulations on the eight cores while the pairs configuration held six runs, the thirteen modulator runs took 2703
   to 2833 s of wall each, close to the bench's 50-minute limit.


8.2 CI over its 120-minute limit
   The local CI run of commit 8d2436e passed in 6799 s, but the landing CI run of commit 38766fb, which differs from
   it only in documents, the pending list, a comment of benches/loops.sp and the logic testbench, did not end
   within CI's 7200 s. The run folders of the local run (first and last file of each) show where the wall time went:

   - every core was held for the first 4600 s, with eleven simulations at once for the first 2000 s;
   - the three runs of the own density rows, which signoff starts after every locked row, ran from 4429 s to 5800 s,
     with three to six simulations on the eight cores;
   - the planted faults ran last, from 5800 s to 6764 s. Each fault's run may use a third of the configuration's
     simulation limit, two of eight, so each fault ran the three corners of the agreement row in two waves of about
     480 s, with two to four simulations on the machine.

   Counted from the same folders, the run held about 44,200 core-seconds, 5530 s of the eight cores, so about 1200 s
   of the 6764 s were cores left idle in the tail. The fix is in the job limits of ``make check``, not in the decks:
   thefloatcdc may hold one and a half simulations a core (12 on eight), which starts its own rows while the
   calibration runs still hold the cores and lets each fault run its three corners at once; pairs keeps two runs and
   integ1 one. With up to 15 simulations on the cores at first, the modulator and calibration time-outs are raised to
   90 and 100 minutes. The local CI run of commit f7db09b, with the same decks, passed in 6182 s with the same figures:
   spec check of thefloatcdc 5550 s, its faults 606 s. It held 44,442 core-seconds, 5555 s of the eight cores, so
   about 600 s of its span were still idle cores, now mostly the own rows' tail (CPU budget, section 9). The cost of
   a converter cycle, about 10 s of CPU under load, is unchanged and stays the pending row simulation_speed.
