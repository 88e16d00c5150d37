CI stage times
==============

``make test`` prints the wall and CPU time of each stage into the CI log. The table below is from two runs of ``.ci/run`` on 2026-12-19, each on a fresh clone of commit 1a39a1f with an empty HOME. The first had the machine's 8 cores, and the second was confined to two with ``taskset -c 0,1``. Both ended in SIGNOFF OPEN with exit status 0. CPU time is user plus system time.

.. list-table::
   :header-rows: 1

   * - Stage
     - 8 cores, wall (s)
     - 8 cores, CPU (s)
     - 2 cores, wall (s)
     - 2 cores, CPU (s)
   * - setup (venv and pinned packages)
     - 56.5
     - 55.5
     - 53.3
     - 52.3
   * - cells (TAP, C2 by lclayout, LSUP_TSCC and LSDN by klayout.db)
     - 22.6
     - 23.3
     - 22.8
     - 22.8
   * - views (LEF, extraction, characterisation, Liberty, Verilog)
     - 39.7
     - 157.1
     - 70.7
     - 124.6
   * - pytest (450 tests)
     - 70.2
     - 72.0
     - 72.8
     - 72.8
   * - signoff run
     - 30.3
     - 178.3
     - 88.8
     - 152.2
   * - whole run
     - 219
     -
     - 308
     -

The whole run is about 8.1 core-minutes on 8 cores and 7.1 on two, against the plan's budget of about 100. The characterisation of C2, LSUP_TSCC and LSDN at both corners is 52 ngspice runs with 200 transients, about 125 core-seconds of the views stage. pytest runs on one core; the shifter layout test, which draws each shifter and nine schematics past a limit in KLayout, and the second-deck test of the sizing study take about 50 s of it. ``signoff run`` and the characteriser each use every core they are given, so on two cores their wall time grows while their CPU time stays about the same.
