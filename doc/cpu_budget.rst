.. ------------------------------------------------------------------
.. cpu_budget.rst  simulation time of the converter decks
.. ------------------------------------------------------------------

======================
thefloatcdc CPU budget
======================

1 Simulator settings
====================

The modulator and calibration decks simulate the whole converter on transistors with the calibration logic
co-simulated through d_cosim. About 85% of the CPU goes into device evaluation, so the cost of a cycle follows the
number of Newton iterations, and most timepoints are spent on the phase edges. The settings below apply to the
converter decks through the [spice] section of signoff/thefloatcdc.toml and the bench harness.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Setting
     - Value
     - Reason
   * - integration
     - gear, reltol 3e-4
     - reltol 1e-3 stopped a slow_cold run on a PL edge
   * - trtol
     - 7, by ``set xtrtol=7``
     - ngspice lowers it to 1 whenever an XSPICE device is present
   * - chgtol
     - 1e-13 C, in the converter harness only
     - lets the step grow on the edges: the first 12 us of the typical calibration deck took 78 s against 116 s at
       the default 1e-14 C; the block decks keep the default
   * - largest step
     - 5 ns
     - 10 ns and 20 ns stopped at the first P2 edge after the supply ramp
   * - phase edges
     - PWL, vertices 0, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5 and 2.5 ns from the start of each edge
     - the vertices are breakpoints and keep the step short while the gate drivers switch (section 2)
   * - PL rising edge
     - vertices every 0.25 ns from 1 ns to 5 ns after its start
     - hold the step below about 0.1 ns while the comparator latch regenerates; longer steps there ended in NaN node
       voltages and a stop (failures, section 3.9)

The PWL sources trace the 1 ns pulse edges of the bench exactly. A deck holding both forms of the four phase sources
found them within 2 pV of each other over two PCH periods, so the bench is electrically unchanged.

2 Convergence
=============

Each loosening of the step control tried with plain pulse edges stopped some converter run with "Timestep too small",
always on a phase edge or just after one. The stops met are listed below. All were reproduced by rerunning the
generated deck with ngspice alone.

.. list-table::
   :header-rows: 1
   :widths: 40 22 38

   * - Settings and deck
     - Stopped at
     - Where
   * - trtol 7, largest step 20 ns or 10 ns, modulator, slow_cold
     - 2.505 us
     - first P2 rise after the supply ramp
   * - trtol 3, chgtol 1e-13, largest step 10 ns, modulator, slow_cold
     - 2.505 us
     - the same edge
   * - trtol 7, reltol 1e-3, modulator, slow_cold
     - 7.583 us
     - PL falling
   * - trtol 7, chgtol 1e-12, modulator, slow_cold
     - 13.583 us
     - PL falling
   * - trtol 1, chgtol 1e-12, modulator, typical, 3.3 pF
     - 2.505 us
     - P2 rise
   * - trtol 7, chgtol 1e-13, modulator, typical, 3.3 pF
     - 1.006 us
     - 6 ns after a PCH edge, supply at 0.6 V
   * - trtol 3, chgtol 1e-13, calibration, fast_hot, 5 pF
     - 34.482 us
     - PL rising, first inverter of the PL buffer switching

In the fast_hot case the step had doubled to 0.19 ns inside the edge. The next step of 0.38 ns failed, and ngspice then
cut the step to 6e-21 s without converging. The stop is not caused by a node without capacitance. The 2.505 us stop
stayed in place with 1 fF on each of the 383 circuit nodes (``cshunt``), with 100 pF on VDD, with gmin 1e-10, rshunt
1e10, itl4 100, abstol 1e-10 and vntol 1e-5, and with trapezoidal integration. It also stayed with every XSPICE device
replaced by sources holding code 10, where ngspice named VDD as the node that failed to converge. Moving the P2 edge by
0.3 ns, or the supply resistance from 0.2 ohm to 0.21 ohm, let the same run through. Which edge stops a run depends on
the step history, and what the stops have in common is a long step inside an edge.

