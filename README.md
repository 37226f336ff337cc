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

RESULTS_TABLE

The density rows compare the decimated density with (C_x - C_zoom) / C_fb, where C_zoom and C_fb are measured in the
same deck from replica cap_cmim units at that corner. The bench puts 2 pF of pin capacitance on each electrode. It sits
at a fixed potential, as the still target does, so the converter reads it as standoff, and C_x in the expected density
is the electrode's whole capacitance (signal, standoff and pin).

The calibration rows are not judged in CI, because the nine 240-cycle calibration runs take about an hour of CPU each
(CPU budget, section 2). They run by `make calibration`. CALIBRATION_STATUS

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
