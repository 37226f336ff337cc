.. ------------------------------------------------------------------
.. datasheet.rst  thefloatcdc capacitance-to-digital converter datasheet
.. ------------------------------------------------------------------

=====================
thefloatcdc datasheet
=====================

1 Description
=============

thefloatcdc is a capacitance-to-digital converter IP for industrial position sensing on IHP SG13G2 at 1.2 V. It reads a
floating target through two electrodes driven in anti-phase. The drive holds the target still, so the target's 30 pF
parasitic and any interference on it inject only common-mode charge. The electrodes form the input branch of the first
integrator of a second-order feedforward switched-capacitor delta-sigma modulator with a one-bit quantizer, clocked at
1 MHz.

A 10 pF reference pair C_fb balances the sensor charge, and a five-bit zoom pair of 0.2 pF units removes the standoff.
The bit density is

    mu = (C_x - C_zoom) / C_fb = 2p - 1

where C_x is the capacitance of one electrode to the target, p is the fraction of ones in the bitstream, and full scale
is 1. At power-up a successive-approximation search in the calibration logic sets the zoom code from the bitstream, and
the code can also be forced at a pin. The two integration capacitors swap sides between cycles, which moves the OTA
offset and flicker noise to high frequency. The swap either follows PCH (periodic) or, with SWAPRND high, takes the order
within each pair of cycles from an LFSR in the logic (paired random swap), which keeps target-node interference near
half the clock out of the band. The first integrator is drawn in common centroid and simulated from its
extraction, and every other analog block from its schematic with estimated wire loads.

The blocks and their connections are shown below.

::

               ELA  ELB                       P1 P2 PL PCH      IREF
                |    |                            |                |
            +---+----+---+   +------+   +-------+ |   +--------+   |
    target  | sensor      |  | zoom |   | cfb   | |   | phases |   | bias (VCM, OTA biases)
    (float) | drivers and |  | pair |   | pair  | |   +--------+   |
            | T-switches  |  +--+---+   +---+---+ |
            +------+------+     |          |  BIT
                   | SA, SB     |          |
            +------+------------+----------+--+     +--------+     +-------+
            | integ1: folded-cascode OTA, C_int |--->| integ2 |---->| adder |--> comparator --> BIT
            | pair swapped with PCH (4 phases)  | X1 +--------+ X2  +-------+        |
            +-----------------------------------+                                   v
                                                         cal_sar (SystemVerilog, d_cosim)
                                                         FORCE, FCODE[4:0] -> CODE[4:0], DONE

2 Pins
======

The pins of the top cell ``floatcdc`` (circuits/floatcdc.spice) are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.2 V supply
   * - VSS
     - supply
     - ground
   * - IREF
     - input
     - reference current, 10 uA sunk by the IP, from which the bias block derives the OTA and comparator biases
   * - ELA, ELB
     - analog
     - sensing electrodes, driven in anti-phase between VSS and VDD and then switched onto the summing nodes of the
       first integrator
   * - P1
     - input
     - transfer phase of the sensor and zoom pairs, drive of the C_fb pair
   * - P2
     - input
     - transfer phase of the C_fb pair, drive of the sensor and zoom pairs, sampling by the second integrator; its
       falling edge clocks the calibration logic
   * - PL
     - input
     - comparator strobe
   * - PCH
     - input
     - capacitor swap state, toggled between cycles; its edge times every change of the swap state and of the drive
       polarity in both swap modes
   * - SWAPRND
     - input
     - swap mode, low for the periodic swap that follows PCH, high for the paired random swap of the calibration
       logic; a latch in the logic follows it while RSTN is low, with or without a clock, and holds it from the
       rising edge of RSTN, so a change while RSTN is high is ignored until the next reset
   * - RSTN
     - input
     - reset, active low; the calibration starts when it is released. While it is low the integrators are held in
       reset, the swap mode follows SWAPRND and the swap flip-flops pass the logic's reset state, all without a clock,
       so RSTN low through the supply ramp brings the converter up in a known state
   * - FORCE
     - input
     - high to take the zoom code from FCODE[4:0] in place of the calibration
   * - FCODE[4:0]
     - input
     - forced zoom code
   * - BIT
     - output
     - bitstream, one bit a cycle
   * - DONE
     - output
     - asserted when the calibration has locked a zoom code
   * - CODE[4:0]
     - output
     - zoom code in use, forced or from the calibration

