Level-shifter sizing study
==========================

LSUP_TSCC carries a signal from VDD (1.2 V) to VDDH (3.3 V) through an lv input inverter and two cross-coupled hv stages. LSDN brings a VDDH signal down to VDD through an hv inverter on VDD and an lv output inverter. We size both cells by the method of the reference study (Level Shifter Design for Voltage Stacking, section III.A). Every transistor width is varied over a grid, delay and energy per transition are simulated at the typical corner, and the point with the least energy-delay product (EDP) is kept. We admit a point only if its output reaches full swing at every supply box point of both corners, as the swing rows of the specification run them. The reference study's 45 nm figures are context only.

Testbench
---------

``ubex/shifters.py`` builds one ngspice deck around any shifter subcircuit. The same bench serves the sweep and the comparison with the kit.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Driver
     - an inverter on the supply of the shifter's input, with its own source so that its current is not counted: sg13_lv 0.74/1.12 µm on VDD for an up-shifter, sg13_hv 0.80/1.60 µm on VDDH for LSDN
   * - Driver input
     - ideal steps with 50 ps edges
   * - Load
     - 5 fF on Y
   * - Stimulus
     - A rises at 1 ns to set the latches, falls at 11 ns and rises at 21 ns; the run ends at 31 ns
   * - Delay
     - mean of the rising and falling delays, each from A at 50 % of its supply to Y at 50 % of its supply
   * - Energy per transition
     - energy from the shifter's VDD and VDDH over the 10 ns after the measured fall and the 10 ns after the measured rise, halved, less the leakage power times 10 ns
   * - Leakage
     - mean of the power from both supplies over the last 1 ns of each static state
   * - Swing
     - the lesser of the high level and the supply less the low level, read 5 ns after each edge of A, in % of the output's supply
   * - Simulator settings
     - gear integration, reltol 1e-4, abstol 1e-14, steps of at most 20 ps, one thread a run

An up-shifter whose input is driven from VDDH is refused by the bench. A run fails on an ngspice error, a missing or garbled output file, a value that is not a number, or an edge that crosses 50 % other than once in its window. Only a typical-corner point whose output swing stays under 50 % is recorded as having no edge. No such point occurred.

Grid
----

Devices in mirrored positions are sized alike, so each grid point is symmetric. hv NMOS widths are whole fingers of at most 0.80 µm, island hv PMOS at most 0.60 µm a finger and LSDN's hv PMOS at most 0.83 µm a finger, as the cell template requires. ``tests/test_shifter_sweep.py`` checks every point of both grids against these limits.

.. list-table:: LSUP_TSCC, 432 points
   :header-rows: 1

   * - Devices
     - Choices (W in µm, L at the minimum unless given)
   * - MN0 / MP0
     - 0.42 / 0.64 and 0.74 / 1.12
   * - MN1, MN2
     - 1.6, 2.4, 3.2 and 4.8, as 2, 3, 4 and 6 fingers of 0.80
   * - MP1, MP2
     - 0.30 and 0.60, each at L 0.40, 0.60 and 0.80
   * - MN3, MN4
     - 0.30, 0.50 and 0.80
   * - MP3, MP4
     - 0.30, 0.60 and 1.20 (two fingers of 0.60)

.. list-table:: LSDN, 180 points
   :header-rows: 1

   * - Device
     - Choices (W in µm, L at the minimum)
   * - MN1
     - 0.30, 0.40 and 0.80
   * - MP1
     - 0.83, 1.66 and 2.49, as 1, 2 and 3 fingers
   * - MN2
     - 0.15, 0.26, 0.37 and 0.74
   * - MP2
     - 0.22, 0.30, 0.40, 0.56 and 1.12

Admission and selection
-----------------------

A point is admitted if its swing is at least 90 % at all 24 box points, which are tt and ss (with res and cap wcs) at VDD and VDDH each scaled by 0.95 and 1.05, at −40, 25 and 125 °C. At ss the supplies are therefore 1.026 and 1.134 V and 2.85 and 3.15 V. One ngspice run holds the four supply copies of a corner and steps through the three temperatures, so each point takes two runs.

Admission is evaluated lazily in order of EDP. The ten best points are checked first, and then two points at a time until one is admitted, with at most 60 points checked before the sweep fails. The chosen point is the best admitted one. Points are ranked by EDP rounded to three significant figures, then by smaller total gate width, then by grid order. Only the ten best points of each cell were checked, and all of them were admitted, so the swing limit did not bind at the top of either ranking. The rest of each grid was not checked for swing.

Because the swing at 5 ns is 100.0 % at every box point of every checked point, the table also gives the slowest output edge over the box (the later of the two 50 % crossings after their input edges). It shows how far each point is from the 5 ns at which the swing is read.

Results
-------

The tables below are the ten best points of each sweep. W is in µm, (nf) marks n fingers, and every L is at the minimum. The full rankings, with rise and fall delays and leakage, are in ``doc/shifter_sweep_LSUP_TSCC.csv`` and ``doc/shifter_sweep_LSDN.csv``.

