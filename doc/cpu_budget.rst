.. ------------------------------------------------------------------
.. cpu_budget.rst  simulation time of the converter decks
.. ------------------------------------------------------------------

======================
thefloatcdc CPU budget
======================

1 Measured cost
===============

The plan counted 1.5 s of CPU a modulator cycle for about 300 PSP devices. The converter as built has about 500 PSP
devices, and ngspice holds trtol at 1 while the logic is co-simulated. Each phase edge costs 50 to 100 timepoints.

The figures below come from two fresh-clone CI runs, of commits 4288931 and 015f3cf, with eight converter runs
sharing eight cores, so each run had about one core (ps showed CPU time equal to wall time within 0.3%). The first
run was stopped after its modulator runs.

.. list-table::
   :header-rows: 1
   :widths: 34 12 24 30

   * - Run
     - Cycles
     - CPU time
     - CPU a cycle
   * - modulator, seven runs, all corners
     - 136
     - 31 to 40 min each
     - about 14 to 17 s
   * - spec check, whole (015f3cf)
     - 7 x 136
     - 2371 s of wall time
     - not separable

The slowest run was the modulator at slow_cold with 0.6 pF, the last to finish in both runs. That is about ten times
the plan's 1.5 s a cycle.

2 Recount
=========

At about 16 s a cycle, the seven modulator runs of the density and power rows take 7 x 136 x 16 s, about 4.2 CPU
hours, and finish in about 40 minutes on eight cores. The nine calibration runs of 240 cycles would add 9 x 240 x 16 s,
about 9.6 CPU hours, or more than an hour of wall time after the modulator runs, beyond CI's two hours once slow_cold
is counted. The calibration rows therefore run by `make calibration` outside CI and stay on the pending list. The block
benches (ota1, ota2, comparator, startup) and the logic bench take a few minutes together, and the planted faults rerun
only those short rows.
