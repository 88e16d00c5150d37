Power-up of the request path
============================

An up-shifter is a latch on VDDH, so with VDDH up and VDD down it holds whatever state it powered up in, and a REQH left high would be taken as a word. The request path therefore ends in LSUP_TSCC_CL, which is LSUP_TSCC with a clamp of sg13_hv devices on VDDH whose input is VDD. While VDD is low, DET stands at VDDH and MNC holds the latch node N1 low, so N2 is high and REQH is low. Once VDD turns MND on against the long MPD, DET falls and MNC lets N1 go. The latch is then already in the state that the low request held by reset gives it, so no order between the clamp's release and the input stage taking over matters.

The power-up bench shows two things on the extracted cells, at every point of the specification:

- REQH stays low while the second supply comes up, with the first already inside its box, in either order and with the latch preset in either state (row powerup_reqh, at most 10 % of VDDH). While VDDH itself rises from 0 V with VDD low, REQH can follow VDDH before the clamp takes hold. It fails the 10 % limit on a VDDH ramp of 200 ns.
- A request reaches REQH once VDD, rising slowly, has passed a point well inside the supply box (row powerup_release, at most 90 % of the corner's VDD).

The datasheet of LSUP_TSCC_CL states the behaviour for either supply order, the release point at each temperature and the rule that RST_N stays low until both supplies are inside their box.

Testbench
---------

``benches/powerup.sp`` is a plain ngspice deck. signoff runs it on the extracted C2P1, DLYM4 and LSUP_TSCC_CL, and ``python3 -m ubex.powerup`` then reads the waveforms that it left in the run folder. The post script uses the standard library only, as the mutex bench's does, since signoff runs it with the system python3.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Request path
     - C2P1 with REQ (plus input) high and ready (main input) low, as reset holds it, then one DLYM4, then LSUP_TSCC_CL
   * - Load
     - 10 fF on REQH, the stated receiver input C_RX
   * - First supply
     - at its box value (``{vdd*vscale}`` or ``{vddh*hscale}``) from the start
   * - Second supply
     - 0 V for 10 ns, then a ramp of 200 ns to its box value, then 40 ns more
   * - Preset
     - ``.ic`` on N1, N2, YN and REQH, high (N1 and REQH at VDDH) or low (N2 and YN at VDDH)
   * - Release ramp
     - VDDH at its box value, the latch preset low, REQ and ready both following VDD, and VDD from 0 V to 1.05 times the corner's VDD in 2.1 µs (0.54 mV/ns at slow, 0.60 mV/ns at typ)
   * - Simulator
     - ngspice, one thread, output step 0.2 ns for the supply-order runs and 2 ns for the release ramp

The slice chains k DLYM4 tiles, and k is not chosen yet. One tile stands for them here. Each tile is static CMOS on VDD, so more tiles change how long A takes to follow reqi, but not the level at which reset holds it.

The rows of the VDD box points set vscale, and the release row's points do not. The deck reads vscale through ``.csparam`` and runs either the three supply-order transients or the release ramp alone, so no run is spent on a point that no row reads.

.. list-table:: Transients of one point
   :header-rows: 1

   * - File
     - Supplies
     - Latch at the start
   * - ``vddh_first_high.dat``
     - VDDH first
     - preset high
   * - ``vddh_first_low.dat``
     - VDDH first
     - preset low
   * - ``vdd_first.dat``
     - VDD first
     - every node at 0 V
   * - ``release.dat``
     - VDDH up, VDD ramping slowly
     - preset low

With VDD first, the latch has no supply at the start, so its nodes start at 0 V whatever the preset says, and the two presets would give the same run. That order is run once.

The preset is the state in which the latch came up with its supply. REQH is judged from the moment the second supply leaves 1 % of its box value, so that a latch preset high has had the 10 ns of the first supply alone to be taken down by the clamp. In the sign-off run below, REQH fell below 10 % of VDDH within 1.4 ns in every such run.

.. list-table:: Figures of the post script
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``reqh_pct``
     - the highest REQH over the three supply-order runs, from the start of the second supply's ramp to the end, in % of VDDH
   * - ``release_pct``
     - VDD, interpolated, at the first time after VDD starts to rise that REQH rises through 50 % of VDDH, in % of the corner's VDD (SIGNOFF_VDD)

The post script writes the run's details (the worst run, its time and VDD, each run's peak, the release voltage and time) to ``powerup.txt`` in the run folder. It exits non-zero with a message, so that signoff voids the run, on any of these:

