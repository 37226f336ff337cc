.. ------------------------------------------------------------------
.. operating_points_integrators.rst  bias and integrator operating points
.. ------------------------------------------------------------------

==========================================
Bias and integrators: operating points
==========================================

1 Design
========

Both integrators use one OTA, a PMOS-input folded cascode whose NMOS cascodes are gain-boosted. Each booster is a
small PMOS-input stage that holds its folding node at NB2, so the folding sinks keep a fixed VDS and the output
resistance of the NMOS side no longer limits the gain. The PMOS loads take their gates from the CMFB node CMC. The input
wells are tied to the tail, which saves 17 mV of VSG at slow_cold, where the tail has little room (section 5). The integ2 OTA is a
4/15 copy of the integ1 OTA.

Every mirror in the three blocks is built from four unit fingers of at most 10 um. Copies therefore share one current
density and one finger width, and wide single fingers are avoided, because the PSP threshold of a single 40 um PMOS
finger is 0.15 V off.

The bias block takes IREF into a stacked NMOS diode and makes the four OTA bias nets listed below. PB1 is servoed by an
amplifier until a 1/7.5 replica of one OTA half, its input at VCM, holds its output at VCM. The tails and loads of both
OTAs then balance at every corner, so that with CMRST high (CMC tied to PB1) the outputs still sit within a few mV of VCM.
In normal operation the switched-capacitor CMFB corrects the small residue.

The bias nets and their values at the three corners are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 10 46 14 14 14

   * - Net
     - Meaning
     - typical
     - slow_cold
     - fast_hot
   * - PB1
     - PMOS tail, load and booster gate, from the replica servo
     - 0.830 V
     - 0.627 V
     - 1.056 V
   * - PB2
     - PMOS cascode gate, load VSD of 0.2 V (10 uA in 20 kohm)
     - 0.590 V
     - 0.375 V
     - 0.829 V
   * - NB1
     - folding sink gate, replica sink at VDS = NB2
     - 0.312 V
     - 0.383 V
     - 0.234 V
   * - NB2
     - folding node level held by the boosters (10 uA in 22 kohm)
     - 0.217 V
     - 0.234 V
     - 0.201 V
   * - VCM
     - VDD/2 from two 150 kohm rppd, 5 pF cap_cmim
     - 0.600 V
     - 0.540 V
     - 0.660 V
   * - ICMP
     - comparator current, sourced
     - 20.2 uA
     - 20.0 uA
     - 20.5 uA

2 Integrators
=============

C_int of integ1 is 12 units of 6 pF a side. The swap switches are transmission gates of 100 um NMOS and 200 um PMOS,
because at VDD/2 and slow_cold both devices sit close to threshold and still give about 400 ohm. Each C_int is shorted
during RST by a T-switch whose midpoint is held at VCM while it is open. The CMFB senses through 2 pF per side, and 2 pF
refresh capacitors charged to VCM - PB1 in K1 halve the common-mode error in every K2. CMRST high ties CMC to PB1.

integ2 samples the OTA1 outputs in K2, crossed in state A, onto 1 pF per side and transfers them in K1 into 2 pF, so X2
grows by 0.5 X1 in every cycle of either state. A transient with X1 held at 0.1 V gave steps of 0.0499 to 0.0502 V.

3 Operating points
==================

