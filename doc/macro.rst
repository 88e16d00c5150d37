Crossing macro
==============

The macro is tiled from slices. A slice is one channel: the controller, LSUP_TSCC_CL on the request after k DLYM4 tiles, one LSDN on the acknowledge, and N data bits of one LSUP_TSCC each. The controller is built from the library's own cells, and it is a Q-element: it answers the 1.2 V handshake only after the 3.3 V handshake has returned to zero. Its reset leaves it idle. The slice's layout, routing and Liberty come with the macro. This note covers the controller, its netlists and its gate-level run.

Controller
----------

Signal names are those of the 1.2 V side. Instance names in the netlists are the node's name with ``g_`` in front (``g_x`` drives ``x``).

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - Node
     - Cell and inputs
     - Rises when
     - Falls when
   * - ackl
     - LSDN on ACKH
     - ACKH rises
     - ACKH falls
   * - nackl
     - INV_X2 on ackl
     - ackl falls
     - ackl rises
   * - ackd
     - INV_X2 on nackl
     - nackl falls
     - nackl rises
   * - nackd
     - INV_X2 on ackd
     - ackd falls
     - ackd rises
   * - rn
     - C2P1, plus input nackd, main input RST_N
     - RST_N is high and ackd is low
     - RST_N falls
   * - x
     - C2R on REQ and ackd, cleared by rn
     - REQ and ackd are both high
     - REQ and ackd are both low, or rn is low
   * - xb
     - INV_X2 on x
     - x falls
     - x rises
   * - ready
     - C2R on xb and nackl, cleared by rn
     - x and ackl are both low
     - x and ackl are both high, or rn is low
   * - reqi
     - C2P1, plus input REQ, main input ready
     - REQ and ready are both high
     - ready falls
   * - done
     - C2P1, plus input nackl, main input x
     - x is high and ackl is low
     - x falls
   * - clkb
     - INV_X2 on CLK
     - CLK falls
     - CLK rises
   * - grant
     - MUTEX2, R1 on clkb, R2 on done, grant is G2 (G1 drives grant_clk, which is left open)
     - done is granted while CLK is high
     - done falls
   * - ACK
     - C2R with both inputs on grant, cleared by RST_N
     - grant rises, out of reset
     - grant falls, or RST_N falls
   * - reqd1 to reqdk
     - k DLYM4 in a chain from reqi
     - reqi rises
     - reqi falls
   * - REQH
     - LSUP_TSCC_CL on reqdk
     - reqdk rises
     - reqdk falls

A word from idle starts with x, reqi, done and ACK low and ready high. REQ rises on a CLK edge, so reqi rises, and REQH follows through the k DLYM4 and the up-shifter. The output stage raises ACKH, so nackl falls and then ackd rises. x rises, ready falls, reqi falls and REQH falls. The output stage lowers ACKH, so nackl rises and done rises, and the mutex passes done to ACK while CLK is high. The digitiser samples ACK on the next rising edge and lowers REQ, so x falls, done and ACK fall, and ready rises again.

Acknowledge path
----------------

The acknowledge reaches x and rn only through the inverter chain nackl, ackd, nackd, in that order. done's plus input (nackl) has therefore fallen before x can rise, so done cannot rise while ACKH is still high. rn sees ACKH low only after ackd, the input of x, has fallen, so a stale ackd cannot set x at release. Both faults showed in an earlier form of the controller, which took x from ackl and gated rn on nackl, and only under orderings where an inverter is slower than a C-element (Design review, section Gate-level model of the redrawn controller, cases G1 and G2). Both are planted against the gate-level run below. Every other fork is a wire.

Reset
-----

RST_N low clears ACK at once through its own C2R, and x and ready through rn. reqi and done then fall through their main inputs, so every node is defined whatever it powered up as. A completion that the mutex grants after RST_N has fallen cannot reach ACK. A request already in the delay line when RST_N falls still leaves as at most one REQH pulse, no later than the request path's delay after RST_N fell, and no REQH rises after that until release. rn rises only once RST_N is high and ACKH is low, so a release while the output stage still holds ACKH waits for it to fall. REQ may be at either level at release. A REQ already high sends its word through the whole handshake, and a REQ low leaves the controller idle with no pulse on ACK.

