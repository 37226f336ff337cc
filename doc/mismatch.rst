.. ------------------------------------------------------------------
.. mismatch.rst  fixed-seed block runs for the converter model
.. ------------------------------------------------------------------

==============================
thefloatcdc mismatch runs
==============================

1 Design
========

Mismatch reaches the converter through the capacitor pairs, which set the density, and through the OTA1 and comparator
input offsets. Each is measured by a short block bench on the real subcircuits, with the kit's mismatch models at the
corner, ten fixed seeds at each of typical, slow_cold and fast_hot. The converter model reads the printed figures of
these runs. The benches are listed in sweeps/mismatch.toml, which includes the locked corners, and `make mismatch` runs
the pair and offset benches at every corner as

    signoff sim sweeps/mismatch.toml BENCH --corner CORNER --samples 10 -j 2

with the seeds 1 to 10 that signoff gives the samples, and the mimdraw check of section 2 once. All figures below
come from schematics. integ1 is drawn, and this configuration keeps its schematic, whose 24 C_int units are the same
cap_cmim instances (12 a side, 63.2 um square) that its extraction holds.

The benches are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 24 56

   * - Bench
     - Blocks
     - Method and figures
   * - capmatch
     - bias, cfb, zoom, integ1
     - Every switch open. The shared plate of each pair (the C_fb and zoom joint nodes, the C_int output plates) carries
       a 1 MHz AC drive, and each outer plate is held by its own source, whose current is that capacitor alone.
       Prints each capacitor in pF and each pair's relative mismatch 200·(A − B)/(A + B) in percent:
       cfb_mismatch_pct, zoom0_mismatch_pct to zoom4_mismatch_pct, cint_mismatch_pct.
   * - ota1_offset
     - bias, integ1
     - Static phases in state A with K1 high and CMRST high. The outputs are held at VDD/2, where the CMFB holds them
       in operation, and the differential input on SA is swept over ±25 mV in 0.1 mV steps. The offset is the input at
       which the two output currents balance: ota1_offset_mv, positive when SA must sit above SB.
   * - comparator_offset
     - phases, comparator
     - Inputs fed around VCM through 1 Mohm with 1 pF on each, as the adder leaves them at the strobe, and ICMP fed
       20 uA from a bench source (section 4). Each trial is its own operating point, a reset and one strobe. Both ends
       of ±20 mV must decide each way, then 14 halvings give the threshold to 2.4 uV: comparator_offset_mv, positive
       when YP must sit above YN for a high bit.
   * - mimdraw
     - none
     - Two single 2.5 pF cap_cmim instances and one with m=2, read by AC current (40 seeds at typical).

2 Mismatch draws
================

The kit's cap_cmim draws one factor an instance, 1 + 0.01·g/sqrt(area in um²), in a parameter of its subcircuit. Each
unit of the pairs is its own instance, so each draws its own value, and a copy made with m shares the one draw of its
instance. The mimdraw bench was run as

    signoff sim sweeps/mismatch.toml mimdraw --corner typical --samples 40 -j 1

on the tree of commit dbfd461 with the bench of commit 311c9f2, with the results in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Instance
     - Mean
     - Sigma
     - Expected sigma
   * - Single 2.5 pF unit, first
     - 2503.345 fF
     - 0.586 fF
     - 0.613 fF
   * - Single 2.5 pF unit, second
     - 2503.443 fF
     - 0.529 fF
     - 0.613 fF
   * - One instance with m=2
     - 5006.990 fF
     - 1.039 fF
     - 1.227 fF if shared, 0.867 fF if not

Two seeds give different values, and the two single units are uncorrelated over the 40 seeds (correlation 0.02). The
m=2 instance spreads 1.86 times as much as a single unit, against 2 for one shared draw and 1.41 for two draws. The
pair runs of section 3 agree with one draw a unit: had the four units of a C_fb side shared one draw, the pair would
spread 0.035%, three times the measured 0.0114%.

Every seed draws the same capacitor factors at every corner, so a pair's relative mismatch repeats from corner to
corner while the capacitors themselves follow the corner (C_fb side A reads 10.014 pF at typical, 11.010 pF at
slow_cold and 9.018 pF at fast_hot, as means over the seeds). A change to any block in the deck can move the draws,
because the seed feeds every device of the netlist in turn.

3 Results
=========

The runs were made as in section 1 on exported trees. The capacitor runs used the tree of commit 75bf608, the offset
runs the tree of commit dbfd461, with the comparator bench of commit 37f3227. The blocks of the offset benches (bias,
integ1, phases, comparator) are the same at 75bf608. The table gives mean and sigma over the ten seeds, the sample
sigma with nine degrees of freedom. The expected sigma of a pair is
1%·sqrt(2/N)/sqrt(unit area) for N units a side.