The table below lists the integ1 OTA devices at each corner, with the outputs at VCM, as measured before the input pair
was resized (commit e7a43c3). The pair and tail after the change are given in section 5. The margin is |VDS| less the
VDsat that the PSP model reports. The integ2 devices run at the same densities and 4/15 of the currents.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 16 16 16

   * - Device
     - ID
     - gm/ID typical
     - gm/ID slow_cold
     - margin typical
     - margin slow_cold
     - margin fast_hot
   * - input pair (each)
     - 38 uA
     - 27.0
     - 34.2
     - 616 mV
     - 652 mV
     - 561 mV
   * - tail
     - 76 uA
     - 22.0
     - 26.2
     - 153 mV
     - 27 mV
     - 290 mV
   * - folding sink
     - 76 uA
     - 15.4
     - 18.9
     - 63 mV
     - 106 mV
     - 15 mV
   * - NMOS cascode
     - 38 uA
     - 24.7
     - 30.5
     - 280 mV
     - 229 mV
     - 338 mV
   * - PMOS cascode
     - 38 uA
     - 22.0
     - 26.3
     - 283 mV
     - 236 mV
     - 319 mV
   * - PMOS load
     - 38 uA
     - 21.9
     - 26.5
     - 79 mV
     - 113 mV
     - 39 mV
   * - booster input
     - 2.1 uA
     - 14.2
     - 16.4
     - 98 mV
     - 61 mV
     - 127 mV

The input pair gm is 1.03 mS at typical, 1.26 mS at slow_cold and 0.85 mS at fast_hot. Supply currents at typical are
160 uA for the integ1 OTA (0.19 mW), 43 uA for the integ2 OTA and 81 uA for the bias block, of which 20 uA is ICMP.

4 Bench results
===============

The results of the four benches at each corner are listed in the table below. They were printed by `signoff sim
signoff/thefloatcdc.toml BENCH --corner CORNER` on the tree of commit 9426e5b, with integ1 simulated from its C-only
extraction. The phase margin row takes the worse of the two phases (ota1: P1 loads or C_fb alone; ota2: K1 transfer or
K2 hold). The swing gain is taken with (OUTP - OUTN) held at ±0.364 VDD, the peak X1.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - ota1 dc_gain_db
     - 76.8
     - 76.7
     - 74.1
   * - ota1 gain at peak swing (dB)
     - 75.2
     - 74.6
     - 72.6
   * - ota1 phase_margin_deg
     - 97.2
     - 86.2
     - 95.7
   * - ota1 output CM error with CMRST (mV)
     - 2.1
     - 1.6
     - 13.5
   * - ota2 phase_margin_deg
     - 83.4
     - 78.7
     - 81.0
   * - ota2 dc_gain_db
     - 77.1
     - 77.1
     - 74.4
   * - ota2 gain at peak swing (dB)
     - 75.5
     - 74.9
     - 72.8
   * - ota2 tail margin (mV)
     - 192
     - 56
     - 340
   * - loops phase_margin_deg
     - 71.4
     - 71.7
     - 68.3
   * - startup settle_us
     - 6.5
     - 5.1
     - 8.5

5 Limits
========

The first input pair (800 um by 1 um a side) left the tail only 27 mV above its PSP VDsat at slow_cold with the
inputs at 0.54 V, short of the 50 mV budget, because the pair needed 0.42 V of VSG there. The pair is now 1600 um by
0.5 um a side, the same gate area at 27 mV less VSG. The schematic-only device run (`make ota1-devices`, tree of
commit e7a43c3) gives the figures below, with the inputs and outputs held at VDD/2.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - ss, 1.08 V, 105 C
   * - tail margin
     - 193 mV
     - 55 mV
     - 354 mV
     - 137 mV
   * - input gm
     - 1.150 mS
     - 1.457 mS
     - 0.923 mS
     - 0.906 mS
   * - tail current
     - 76.8 uA
     - 74.7 uA
     - 78.9 uA
     - 76.4 uA

The bias replica and the integ2 pair were brought to the same density (commit 9426e5b).

A C_fb packet of 12 pC with only C_fb on the summing nodes settles to 0.01% in 375 ns at typical, 350 ns at slow_cold and
404 ns at fast_hot. The first 100 to 200 ns are slewing, because the packet kicks the summing nodes by about 0.3 V.

On the extracted integ1 the ota1 bench reads only nets (the tail is labelled in the layout), and the device figures
come from the schematic-only deck of `make ota1-devices`. The ota2 bench still reads devices of integ2, which stays
schematic, and closes the DC path of its summing nodes through their inner net names.
