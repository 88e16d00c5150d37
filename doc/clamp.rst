Power-up clamp of LSUP_TSCC_CL
==============================

LSUP_TSCC_CL is LSUP_TSCC with a clamp on VDDH that holds the latch itself in its low-output state (N1 low, N2 high) while VDD is down. It drives REQH. With VDDH up and VDD down, the plain shifter's latch keeps whatever state it powered up in, and a REQH that comes up high would be taken as a word. Because the clamp holds the latch and not only the output, the latch already agrees with the low request that reset holds when the clamp lets go, and the order of release and the first input edge does not matter.

Circuit
-------

The clamp adds three sg13_hv devices to LSUP_TSCC's schematic:

.. list-table::
   :header-rows: 1

   * - Device
     - Connection
     - Size (w / l, um)
     - Role
   * - MND
     - DET to VSS, gate VDD
     - 1.0 / 0.45, two fingers
     - pulls DET down once VDD is above its threshold
   * - MPD
     - VDDH to DET, gate VDD
     - 0.3 / 5.0
     - weak load that holds DET at VDDH while VDD is low
   * - MNC
     - N1 to VSS, gate DET
     - 0.6 / 0.45
     - holds N1 low while DET is high

MND and MPD form a ratioed inverter whose input is VDD. MPD works as a current source, so DET switches over a narrow range of VDD once MND's current passes MPD's. MPD's gate is on VDD as well, so that it weakens as VDD rises, which sharpens the switch and cuts the static current with VDD up. The release point is set by the hv NMOS threshold, which rises by about 0.15 V from 125 to -40 C, so the cold slow release binds.

MPD is 5 um long to keep the current that flows from VDDH while VDD is up to about 1 to 3 uA. A shorter MPD draws more, and a longer one widens the cell further for little gain, since the shifter's own input stage, not the detector, sets the release (see below). MNC is twice MP1's width, so that with DET at VDDH it overpowers MP1 whichever way the latch powered up.

Release study
-------------

``make clamp-study`` runs benches/study/clamp_release_typ.sp and clamp_release_slow.sp on the schematics of LSUP_TSCC_CL and LSUP_TSCC side by side, one ngspice thread a run, and ubex/clamp_study.py writes the figures to doc/clamp_release.csv, which LSUP_TSCC_CL's datasheet shows. VDDH is at its box point from the start, VDD ramps from 0 to the corner's value in 20 us, and A is driven from a VDD-supplied inverter whose input is held at VSS, so A follows VDD. LSUP_TSCC's latch starts low, as the clamp would leave it. The release is the VDD at which Y first crosses half of VDDH, and the detector trip is the VDD at which DET falls through half of VDDH. The clamp current is the difference between the two cells' VDDH currents at the end of the ramp.

.. list-table:: Schematic release, ``make clamp-study`` on commit d162a9d (2026-12-20)
   :header-rows: 1

   * - Corner
     - VDDH
     - Temperature (C)
     - Detector trip (V)
     - Release (V)
     - Release (% of VDD)
     - LSUP_TSCC alone (V)
     - Clamp current (uA)
   * - typ
     - 0.95
     - -40
     - 0.738
     - 0.863
     - 71.9
     - 0.862
     - 1.99
   * - typ
     - 0.95
     - 25
     - 0.708
     - 0.828
     - 69.0
     - 0.826
     - 1.61
   * - typ
     - 0.95
     - 125
     - 0.640
     - 0.714
     - 59.5
     - 0.694
     - 1.25
   * - typ
     - 1.05
     - -40
     - 0.755
     - 0.866
     - 72.2
     - 0.865
     - 3.11
   * - typ
     - 1.05
     - 25
     - 0.728
     - 0.832
     - 69.3
     - 0.829
     - 2.48
   * - typ
     - 1.05
     - 125
     - 0.663
     - 0.726
     - 60.5
     - 0.697
     - 1.88
   * - slow
     - 0.95
     - -40
     - 0.787
     - 0.924
     - 85.6
     - 0.923
     - 1.31
   * - slow
     - 0.95
     - 25
     - 0.754
     - 0.895
     - 82.8
     - 0.893
     - 1.08
   * - slow
     - 0.95
     - 125
     - 0.683
     - 0.790
     - 73.2
     - 0.784
     - 0.87
   * - slow
     - 1.05
     - -40
     - 0.804
     - 0.927
     - 85.8
     - 0.925
     - 2.15
   * - slow
     - 1.05
     - 25
     - 0.774
     - 0.897
     - 83.1
     - 0.896
     - 1.73
   * - slow
     - 1.05
     - 125
     - 0.705
     - 0.795
     - 73.6
     - 0.787
     - 1.34

