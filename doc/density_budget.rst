.. ------------------------------------------------------------------
.. density_budget.rst  contributors to the density error
.. ------------------------------------------------------------------

==========================
thefloatcdc density budget
==========================

1 Method
========

The decimated density of the modulator bench mixes the circuit's own error with the quantization of one sinc3 output.
The balance bench (benches/balance.sp, post-processed by ``scripts/density.py balance``) separates them. It runs the
whole converter with the zoom code forced, as the modulator bench does, for 8 reset and 24 counted cycles, and reads
the differential charge of the C_int pair at the end of every cycle. Each cycle's change is fitted as a constant input
charge, a feedback charge of the bit's sign and a term that follows the swap state. The ratio of the first two is the
effective density, which every charge that reaches C_int moves (strays, charge injection, settling, leakage), and
which the bit pattern does not. The figure printed is balance_error_pct, the effective density less the expected one
in % FS, with its sign.

Every run below is `signoff sim sweeps/density.toml balance --corner CORNER --at csig=... --at cstand=... --at
code=...`, on schematics of every block (integ1 included) with estimated wire loads and the logic acting. The default
standoff is 2 pF and the pin capacitance 1 pF a side.

2 Zoom strays
=============

A selected zoom bit's plate carries the junctions of its select gate and hold-down and about 10 fF of wire. The plate
swings with its capacitor, so its strays transfer charge as zoom capacitance does, and the converter reads low by an
amount that grows with the code. The first cut cancelled only the strays of the two common plate nodes. The runs
below were made at typical before and after the zoom dummies were extended to every bit (select gate, hold-down and
plate wire, on the dummy side, selected by the same bit).

.. list-table::
   :header-rows: 1
   :widths: 10 22 16 26 26

   * - Code
     - Sensor
     - Expected
     - Error before (% FS)
     - Error after (% FS)
   * - 0
     - 0.6 pF, no standoff
     - 0.15978
     - -0.088
     - not run
   * - 10
     - 0.6 pF
     - 0.15956
     - -0.433
     - -0.045
   * - 10
     - 6 pF
     - 0.69881
     - -0.446
     - -0.045
   * - 31
     - 6 pF
     - 0.27894
     - -1.146
     - -0.107

The runs before the change were made on the tree of commit 1f44e03, those after on the working tree that became
commit 19907e3. The
integ1 input pair changed between the two (commit e7a43c3), so each column is read against its own code 0 to 10 to 31
trend. Before the change the error fell by 0.034% FS a code step, about 3.4 fF a side for each 0.2 pF unit, which
would have missed the specification's 1% at code 31.

3 Contributors
==============

The table below gives each contributor that the paired runs separate, after the zoom change, at code 10. The PCH
runs were made on the tree of commit 19907e3, the corner runs on that of commit c1c67de.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Contributor
     - Runs
     - Figure (% FS)
   * - zoom bit strays
     - codes 0, 10 and 31 before and after the change (section 2)
     - -0.034 a code step before, cancelled after
   * - settling and gain of the transfers
     - 0.6 pF against 6 pF at typical (mu 0.16 and 0.70)
     - -0.0453 and -0.0446, no gain term above 0.001
   * - swap state at release (R1)
     - 6 pF at typical with PCH starting low and high (pch0 = 0, 1)
     - -0.0446 and -0.0447
   * - temperature and process
     - 6 pF at slow_cold (mu 0.62) and fast_hot (mu 0.80)
     - -0.072 and -0.151
   * - what remains (charge injection at the summing-node switches, finite gain)
     - 6 pF at typical
     - -0.045

The fast_hot figure is 0.11% FS lower than the typical one at about the same sensor. Switch leakage does not explain
it: the leakage bench at fast_hot puts 18 fC a cycle into each summing node, but as common mode, and the part that
follows the swap state, which the converter integrates like sensor charge, is 0.002 fC (crossings datasheet, section
4). The OTA1 gain is lowest at fast_hot, but no paired run has separated its share, and the figure leaves the row
with a wide margin. Charge injection of the summing-node
switches follows the swap state and cancels over two cycles to first order. The decimated density adds the sinc3
quantization of one output, within 0.1% FS over most of the range and up to 0.25% FS near mu = 0.9.

4 Swing
=======

The balance bench also prints the largest OTA1 output at the ends of P1 and P2 (peak_x1_v), read across the C_int
output plates. With 6 pF at code 10 it was 0.258 V at slow_cold (mu 0.62), 0.327 V at typical (mu 0.70) and 0.360 V
at fast_hot (mu 0.80), differential, inside the ±0.364·VDD over which the ota1 bench holds the gain. The output steps
at the start of P2 are larger (0.76 V at typical, for a few nanoseconds) while the C_fb charge is taken up.
