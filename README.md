<!-- ------------------------------------------------------------------
     README.md  thefloatcdc capacitance-to-digital converter IP
     ------------------------------------------------------------------ -->

# thefloatcdc

thefloatcdc is a capacitance-to-digital converter IP for industrial position sensing on IHP SG13G2 at 1.2 V. It reads a
floating target through two electrodes driven in anti-phase, so the target stays still and its 30 pF parasitic and any
interference on it inject only common-mode charge. The electrodes are the input branch of the first integrator of a
second-order feedforward switched-capacitor delta-sigma modulator clocked at 1 MHz with a one-bit quantizer. A 10 pF
reference pair C_fb balances the sensor charge, and a five-bit zoom pair of 0.2 pF units removes the standoff. At
power-up a SystemVerilog successive-approximation search sets the zoom code from the bitstream, and the code can also
be forced at a pin. The first integrator is drawn in common centroid and simulated from its extraction.

The bit density is mu = (C_x - C_zoom) / C_fb = 2p - 1, with p the fraction of ones and full scale 1.

## 1 Block diagram

```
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
```

## 2 Results

The tables below are spec/table.md of the CI run named here: `.ci/run` on a fresh clone of commit f7db09b, 2026-12-24,
on eight cores, 6182 s in all, with the three configurations run side by side (spec check of thefloatcdc 5550 s, its
faults 606 s; pairs 4612 s). Every row's figure equals that of the local CI run of commit 8d2436e, whose decks were
the same. The three planted faults of thefloatcdc and the layout fault of integ1 were caught. signoff/thefloatcdc.toml
ended SIGNOFF PASS, signoff/pairs.toml SIGNOFF OPEN (only its pending row open) and signoff/integ1.toml SIGNOFF PASS.
integ1 is simulated from its C-only extraction and every other block from its schematic with estimated wire loads,
with the logic acting through d_cosim. The model rows come from the Python model (model/floatcdc.py), whose parameters
the model bench takes from block runs at the same corner (integ1 extracted); the noise of the clocked circuit is an
estimate from .noise. The dynamic range is the worst over 13 densities in both swap modes at the worst mismatch
sample's OTA1 offset, and the interference rejection row is taken with the paired random swap. The agreement row
compares the model with the whole converter on transistors, whose density is taken from the first integrator's charge
balance over 24 cycles. The density rows take one sinc3 output of three 43-bit boxcars (127 taps) over the counted
bits, and the OTA1 phase margin is taken with 13 pF of electrode and 6.2 pF of zoom on each summing node, so a smaller
sensor leaves less margin. The loops row is the least of the PB1 servo, broken at the gate of XA1 with both
integrators on PB1, and the four gain boosters. The logic rows come from Icarus and from the kit's stock OpenROAD
flow. The rows after the locked ones (density with the paired swap, density at code 0, servo margin, swap window,
periodic interference) are the project's own. Every open item is listed in signoff/pending. CI takes longer than the
specification's 30-minute aim, because the calibration rows run on transistors, and longer than the 80 minutes planned
for it (CPU budget, sections 7 and 9).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Decimated density error, forced zoom code, 128 cycles, typical | at most 1 | 0.106 | % FS | typical code=10 csig=3.3p cstand=2p | 0.0218 | 0.106 | met on the schematic |
| Decimated density error, forced zoom code, 128 cycles | at most 1 | 0.1145 | % FS | fast_hot code=10 csig=6p cstand=2p | 0.0218 | 0.1145 | met on the schematic |
| Supply power while converting, largest sensor | at most 2 | 0.40179 | mW | typical code=10 csig=6p cstand=2p | 0.40179 | 0.40179 | met on the schematic |
| Time from reset release to a locked zoom code | at most 250 | 163.99 | us | typical csig=0.6p cstand=0p | 163.99 | 163.99 | met on the schematic |
| Minimum sensor's density at the locked code | at least 0.02, at most 0.14 | 0.11163 |  | fast_hot csig=0.6p cstand=5p | 0.052676 | 0.11163 | met on the schematic |
| First-integrator OTA DC gain | at least 60 | 74.129 | dB | fast_hot | 74.129 | 76.776 | met on the schematic |
| First-integrator loop phase margin | at least 55 | 86.184 | deg | slow_cold | 86.184 | 97.168 | met on the schematic |
| Second-integrator loop phase margin | at least 55 | 78.715 | deg | slow_cold | 78.715 | 83.405 | met on the schematic |
| Decision time for a 100 uV input of either sign | at most 20 | 3.123 | ns | slow_cold | 0.97496 | 3.123 | met on the schematic |
| Supply ramp to settled integrator common modes | at most 20 | 8.0491 | us | fast_hot | 5.066 | 8.0491 | met on the schematic |
| Least phase margin of the bias servo and gain-booster loops | at least 55 | 68.172 | deg | fast_hot | 68.172 | 71.66 | met on the schematic |
| Dynamic range in 1 kHz, noise estimated from .noise | at least 78 | 100.92 | dB | typical | 100.92 | 101.87 | met on the schematic |
| Decimated output shift from its value at nominal capacitances | at most 0.2 | 0.0196 | % FS | fast_hot sample 5 | 0.0001 | 0.0196 | met on the schematic |
| Model against transistors, decimated density | at most 1 | 0.0847 | % FS | fast_hot | 0.0332 | 0.0847 | met on the schematic |
| Self-checking calibration bench failures | at most 0 | 0 |  | typical | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 | 598.94 | ns | typical | 598.94 | 598.94 | met |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.0931 | ns | typical | 0.0931 | 0.0931 | met |
| Routing violations after detailed routing | at most 0 | 0 |  | typical | 0 | 0 | met |
| Dynamic range in 1 kHz, stretch | at least 84 | 100.92 | dB | typical | 100.92 | 101.87 | met on the schematic (stretch) |
| Target-node interference rejection, pair 1% apart | at least 60 | 60.75 | dB | typical | 60.75 | 60.78 | met on the schematic (stretch) |
| Decimated density error with the paired random swap, forced zoom code, 128 cycles | at most 1 | 0.0922 | % FS | typical code=10 csig=6p cstand=2p swaprnd=1 | 0.0922 | 0.0922 | met on the schematic |
| Decimated density error at forced code 0, no standoff, largest sensor | at most 1 | 0.2436 | % FS | fast_hot code=0 csig=6p cstand=0p | 0.1253 | 0.2436 | met on the schematic |
| PB1 servo phase margin, broken at the gate of XA1, with the converter's PB1 loads | at least 55 | 68.172 | deg | fast_hot | 68.172 | 83.298 | met on the schematic |
| Least time from a swap or drive-polarity change at the switches to the P2 falling or P1 rising edge | at least 5 | 8.868 | ns | slow_cold | 8.868 | 9.606 | met on the schematic |
| Target-node interference rejection, pair 1% apart, periodic swap | at least 60 | 36.6 | dB | typical | 36.6 | 36.6 | missed on the schematic (stretch) |