- a missing, empty or garbled waveform file, a file that does not start at 0 s, or time that stands still or goes backwards
- both kinds of run in one folder, or neither, or a kind that does not match whether signoff set vscale
- a first supply that moves by more than 0.1 %, or a supply that differs by more than 0.1 % from what signoff set (SIGNOFF_VDD, SIGNOFF_VSCALE, SIGNOFF_VDDH, SIGNOFF_HSCALE)
- a second supply that starts above 1 % of its box value
- a latch node that starts more than 10 % of VDDH away from its preset, which is how a ``.ic`` that reached no node shows
- on the release ramp, a VDD that falls or stops below the corner's VDD, REQH above 10 % of VDDH when VDD starts to rise, or REQH that never rises through 50 %

``tests/test_powerup.py`` runs the post script on synthetic waveforms and on the files in ``tests/cases/powerup/``. Each limit of the script is tried just inside and just outside, the worst run and the worst peak within a run in both orders, and every failure above once.

Release point by hand
---------------------

``ubex.handcalc.clamp_release`` works the release point from the schematic's device sizes and one ngspice operating point of each hv device alone in the kit's models. A square law is fitted through each NMOS's current and gm at Vgs equal to the corner's VDD, which gives its threshold as Vgs − 2 Id/gm.

A request can reach REQH only when two things have happened:

- The clamp has let N1 go. DET falls to about one hv threshold (0.5 V) when MND, gate on VDD, draws the current that the long MPD gives at Vsg = VDDH − 0.7 VDD.
- MN2, gate on A at VDD, draws what MP2 gives at full gate drive with N2 one threshold below VDDH. From there MP1 raises N1, which nothing holds down any more (MN1 is off with the request high), and the latch flips on its own.

A request passes at the larger of the two.

