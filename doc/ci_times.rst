CI stage times
==============

``make test`` prints the wall and CPU time of each stage into the CI log. The table below is from two runs of ``.ci/run`` on 2026-12-19, each on a fresh clone of commit ca70f4e with an empty HOME. The first had the machine's 8 cores, and the second was confined to two with ``taskset -c 0,1``. Both ended in SIGNOFF OPEN with exit status 0. CPU time is user plus system time.

.. list-table::
   :header-rows: 1

   * - Stage
     - 8 cores, wall (s)
     - 8 cores, CPU (s)
     - 2 cores, wall (s)
     - 2 cores, CPU (s)
   * - setup (venv and pinned packages)
     - 52.4
     - 51.6
     - 56.8
     - 55.9
   * - pytest (56 tests)
     - 1.6
     - 2.5
     - 1.6
     - 1.7
   * - cells (TAP, C2 by lclayout)
     - 10.2
     - 11.1
     - 19.8
     - 20.0
   * - views (LEF by Magic, site LEF)
     - 1.8
     - 1.8
     - 2.0
     - 2.0
   * - signoff run
     - 15.2
     - 61.9
     - 29.7
     - 57.8
   * - whole run
     - 81
     -
     - 110
     -

The whole run is about 2.2 core-minutes, against the plan's budget of about 100. The setup stage downloads the pinned packages from PyPI and is the largest part. The ``signoff run`` check uses about four cores when it has them, so on two cores its wall time doubles while its CPU time stays the same.