The logic outputs drive transistor buffers before any switch. The logic reads RSTN, FORCE, FCODE[4:0], SWAPRND and P2 at VDD/2.

3 Operating conditions
======================

The conditions under which the converter is specified are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - supply VDD
     - 1.08 V to 1.32 V, 1.2 V nominal
   * - temperature
     - −40 C to 105 C
   * - reference current IREF
     - 10 uA
   * - clock
     - 1 MHz, phases as in the table of clock phases
   * - sensor signal (csig)
     - 0.6 pF to 6 pF a side
   * - standoff (cstand)
     - 0 pF to 5 pF a side
   * - electrode pin (cpin)
     - 1 pF a side to VSS in every testbench (section 6)
   * - target parasitic
     - 30 pF to the interference source
   * - output loads
     - 2 pF on BIT, DONE and each CODE pin in the testbenches

The sign-off corners are given in the table below. Every row is signed off at all three, except the power row and one
of the density rows, which the specification states at typical, and the logic rows, which no transistor corner bears on.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 18 28

   * - Corner
     - Process
     - Supply
     - Temperature
     - res, cap and hbt
   * - typical
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - −40 C
     - wcs
   * - fast_hot
     - ff
     - 1.32 V
     - 105 C
     - bcs

Each 1 us cycle is made of the phases in the table below. The testbench supplies them through 100 ohm with 1 ns edges.
The times are the starts of the edges within the cycle.

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Phase
     - High
     - Purpose
   * - P1
     - 10 ns to 480 ns
     - sensor and zoom transfer, C_fb drive, adder tracks
   * - PL
     - 482 ns to 582 ns
     - comparator strobe on the rising edge
   * - P2
     - 505 ns to 990 ns
     - C_fb transfer with the polarity of the new bit, sensor and zoom drive, second integrator samples
   * - PCH
     - toggles at 1000 ns
     - capacitor swap and drive polarity, 500 kHz

4 Specification
===============

The table below holds every row of the specification, with the worst value over the corners and conditions of the
local CI run of commit f7db09b (fresh clone, 2026-12-24). The margin is the distance of the worst value from the nearer
limit, negative when the row is unmet. The source column tells whether a value comes from the model, from the
schematic or from the extracted layout. A row whose bench simulates a cell from its schematic is marked schematic even
where integ1 in it is extracted. The logic rows are marked configured netlists and come from RTL in Icarus and from the
OpenROAD flow. The table is written by ``scripts/datasheet_table.py``, and rows that were not measured are listed as
such.

The density rows take one sinc3 output of three 43-bit boxcars (127 taps) over the last 127 of the 128 bits counted
after the power-up reset (``scripts/density.py``). A plain count of the ones of the 128 bits is not accurate enough for
the 1% row. The first-integrator loop phase margin is taken with 13 pF of electrode and 6.2 pF of zoom capacitance on
each summing node in P1, the heaviest input load that the ranges allow. A smaller sensor gives a larger feedback factor
and less margin.

.. include:: datasheet_table.rst

5 Calibration sequence
======================

After RSTN is released the integrators are held in reset for 24 cycles. Each of the five SAR steps then resets them for
4 cycles and weighs the next 24 bits as a cascade of two integrators, with weights from 24 down to 1 (300 in all). A
trial bit is kept when the total reaches 161, that is mu of at least 0.0696, so the locked code is the one that leaves
the larger residual. DONE rises 164 us after RSTN, and CODE[4:0] holds the locked code from then on.

With FORCE high the zoom code follows FCODE[4:0] at once, the integrators are held in reset while RSTN is low, and DONE
stays low. Because the logic outputs follow these pins without a clock, RSTN and FORCE must change between cycles.

The calibration runs of the local CI run of commit f7db09b are listed in the table below, on transistors with the logic
acting through d_cosim. The minimum sensor is 0.6 pF.

