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
wells are tied to the tail, which saves 17 mV of VSG at slow_cold, where the tail has only 0.12 V. The integ2 OTA is a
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

The table below lists the integ1 OTA devices at each corner, with the outputs at VCM. The margin is |VDS| less the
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

The results of the three benches at each corner are listed in the table below. They were printed by `signoff sim`
at each corner, and the row figures are the same in the CI run of commit 015f3cf. The phase margin row takes the worse of
the two phases (ota1: P1 loads or C_fb alone; ota2: K1 transfer or K2 hold). The swing gain is taken with (OUTP - OUTN)
held at ±0.364 VDD, the peak X1.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - ota1 dc_gain_db
     - 75.9
     - 75.6
     - 73.5
   * - ota1 gain at peak swing (dB)
     - 74.3
     - 73.4
     - 71.9
   * - ota1 phase_margin_deg
     - 99.2
     - 90.5
     - 98.0
   * - ota1 loop crossing, P1 loads (MHz)
     - 5.8
     - 7.2
     - 4.7
   * - ota1 output CM error with CMRST (mV)
     - 2.3
     - 1.8
     - 12.6
   * - ota2 phase_margin_deg
     - 86.5
     - 83.7
     - 85.0
   * - ota2 dc_gain_db
     - 76.2
     - 75.8
     - 73.7
   * - ota2 gain at peak swing (dB)
     - 74.6
     - 73.6
     - 72.1
   * - startup settle_us
     - 6.1
     - 5.1
     - 8.1

5 Limits
========

The tail keeps only 27 mV above its PSP VDsat at slow_cold with the inputs at 0.54 V, short of the 50 mV budget. The
input pair needs 0.42 V of VSG there even at W/L 800, and the VDsat of a PMOS in weak inversion at -40 C is 0.09 V. The
tail still works as a current source: with the inputs 40 mV above VDD/2 its current falls by 3.4% and the gain stays at
75.3 dB.

A C_fb packet of 12 pC with only C_fb on the summing nodes settles to 0.01% in 375 ns at typical, 350 ns at slow_cold and
404 ns at fast_hot. The first 100 to 200 ns are slewing, because the packet kicks the summing nodes by about 0.3 V.

The operating-point figures of the ota benches read device parameters and inner nets of the schematic, and the ota2 bench
closes the DC path of the integ2 summing nodes through their inner net names. Once integ1 is extracted these names must
come from the layout's labels.
