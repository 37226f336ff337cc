.. ------------------------------------------------------------------
.. operating_points_comparator.rst  adder and comparator operating points
.. ------------------------------------------------------------------

==========================================
Adder and comparator: operating points
==========================================

1 Design
========

The adder holds four cap_cmim of 0.5 pF (18.2 um square), one for X1 and one for X2 on each side. In K2 both plates of
every capacitor are reset to VCM. In K1 the top plates (YP, YN) float and the bottom plates track the inputs, X1 through
transmission gates that cross it in state A and pass it straight in state B, X2 through a copy of the same gates that is
always on. The copy gives both inputs equal impedance and junctions at the tracking switches, so the charge released at
the end of K1 weights X1 and X2 equally. Without it the two weights came out up to 2% apart. The tracking and reset
switches are 2 um NMOS with 4 um PMOS at L = 0.13 um, the crossing gates and the top-plate reset twice that.

The comparator has two NMOS-input preamplifiers with PMOS diode loads. Each diode is shunted by a cross-coupled PMOS
pair of half its width, which triples the stage gain and stays far from latching. The tails take 10 uA each from an NMOS
diode that holds the 20 uA sourced into ICMP. The second stage has loads twice as wide as the first, so its outputs sit
higher and the StrongARM latch behind it works at slow_cold. KL strobes the latch, and a NOR bit latch holds BIT until
the next strobe. RST clears the bit latch and keeps it clear, so BIT stays low until the first strobe after RST falls.
The latch outputs and the bit latch inputs are loaded identically, because any load difference there acts as offset.

2 Operating points
==================

The operating points below were taken with the inputs at VCM and the bias block feeding ICMP, except the adder rows,
which come from a transient with X1 and X2 of 0.2 V.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Quantity
     - typical
     - slow_cold
     - fast_hot
   * - ICMP current, voltage
     - 20.2 uA, 0.317 V
     - 20.0 uA, 0.390 V
     - 20.5 uA, 0.238 V
   * - Preamplifier tail current (first, second)
     - 10.0, 10.5 uA
     - 8.5, 8.4 uA
     - 11.4, 12.3 uA
   * - First tail VDS, VDsat
     - 0.298, 0.142 V
     - 0.171, 0.114 V
     - 0.433, 0.177 V
   * - Input pair gm/ID, load gm/ID
     - 20.6, 11.3
     - 26.5, 13.8
     - 16.1, 9.5
   * - Output common mode (first, second)
     - 0.695, 0.741 V
     - 0.521, 0.564 V
     - 0.890, 0.942 V
   * - Gain (first stage, both stages)
     - 4.6, 17.1
     - 4.8, 19.1
     - 4.3, 14.6
   * - Comparator supply current, besides ICMP
     - 20.5 uA
     - 20.4 uA
     - 23.9 uA
   * - Tracking switch, crossing gate at VDD/2
     - 2.4, 1.1 kohm
     - 48.6, 18.0 kohm
     - 0.8, 0.4 kohm
   * - Adder gain Y/(X1 + X2), tracking
     - 0.463
     - 0.466
     - 0.461
   * - Adder gain Y/(X1 + X2), at the strobe
     - 0.494
     - 0.476
     - 0.490
   * - Y common-mode step at the end of K1
     - +39 mV
     - +28 mV
     - +55 mV

The rise of the gain at the strobe is charge released by the tracking switches, and is the same for X1 and X2 within
0.02%. Only the sign of Y is used, so it needs no correction. Y settles within 1e-5 of its final value by 300 ns at
slow_cold. The common-mode step is rejected by the preamplifier tails.

3 Decision and timing
=====================

The comparator bench drives the adder through 2 kohm and 0.2 pF per input, clocks it through the phases block, and sets
Y to +100 uV and -100 uV on alternate cycles at the strobe. It reads the bit and both steered gates of the C_fb block,
whose own phases hold P2 high so that the gates follow the bit. The KL to BIT figures below were printed by
``signoff sim signoff/thefloatcdc.toml comparator --corner CORNER`` before the cfb steering net was renamed
(thefloatcdc failures, 1.5). The delay_ns figures are from the CI run of commit 015f3cf, after the rename, which
shortened the steering path.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - KL to BIT (bit_delay_ns)
     - 0.65 ns
     - 1.92 ns
     - 0.39 ns
   * - KL to steered C_fb gate (delay_ns)
     - 1.31 ns
     - 2.94 ns
     - 0.88 ns
   * - wrong_decisions
     - 0
     - 0
     - 0

The budget from KL to the steered gate is 15 ns at slow_cold, and the limit on delay_ns is 20 ns. Most of the path
lies in the steering logic and gate drivers of the C_fb block. Before the rename, the same bench at ss, 1.08 V, 105 C
gave 4.82 ns, and at ff, 1.08 V, 105 C gave 2.96 ns; these crossings were not repeated after it.

The comparator alone, strobed after a 5 mV decision of the other sign, resolves 10 uV of either sign at all three
corners. The preamplifier offset from device mismatch, over 20 seeds at typical, is 2.7 mV (one sigma) referred to Y.
It is not part of any row, and the loop suppresses it behind two integrators.