.. list-table::
   :header-rows: 1
   :widths: 18 16 18 24 24

   * - Corner
     - Standoff
     - Locked code
     - Lock time after RSTN (us)
     - Minimum sensor's density
   * - typical
     - 0 pF
     - 4
     - 163.99
     - 0.0798
   * - typical
     - 2.5 pF
     - 16
     - 163.99
     - 0.0895
   * - typical
     - 5 pF
     - 29
     - 163.99
     - 0.0793
   * - slow_cold
     - 0 pF
     - 4
     - 163.99
     - 0.0654
   * - slow_cold
     - 2.5 pF
     - 16
     - 163.99
     - 0.0527
   * - slow_cold
     - 5 pF
     - 27
     - 163.99
     - 0.0599
   * - fast_hot
     - 0 pF
     - 5
     - 163.99
     - 0.0774
   * - fast_hot
     - 2.5 pF
     - 19
     - 163.99
     - 0.0745
   * - fast_hot
     - 5 pF
     - 31
     - 163.99
     - 0.1116

The zoom code of one calibration run against time is shown in section 11.

6 Zoom range
============

The zoom pair reaches 31 units of 0.2 pF. For the minimum sensor of 0.6 pF to land under mu = 0.14 at code 31, the
fixed capacitance of each electrode (standoff, pin and strays that are not cancelled) must stay at or below 6.24 pF
with bcs capacitors. Every testbench assumes 1 pF of pin capacitance a side for the analog pad, its ESD diodes, the bond
wire and the package pin, which leaves 5.24 pF for the standoff.

The standoff range of 5 pF therefore holds only with a pin of at most 1.24 pF. One run outside CI at fast_hot with a
1.24 pF pin and 5 pF of standoff locked code 31 at mu = 0.1382, close to the limit. It was made as

    signoff sim signoff/thefloatcdc.toml calibration --corner fast_hot --at cpin=1.24p --at cstand=5p

on the tree of commit 79c9e44.

7 Power
=======

The supply power while converting the largest sensor is given in the table below, from modulator runs with csig = 6p,
cstand = 2p and code 10, with integ1 extracted. The specification allows 2 mW at typical.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Corner
     - Power
     - Run
   * - typical
     - 0.40179 mW
     - local CI run of commit f7db09b
   * - typical
     - 0.401 mW
     - ``signoff sim`` on the tree of commit 371bd61 (integ1 layout, section 4)
   * - slow_cold
     - 0.351 mW
     - ``signoff sim`` on the tree of commit c31b167 (integ1 layout, section 4)
   * - fast_hot
     - 0.459 mW
     - ``signoff sim`` on the tree of commit c31b167 (integ1 layout, section 4)

At typical the integ1 OTA draws 160 uA (0.19 mW), the integ2 OTA 43 uA and the bias block 81 uA, of which 20 uA is the
comparator current (Bias and integrators: operating points, section 3, before the input pair was resized at commit
e7a43c3).

8 Noise and dynamic range
=========================

Dynamic range is the power of a full-scale sine (peak-to-peak 1, rms 0.3536) over the in-band noise in 1 kHz, that is
20·log10(0.3536/sigma_n). It comes from the converter model and is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in transient.

The model bench runs the block testbenches at the corner and writes their figures as the model's parameters. The OTA1
noise testbench holds the integ1 outputs at VDD/2, as the CMFB holds them, and runs ``.noise`` on the OTA. The white
density is read at 300 kHz, and the flicker corner follows from the density at 100 Hz. The model then adds kT/C of the
capacitors that are switched off the summing nodes at the end of each phase (sensor and zoom in P1, C_fb in P2), samples
the OTA1 white noise over π/2 times its loop crossing frequency, and chops the OTA1 flicker noise and offset with the
capacitor swap in the swap mode of the run. sigma_n is the in-band rms of a bitstream of 2^18 cycles with code 0 and
seed 1, taken from a Hann-windowed spectrum with the three bins nearest DC left out.

The figure is the worst over 13 densities from 0.02 to 0.9, among them 1/3, 1/2, 2/3 and 4/5 where idle tones sit,
in both swap modes. The OTA1 offset in these runs is the largest of the ten fixed-seed mismatch draws of the OTA1
offset testbench at that corner (worst_offset_mv), because the nominal block runs have almost none and a swap that
did not cancel the offset would then go unseen. The dynamic range at each corner is the dynamic_range row of section
4, and the stretch row asks for 84 dB. The model spectrum at the worst point at typical is shown in section 11.

8.1 Swap modes and target-node interference
---------------------------------------------