The controller cannot tell from REQ and ACKH alone whether a word in flight reached the output stage, so reset is a reset of the whole channel. The datasheet states four rules for it.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Rule
     - Why
   * - RST_N is low while VDD and VDDH ramp up, and until both are inside their box.
     - An output stage that is not yet running can pulse ACKH.
   * - REQ is low at some time while RST_N is low, and the digitiser abandons the word it was sending. REQ may rise again, with a new word, before release.
     - A word whose REQ was high when RST_N fell may already have reached the output stage, so a REQ held high through reset, or the same word sent again, delivers it twice.
   * - RST_N stays low for at least t_RST, or the output stage is reset with the crossing.
     - An ACKH that answers a withdrawn REQH after release would acknowledge the next word before it is sent.
   * - The output stage ignores REQH until VDDH is inside its box.
     - While VDDH rises from 0 V with VDD low, REQH can follow VDDH before the clamp takes hold.

t_RST is the request path's delay, plus the output stage's slowest REQH-to-ACKH response T_RESP, plus the acknowledge path to rn, plus a margin of 1.0 ns. From the cells' slow Liberty at its reference point (0.08 ns input slew, 6 fF load), taking each cell's slowest arc:

.. list-table::
   :header-rows: 1

   * - Term
     - Cells
     - slow (ns)
     - typ (ns)
   * - request path
     - C2P1, k DLYM4, LSUP_TSCC_CL
     - 1.878 + 1.703 k
     - 0.995 + 1.046 k
   * - acknowledge path to rn
     - LSDN, three INV_X2, C2P1
     - 0.773
     - 0.527
   * - margin
     -
     - 1.0
     - 1.0

At k = 1 this gives t_RST = 5.35 ns + T_RESP at the slow corner. The figure is from the cells' views and not from the slice's own loads, so the macro's datasheet takes it again from the macro's Liberty once that exists.

Datasheet warnings
~~~~~~~~~~~~~~~~~~

The gate-level run breaks each of the first three rules once, with the typ Liberty delays, and records what happened. These results are not judged.

- REQ held high through a reset that came after ACKH (the third word, RST_N falling 10 ps after ACKH rose and rising on the third CLK edge after, with REQ high throughout): the word was sent again at release. It had two REQH pulses and was delivered twice, and ACK rose for it with no new REQ.
- A reset shorter than the output stage's response (RST_N low for 5 ns from 10 ps after the third word's REQH rose, and the output stage answering that REQH after 9.5 ns): the late ACKH came after release, just as the next word's REQ had risen, so the output stage took the new word's data as its answer to the old request. The new word's REQH then rose while ACKH was still high, and the word was delivered twice.
- RST_N released before the output stage on VDDH is ready (an ACKH pulse from 5 ns to 15 ns after release): the first word's REQ rose during the pulse and was acknowledged with no REQH pulse, so that word was lost.

Netlists
--------

``ubex/macro.py`` writes the controller (UBEX_CTRL) and the slice (UBEX_N4, UBEX_N8) as CDL for LVS and SPICE and as structural Verilog for OpenROAD, with k and N as its parameters. The slice is flat: its data bits come first, then the controller's cells. Each instance's pins are checked against the cell's schematic (cells/NAME/NAME.cdl) and its Verilog view (views/verilog/NAME.v), and supply pins are tied to the rail of their name. A cell missing from either, a pin that the cell does not have, an unconnected pin, or a k or N that is not a whole number of at least 1 stops the generator with a message. ``make macro`` writes the netlists into build/macro with k = 1, which stands until the macro bench chooses k. The CDL files hold only the generated subcircuit, so a deck includes the cells' own netlists beside them.

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Supply
     - UBEX_CTRL
     - UBEX_Nn
   * - D[N-1:0]
     - in
     - VDD
     -
     - yes
   * - REQ, CLK, RST_N
     - in
     - VDD
     - yes
     - yes
   * - ACK
     - out
     - VDD
     - yes
     - yes
   * - REQH
     - out
     - VDDH
     - yes
     - yes
   * - ACKH
     - in
     - VDDH
     - yes
     - yes
   * - DH[N-1:0]
     - out
     - VDDH
     -
     - yes
   * - VDD, VDDH, VSS
     - supply
     -
     - yes
     - yes

