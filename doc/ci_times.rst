CI stage times
==============

``make test`` prints the wall and CPU time of each stage into the CI log. The table below is from two runs of ``.ci/run`` on 2026-12-19, each on a fresh clone of commit 0b8f214 with an empty HOME. The first had the machine's 8 cores, and the second was confined to two with ``taskset -c 0,1``. Both ended in SIGNOFF OPEN with exit status 0. CPU time is user plus system time.

.. list-table::
   :header-rows: 1

   * - Stage
     - 8 cores, wall (s)
     - 8 cores, CPU (s)
     - 2 cores, wall (s)
     - 2 cores, CPU (s)
   * - setup (venv and pinned packages)
     - 59.3
     - 58.1
     - 64.7
     - 63.1
   * - cells (TAP, C2 by lclayout)
     - 15.1
     - 15.8
     - 15.5
     - 15.5
   * - views (LEF, extraction, characterisation, Liberty, Verilog)
     - 26.4
     - 92.9
     - 42.3
     - 75.0
   * - pytest (285 tests)
     - 16.1
     - 17.7
     - 13.8
     - 14.0
   * - signoff run
     - 19.6
     - 87.4
     - 35.4
     - 68.7
   * - whole run
     - 136
     -
     - 172
     -

The whole run is about 4.5 core-minutes on 8 cores and 3.9 on two, against the plan's budget of about 100. The characterisation of C2 at both corners is 24 ngspice runs with 100 transients, and takes about 75 core-seconds of the views stage. The setup stage downloads the pinned packages from PyPI and is still the largest single part. ``signoff run`` and the characteriser each use every core they are given, so on two cores their wall time grows while their CPU time stays about the same.
