<!-- ------------------------------------------------------------------
     README.md  thefloatcdc capacitance-to-digital converter IP
     ------------------------------------------------------------------ -->

# thefloatcdc

thefloatcdc is a capacitance-to-digital converter IP for industrial position sensing on IHP SG13G2 at 1.2 V. It reads a
floating target through two electrodes driven in anti-phase, so the target stays still and its 30 pF parasitic and any
interference on it inject only common-mode charge. The electrodes are the input branch of the first integrator of a
second-order feedforward switched-capacitor delta-sigma modulator clocked at 1 MHz with a one-bit quantizer. A 10 pF
reference pair C_fb balances the sensor charge, and a five-bit zoom pair of 0.2 pF units removes the standoff. At
power-up a SystemVerilog successive-approximation search sets the zoom code from the bitstream. The code can also be
forced at a pin.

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

The table below is spec/table.md of the CI run named in its heading, a whole `signoff run` of
signoff/thefloatcdc.toml from `.ci/run` on a fresh clone. Every transistor figure comes from schematics with estimated
wire loads, with the logic acting through d_cosim. No block is drawn yet, so no figure comes from an extracted layout.

The run: `.ci/run` on a fresh clone of commit 015f3cf, 2026-12-21, on eight cores (spec check 2371 s, whole run
about 41 minutes). Its spec check ended OPEN, with every miss on the pending list. Its faults check failed, because
the logic testbench printed misses in a form that reads as a crash; that was mended in the next commit and checked by
running the testbench with and without the planted patch, not by another whole run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Decimated density error, forced zoom code, 128 cycles, typical | at most 1 | 0.4892 | % FS | typical code=10 csig=6p cstand=2p | 0.4653 | 0.4892 | met on the schematic |
| Decimated density error, forced zoom code, 128 cycles | at most 1 | 0.6839 | % FS | fast_hot code=10 csig=6p cstand=2p | 0.4174 | 0.6839 | met on the schematic |
| Supply power while converting, largest sensor | at most 2 | 0.4032 | mW | typical code=10 csig=6p cstand=2p | 0.4032 | 0.4032 | met on the schematic |
| Time from reset release to a locked zoom code | at most 250 |  | us |  |  |  | not measured |
| Minimum sensor's density at the locked code | at least 0.02, at most 0.14 |  |  |  |  |  | not measured |
| First-integrator OTA DC gain | at least 60 | 73.493 | dB | fast_hot | 73.493 | 75.918 | met on the schematic |
| First-integrator loop phase margin | at least 55 | 90.478 | deg | slow_cold | 90.478 | 99.182 | met on the schematic |
| Second-integrator loop phase margin | at least 55 | 83.676 | deg | slow_cold | 83.676 | 86.518 | met on the schematic |
| Decision time for a 100 uV input of either sign | at most 20 | 2.9405 | ns | slow_cold | 0.87608 | 2.9405 | met on the schematic |
| Supply ramp to settled integrator common modes | at most 20 | 8.0587 | us | fast_hot | 5.0548 | 8.0587 | met on the schematic |
| Dynamic range in 1 kHz, noise estimated from .noise | at least 78 |  | dB |  |  |  | not measured |
| Decimated output shift from its value at nominal capacitances | at most 0.2 |  | % FS |  |  |  | not measured |
| Model against transistors, decimated density | at most 1 |  | % FS |  |  |  | not measured |
| Self-checking calibration bench failures | at most 0 | 0 |  | typical | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| Dynamic range in 1 kHz, stretch | at least 84 |  | dB |  |  |  | not measured (stretch) |
| Target-node interference rejection, pair 1% apart | at least 60 |  | dB |  |  |  | not measured (stretch) |

The density rows compare the decimated density with (C_x - C_zoom) / C_fb, where C_zoom and C_fb are measured in the
same deck from replica cap_cmim units at that corner. The bench puts 2 pF of pin capacitance on each electrode. It sits
at a fixed potential, as the still target does, so the converter reads it as standoff, and C_x in the expected density
is the electrode's whole capacitance (signal, standoff and pin).

The calibration rows are not judged in CI, because the nine 240-cycle calibration runs take about an hour of CPU each
(CPU budget, section 2). They run by `make calibration`. The three typical-corner runs were made by
`signoff sim sweeps/calibration.toml calibration --corner typical` on the tree of commit 015f3cf. They are listed in
the table below, on schematics with the logic acting. The slow_cold and fast_hot runs have not been made.

| Standoff | Locked code | Lock time after RSTN | Minimum sensor's density (limit 0.02 to 0.14) |
|---|---|---|---|
| 0 pF | 9 | 223.99 us | 0.0797 |
| 2.5 pF | 21 | 223.99 us | 0.0894 |
| 5 pF | 31 | 223.99 us | 0.1391 |

At 5 pF of standoff the search ends at the largest code, and the density only just meets the limit at typical. With
the 10% smaller bcs capacitors at fast_hot it comes to about 0.22 by hand calculation.

Open items, with their reasons, are listed in signoff/pending, which CI prints.

## 3 Use

On a fresh machine with the tools of the `chip` image (ngspice 45, Icarus Verilog 13, Yosys, and `signoff`):

    make demo          # calibrate, then convert a 3.3 pF sensor with 2.5 pF of standoff at typical; prints the density
    bash .ci/run       # installs the Python packages, builds, runs the tests and the whole sign-off (about 50 min)

`make demo` runs the calibration bench and then the modulator bench with the locked code forced, and prints
`locked_code`, `density` and `density_expected`. It takes about an hour and a half of CPU. Other sensors are given as `CSIG=6p CSTAND=1p make demo`.

## 4 Sign-off

The project needs `signoff`, the sign-off command installed on the machine, which runs every bench at the typical,
slow_cold and fast_hot corners and holds each figure to the specification's limits in signoff/thefloatcdc.limits.toml.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 5 Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, gates.spice with the shared gates and switches, floatcdc.spice the top |
| benches/ | ngspice decks, one a bench, and harness.spice with the converter's bench surroundings |
| rtl/, tb/ | calibration logic and its self-checking Icarus testbench |
| scripts/ | gm/ID tables, the density decimator, the logic bench and the demo |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, failures and operating points |
| tests/ | pytest tests, their cases, and the planted faults |

The Python packages are numpy, scipy, gdstk, matplotlib and pytest, all served by PyPI.