.. list-table:: typ, VDDH 3.465 V (hscale 1.05), 25 °C
   :header-rows: 1

   * - Term
     - Value
   * - MP2 at Vsg 3.465 V, Vsd 0.5 V
     - 36.8 µA
   * - MN2 at Vgs 1.2 V, Vds 2.965 V, and its threshold
     - 148.1 µA, threshold 0.465 V
   * - latch term
     - 0.832 V
   * - clamp term
     - 0.700 V (MND 44.8 µA at Vgs 1.2 V, threshold 0.502 V, against MPD's 3.60 µA)
   * - release by hand
     - 0.832 V
   * - release from the bench
     - 0.877 V (73.08 % of 1.2 V)

The hand figure is 5 % below the bench's, and 1.3 % below the 0.843 V that the bench gives with a ramp ten times slower (section Results). The latch sets the release, and the clamp has let go well before. At the slow corner, VDDH 3.15 V and −40 °C, where the release binds, the same calculation gives 0.890 V for the latch and 0.823 V for the clamp, against 0.949 V from the bench. ``tests/test_handcalc.py`` holds the hand figure within 10 % of the bench's figure at this point, read from ``doc/powerup.csv``. A factor of 2 in the bench's scale, the clamp's edge taken for the latch's, or the corner's VDD taken for VDDH would each miss it.

Results
-------

The figures are from ``signoff run signoff/ubex.toml`` at commit ba06f8b on 2026-12-20, which passed both rows at every point (verdict OPEN, for rows of other parts). ``python3 -m ubex.powerup --table`` wrote ``doc/powerup.csv`` from that run's ``spec/values.csv``, and the run's details below were read from the ``powerup.txt`` and waveform files of its run folders. The run of ``make datasheets`` at commit c532f2b on the same day, after LSUP_TSCC_CL's layout had been moved by whole sites, gave the same value at every point, and LSUP_TSCC_CL's datasheet shows it.

.. list-table:: Highest REQH, in % of VDDH
   :header-rows: 1

   * - Corner
     - Highest
     - Where
   * - typ
     - 3.12
     - VDDH 3.135 V, −40 °C
   * - slow
     - 3.78
     - VDDH 2.85 V, −40 °C

At every point the highest REQH comes from the VDD-first run, while VDDH is still below 1 V. At the slow corner's worst point N1 is held at 0 V throughout, but N2 lags VDDH by up to 0.3 V until VDDH reaches about 0.9 V, so MN4 cannot yet hold REQH down, and REQH creeps up to 0.11 V (at 74 ns, VDDH 0.92 V) before N2 catches up. With VDDH first, REQH stays below 0.001 % of VDDH in both presets once VDD starts to rise.

.. list-table:: Release, in % of the corner's VDD
   :header-rows: 1

   * - Corner
     - VDDH
     - −40 °C
     - 25 °C
     - 125 °C
   * - typ
     - 3.135 V
     - 74.11
     - 72.41
     - 65.51
   * - typ
     - 3.465 V
     - 74.61
     - 73.08
     - 66.29
   * - slow
     - 2.85 V
     - 87.48
     - 85.72
     - 78.82
   * - slow
     - 3.15 V
     - 87.91
     - 86.31
     - 79.52

The release binds on the cold slow die at the high VDDH, at 0.949 V against the limit of 0.972 V, so the margin there is 2.1 % of the corner's VDD. The release rises with VDDH, because MP2's current grows with it.

The ramp of 2.1 µs overstates the release, because the latch takes some tens of ns to flip near its trip point while VDD keeps rising. With the ramp ten times slower (20 µs, the deck otherwise unchanged, through ``signoff sim signoff/ubex.toml powerup`` at commit 95e132e) the release falls from 87.91 to 86.15 % at the slow corner, VDDH 3.15 V and −40 °C, and from 73.08 to 70.21 % at typ, VDDH 3.465 V and 25 °C. The error is on the safe side of the limit, so the bench keeps the shorter ramp, which costs a tenth as much.

.. csv-table:: Every point of the run
   :file: powerup.csv
   :header-rows: 2

The faults
----------

Two planted faults in ``tests/faults/`` change LSUP_TSCC_CL's schematic and its layout together, so the faulted cell still passes lvs, and each must fail row powerup_reqh.

- clamp_on_output_only: MNC's drain is on Y in place of N1, so the clamp holds the output low and leaves the latch free.
- clamp_removed: the cell is drawn and netlisted with no clamp, which makes it LSUP_TSCC under the other name.

In the faults check of the same run both were caught, each with REQH at 100 % of VDDH at all 24 points of powerup_reqh, in the VDDH-first run with the latch preset high:

- clamp_on_output_only holds Y low while VDD is low, but the clamp lets go when VDD passes 0.67 to 0.83 V, while the input stage overwrites the free latch only at 0.86 to 0.98 V. REQH is at VDDH for 25 to 37 ns in between, which is case C3 of the design review.
- clamp_removed leaves REQH at VDDH from the start until the input stage overwrites the latch (at 0.97 V at the slow corner, VDDH 2.85 V and −40 °C).

Both faulted cells passed lvs in a copy of commit ba06f8b with the patch applied (``signoff run signoff/ubex.toml --only lvs``, 10 and 13 devices and 5 ports matched). The copy built no LEFs, so the port-order items of that check could not run there.

Cost
----

One supply-order point takes 5.1 s of ngspice CPU time at the slow corner and one release ramp 1.5 s, run alone with signoff's start-up file on the netlists of the run above. The rows run 24 supply-order points and 12 release ramps, 153 s in all, or 2.6 core-minutes. The two faults rerun powerup_reqh at 24 points each, about 4 core-minutes more. Extraction, signoff's own work and the post script are not counted.