.. list-table:: LSUP_TSCC, typical corner
   :header-rows: 1

   * - Rank
     - Point
     - MN0 / MP0
     - MN1, MN2
     - MP1, MP2
     - MN3, MN4
     - MP3, MP4
     - Delay (ps)
     - Energy (fJ)
     - EDP (fJ·ns)
     - Slowest box edge (ps)
     - Admission
   * - 1
     - 324
     - 0.74 / 1.12
     - 3.2 (4f)
     - 0.3
     - 0.3
     - 0.3
     - 400.5
     - 162.81
     - 65.20
     - 902
     - admitted, chosen
   * - 2
     - 327
     - 0.74 / 1.12
     - 3.2 (4f)
     - 0.3
     - 0.5
     - 0.3
     - 386.9
     - 170.06
     - 65.79
     - 915
     - admitted
   * - 3
     - 108
     - 0.42 / 0.64
     - 3.2 (4f)
     - 0.3
     - 0.3
     - 0.3
     - 407.9
     - 161.95
     - 66.07
     - 879
     - admitted
   * - 4
     - 111
     - 0.42 / 0.64
     - 3.2 (4f)
     - 0.3
     - 0.5
     - 0.3
     - 394.4
     - 169.23
     - 66.75
     - 892
     - admitted
   * - 5
     - 270
     - 0.74 / 1.12
     - 2.4 (3f)
     - 0.3
     - 0.3
     - 0.3
     - 417.7
     - 162.54
     - 67.89
     - 1185
     - admitted
   * - 6
     - 54
     - 0.42 / 0.64
     - 2.4 (3f)
     - 0.3
     - 0.3
     - 0.3
     - 422.8
     - 161.81
     - 68.41
     - 1150
     - admitted
   * - 7
     - 273
     - 0.74 / 1.12
     - 2.4 (3f)
     - 0.3
     - 0.5
     - 0.3
     - 409.4
     - 170.53
     - 69.81
     - 1224
     - admitted
   * - 8
     - 57
     - 0.42 / 0.64
     - 2.4 (3f)
     - 0.3
     - 0.5
     - 0.3
     - 414.6
     - 169.83
     - 70.42
     - 1184
     - admitted
   * - 9
     - 381
     - 0.74 / 1.12
     - 4.8 (6f)
     - 0.3
     - 0.5
     - 0.3
     - 396.2
     - 181.21
     - 71.79
     - 851
     - admitted
   * - 10
     - 330
     - 0.74 / 1.12
     - 3.2 (4f)
     - 0.3
     - 0.8
     - 0.3
     - 393.5
     - 184.80
     - 72.72
     - 966
     - admitted

At the chosen LSUP_TSCC point the rising delay is 442.3 ps, the falling delay 358.6 ps and the leakage 49.8 pW. Its slowest box edge is at ss, VDD ×0.95, VDDH ×0.95 and 125 °C. The half latch and the second stage sit at the smallest widths and lengths of the grid, which are also the kit's minimum widths, so the least contention gives the least EDP. A longer latch PMOS (L 0.60 or 0.80 µm) did not reach the ten best points.

.. list-table:: LSDN, typical corner
   :header-rows: 1

   * - Rank
     - Point
     - MN1
     - MP1
     - MN2
     - MP2
     - Delay (ps)
     - Energy (fJ)
     - EDP (fJ·ns)
     - Slowest box edge (ps)
     - Admission
   * - 1
     - 20
     - 0.3
     - 1.66 (2f)
     - 0.15
     - 0.22
     - 144.9
     - 6.02
     - 0.87
     - 393
     - admitted, chosen
   * - 2
     - 80
     - 0.4
     - 1.66 (2f)
     - 0.15
     - 0.22
     - 145.2
     - 6.09
     - 0.88
     - 406
     - admitted
   * - 3
     - 21
     - 0.3
     - 1.66 (2f)
     - 0.15
     - 0.3
     - 141.7
     - 6.24
     - 0.88
     - 414
     - admitted
   * - 4
     - 81
     - 0.4
     - 1.66 (2f)
     - 0.15
     - 0.3
     - 141.8
     - 6.31
     - 0.89
     - 427
     - admitted
   * - 5
     - 22
     - 0.3
     - 1.66 (2f)
     - 0.15
     - 0.4
     - 140.4
     - 6.51
     - 0.91
     - 439
     - admitted
   * - 6
     - 0
     - 0.3
     - 0.83
     - 0.15
     - 0.22
     - 163.2
     - 5.65
     - 0.92
     - 561
     - admitted
   * - 7
     - 82
     - 0.4
     - 1.66 (2f)
     - 0.15
     - 0.4
     - 140.3
     - 6.58
     - 0.92
     - 452
     - admitted
   * - 8
     - 140
     - 0.8
     - 1.66 (2f)
     - 0.15
     - 0.22
     - 150.0
     - 6.34
     - 0.95
     - 460
     - admitted
   * - 9
     - 1
     - 0.3
     - 0.83
     - 0.15
     - 0.3
     - 162.9
     - 5.86
     - 0.95
     - 598
     - admitted
   * - 10
     - 60
     - 0.4
     - 0.83
     - 0.15
     - 0.22
     - 166.7
     - 5.73
     - 0.96
     - 592
     - admitted