.. list-table::
   :header-rows: 1
   :widths: 26 10 16 16 16 16

   * - Figure
     - Unit
     - typical
     - slow_cold
     - fast_hot
     - Expected sigma
   * - cfb_mismatch_pct (4 units of 40.8 um)
     - %
     - −0.0035, 0.0114
     - −0.0035, 0.0114
     - −0.0040, 0.0114
     - 0.0173
   * - zoom0_mismatch_pct (1 unit of 11.5 um)
     - %
     - +0.0050, 0.1922
     - +0.0050, 0.1922
     - +0.0050, 0.1922
     - 0.1230
   * - zoom1_mismatch_pct (2 units)
     - %
     - +0.0086, 0.1043
     - +0.0086, 0.1043
     - +0.0086, 0.1043
     - 0.0870
   * - zoom2_mismatch_pct (4 units)
     - %
     - −0.0003, 0.0532
     - −0.0003, 0.0532
     - −0.0003, 0.0532
     - 0.0615
   * - zoom3_mismatch_pct (8 units)
     - %
     - +0.0086, 0.0389
     - +0.0086, 0.0389
     - +0.0086, 0.0389
     - 0.0435
   * - zoom4_mismatch_pct (16 units)
     - %
     - +0.0036, 0.0290
     - +0.0036, 0.0290
     - +0.0036, 0.0290
     - 0.0307
   * - cint_mismatch_pct (12 units of 63.2 um)
     - %
     - +0.0013, 0.0082
     - +0.0013, 0.0082
     - +0.0013, 0.0082
     - 0.0065
   * - ota1_offset_mv
     - mV
     - −0.041, 0.517
     - −0.034, 0.466
     - −0.053, 0.590
     -
   * - comparator_offset_mv
     - mV
     - +0.513, 3.154
     - +0.406, 3.132
     - +0.737, 3.205
     -

Ten seeds leave a sigma known to about ±24% (one standard error). Zoom bits 1 to 4 fall within that of the expected
column, C_int and the C_fb pair within two standard errors (1.27 and 0.66 of it), and zoom bit 0 reads 1.56 of it,
with one seed at +0.41%. A run on the tree of commit dbfd461, before the zoom dummies were rebuilt, drew other values
from the same seeds and gave 0.0185% for the C_fb pair, 0.126% for zoom bit 0 and 0.0087% for C_int. The nominal runs
at typical (no samples) give 1.2 uV of comparator offset, within the 2.4 uV search step, and −0.3 nV of OTA1 offset,
so the spread is mismatch alone. The OTA1 bench also prints the balance transconductance gm_ms, 1.16 mS at typical,
1.47 mS at slow_cold and 0.93 mS at fast_hot (means over the seeds).

4 Limits of these runs
======================

The comparator bench first took ICMP from the bias block. At slow_cold with mismatch, the bias block's operating point
failed in 2 of 10 seeds (gmin and source stepping both failed, with its rppd resistors past their model's voltage
limit), and every trial needs an operating point, so ICMP now comes from a 20 uA bench source with a 10 Mohm shunt and
VCM from a VDD/2 source through 10 kohm. The bias block sources 20.0 to 20.5 uA into ICMP at the three corners (Adder
and comparator: operating points, section 2). With the bias block (the deck of commit dbfd461), typical gave a sigma of
2.69 mV over seeds 1 to 10.

The comparator offset bench was changed after these runs for the model bench, which runs it under the converter
configuration and also without mismatch draws. Its search now starts 3% further out on the upper side, it sets chgtol
back to 1e-14, and a trial whose transient stopped is run again once with a 50 ps largest step (failures, sections 5.6
and 5.7). The figures above come from the earlier deck. The model bench's own runs of the pair and offset benches, ten
seeds at each corner in CI, feed the mismatch_shift row.

The OTA1 offset is taken with CMRST high and the outputs held, so the CMFB's own mismatch is not in it. In operation
the capacitor swap moves the OTA1 offset to half the clock. The comparator offset is suppressed by the loop behind two
integrators and is not part of any row.

5 Whole-converter runs
======================

Three seeded runs of the whole converter at typical check that mismatch leaves the density where the nominal run has
it. They use the balance bench (density budget, section 1), whose effective density comes from the first integrator's
charge each cycle, so the bit pattern, which a seed also moves through the comparator and OTA1 offsets, does not enter
it. The runs were

    signoff sim sweeps/density.toml balance --corner typical --at csig=3.3p --at code=10 --samples 3 -j 2

and the same without samples, the seeds on the tree of commit 79c9e44 and the nominal run on that of commit 795db9a,
which hold the same circuits and decks, with schematics of every block. The expected density is
printed from replica units, which draw mismatch of their own, so the shift is read on the effective density.

.. list-table::
   :header-rows: 1
   :widths: 20 26 26 28

   * - Run
     - Effective density
     - Error against expected (% FS)
     - Shift from nominal (% FS)
   * - nominal
     - 0.428585
     - -0.060
     -
   * - seed 1
     - 0.428395
     - -0.084
     - -0.019
   * - seed 2
     - 0.428301
     - -0.086
     - -0.028
   * - seed 3
     - 0.428696
     - -0.065
     - +0.011

The largest shift is 0.028% FS, in line with the capacitor pair sigmas of section 3.