The sensor, C_fb and zoom pairs are judged in signoff/pairs.toml at code 31 with 6 pF of signal and 5 pF of standoff.
They are not drawn yet, so that locked row is met on their schematics and stays on the pending list.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Decimated density error, forced zoom code 31, sensor, C_fb and zoom pairs extracted | at most 1 | 0.1819 | % FS | slow_cold code=31 csig=6p cstand=5p | 0.1156 | 0.1819 | met on the schematic |

The drawn integ1 is judged on its own in signoff/integ1.toml (DRC, LVS, extraction and the OTA1 rows on the extracted
cell), with the rows below.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| First-integrator OTA DC gain, integ1 extracted | at least 60 | 74.129 | dB | fast_hot | 74.129 | 76.776 | met |
| First-integrator loop phase margin, integ1 extracted | at least 55 | 86.184 | deg | slow_cold | 86.184 | 97.168 | met |

The datasheet (doc/datasheet.rst) gives every row with its margin and source, and its curves, from the same run.

## 3 Calibration and zoom range

After RSTN the integrators are held in reset for 24 cycles. Each of the five SAR steps then resets them for 4 cycles
and weighs the next 24 bits as a cascade of two integrators (weights 24 down to 1, 300 in all). A trial bit is kept
when the total reaches 161, that is mu of at least 0.0696, so the locked code is the one that leaves the larger
residual. DONE rises 164 us after RSTN.

