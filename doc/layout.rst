.. ------------------------------------------------------------------
.. layout.rst  integ1 layout, matching, checks and extracted figures
.. ------------------------------------------------------------------

=====================
integ1 layout
=====================

The first integrator (OTA, boosters, SC CMFB, swap and reset switches, C_int pair) is drawn by one Python script,
``layout/integ1.py``, which places the kit's PCells and wires them on fixed tracks. ``make layout`` writes
``build/layout/integ1.gds``, extracts it for capacitance and writes the netlist that every deck simulates. The
picture below is made by ``python3 layout/plot.py`` from that GDS.

.. image:: integ1_layout.png

1 Floorplan
===========

The cell is 522.2 um wide and 601.9 um high (314,312 um²). The C_int array fills the lower three fifths and the
transistors sit above it in six rows. The rows from the bottom up are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 50 20

   * - Row
     - Contents
     - Well or substrate
   * - 1
     - C_int array, 24 units of 63.2 um x 63.2 um and a 20 um dummy ring, six rows of eight
     - substrate
   * - 2
     - CMFB capacitors (four of 36.5 um) and the two 7 um booster capacitors
     - substrate
   * - 3
     - folding sinks, NMOS cascodes, booster NMOS
     - substrate ties (VSS)
   * - 4
     - NMOS halves of the swap, reset and refresh switches, CMRST inverter
     - substrate ties (VSS)
   * - 5
     - PMOS halves of the same switches
     - NWell on VDD
   * - 6
     - PMOS loads and cascodes, tail, booster PMOS
     - NWell on VDD
   * - 7, 8
     - input pair quad with its dummies
     - NWell on the tail

Every device, or every unit of a split device, is one PCell (``nmos``, ``pmos``, ``cmim``, ``ntap1``, ``ptap1``) drawn
by KLayout's Python module, one PCell a run, and then placed by gdstk. The script adds a gate strap in GatPoly with contacts at every finger, a
Metal2 drain bar across the middle of the fingers and a Metal2 source bar below them. Each gate, drain and source
ends in a via stack to the right of its device. A Metal4 drop joins the stack to a Metal3 track in the channel above
the row, and every net has one vertical Metal5 trunk at the right edge that joins its tracks. The ports are labelled
on Metal5 pin shapes at the top ends of their trunks, and the tail trunk carries the text ``xota_tail``. Each row
stands on a line of 1 um ties every 8 um, which keeps every diffusion within the kit's 20 um latch-up distance.

The capacitor top plates are brought out on TopMetal1 below each unit and dropped through TopVia1 to a Metal5 island
outside the plate, the bottom plates through Via4 at the plate's lower edge. Both drop on Metal4 to the channel below
their row of units.

2 Matching
==========

The measures taken for matching are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Devices
     - Arrangement
   * - input pair
     - each side split into two units of 800 um (80 fingers of 10 um), placed as a cross-coupled quad (A B over
       B A) with a two-finger dummy at both ends of each row, all in one NWell on the tail
   * - C_int
     - rows of the 6 x 4 active units read ABBAAB, BAABBA, BAABBA, ABBAAB, so both sides share one centroid; a
       ring of dummy units with both plates on VSS surrounds them
   * - swap switches
     - the A-side transmission gates and the B-side gates in mirror order along the switch rows
   * - loads, sinks, cascodes, boosters
     - the positive and negative halves in mirror order about the tail

The ring units are 20 um wide and not full units, because 24 full dummies raise the cell's MIM area to 197,053 um²,
past the kit's recommended total of 174,800 um² a chip (MIM.gR). With the narrow ring the drawn sizes give about
128,000 um² of MIM in the cell.

3 Checks
========

The results below come from ``signoff run signoff/integ1.toml`` on the trees of commits 5e42953 and 2a00bfc, which
gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Check
     - Result
   * - DRC
     - zero errors in the kit's KLayout deck (one thread); density rules are not run because the cell is no
       finished tile, and antenna rules are not run by signoff
   * - LVS
     - match against ``circuits/integ1.spice``, with parallel fingers merged and shorted dummies dropped
   * - Extraction
     - Magic, capacitance only; 7,098 fF of wiring capacitance in all
   * - Planted fault
     - ``tests/faults/integ1_layout_booster_swapped.patch`` (the positive booster's sense and reference gates
       exchanged in the script) fails LVS

The wiring capacitance of the main nets, summed over the extracted capacitors on each net, is listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Net
     - Wiring (fF)
     - Note
   * - SA, SB
     - 535, 526
     - summing nodes, long Metal3 tracks to the swap switches and the pair
   * - IA, IB
     - 680, 668
     - C_int top plates
   * - OA, OB
     - 988, 984
     - C_int bottom plates, which see the substrate
   * - OUTP, OUTN
     - 362, 318
     -
   * - FBP, FBN
     - 227, 220
     -
   * - tail
     - 601
     -