At the chosen LSDN point the rising delay is 118.6 ps, the falling delay 171.3 ps and the leakage 8.3 pW. Its slowest box edge is at ss, VDD ×0.95, VDDH ×1.05 and −40 °C. The output inverter sits at the kit's minimum lv widths, which is the lower edge of its grid. The EDP is measured with the 5 fF load only, so a cell that drives more than that will want a larger output inverter than the minimum-EDP point.

Comparison with the kit's LevelUp
---------------------------------

sg13g2_LevelUp from the kit's IO library runs under the same bench as LSUP_TSCC (same driver, load and typical corner), with its vdd, iovdd, i and o on VDD, VDDH, A and Y.

.. list-table::
   :header-rows: 1

   * - Shifter
     - Netlist
     - Rise (ps)
     - Fall (ps)
     - Delay (ps)
     - Energy (fJ)
     - Leakage (pW)
     - Area (µm²)
   * - LSUP_TSCC
     - schematic at sweep point 324
     - 442.3
     - 358.6
     - 400.5
     - 162.81
     - 49.8
     - (see the extracted row)
   * - LSUP_TSCC
     - extracted from the layout in the build
     - 803.5
     - 707.7
     - 755.6
     - 317.10
     - 46.1
     - 154.83, from the size in its LEF
   * - sg13g2_LevelUp
     - the kit's IO library SPICE
     - 587.3
     - 621.7
     - 604.5
     - 386.49
     - 197.3
     - 95.19, from its bounding box in the kit's IO GDS

The kit's IO LEF has no macro for sg13g2_LevelUp, so its area is the bounding box of the cell in the kit's IO GDS, which has no boundary layer for it. The extracted LSUP_TSCC was drawn with MN1 and MN2 as six fingers of 0.54 µm (3.24 µm each) and MN0 at 0.62 µm, so it is near the chosen point but not exactly at it. Its delay and energy are about twice those of the schematic. The extraction adds 6.2 fF of wiring capacitance on N2 and 4.7 fF on N1, and these nodes are pulled up by the 0.30 µm latch PMOS, so the chosen point is sensitive to the wiring of the first stage. The sweep itself ran on the schematic only.

Second deck
-----------

``benches/study/lsup_tscc_typ.sp`` is a plain ngspice deck, written apart from the bench, with its own copy of the chosen LSUP_TSCC point, its own driver and load, an 8 ns half period and ``.meas`` lines for the delays and the energy per transition. ``tests/test_shifter_sweep.py`` runs it and holds its rising and falling delays, mean delay and energy within 5 % of the chosen row of the LSUP_TSCC table. It also checks that the deck's sizes are those of the chosen row, and takes about 1 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second deck
     - Sweep table
   * - Rising delay
     - 442.0 ps
     - 442.3 ps
   * - Falling delay
     - 359.1 ps
     - 358.6 ps
   * - Energy per transition
     - 162.74 fJ
     - 162.81 fJ

The second deck's figures are from ``ngspice -b lsup_tscc_typ.sp`` with the kit's start-up file and one thread, on commit 3a4eaaa on 2026-12-19.

Runs
----

Every ngspice run has one thread and its own folder under ``build/study``, on a pool of four workers. There is no random draw and no time limit. The count limit is the 60 points of admission above.

.. list-table::
   :header-rows: 1

   * - Figures
     - Command
     - Date and commit
     - ngspice runs
     - CPU
   * - LSUP_TSCC sweep
     - ``python -m ubex.shifter_sweep LSUP_TSCC LSDN --compare --table-dir doc``
     - 2026-12-19, 7723a16 with other files changed in the working tree
     - 452 (432 typical, 20 box)
     - 666.6 core-seconds
   * - LSDN sweep
     - the same command
     - 2026-12-19, 5a6bd57 with other files changed in the working tree
     - 200 (180 typical, 20 box)
     - 195.5 core-seconds
   * - Comparison
     - ``python -m ubex.shifter_sweep --compare --table-dir doc``
     - 2026-12-19, 3a4eaaa with other files changed in the working tree
     - 3
     - 4.1 core-seconds

The sweeps ran the code of commit 64d8468, and the comparison that of 3a4eaaa. Other files in the working tree (cell schematics, views) were being changed at the time, which is why the tables' first lines mark their commits as dirty. The sweep overrides every device size of the schematic, so only its connections enter the results.

Not run
-------

- Swing admission for points outside the ten best of each ranking.
- Delay and energy at the slow corner, and any Monte Carlo or threshold-shift study like the reference study's section III.B.
- The sweep on extracted netlists, or with an estimate of wiring capacitance.
- The swing box on the extracted LSUP_TSCC as part of a committed run.
- The kit's sg13g2_LevelDown beside LSDN.
- Widths below the kit's minimums, and loads other than 5 fF.