The table below lists the calibration runs of the same CI run, on transistors with the logic acting.

| Corner | Standoff | Locked code | Lock time after RSTN (us) | Minimum sensor's density |
|---|---|---|---|---|
| typical | 0pF | 4 | 163.99 | 0.0798 |
| typical | 2.5pF | 16 | 163.99 | 0.0895 |
| typical | 5pF | 29 | 163.99 | 0.0793 |
| slow_cold | 0pF | 4 | 163.99 | 0.0654 |
| slow_cold | 2.5pF | 16 | 163.99 | 0.0527 |
| slow_cold | 5pF | 27 | 163.99 | 0.0599 |
| fast_hot | 0pF | 5 | 163.99 | 0.0774 |
| fast_hot | 2.5pF | 19 | 163.99 | 0.0745 |
| fast_hot | 5pF | 31 | 163.99 | 0.1116 |

The zoom code reaches 31 units, so the fixed capacitance of each electrode (standoff, pin and strays not cancelled)
must stay at or below 6.24 pF with bcs capacitors for the minimum sensor of 0.6 pF to land under mu = 0.14. The
benches assume 1 pF of pin capacitance a side (analog pad, ESD diodes, bond wire and package pin), which leaves 5.24
pF of standoff. One run outside CI at fast_hot with a 1.24 pF pin and 5 pF of standoff locked code 31 at mu = 0.1382
(`signoff sim signoff/thefloatcdc.toml calibration --corner fast_hot --at cpin=1.24p --at cstand=5p`, tree of commit
79c9e44), close to the limit.

## 4 Swap modes

The two integration capacitors swap sides between cycles, so the OTA1 offset and flicker noise leave the band. The pin
SWAPRND selects the swap order. Low, the swap follows PCH and alternates every cycle. High, a 15-bit LFSR in the
calibration logic (x^15 + x^14 + 1, seed 5A3C hex) chooses the order within each pair of cycles, so the offset still
cancels every two cycles while target-node interference near half the clock is spread instead of being moved into the
band. A latch in the logic follows SWAPRND while RSTN is low, with or without a clock, and holds it from RSTN rising.
The swap and the electrode drive polarity change only at the PCH edge in both modes, and the swap_window row holds
them at least 5 ns from the P2 and P1 edges at the switches. While RSTN is low the swap flip-flops pass the logic's
reset state and the integrators are held in reset without a clock, so holding RSTN low through the supply ramp brings
the converter up in a known state.

## 5 Use

On a machine with the tools of section 6:

    make demo          # calibrate, then convert a 3.3 pF sensor with 2.5 pF of standoff at typical; prints the density
    bash .ci/run       # installs the Python packages, builds, runs the tests and signs off the three configurations

`make demo` runs the calibration bench and then the modulator bench with the locked code forced, and prints
`locked_code`, `density`, `density_expected` and `density_error_pct`. It says what each deck is before it starts it, and
takes about half an hour of one core. Other sensors are given as
`CSIG=6p CSTAND=1p make demo`.

A top level that simulates the whole converter runs through only with the simulator settings of the converter decks,
listed in the table below. With plain pulse edges and ngspice's usual step control, converter runs stopped with
"Timestep too small" at the P2 and PL edges (failures, sections 1.2 and 1.8).

| Setting | Value | Where it is set |
|---|---|---|
| integration | gear (`method=gear`) | `[spice]` of signoff/thefloatcdc.toml |
| reltol | 3e-4 | `[spice]` of signoff/thefloatcdc.toml |
| xtrtol | 7 (`set xtrtol=7` before the run) | `[spice]` of signoff/thefloatcdc.toml |
| chgtol | 1e-13 | benches/harness.spice |
| largest step | 5 ns (`.tran 10n 136u 0 5n`) | each converter deck |
| P1, P2, PL and PCH sources | PWL with vertices through each 1 ns edge and 2.5 ns after it, every 0.1 ns from the middle of the PL rising edge and then every 0.25 ns for 4 ns | benches/harness.spice |
| supply ramp | 2 us, with a 0 V PWL source whose vertices every 2 ns from 0.4 us to 1.6 us are breakpoints | benches/harness.spice, written by scripts/ramp_vertices.py |