Magic writes every gate finger as a device of its own, 862 fingers in all, and the spec check of
``signoff/integ1.toml`` took 662 s on that netlist. ``layout/merge_fingers.py`` merges the fingers of each PCell into one device with ``ng``
set and the junction areas summed, as the schematic writes it, and signoff checks the merged netlist against the
schematic before it is simulated (69 MOS and 30 capacitors remain, and the same check takes 46 s). The merge moved the extracted phase margin at typical from 95.3 to 97.2 degrees
and left the DC gain unchanged.

4 Extracted OTA1 figures
========================

The ota1 testbench prints only figures taken from nets, because the flat extraction renames every device. The loop
is broken at FBP and FBN with CMRST high. The input range comes from a copy of integ1 whose outputs are held at VDD/2,
as the CMFB holds them in operation: Gm is read from the output currents while the input common mode is swept, and the
range ends where Gm falls 10% below its value at VDD/2. The figures below come from ``signoff run
signoff/integ1.toml`` on the tree of commit 5e42953, extracted layout, and were the same on commit 2a00bfc.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - DC gain (dB)
     - 76.76
     - 76.52
     - 74.21
   * - gain at the peak X1 swing (dB)
     - 74.16
     - 73.15
     - 71.71
   * - phase margin, P1 loads (deg)
     - 100.2
     - 91.1
     - 98.0
   * - phase margin, P2 loads (deg)
     - 97.2
     - 83.9
     - 95.8
   * - loop crossing, P2 loads (MHz)
     - 9.78
     - 12.10
     - 7.53
   * - Gm at VDD/2 (mS)
     - 1.146
     - 1.453
     - 0.919
   * - tail VSD, inputs at VDD/2 (V)
     - 0.309
     - 0.149
     - 0.497
   * - input range, top (V)
     - 0.835
     - 0.632
     - 1.068
   * - input range above VDD/2 (mV)
     - 235
     - 92
     - 408

With CMRST high the output common mode settles 39 mV (typical), 28 mV (slow_cold) and 60 mV (fast_hot) above VCM
in the loop, because the half-OTA replica in the bias block still copies the former 800 um by 1 um input pair and so
no longer balances the tail against the loads. The CMFB removes this offset in operation.

At ss, 1.08 V and 105 C (``signoff sim signoff/integ1.toml ota1 --corner slow_cold --at temp=105``, tree of commit
5e42953, extracted) the DC gain is 72.89 dB, the gain at the peak X1 swing 66.72 dB, the phase margin 94.2 degrees
and the input range 196 mV above VDD/2.

The modulator testbench at typical (``signoff sim signoff/thefloatcdc.toml modulator --corner typical --at
csig=6p``, tree of commit 371bd61, extracted integ1) gave a density error of 0.110% FS and 0.401 mW in 27.6 minutes
of one core. On the tree of commit c31b167 the same run gave 0.062% FS and 0.351 mW at slow_cold and 0.115% FS and
0.459 mW at fast_hot, each in about 27.5 minutes. With the simulation settings before commit 79c9e44 the same run stopped with "Timestep too small" at
34.58 us, with or without the model's pre-layout overlap.

5 Input pair sizing
===================

The input pair was changed from 800 um by 1 um to 1600 um by 0.5 um a side. The gate area is the same, and the gm/ID
tables (``make gmid``) give 27 mV less VSG at slow_cold at the lower current density, so the tail keeps its
saturation margin with the summing nodes at VDD/2. The device margins below come from ``make ota1-devices``
(schematic, inputs and outputs held at VDD/2) on the tree of commit e7a43c3.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - ss, 1.08 V, 105 C
   * - tail VSD (V)
     - 0.309
     - 0.149
     - 0.497
     - 0.280
   * - tail VSD less VDsat (mV)
     - 193
     - 55
     - 354
     - 137
   * - tail current (uA)
     - 76.8
     - 74.7
     - 78.9
     - 76.4
   * - input gm (mS)
     - 1.150
     - 1.457
     - 0.923
     - 0.906
   * - input gm/ID (1/V)
     - 29.9
     - 39.0
     - 23.4
     - 23.7

At ss, 1.08 V and 105 C the ota1 testbench on the schematic (tree of commit e7a43c3) gives 72.9 dB of DC gain but
only 66.7 dB at the peak X1 swing, against 72.2 and 66.9 dB with the former pair. In a copy of the tree whose bias
replica copies the new pair the same run gave 67.7 dB, with the NMOS cascode of the low output and the PMOS cascode
of the high output each 22 mV short of saturation. The shortfall therefore comes from the output stack at low supply
and high temperature, not from the new pair.