Gate-level run
--------------

``make gate`` (a stage of ``make test``) simulates the generated UBEX_N4 with k = 1 in Icarus Verilog, through ``python3 -m ubex.gate``. The testbench is benches/gate/gate_bench.v. Every run has its own folder under build/gate and a fixed seed, and a checker in ubex/gate.py reads each run's log.

The slice is run with two sets of cell models:

- Liberty delays: the cells' Verilog views (views/verilog, typ corner), compiled with ``-gspecify``, so that every arc takes its path delay at the reference point. Icarus treats path delays as inertial, so a pulse shorter than a cell's delay does not pass it.
- Random delays: our own models of every cell in benches/gate/random_cells.v, inverters, shifters and DLYM4 included, in which every output event takes its own delay drawn uniformly from 20 to 200 ps. An event cancels the one still pending at that output, so the models are inertial as well. A C-element's state changes at once and its output follows after the draw. MUTEX2 takes a grant at once, raises a grant only once the other output is low, and settles requests that rise in the same time step with a draw, with no added resolution time.

The digitiser raises REQ and drives random data 0.1 ns after a CLK rising edge (CLK period 10 ns), samples ACK on rising edges, lowers REQ one edge after it sees ACK high, and waits one to three edges after ACK falls before its next word. The output stage answers each REQH edge after a response drawn uniformly from 0.3 to 3.0 ns, takes DH as it raises ACKH, and lowers ACKH after REQH falls. Every fourth word is interrupted by a reset, in one of six phases:

- the request entering the delay line (10 ps after reqi rises) and leaving it (10 ps after reqd1 rises)
- REQH waiting (10 ps after REQH rises)
- ACKH high (10 ps after ACKH rises)
- ACKH low with done high (5 ps after done rises)
- REQ low (10 ps after REQ falls, after the word was acknowledged)

The digitiser is reset with the crossing, so REQ falls 0.1 ns after RST_N does. RST_N is released on the fourth CLK edge after it fell (30 to 40 ns low) in one of four ways: with REQ low, with REQ rising one cycle before release, at release, or one cycle after it. In the first three phases and the delay-line phases, the release also comes with ACKH held high until two cycles after release (REQ low, or rising a cycle before), or after a reset of t_RST alone with the output stage's answer to the request in flight at 3.0 ns. That t_RST is taken from the same models (6.567 ns for the Liberty delays, 5.6 ns for the random ones, with T_RESP = 3.0 ns).

The checker judges each run by these rules:

- Every acknowledged word had exactly one REQH pulse and was delivered exactly once, with the data that the digitiser sent.
- An abandoned word had at most one REQH pulse and was delivered at most once.
- No REQH rose with no word sent or while ACKH was high.
- ACK rose only once REQH and ACKH were both low.
- ACK stayed low from RST_N falling until the next REQ rose.
- A REQH that rose in reset did so within the request path's delay after RST_N fell (2.040 ns with the Liberty delays, 600 ps with the random ones).
- No handshake waited longer than 6 CLK cycles, from REQ rising (or release, if later) to ACK seen high, and from there to ACK seen low.
- No word was left waiting at the end, no output was unknown, and the bench did not stall.

A log that cannot be judged (no words, a garbled record, no end record) fails with a message.

Results
~~~~~~~

Run with ``make -o .venv/.installed gate`` at commit 39a98b8 on 2026-12-20, with Icarus Verilog 13.0 from the machine image first on the PATH. The same run with Debian's Icarus 12.0 first on the PATH gave the same results. Each run sent 1000 words, of which 792 were acknowledged and 208 abandoned, in 251 resets. Each of the 36 pairs of phase and release ran 5 to 12 times in each run.