The PWL vertices bound that step. With them, the typical 3.3 pF deck ran past 1.006 us, and the fast_hot calibration
deck at 5 pF that had stopped at 34.482 us ran to 50 us with trtol 7 and chgtol 1e-13 and then through a whole run
(section 3).

3 Measured cost
===============

The figures below are CPU time of single ngspice runs on one core each. The machine ran eight to nine simulations on
its eight cores throughout, and the CPU time of one Newton iteration grew from 4.1 ms to about 6 ms with that load, so
each figure gives the load it was measured under. The full-deck pair at slow_cold was started at the same moment on the
same tree, and both runs read identical netlists.

.. list-table::
   :header-rows: 1
   :widths: 34 14 18 16 18

   * - Run
     - Corner
     - Settings
     - CPU a cycle
     - Iterations a cycle
   * - modulator, 0.6 pF, 136 cycles
     - slow_cold
     - before
     - over 16.6 s
     - not counted
   * - modulator, 0.6 pF, 136 cycles
     - slow_cold
     - after
     - 12.9 s
     - not counted
   * - calibration, 5 pF, 175 cycles
     - fast_hot
     - after
     - 12.0 s
     - not counted
   * - modulator, 6 pF, 136 cycles
     - fast_hot
     - after
     - 12.4 s
     - not counted
   * - modulator, 3.3 pF, first 11 cycles
     - typical
     - after
     - 13.9 s
     - 1,970
   * - calibration, 5 pF, first 50 cycles
     - fast_hot
     - after
     - 12.5 s
     - 1,970
   * - modulator, 0.6 pF, first 16 cycles
     - slow_cold
     - before
     - 20.3 s
     - 4,380
   * - modulator, 0.6 pF, first 16 cycles
     - slow_cold
     - trtol 7, chgtol 1e-13, pulse edges
     - 11.4 s
     - 1,660

Before means trtol held at 1 and chgtol at its default, and after means the settings of section 1. The three full runs
were made on the tree of commit 79c9e44, with integ1 from its extraction. The short runs are ngspice reruns of decks
that signoff generated, stopped early: the typical and fast_hot ones on the trees of commits 870bea5 and 311c9f2, the
last two on the tree of commit ddf79ef, before integ1 was simulated from its extraction. The short runs include the
supply ramp and the reset cycles, which cost more than a converting cycle.

The full runs were made by::

   signoff sim signoff/thefloatcdc.toml modulator --corner slow_cold --at csig=0.6p --out /tmp/speed/v_mod_sc_new
   signoff sim signoff/thefloatcdc.toml calibration --corner fast_hot --at cstand=5p --out /tmp/speed/r_cal_fh_5p

and the strict run of the pair by the same command on a copy of the configuration without the chgtol and xtrtol
settings. That run was stopped by the bench's 40-minute limit after 37.6 minutes of CPU, before its end, so its figure
is a lower bound. CPU a cycle of the full runs is wall time times the share of a core that ps showed (0.93), over the
cycles. At the 4.1 ms an iteration measured on the earlier tree with the machine less loaded, a cycle with the
settings of section 1 would take about 8 s, so the budget of 6 s a cycle at slow_cold is not met.

4 Accuracy of the settings
==========================

A setting is taken only where the same deck at the strict settings and at the new ones gives decimated densities
within 0.05% FS at slow_cold and at fast_hot, and, for the calibration deck, the same locked code and the same counted
totals of every SAR step. The strict settings keep chgtol at its default and leave trtol at the 1 that ngspice sets
for XSPICE devices. They were in sweeps/speed_strict.toml, which was signoff/thefloatcdc.toml without the two settings
and with a 240-minute limit a run, and `make speed-pair` runs both sides on the same netlists, each on one core. Since
chgtol moved into the converter harness, both sides of the pair take it, so the pair now judges trtol alone. The
runs below were started at 18:36 UTC (modulator) and 19:28 UTC (calibration) on the tree of commit 9d2ec31, with
integ1 from its extraction and four to six simulations on the machine.

