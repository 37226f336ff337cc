.. ------------------------------------------------------------------
.. crossings.rst  block benches at the corner crossings
.. ------------------------------------------------------------------

==============================
thefloatcdc corner crossings
==============================

1 Crossings
===========

The signoff corners pair slow transistors with low supply, cold and worst-case passives, and fast transistors with high
supply, heat and best-case passives. The specification's ranges also allow the four crossings in the table below, and
each block's shortest bench was run once at each of them, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 18 30

   * - Crossing
     - Process
     - Supply
     - Temperature
     - res, cap and hbt
   * - slow_hot_low
     - ss
     - 1.08 V
     - 105 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 105 C
     - bcs
   * - slow_cold_bcs
     - ss
     - 1.08 V
     - −40 C
     - bcs
   * - fast_hot_wcs
     - ff
     - 1.32 V
     - 105 C
     - wcs

The crossings are defined in sweeps/crossings.toml, which includes the locked corners and rows, and `make crossings`
runs every bench at every crossing as

    signoff sim sweeps/crossings.toml BENCH --corner CROSSING --out build/crossings/BENCH/CROSSING

and the leakage bench once more at fast_hot. integ1 is simulated from its C-only extraction with merged fingers, as in
CI, and every other block from its schematic with estimated wire loads.

2 Runs
======

The runs were made on exported trees of the commits in the table below, one bench at one crossing a run.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Benches
     - Tree
   * - comparator, ota2
     - commit d912c1a. The decks and the blocks they include (bias, phases, adder, comparator, cfb, integ2) are
       unchanged at commit 75bf608.
   * - loops, ota1, startup
     - commit 870bea5, with integ1 drawn and extracted there by `make layout`. The decks and the blocks they include
       are unchanged at commit 75bf608.
   * - leakage
     - commit 75bf608, with the integ1 layout and extraction of the 870bea5 tree (the layout script and integ1
       schematic are the same at both commits).

3 Results
=========

Every figure below comes from a transistor simulation, with integ1 extracted where the bench includes it. The limit
column gives the specification's row, or the budget of the architecture where no row exists.

.. list-table::
   :header-rows: 1
   :widths: 28 16 14 14 14 14

   * - Figure
     - Limit
     - slow_hot_low
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
   * - comparator delay_ns
     - ≤ 20 ns (row)
     - 2.23
     - 1.26
     - 2.92
     - 0.88
   * - comparator bit_delay_ns
     -
     - 1.21
     - 0.59
     - 1.92
     - 0.39
   * - comparator wrong_decisions
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ota2 phase_margin_deg
     - ≥ 55 deg (row)
     - 86.8
     - 84.0
     - 82.4
     - 84.2
   * - ota2 dc_gain_db
     -
     - 72.3
     - 71.4
     - 75.6
     - 75.6
   * - ota2 tail_margin_v
     - ≥ 0.050 V (budget)
     - 0.082
     - 0.172
     - 0.028
     - 0.292
   * - ota1 dc_gain_db
     - ≥ 60 dB (row)
     - 72.9
     - 71.8
     - 76.3
     - 76.1
   * - ota1 phase_margin_deg
     - ≥ 55 deg (row)
     - 94.2
     - 95.3
     - 84.8
     - 95.9
   * - ota1 gain at peak X1, worse sign (dc_gain_x1_pos_db)
     - ≥ 70 dB (budget)
     - 66.7
     - 67.2
     - 74.1
     - 72.4
   * - ota1 input_cm_headroom_mv
     - ≥ 40 mV (budget)
     - 196
     - 291
     - 91
     - 407
   * - startup settle_us
     - ≤ 20 us (row)
     - 6.06
     - 7.57
     - 5.06
     - 9.54
   * - loops phase_margin_deg
     - ≥ 55 deg (row)
     - 73.0
     - 69.0
     - 68.1
     - 72.1
   * - leakage leak_open_sa_fc
     - ≤ 12 fC (budget)
     - 12.01
     - 13.47
     - 0.020
     - 15.94
   * - leakage leak_tsw_sa_fc
     -
     - 1.51
     - 1.85
     - 0.003
     - 2.22
   * - leakage leak_sa_fc
     -
     - 16.58
     - 15.21
     - 0.014
     - 18.18
   * - leakage leak_signal_fc
     -
     - 0.0012
     - 0.0016
     - 0.0010
     - 0.0044

Every row of the specification is met at every crossing, and no bench failed to run once the leakage bench was
mended (section 5). The worst comparator delay stays at slow_cold (2.94 ns in Adder and comparator: operating points,
section 3). Three budgets of the architecture are missed without a row being missed:

- the OTA1 gain at the peak X1 swing is 66.7 dB at slow_hot_low and 67.2 dB at fast_hot_low, against 70 dB in design
  and 60 dB in the specification's row, which is taken at zero swing;
- the integ2 tail keeps 28 mV above saturation at slow_cold_bcs against 50 mV, as it does at slow_cold (28.9 mV,
  ``signoff sim signoff/thefloatcdc.toml ota2 --corner slow_cold`` on the tree of 75bf608);
- the open-switch leakage exceeds 12 fC a cycle at the three hot crossings and at fast_hot (section 4).

4 Leakage
=========