.. list-table::
   :header-rows: 1

   * - Models
     - Seeds
     - Faults
     - Releases with ACKH high
     - Longest wait (cycles)
     - Latest REQH in reset (ps after RST_N fell)
   * - Liberty delays
     - 1, 2
     - 0
     - 36
     - 4
     - 854
   * - Random delays
     - 1 to 8
     - 0
     - 48 to 52
     - 4
     - 317 to 375

The run found no controller fault. In particular, no word was acknowledged without its one REQH pulse at any release, including releases with REQ or ACKH high (the case of case:reset_release_lost_word), and ACK did not rise between a reset and the next REQ in any run (the case of case:ack_pulse_after_release). The extracted reset bench (Reset of the channel) closes both cases with rows reset_words and reset_ack at both corners. With the Liberty delays a reset that comes as the request enters the delay line leaves no REQH at all, since the cell models swallow a reqi pulse shorter than DLYM4's delay. On the extracted cells the same reset lets exactly one full REQH pulse out and no more, so the gate-level models are pessimistic there and the word is not lost.

The resets of t_RST do not show how much of the margin is needed. With the bench's 10 ns clock the next REQ rises on a CLK edge after a late ACKH has ended, and in an exploratory sweep (not part of ``make gate``), resets down to 3.0 ns, the slowest response, lost no word on seeds 1 to 3 with either set of models (run at commit 3aee2cb). In the second rule break (Datasheet warnings, above), the late answer came 4.5 ns after release, just after the next word's REQ rose.

The two planted controller faults (tests/faults/x_from_ackl.patch and rn_on_nackl.patch, applied by tests/test_gate.py to a copy of the generator) are found by the random-delay runs. x taken from ackl raises ACK while ACKH and REQH are still high, and rn gated on nackl raises ACK while REQH is still high. Run through ``ubex.gate`` at commit bb69e99, each fault failed all 8 random-delay seeds and neither of the 2 Liberty-delay seeds, which is why the random models exist.

The bench's request-path delay was checked against a hand sum. With the typ views, REQH rose 1.915 ns after REQ, which is C2P1 (0.1159 ns), DLYM4 (0.9347 ns) and LSUP_TSCC_CL (0.8641 ns) rising. ``make gate`` took 14.3 core-seconds on one core in the run above, and the tests in tests/test_gate.py and tests/test_macro.py took 27.6, most of it the planted faults' 16 runs.

Open items
----------

The second design review set rules for the controller, the timing views and the shifters that the redrawn plan now answers, so they are no longer listed here. Their rows in signoff/pending stay until the tests named with them pass.

- A word acknowledged with no request at release (case:reset_release_lost_word) is answered by the Q-element, whose x and ready are cleared by rn, and rn rises only once ACKH is low. The gate-level run above shows no such word, and row reset_words passes on the extracted cells at both corners, so the case has left signoff/pending.
- ACK pulsing after a correct release (case:ack_pulse_after_release) is answered by done being low at release, because x is cleared in reset, and by ACK's own C2R cleared by RST_N. Row reset_ack, judged until the first REQ, passes at both corners (0.17 % of VDD at typ and 0.25 % at slow), so the case has left signoff/pending.
- The bundling margin promised twice (case:bundling_margin_split) is answered by one split: the output stage is promised S = 200 ps, and the Liberty's D-to-REQ setup is S + 20 ps less the margin.
- ACK's rise (case:ack_rise_arc) has one simulated arc from CLK rising in the macro's Liberty. A grant late in the high phase is a constraint of the integration's timing, half a period less the mutex delay and a stated resolution allowance.
- The shifters and the REQH clamp at a cold, slow die are covered by running the mutex, swing, bundling, power-up and clamp rows at −40, 25 and 125 °C. The swing and power-up rows do so in ``signoff run``, and the bundling rows come with the macro.