The VDDH column is the scale on the corner's VDDH (3.3 V at typ, 3.0 V at slow). The detector trips 0.06 to 0.14 V before the release, and the release is within 30 mV of the VDD at which LSUP_TSCC alone first passes a request, so the clamp costs almost nothing here. What binds is MN2, with its gate at VDD, overpowering MP2. The worst point is slow, VDDH 3.15 V, -40 C, at 85.8 % of VDD (0.927 V), 45 mV inside the 90 % of the specification (0.972 V).

As a second simulation, the slow deck was run once more by hand with the netlist that ``signoff extract`` writes from the layout (build/extracted/LSUP_TSCC_CL.spice, from the layout of commit d3ee6c7, which later commits leave as it is) in place of the schematic. The worst point moved to 86.2 % of VDD (0.931 V) and every detector trip agreed with the schematic's within 1 mV. That run is not part of the build.

The locked rows powerup_reqh and powerup_release run the power-up bench of the request path on the extracted netlist. Until that bench is built they are open items of the sign-off, and the figures above are the only release figures.

Cost
----

The characterisation run of 2026-12-20 on commit 6a692e9 (``make views``) gives, at an input slew of 80 ps and a load of 6 fF:

.. list-table::
   :header-rows: 1

   * - Figure
     - LSUP_TSCC typ
     - LSUP_TSCC_CL typ
     - LSUP_TSCC slow
     - LSUP_TSCC_CL slow
   * - Delay, Y rise (ps)
     - 809.7
     - 864.1
     - 1574.0
     - 1687.0
   * - Delay, Y fall (ps)
     - 694.5
     - 740.6
     - 1361.0
     - 1477.7
   * - Internal energy, rise and fall (fJ)
     - 249.66, 277.60
     - 275.41, 290.23
     - 230.90, 251.40
     - 254.80, 265.24
   * - Mean leakage (nW)
     - 0.0555
     - 6680
     - 0.441
     - 3282
   * - Width (um)
     - 12.00
     - 21.12
     - 12.00
     - 21.12

MNC's drain and N1's longer wire slow both edges by 6.6 to 8.6 %. The leakage is the clamp current from VDDH. At typ it is 6.68 uW, or 2.02 uA at 3.3 V, which lies between the study's 1.61 uA at 3.135 V and 2.48 uA at 3.465 V (25 C). This is the check of the study's current against a second simulation. The extra width is mostly MPD's length, with about half of the NMOS band under it left empty (Cell template, section Two-supply cells).

Supply order and reset
----------------------

With VDDH first, once VDDH is inside its box, Y is held low until VDD reaches the release point, and then follows A. While VDDH itself rises from 0 V, Y can follow it before the clamp takes hold. With VDD first, MND keeps DET low, so the clamp is off, and A is valid as VDDH rises. With A low, the input stage holds N1 low and Y stays low. In both orders RST_N must be low while VDD and VDDH ramp up, and stay low until both are inside their box. The clamp keeps a power-up state of the latch from reaching REQH, and reset holds the request low through the release. The datasheet of LSUP_TSCC_CL states this rule, and shows the power-up rows' figures once the bench gives them.