.. list-table::
   :header-rows: 1
   :widths: 34 14 18 18 16

   * - Deck
     - Corner
     - Strict
     - New
     - Difference
   * - modulator, 6 pF, code 10, density
     - slow_cold
     - 0.616738
     - 0.616990
     - 0.0252% FS
   * - modulator, 6 pF, code 10, density
     - fast_hot
     - 0.796798
     - 0.796798
     - 0.0000% FS
   * - calibration, 5 pF standoff, code and step totals
     - fast_hot
     - 31; 212, 188, 176, 170, 166
     - 31; 212, 188, 176, 170, 166
     - none
   * - modulator, wall time of 136 cycles
     - slow_cold
     - 34.0 min
     - 14.6 min
     - 2.3 times
   * - modulator, wall time of 136 cycles
     - fast_hot
     - 30.1 min
     - 13.8 min
     - 2.2 times
   * - calibration, wall time
     - fast_hot
     - 36.1 min
     - 17.4 min
     - 2.1 times

Both modulator pairs are inside 0.05% FS, and the calibration pair locks the same code with the same totals and the
same minimum density (0.11163), so the settings of section 1 are taken. The fast_hot modulator pair gives the same
density to six digits, although the saved waveforms differ in their last digits.

Each run held one core at about 100% throughout, so the wall times are CPU times. The new modulator run at slow_cold
took 6.4 s a cycle with four to six simulations on the machine, against 12.9 s with eight to nine (section 3). The
cost a cycle therefore depends strongly on how many simulations share the machine, and the 6 s budget at slow_cold
is missed by about 7% even on a lightly loaded machine.

5 CI budget
===========

The converter decks take seven modulator runs of 136 cycles and nine calibration runs of 172 cycles, 2,500 cycles in
all. At the 12 to 13 s a cycle measured with eight simulations sharing the eight cores, which is also how CI runs them,
they come to about 8.7 CPU hours, or about 65 minutes on eight cores before the block benches, the integ1
configuration and the faults. On an unloaded core (about 8 s a cycle) they would take about 42 minutes. CI therefore
does not yet fit in the 60 minutes allowed for it, and the converter decks need about half their present cost a cycle
to leave room for the rest. Under the same load a slow_cold calibration run (172 cycles at about 13 s) takes about 37
minutes of wall time, so the calibration bench allows 60 minutes a run and the modulator bench 50, to keep a loaded
machine from stopping a run that would finish.

The CI run of commit 3e1e6f0 took about 93 minutes on eight cores, of which 4033 s were the spec check of
thefloatcdc; the modulator runs ended after about 30 minutes and the last calibration runs about 35 minutes after that.
The landing CI run of commit 0f5dd61, with the comparator deck mended, passed in 4349 s, so CI is still about 12
minutes over its 60-minute allowance.

The CI run of commit 4673e94 (`.ci/run` on a fresh clone, started 20:28 UTC on eight cores) passed in 3564 s, inside
the 60-minute allowance, with the model, agreement, interference and flow benches and three planted faults in it.
The spec check of thefloatcdc took 2823 s and its faults 686 s. Each converter run held one core with up to eight
simulations on the machine. The times of single runs, from the first and last files of each run folder, are given in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 20 20 20

   * - Bench
     - Runs
     - Longest run
     - All runs
     - Cost a cycle
   * - modulator (136 cycles)
     - 7
     - 931 s, slow_cold 0.6 pF
     - 6,363 s
     - 6.6 to 6.8 s
   * - calibration (about 172 cycles)
     - 9
     - 1,204 s, slow_cold 5 pF standoff
     - 10,381 s
     - 6.5 to 7.0 s
   * - model (nominal and ten samples a corner)
     - 33
     - 182 s, a nominal run
     - 2,223 s
     -
   * - agreement (24 counted cycles and block runs)
     - 3
     - 387 s
     - 1,155 s
     -
   * - flow
     - 1
     - 95 s
     - 95 s
     -
   * - every other bench
     - 19
     - 104 s, comparator
     - 674 s
     -

A converter cycle at slow_cold therefore cost 6.8 s in this run, against 12 to 13 s in the CI runs of commits 3e1e6f0
and 0f5dd61 on the same settings. The 6 s budget a cycle at slow_cold is still missed by about 13%.