The integration capacitors swap sides between cycles, timed by the PCH edge in both modes. With SWAPRND low the swap
follows PCH and alternates every cycle. With SWAPRND high the calibration logic gives the state of each cycle from a
15-bit maximal-length LFSR (x^15 + x^14 + 1, seed 5A3C hex, one step a pair of cycles). The LFSR chooses only the
order within each pair of cycles, so every pair holds one cycle in each state and the OTA1 offset still cancels
every two cycles. The logic gives the swap state of the next cycle and of the one after it, because the sensor and
zoom pairs are driven in P2 with the state of the cycle that follows. The phases block captures both at the PCH edge.
The swap mode follows SWAPRND while RSTN is low, without a clock edge, and is held from the rising edge of RSTN, so a
change while RSTN is high is ignored until the next reset.

The swap and drive-polarity changes must keep at least 5 ns from the P2 falling and P1 rising edges at the switches.
The swap_window testbench measures that margin in every cycle of a short converter run in the random mode.

The pair mismatch turns target motion into differential charge with the sign of the swap state. With the periodic
swap, interference near half the clock is therefore moved into the band, while the paired swap spreads it. The
interference rejection is one electrode's in-band amplitude over the in-band rms of the error, times √2, with the
pair 1% apart, the worst over tones within the band of 0, 500 kHz, 1 MHz, 1.02 MHz and 1.5 MHz. It comes from the
model fed by the block runs at the corner. The rows interference_rejection (paired swap) and
interference_rejection_periodic of section 4 give it at each corner. Near half the clock and near 1.5 MHz the
paired swap gains about 24 dB over the periodic one, and its worst tone has no margin on the 60 dB stretch row, which
the trim of the pair mismatch is meant to give.

9 Crossings and mismatch
========================

Besides the sign-off corners, each block's shortest bench was run once at the four crossings that the specification's
ranges allow, outside CI. The table below gives the rows from the runs on the tree of commit 9426e5b (thefloatcdc corner
crossings, section 6), the comparator delay from the runs on the tree of commit d912c1a (the same document, section
3), and the loops and startup rows from the runs on the tree of commit 8d2436e (the same document, section 7). integ1
is extracted and every other block is a schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Figure
     - Limit
     - slow_hot_low
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
   * - ota1 dc_gain_db
     - ≥ 60 dB
     - 73.0
     - 71.9
     - 76.6
     - 76.0
   * - ota1 phase_margin_deg
     - ≥ 55 deg
     - 94.1
     - 95.2
     - 87.0
     - 95.8
   * - ota2 phase_margin_deg
     - ≥ 55 deg
     - 85.5
     - 81.6
     - 78.4
     - 81.9
   * - startup settle_us
     - ≤ 20 us
     - 6.03
     - 7.55
     - 5.07
     - 9.05
   * - loops phase_margin_deg
     - ≥ 55 deg
     - 73.1
     - 68.7
     - 70.2
     - 72.1
   * - loops servo_margin_deg
     - ≥ 55 deg
     - 75.1
     - 68.7
     - 77.0
     - 74.0
   * - comparator delay_ns
     - ≤ 20 ns
     - 2.23
     - 1.26
     - 2.92
     - 0.88

The crossings are slow_hot_low (ss, 1.08 V, 105 C, wcs), fast_hot_low (ff, 1.08 V, 105 C, bcs), slow_cold_bcs (ss,
1.08 V, −40 C, bcs) and fast_hot_wcs (ff, 1.32 V, 105 C, wcs). Every row is met at every crossing. The OTA1 gain at the
peak X1 swing stays under the 70 dB design budget at 1.08 V and 105 C (67.7 dB at slow_hot_low and 68.9 dB at
fast_hot_low), while the specification's 60 dB row is met.

Mismatch was taken from block runs with the kit's mismatch models, ten fixed seeds at each corner. The table below
gives the sigma over the ten seeds, from the capacitor runs on the tree of commit 75bf608 and the offset runs on the
tree of commit dbfd461 with the comparator bench of commit 37f3227 (thefloatcdc mismatch runs, section 3). A pair's
mismatch is 200·(A − B)/(A + B).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - C_fb pair mismatch (4 units a side), %
     - 0.0114
     - 0.0114
     - 0.0114
   * - zoom bit 0 pair mismatch (1 unit), %
     - 0.1922
     - 0.1922
     - 0.1922
   * - zoom bit 4 pair mismatch (16 units), %
     - 0.0290
     - 0.0290
     - 0.0290
   * - C_int pair mismatch (12 units a side), %
     - 0.0082
     - 0.0082
     - 0.0082
   * - OTA1 input offset, mV
     - 0.517
     - 0.466
     - 0.590
   * - comparator input offset, mV
     - 3.154
     - 3.132
     - 3.205