Longer sweeps run outside CI and their results are recorded in doc/:

| Target or command | What it runs | Record |
|---|---|---|
| `make layout` | draws integ1 and extracts it (part of every build) | doc/layout.rst |
| `make crossings` | each block's shortest bench at the four corner crossings | doc/crossings.rst |
| `make mismatch` | fixed-seed capacitor pair and offset runs, ten seeds a corner | doc/mismatch.rst |
| `make ota1-devices` | OTA1 device margins on the schematic | doc/operating_points_integrators.rst |
| `signoff sim sweeps/density.toml balance` | effective density from the C_int charge | doc/density_budget.rst |
| `make flow` | the logic through the stock OpenROAD flow into build/flow (also the CI bench "flow") | section 2 |
| `python3 scripts/datasheet_table.py build/signoff/thefloatcdc --integ1 build/signoff/integ1 --pairs build/signoff/pairs --run-name NAME` | the datasheet's specification table from a signoff run | doc/datasheet_table.rst |
| `python3 scripts/plots.py build/signoff/thefloatcdc doc/plots --run-name NAME` | the datasheet's curves from a signoff run | doc/plots/ |
| `python3 scripts/run_times.py build/signoff` | the wall time of each run folder of a finished `make check`, and the cores it held | doc/cpu_budget.rst |
| `make speed-pair` | the modulator and calibration decks at the strict and the CI simulator settings | doc/cpu_budget.rst |
| `make calibration-sweep` | the calibration deck at ten standoffs between the locked ones, at slow_cold and fast_hot | doc/cpu_budget.rst |

## 6 Sign-off and tools

The project needs `signoff`, the sign-off command installed on the machine. It runs every bench at the typical,
slow_cold and fast_hot corners and holds each figure to the specification's limits in the locked files
signoff/thefloatcdc.limits.toml, signoff/integ1.limits.toml and signoff/pairs.limits.toml. Only a last line of SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI
prints. `make check` runs the three configurations side by side: thefloatcdc, which holds the critical path, with up to
one and a half simulations a core, pairs with two runs and integ1 with one (failures, section 8.2).

The tools used are listed below, with the versions the results were made with.

| Tool | Version | Used for |
|---|---|---|
| signoff | 1.6c | sign-off of the three configurations, extraction, DRC and LVS |
| ngspice | 45 | every bench |
| Icarus Verilog | 13.0 | the logic in d_cosim and its testbench |
| Yosys | 0.69 | synthesis in the logic's OpenROAD flow |
| OpenROAD, OpenROAD-flow-scripts | 26Q2, the flow installed in $FLOW_HOME | place and route of the logic, slack at the slow and fast corners |
| KLayout | 0.30.8 | the kit's PCells, DRC |
| Magic, netgen | 8.3.629, as installed | extraction and LVS, run by signoff |
| Python | 3.11 with numpy, scipy, gdstk, matplotlib, pytest | scripts, layout, tests |

The Python packages come from PyPI and are installed by .ci/run.

## 7 Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, gates.spice with the shared gates and switches, floatcdc.spice the top |
| layout/ | the integ1 layout script, its PCell runner, the finger merge and the picture script |
| benches/ | ngspice decks, one a bench, and harness.spice with the converter's bench surroundings |
| rtl/, tb/ | calibration logic and its self-checking Icarus testbench |
| model/ | the converter model: the loop a cycle at a time with its noise, offsets, gain, settling, leakage and SAR calibration, and the sinc3 decimator |
| flow/ | design files of the logic's run through the kit's stock OpenROAD flow |
| scripts/ | gm/ID tables, the density and SAR measurements, the model, agreement and interference benches, the logic bench, the flow and the demo |
| signoff/ | both configurations, the locked limits and the pending list |
| sweeps/ | configurations of the runs made outside CI |
| doc/ | datasheet with its curves, design review, failures, budgets, operating points, layout, crossings and mismatch |
| tests/ | pytest tests, their cases, and the planted faults |