The local `.ci/run` of commit 6f680da (fresh clone, started 09:43 UTC) shared the machine with the calibration sweep
of section 6, up to 19 simulations on eight cores, and ended SIGNOFF FAIL for thefloatcdc and pairs. The seven
modulator runs of the locked rows and the three of the pairs configuration were stopped by the bench's 50-minute limit,
and the typical calibration run at 0 pF by its 60-minute limit, all with no simulator stop; the agreement bench at
slow_cold stopped in the supply ramp (failures, section 7.5). The spec check of thefloatcdc took 6819 s. Its timing
therefore says nothing about CI on an unshared machine. The runs that ended gave the same locked codes and densities
as the CI run of commit 4673e94 at the eight calibration points that ended.

6 Calibration between the locked standoffs
===========================================

Calibration runs at standoffs between the locked values once stopped with "Timestep too small" about 1.8 ns after PL
rose in reset cycles, where the comparator was strobed on the null input of the reset integrators. A first mend
took no strobe while RST held the bit (commit f5f5397, since taken out again, doc/failures.rst, section 3.7).
``make calibration-sweep`` then ran the
calibration deck with 0.6 pF of signal at ten standoffs between the locked ones, at slow_cold and fast_hot, four runs
of each corner at once (tree of commit 132c0e2, eight simulations on eight cores, about 37 minutes a run). The
results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 30 26

   * - Corner
     - Standoff
     - Locked code
     - Lock time after RSTN (us)
     - Minimum sensor's density
   * - slow_cold
     - 0.25 pF
     - 5
     - 163.99
     - 0.0681
   * - slow_cold
     - 0.75 pF
     - 7
     - 163.99
     - 0.0736
   * - slow_cold
     - 1.25 pF
     - 10
     - 163.99
     - 0.0590
   * - slow_cold
     - 1.75 pF
     - 12
     - 163.99
     - 0.0645
   * - slow_cold
     - 2.25 pF
     - none
     - stopped at 146.484 us
     - none
   * - slow_cold
     - 2.75 pF
     - none
     - stopped at 64.484 us
     - none
   * - slow_cold
     - 3.25 pF
     - 19
     - 163.99
     - 0.0609
   * - slow_cold
     - 3.75 pF
     - 21
     - 163.99
     - 0.0663
   * - slow_cold
     - 4.25 pF
     - none
     - stopped at 79.484 us
     - none
   * - slow_cold
     - 4.75 pF
     - none
     - stopped at 157.484 us
     - none
   * - fast_hot
     - 0.25 pF
     - 6
     - 163.99
     - 0.0851
   * - fast_hot
     - 0.75 pF
     - 9
     - 163.99
     - 0.0805
   * - fast_hot
     - 1.25 pF
     - 12
     - 163.99
     - 0.0759
   * - fast_hot
     - 1.75 pF
     - 15
     - 163.99
     - 0.0714
   * - fast_hot
     - 2.25 pF
     - 17
     - 163.99
     - 0.0868
   * - fast_hot
     - 2.75 pF
     - 20
     - 163.99
     - 0.0822
   * - fast_hot
     - 3.25 pF
     - 23
     - 163.99
     - 0.0776
   * - fast_hot
     - 3.75 pF
     - 26
     - 163.99
     - 0.0731
   * - fast_hot
     - 4.25 pF
     - 28
     - 163.99
     - 0.0885
   * - fast_hot
     - 4.75 pF
     - 31
     - 163.99
     - 0.0839

Every fast_hot run reached DONE at 163.99 us with its density between 0.071 and 0.089, and so did six slow_cold runs
(0.059 to 0.074). Four slow_cold runs stopped with "Timestep too small" 2 ns after PL rose, each in a counted cycle
of a SAR step and not in a reset cycle (cycle 64, the 7th counted cycle of step 2, cycle 79, cycle 146 and cycle
157). So the strobe gate removed the stops on the reset integrators, but the latch still stopped the simulation when
it regenerated from a small input in normal operation at slow_cold. The requirement that every run reaches DONE is
missed, and the item stands in signoff/pending as calibration_convergence. A second gate (commit d505a2c) stopped
the typical calibration runs of its CI run during the supply ramp, so both gates were taken out, and so were latch
wire loads tried after them. The converter decks now keep the default chgtol (section 1), and the sweep has not been
run again in that state.