The leakage bench drives sensor, zoom (code 10), cfb (bit 0) and integ1 through the phases block in the order of
operation: P1 and P2 with PCH low, then P1 and P2 with PCH high, 2 us each. Every block has its own copy of SA and SB,
held at VDD/2 by a source, and the OTA1 outputs are held at the peak X1 swing. Each source current is integrated over
480 ns from 1.5 us after the state's edge, when the transfers and the C_int swap have settled, and a cycle is one P1
and one P2 state of the same PCH level. The bench prints four figures for each summing node, of the worse PCH level:

- leak_sa_fc, all charge into SA in a cycle;
- leak_open_sa_fc, the pairs only in the phase where their switches are open (sensor and zoom in P2, C_fb in P1) and
  integ1, whose reset switch is open in both;
- leak_tsw_sa_fc, the T-switches of the sensor, zoom and C_fb pairs alone;
- leak_signal_fc, the part of SA less SB that changes sign with PCH, which the swap integrates like sensor charge.

The fast_hot run gave 18.25 fC for leak_sa_fc, 15.83 fC for leak_open_sa_fc, 2.22 fC for leak_tsw_sa_fc and
0.0018 fC for leak_signal_fc, with SB within 0.01 fC of SA in every figure.

The T-switches of the three pairs stay below 2.3 fC a cycle at every corner, so the switches that the leakage budget
was written for meet it by a factor of five. The open-switch figure is over the budget because of integ1, which puts
6.8 fC into each summing node in every state at fast_hot. In a schematic run of the first leakage deck at fast_hot,
with integ1 probed apart, the OTA1 input gate took 0.97 nA of the 13.5 nA and the reset T-switch 0.79 nA; the rest
comes through the swap switches on SA and SB, which were not probed device by device. The closed-switch part comes
from the drivers and select gates that are off while their pair is joined to the summing node (the zoom pair's
−40 fC and the sensor's −8.6 fC in P1, the C_fb pair's +14.6 fC in P2 at fast_hot).

Every one of these currents reaches SA and SB alike, within 0.011 fC a cycle, and the part that follows PCH, which
the capacitor swap would integrate like sensor charge, is at most 0.0044 fC, under 0.0001% of full scale. The rest moves
only the common mode of the summing nodes, which the anti-phase drive restores every cycle: 18 fC against the roughly
20 pF of pair capacitance on each node is about 1 mV. The leakage budget therefore holds for the density, while its
figure as written, charge into each node, is over it at the hot corners.

5 Failures met on the way
=========================

The first leakage bench set each of the four states by its own operating point. At slow_cold_bcs the bias block had
no operating point in the two PCH-high states (its rppd resistors stepped past their model's voltage limit and gmin and
source stepping failed), so the bench printed no figure. A node shunt of 1 Tohm did not help. The bench now runs one
transient through the four states in their order of operation. Integrating from 100 ns after each edge left 30 fC of
C_fb transfer and 540 fC of C_int swap current in the window at slow_cold_bcs, so each state lasts 2 us and is integrated
from 1.5 us after its edge.

6 Runs after the input-pair change
==================================

The bias replica and the integ2 input pair were later brought to the density of the integ1 pair (L = 0.5 um, commit
9426e5b). The benches that the change reaches were run again at every crossing on that tree, with integ1 extracted, as

    signoff sim sweeps/crossings.toml BENCH --corner CROSSING

and the results are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - slow_hot_low
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
   * - ota1 dc_gain_db
     - 73.0
     - 71.9
     - 76.6
     - 76.0
   * - ota1 gain at the peak X1 swing, dB
     - 67.7
     - 68.9
     - 74.9
     - 73.9
   * - ota1 phase_margin_deg
     - 94.1
     - 95.2
     - 87.0
     - 95.8
   * - ota1 out_cm_error_mv (CMRST high)
     - 7.3
     - 9.7
     - 1.6
     - 13.6
   * - ota2 phase_margin_deg
     - 85.5
     - 81.6
     - 78.4
     - 81.9
   * - ota2 tail_margin_v
     - 0.132
     - 0.223
     - 0.056
     - 0.343
   * - startup settle_us
     - 6.05
     - 7.56
     - 5.07
     - 9.06
   * - loops phase_margin_deg
     - 73.1
     - 69.4
     - 69.8
     - 72.1

Every row is met at every crossing. The OTA1 gain at the peak swing stays under the 70 dB design budget at 1.08 V and
105 C, where the cascodes are about 22 mV out of saturation, and is on the pending list. The integ2 tail margin is now
above its 50 mV budget at slow_cold_bcs.

7 Runs after the servo compensation
===================================

The loops bench now breaks the PB1 servo at the gate of XA1 with both integrators on PB1, and the servo has about
10 kohm in series with a 3 pF Miller capacitor (failures, section 2.11). The loops and startup benches were run again at
every crossing on the tree of commit 8d2436e, with integ1 extracted, as

    signoff sim sweeps/crossings.toml BENCH --corner CROSSING

and the results are listed in the table below. They replace the loops and startup rows of sections 3 and 6.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - slow_hot_low
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
   * - loops servo_margin_deg
     - 75.1
     - 68.7
     - 77.0
     - 74.0
   * - loops phase_margin_deg
     - 73.1
     - 68.7
     - 70.2
     - 72.1
   * - startup settle_us
     - 6.03
     - 7.55
     - 5.07
     - 9.05

Both rows are met at every crossing.