Three seeded runs of the whole converter at typical with the balance bench moved the effective density by at most
0.028% FS from the nominal run (seeds on the tree of commit 79c9e44, nominal run on that of commit 795db9a, same
document, section 5). The model's mismatch_shift row of section 4 gives the shift at every corner.

10 Logic and its flow
=====================

The calibration logic ``cal_sar`` is written in SystemVerilog and acts in every converter testbench through d_cosim
(Icarus). It is clocked on the falling edge of P2, so BIT and the integrator reset move only in the gap between cycles.
Its ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 20 48

   * - Port
     - Direction
     - Pin or net
     - Function
   * - clk
     - input
     - P2
     - falling edge clocks every flip-flop
   * - rst_n
     - input
     - RSTN
     - asynchronous reset, released through a two-stage synchronizer
   * - bit_in
     - input
     - BIT
     - bitstream; an unknown level counts as zero
   * - force_en
     - input
     - FORCE
     - forced code in place of the search
   * - force_code[4:0]
     - input
     - FCODE[4:0]
     - forced zoom code
   * - zoom[4:0]
     - output
     - CODE[4:0]
     - zoom code to the zoom pair buffers and the pins
   * - int_rst
     - output
     - integrator reset
     - holds both integrators and the comparator's bit latch in reset
   * - done
     - output
     - DONE
     - locked code
   * - swaprnd
     - input
     - SWAPRND
     - swap mode
   * - swap_random
     - output
     - swap mode to the phases block
     - latch, open while rst_n is low, so the mode is known in reset without a clock edge
   * - swap_next, swap_after
     - output
     - swap states to the phases block
     - swap state of the next cycle and of the one after it, 0 and 1 in reset

The logic is checked by a self-checking Icarus testbench around a converter model, which also fails on any unknown
output after reset, and is taken through the kit's stock OpenROAD flow by ``scripts/flow.sh``. The flow is timed at the
slow (1.08 V, 125 C) and fast (1.32 V, −40 C) Liberty corners with a 1000 ns clock on the falling edge of P2, 20% of
the period as input and output delay, and a 5% derate. The testbench, reset, slack and routing results are rows of
section 4.

11 Main curves
==============

The curves below are drawn by ``scripts/plots.py`` from the local CI run of commit f7db09b (fresh clone, 2026-12-24), and each figure names its run in its lower
edge. They are made again from a run folder as

    python3 scripts/plots.py build/signoff/thefloatcdc doc/plots --run-name "local CI run of commit f7db09b (fresh clone, 2026-12-24)"

.. figure:: plots/density.png

   Decimated density over 128 cycles with the zoom code forced, measured and expected, and its error in % FS, against
   C_x = csig + cstand + 1 pF of pin at the three corners, from every modulator run of the local CI run of commit f7db09b (fresh clone, 2026-12-24) (schematic,
   integ1 extracted).

.. figure:: plots/model_spectrum.png

   Bitstream power spectrum of the model at typical, with parameters from the model bench of the local CI run of commit f7db09b (fresh clone, 2026-12-24), 2^18
   cycles and seed 1, at the worst point of the dynamic range table (density and swap mode in the title) with the
   worst sample's OTA1 offset. The 1 kHz band is shaded, and dr_db in the title is the figure of that bench.

.. figure:: plots/calibration.png

   Zoom code and DONE against time in the calibration run at typical with 2.5 pF of standoff of the local CI run of commit f7db09b (fresh clone, 2026-12-24), on
   transistors with the logic. Time counts from the start of the 2 us supply ramp, at whose end RSTN is released.

.. figure:: plots/ota1_loop_gain.png

   OTA1 loop gain with P1 loads at typical, from the ota1 bench of the local CI run of commit f7db09b (fresh clone, 2026-12-24), integ1 extracted and the bias block
   a schematic. The dashed line marks the loop crossing, where the phase margin is read.

.. figure:: integ1_layout.png

   integ1 layout, drawn by ``python3 layout/plot.py`` from the GDS that ``make layout`` writes, as committed with commit
   e5043d9 (integ1 layout).