The sweep was run again on the tree of commit 760cd3f: the KL-latched strobe gate back in the comparator, the
power-up mends of failures section 7.4, chgtol 1e-13 in the converter harness and the PL vertices of section 1
(started 09:12 UTC, four runs of each corner at once). Its first round of eight runs shared the machine with one
other simulation and took about 28 minutes a run. The later rounds shared it with a local CI run as well (up to 19
simulations on eight cores), and the four slow_cold runs at 2.25, 2.75, 3.25 and 3.75 pF were stopped by the bench's
60-minute limit before their end, with no "Timestep too small" in their logs. Every other run reached DONE:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 30 26

   * - Corner
     - Standoff
     - Locked code
     - Lock time after RSTN (us)
     - Minimum sensor's density
   * - slow_cold
     - 0.25 pF
     - 5
     - 163.99
     - 0.0681
   * - slow_cold
     - 0.75 pF
     - 7
     - 163.99
     - 0.0736
   * - slow_cold
     - 1.25 pF
     - 10
     - 163.99
     - 0.0590
   * - slow_cold
     - 1.75 pF
     - 12
     - 163.99
     - 0.0645
   * - slow_cold
     - 4.25 pF
     - 23
     - 163.99
     - 0.0717
   * - slow_cold
     - 4.75 pF
     - 25
     - 163.99
     - 0.0772
   * - fast_hot
     - 0.25 pF
     - 6
     - 163.99
     - 0.0851
   * - fast_hot
     - 0.75 pF
     - 9
     - 163.99
     - 0.0805
   * - fast_hot
     - 1.25 pF
     - 12
     - 163.99
     - 0.0759
   * - fast_hot
     - 1.75 pF
     - 15
     - 163.99
     - 0.0714
   * - fast_hot
     - 2.25 pF
     - 17
     - 163.99
     - 0.0868
   * - fast_hot
     - 2.75 pF
     - 20
     - 163.99
     - 0.0822
   * - fast_hot
     - 3.25 pF
     - 23
     - 163.99
     - 0.0776
   * - fast_hot
     - 3.75 pF
     - 26
     - 163.99
     - 0.0731
   * - fast_hot
     - 4.25 pF
     - 28
     - 163.99
     - 0.0885
   * - fast_hot
     - 4.75 pF
     - 31
     - 163.99
     - 0.0839

All sixteen lie between 0.059 and 0.089. The first round also ran on the tree of commit 4a39521, without the strobe
gate, and locked the same codes at the same densities, but there the fast_hot run at 2.75 pF stopped at a reset-cycle
strobe (failures, section 3.7), which the gate takes out. The four slow_cold runs that the time limit stopped were run
again on their own on the tree of commit 6f680da (the circuits and benches of 760cd3f), four at once with at most
eight simulations on the machine, about 23 minutes a run (``signoff sim signoff/thefloatcdc.toml calibration --corner
slow_cold --at cstand=2.25p,2.75p,3.25p,3.75p -j 4``). Each reached DONE at 163.99 us:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 30 26

   * - Corner
     - Standoff
     - Locked code
     - Lock time after RSTN (us)
     - Minimum sensor's density
   * - slow_cold
     - 2.25 pF
     - 14
     - 163.99
     - 0.0699
   * - slow_cold
     - 2.75 pF
     - 16
     - 163.99
     - 0.0754
   * - slow_cold
     - 3.25 pF
     - 19
     - 163.99
     - 0.0609
   * - slow_cold
     - 3.75 pF
     - 21
     - 163.99
     - 0.0663

So all twenty runs reach DONE with the density inside 0.02 to 0.14 (0.059 to 0.089). These runs predate the supply-ramp
breakpoints of commit 73c0a3b (failures, section 7.5), with which the sweep has not been run.


7 Where a converter cycle goes
==============================

The typical modulator deck at 3.3 pF, as signoff generated it on the tree of commit a68c5fa, was rerun with ngspice
alone on the machine for its first 14 us, with ``rusage everything`` after the transient. It took 167 s of CPU for
12,141 time points and 35,149 Newton iterations (4.7 ms an iteration), 85% of it in the device loads. The two ramp
cycles hold about 1,750 time points each, through the 2 ns ramp breakpoints; the cycles after them about 690. Counted
over cycles 8 to 13, a cycle's time points fall as below.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Part of the cycle
     - Time points
   * - PCH edge and the logic after it (999.5 ns to 10 ns)
     - 71
   * - P1 rising (10 to 13 ns)
     - 57
   * - P1 falling and PL rising, with the latch regeneration (480 to 490 ns)
     - 174
   * - P2 rising (505 to 508 ns)
     - 58
   * - PL falling (582 to 586 ns)
     - 52
   * - P2 falling (990 to 993 ns)
     - 55
   * - settling between the edges, mostly on the 5 ns largest step
     - 224

About two thirds of the time points are on the edges, where the PWL vertices (section 1) set the step. The same deck
with a largest step of 10 ns or 20 ns stopped with "Timestep too small" at 2.505 us, the first P2 rise after the ramp,
as the plain-pulse decks of section 2 did, so the 5 ns largest step stays.

The CI run of commit a68c5fa passed in 6523 s on eight cores, over the 80 minutes planned. Its own density rows
started only after every locked row of signoff/thefloatcdc.toml, and a planted fault reran three runs of 136 cycles
after the spec check (failures, section 8.1). Both circuit faults are now judged by the 32-cycle agreement row, and the
comparator and leakage decks take the 5 ns largest step of the converter decks in place of their 1 ns print step. The
own rows stay in signoff/thefloatcdc.toml: moved into signoff/pairs.toml, a configuration of kind analog, they could
be met only on drawn blocks.

The local ``.ci/run`` of commit 2a01f6e (fresh clone, started 15:33 UTC, nothing else on the machine) had the own rows
in signoff/pairs.toml, and so ran 14 simulations at once for its first 45 minutes. Its checks of
signoff/thefloatcdc.toml took 6141 s (spec 5285 s, faults 856 s); signoff/pairs.toml ended SIGNOFF FAIL on its own
rows, as described above. The wall time of each bench's runs, from the first and last files of each run folder, is
below; a run's CPU is its wall time times its share of a core, which was about 0.57 while 14 simulations ran and
about 1 after.

.. list-table::
   :header-rows: 1
   :widths: 34 8 26 16

   * - Bench
     - Runs
     - Longest run
     - All runs
   * - modulator, signoff/thefloatcdc.toml
     - 7
     - 2,833 s, slow_cold 6 pF
     - 19,221 s
   * - modulator, signoff/pairs.toml
     - 6
     - 2,830 s, slow_cold code 0
     - 16,518 s
   * - calibration
     - 9
     - 2,978 s, typical 0 pF
     - 15,435 s
   * - model (nominal and ten samples a corner)
     - 33
     - 236 s, fast_hot nominal
     - 3,361 s
   * - agreement
     - 3
     - 456 s, slow_cold
     - 1,322 s
   * - agreement, in the two circuit faults
     - 6
     - 436 s, fast_hot
     - 2,566 s
   * - swap_window, startup, comparator
     - 9
     - 135 s, swap_window slow_cold
     - 1,134 s
   * - interference, flow, ota1, ota2, loops, logic
     - 14
     - 102 s, flow
     - 354 s

8 CI run of commit 8d2436e
==========================

The local ``.ci/run`` of commit 8d2436e (fresh clone, started 06:39 UTC on 2026-12-24, nothing else on the machine but
eight short loops and startup runs in its first hour) passed in 6799 s. The checks of signoff/thefloatcdc.toml took
5804 s for the spec and 965 s for the faults, and signoff/pairs.toml 2129 s for its spec. The loops bench now holds
both integrators whole on PB1 for the servo loop, which took its three runs from 13 s to 97 s. The wall time of each
bench's runs, from the first and last files of each run folder, is below. The fault runs work in copies of the project
whose folders were not read.

.. list-table::
   :header-rows: 1
   :widths: 34 8 26 16

   * - Bench
     - Runs
     - Longest run
     - All runs
   * - modulator, signoff/thefloatcdc.toml
     - 10
     - 2,107 s
     - 17,923 s
   * - modulator, signoff/pairs.toml
     - 3
     - 2,124 s
     - 6,133 s
   * - calibration
     - 9
     - 2,322 s
     - 16,537 s
   * - model (nominal and ten samples a corner)
     - 33
     - 247 s
     - 3,466 s
   * - agreement
     - 3
     - 528 s
     - 1,554 s
   * - comparator, startup, swap_window
     - 9
     - 161 s, startup
     - 1,392 s
   * - interference, integ1 ota1, loops, flow, ota1, ota2, logic
     - 17
     - 90 s, flow
     - 556 s

The landing CI run of commit 38766fb, which differs from commit 8d2436e only in documents, the pending list, a comment of
benches/loops.sp and the logic testbench, did not end within CI's 7200 s (failures, section 8.2).

9 Job limits of make check
==========================

In the local run of commit 8d2436e every configuration ran with a limit of eight simulations. The file times of its
run folders show about 44,200 core-seconds of simulation, 5530 s of the eight cores, in a span of 6764 s. The rest
was a tail: the own density rows of signoff/thefloatcdc.toml, which signoff starts after every locked row, ran from
4429 s to 5800 s with three to six simulations on the machine, and each of the three planted faults, which may use a
third of the configuration's limit, ran the three corners of the agreement row in two waves, from 5800 s to 6764 s.

``make check`` now gives signoff/thefloatcdc.toml a limit of one and a half simulations a core (12 on eight cores),
signoff/pairs.toml two and signoff/integ1.toml one. The local ``.ci/run`` of commit f7db09b (fresh clone, started
13:52 UTC on 2026-12-24, nothing else on the machine) passed in 6182 s, with every row's figure as in the run of commit
8d2436e. The checks of signoff/thefloatcdc.toml took 5550 s for the spec and 606 s for the faults, and
signoff/pairs.toml 4612 s for its spec. The table below is the output of ``python3 scripts/run_times.py build/signoff``
on that run; a run's wall time counts from its oldest .cmd file to its newest file.

.. list-table::
   :header-rows: 1
   :widths: 34 8 26 16

   * - Bench
     - Runs
     - Longest run
     - All runs
   * - calibration
     - 9
     - 3,047 s
     - 25,413 s
   * - modulator, signoff/thefloatcdc.toml
     - 10
     - 2,265 s
     - 20,051 s
   * - modulator, signoff/pairs.toml
     - 3
     - 2,488 s
     - 6,961 s
   * - model (nominal and ten samples a corner)
     - 33
     - 493 s
     - 6,927 s
   * - agreement, in the two circuit faults' copies
     - 6
     - 600 s
     - 3,450 s
   * - agreement
     - 3
     - 1,036 s
     - 3,025 s
   * - swap_window, startup, comparator
     - 9
     - 342 s, swap_window
     - 2,469 s
   * - interference, flow, integ1 ota1, loops, ota1, ota2, logic, logic in the logic fault's copy
     - 18
     - 190 s, flow
     - 1,021 s

With up to 16 simulations on the eight cores each run took longer, but the cores were held for 44,442 core-seconds,
5555 s of the eight cores, in a span of 6152 s: the idle part fell from about 1240 s to about 600 s of the eight
cores. Most of what is left is the own rows' tail, which started at 3698 to 3783 s, after the 33 model runs, and the
fault wave of about 600 s. The CPU of the converter decks themselves, the pending row simulation_speed, is unchanged;
at about 44,000 core-seconds CI cannot end in much less than 5600 s on eight cores whatever the job limits.
