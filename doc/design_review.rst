Design review
=============

The plan was reviewed before design work by reading it against the specification. No circuit was
simulated in the review. Each finding below was worked into the plan, and the table names the test or
run that now covers it. Figures quoted in the covering runs are those of the runs named in the README.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With Iin = 0 at code 128 the output of a plain stage stops near 1.55 V at 1.71 V supply.
       A diode-connected pfet_01v8 needs about 1.05 V to pass 17 to 50 uA, so the loop opens and
       the summing node falls out of the DAC's headroom within 30 ns.
     - serious
     - NMOS and PMOS clamps whose gates are set by replica devices in the bias cell, so each
       conducts about 0.4 V from vcm at every corner.
     - tia block bench: 64 uA forced into each clamp at 1.71 V, output at least 0.15 V from both
       rails (rows tia_clamp_low and tia_clamp_high).
   * - 2
     - A 20 MHz op-amp cannot give 60 degrees at ff_hot and settle from the clamp level to
       1.25 mV within 230 ns at ss_cold with 2.3 to 3 pF on the summing node.
     - serious
     - GBW of at least 50 MHz at the slowest corner, second pole above twice GBW, Cf about 0.8 pF.
     - loop bench (row phase_margin) and decision bench (row decision) at the five corners.
   * - 3
     - With about 10 uA in a clamp, the clamp's resistance moves a feedback pole through
       crossover and the margin falls to 36 to 38 degrees.
     - serious
     - The loop bench adds runs with 1, 3, 10 and 30 uA in each clamp, held to 45 degrees.
     - loop bench, row phase_margin_clamped.
   * - 4
     - tt, ss_cold and ff_hot miss the worst crossings: 54 degrees at slow, hot, low passives and
       209 of 230 ns at slow, hot, high passives.
     - serious
     - Five corners, with res_high_po and MIM varied apart from the FETs.
     - every row at tt, ss_cold, ss_hot_lowrc, ss_hot_highrc and ff_hot in CI; every testbench
       run once outside CI at ff 110 C 1.71 V and tt 0 C and 110 C (design notes, runs at the
       crossings).
   * - 5
     - An eight-unit reference diode scales all 128 units at code 128 by its own mismatch, about
       79 nA sigma, and threatens the trim range and the full-scale gain.
     - serious
     - Reference of 128 unit devices (32 strings of 4), cascoded at the units' drain voltage. This fix
       failed in the kit's models, where a string of four carries 4 to 8 % more than a quarter unit and
       gave 3.7 % gain error. The reference is now eight parallel units, so the finding is open again:
       its mismatch (about 67 nA sigma at code 128) is removed by the production trim at mid-scale and
       shows as gain error elsewhere.
     - offset and sweep_trim benches; the dnl bench and the dac block bench print the gain error.
   * - 6
     - The preamplifier's output common-mode window of 1.2 to 1.45 V cannot hold, because R moves
       by 1.255 between ff_hot and ss_cold with a fixed bias.
     - serious
     - Window of 0.4 to 0.6 V below vdd, 5.0 gain per stage at tt, latch qualified over the window.
     - preamp bench at the five corners (rows preamp_gain and preamp_common_mode), latch bench.
   * - 7
     - Counting one run per bench hid a CI time of over 50 minutes.
     - serious
     - CPU time stated per run, sample counts reduced, the trim scans the code once and measures
       only the two codes beside the flip.
     - the CI time of the whole run, recorded in the README.
   * - 8
     - rdy from a NAND of the latch outputs rises before a near-balanced comparison resolves.
     - minor
     - rdy from a mutual-exclusion filter on the latch outputs (see case 1 of the second review).
     - logic bench with an unresolved comparison; sweep input at 127.99 LSB; latch bench.
   * - 9
     - The decision budget started below the clamp level and left out the preamplifier delay.
     - minor
     - Budget from the clamp level, after 5 ns latch, 3 ns logic and 11 ns preamplifier.
     - decision bench.
   * - 10
     - eoc was defined both as a pulse on a code change and as a pulse every conversion.
     - minor
     - eoc is high for one cycle after every conversion.
     - logic bench, two conversions of the same input in a row.
   * - 11
     - A step from 255 to 0 with a negative residue needs a negative input current.
     - minor
     - Steps between codes 1 and 255 in both directions.
     - decision bench.
   * - 12
     - At code 255 a residue of 0.5 LSB is 0.2 % of the DAC current, so a mirror error flips a
       decision although the latch recovers.
     - minor
     - The decision bench measures the static threshold at the target code and sets the residue
       around it.
     - decision bench.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 26 40

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Both StrongARM outputs fall together near balance, so an XOR of the buffered outputs can
       pulse twice for one decision and the sequencer skips a bit (code 192 for 128).
     - rdy comes from a mutual-exclusion filter that switches only once the latch outputs differ
       by about a threshold voltage.
     - latch bench: fine sweep of the input through zero, row latch_double_rdy; decision bench,
       row decision_balanced_rdy.
   * - 2
     - A reset released a few nanoseconds after a clk edge coincides with the rdy edge, so some
       sequencer registers leave reset and others do not.
     - Reset is asserted at once and released inside the macro through two flip-flops clocked by rdy.
     - logic bench: release at the same instant as a rdy edge, then every conversion checked.
       flow bench: recovery and removal timed on every reset pin of the routed logic at the slow and
       fast corners with a 5 % derate (rows flow_setup_slack and flow_hold_slack).
   * - 3
     - The offset rows have only an upper limit, so a signed offset of -150 nA passes 62.5 nA.
     - The judged figures are magnitudes and the worst is taken by magnitude; the signed offset is
       printed beside them. The model's threshold error follows the same rule.
     - tests/test_transition.py (unequal signed values in both orders); offset bench prints
       pre_na, post_na and post27_na as magnitudes; model bench prints threshold_error_na as a
       magnitude with the signed value beside it (tests/test_model.py, both signs).

Cases of the review of the first cut
------------------------------------

The first cut, with every block on transistors and every row met at five corners on the schematic,
was read block by block and between blocks. The loop case was rerun on the loop testbench at
ss_cold, and the CI time comes from a clean-clone run of ``.ci/run`` under ``time``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 26 40

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 1
     - At ss_cold, code 255, the loop gain crossed 0 dB once at 27.6 MHz (112 degrees of margin)
       but stayed between -1.1 and -0.97 dB from 50 to 100 MHz while its phase fell to -115
       degrees: gain margin 8.2 dB, minimum of abs(1 + L) 0.49. About 1 dB more gain in that band
       moves the crossing to 105 MHz and the margin to 59 degrees.
     - Above the Miller zero the op-amp's gain rolled off at a pole set by Rz and the gate of M6.
       M6 is 24/0.25 instead of 128/0.5, which raises that pole, and the drawn Cf is made smaller
       by the plate fringe that extraction adds. The margin is judged at every 0 dB crossing.
     - loop testbench at five corners on the extracted front end: rows phase_margin (60 degrees at
       every crossing), loop_gain_margin (10 dB), loop_min_return (0.7) and phase_margin_clamped
       (45 degrees); tia testbench, row tia_phase_margin of the drawn stage.
   * - 2
     - Each clamp replica in the bias cell is a feedback amplifier (error pair, follower and a
       resistor back to the pair's input) driving a clamp gate, and no testbench broke its loop.
     - benches/bias.sp injects an AC current pair across each replica's feedback resistor, with a
       closed-loop tia on vgn and vgp, and takes the margin at every 0 dB crossing. Both loops have
       87 to 93 degrees, set by the hold capacitors on vgn and vgp.
     - bias testbench: each replica loop broken at its error-pair input and loaded by the clamp
       gates, row replica_phase_margin (at least 60 degrees) at five corners.
   * - 3
     - At ss_cold the high replica's output vgp sat at 84 mV, with M20 at the edge of triode and xp
       12 mV away from vcm.
     - M19 and M20 are 8/1 instead of 1/1, which raises the replica's loop gain at ss_cold from 12
       to 20 dB and takes the xp error to 7.0 mV. sp was not raised, because that moves the clamp
       onset and costs rail margin.
     - bias testbench, which prints vgp and the xp error at every corner; tia rows tia_clamp_low and
       tia_clamp_high.
   * - 4
     - The balanced decision case could not fail: its level was the threshold measured to 2.5 nA,
       which is 4 to 7 mV at the latch and resolves in 1 to 2 ns.
     - The decision testbench bisects each static threshold to 4.9 pA in a session that starts at its
       own code, and the balanced cases sit at the middle of the last bracket.
     - decision testbench, row decision_balanced_rdy at five corners.
   * - 5
     - Each leaf schematic was a grid of devices with a label on every pin, typed out by a Python
       writer, so it could not be read as a circuit in xschem.
     - Each schematic is drawn with wires in the customary arrangement and edited directly, and the
       writer is deleted.
     - netgen: every redrawn netlist matches the one it replaces (design notes, "Redrawn
       schematics").
   * - 6
     - A clean-clone run of ``.ci/run`` took 266 CPU minutes (offset 162, sweep_trim 50, decision
       20, loop 16), which is over the 120 minutes of CI on a 2-core machine.
     - The simulated tester halts one transient after every strobe and bisects each transition
       (11 strobes where the ramps took 64), the trim scan steps from code 0, the sweep runs
       at a 2 ns maximum step, and the loop, latch and tia testbenches were made cheaper, with no
       corner, sample or case fewer.
     - CPU time of a clean-clone run, design notes, "CPU time of the testbenches".

Cases met while the logic, the model and the flow were built
------------------------------------------------------------

These cases were found while the trim register, the test mode, the error and noise model and the
sequencer's flow were built, by reading the port table and the logic against each other and by the
runs named in the design notes. They are listed here with the first cut's cases because each changed
what a part does or what a user must do.

.. list-table::
   :header-rows: 1
   :widths: 4 30 26 40

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The rdy edge that enters test mode registers the abandoned conversion's trial. An eoc pulse
       there runs into the first mid-scale decision's pulse, and a tester counts one pulse too few.
     - eoc in test mode is a toggle on rising rdy, moved only in the TEST state, against its copy on
       falling rdy, gated with the synchronised reset.
     - logic bench: test mode entered and left mid-conversion, one eoc pulse per decision; planted
       fault test_eoc_copy_on_rising_rdy (row logic_bench).
   * - 2
     - A trim code written with trim_we reaches the trim DAC only at the next rdy edge, and the trim
       source then kicks its bias line, so a decision read right after the write belongs to the old
       code or to a moving one.
     - The tester holds trim_we for one strobe and each code for two strobes, and reads the second;
       the datasheet gives the same sequence on the macro's pins.
     - offset and sweep_trim benches, which trim through test, trim_we and decision (rows
       offset_trimmed and codes_trimmed).
   * - 3
     - The sequencer samples cmp on rdy, and cmp is held by the SR latch only until the next
       decision. Without a bound on when cmp may change, the flow's hold check judges either a race
       that cannot happen or none at all.
     - cmp's input delay is at least half a period, because the next decision starts at the next
       rising clk edge, and at most a period less 1.4 ns.
     - flow bench: hold slack at the fast corner and setup slack at the slow corners with a 5 %
       derate (rows flow_hold_slack and flow_setup_slack).
   * - 4
     - A comparison that resolves just before clk falls gives rdy a short pulse, and static timing
       does not bound its width against the flops' minimum pulse width.
     - None in this work; the datasheet lists it as a known limit.
     - latch bench counts rdy edges near balance (row latch_double_rdy); no testbench measures the
       shortest rdy pulse.
   * - 5
     - The macro leaves reset with the DAC at code 0 and goes to code 128 in test mode; the DAC bias
       line then takes about 3 us to settle, and a threshold read in the first microseconds is about
       8 nA low.
     - The datasheet's trim procedure waits 10 us in test mode before the first read. The
       testbenches wait four strobes, so their offset before trim carries this error.
     - runs by hand at tt on one sample (design notes, "Threshold of the macro below that of the
       core"); no testbench in CI.
   * - 6
     - signoff starts ngspice with ``set ngbehavior=hsa``, which changes the mismatch draw, so the
       sample of ``make trim`` or ``make model`` with a given seed is none of signoff's samples.
     - The README and the datasheet say so; the model's figures in the datasheet come from the
       signoff runs.
     - model bench at five corners and two samples under signoff (rows model_threshold and inl).
   * - 7
     - The flow timed setup only with the kit's ss cells at 100 C. At 1.60 V they are slower at
       -40 C, where the routed block has 0.278 ns of setup slack against 0.452 ns hot, so the worst
       setup slack was not judged.
     - The flow testbench times ss at -40 C and 1.60 V as a third corner and takes the worst.
     - flow bench, row flow_setup_slack.

Findings of the review of the drawn front end, the model and the logic
----------------------------------------------------------------------

The signed-off converter, with the tia, preamp and latch drawn and extracted, was read once as
analog design and once for the strength of its verification, with runs outside the project on the
extracted front end. The plan for the repairs and for drawing the rest of the core was then read
against these findings (30 to 34). The numbers follow the plan's own review. The covering runs are
those of the CI run named in the README unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Above the Miller zero the op-amp's gain levelled off at about gm1 times Rz (Rz about
       9 kOhm), and with Cf / (Cf + Csum) near 0.17 the loop gain on that shelf was about 0.6: a
       minimum of abs(1 + L) of 0.709 at ss_cold against 0.7, moved by 0.02 by the MIM fringe
       alone, and 46.4 degrees with a clamp conducting at ss_hot_lowrc against 45.
     - serious
     - Rf is 17 kOhm with Cf 1.7 pF, the 1.5 pF capacitor on the summing node is gone, Rz (about
       2.3 kOhm) only cancels the second pole, M6 is 40/0.3, and the clamp drains reach the summing
       node through an 11 kOhm and 1.1 pF low-pass. The own rows are raised to 0.8 and 55 degrees.
     - loop testbench at five corners on the extracted front end, rows loop_min_return (0.8) and
       phase_margin_clamped (55 degrees); double injection at ss_cold and ss_hot_lowrc by hand
       (design notes, "Loop gain by double injection").
   * - 21
     - Nothing held the residue at the strobe below the decision row's 0.5 LSB; with the residue
       given 150 ns instead of 245 ns the code-128 threshold moved by 84 nA.
     - minor
     - A testbench drives the DAC pins 5 ns after the strobe, steps from codes 0 and 255 to codes
       128 and 64, and compares the residue at the next strobe with one settled from an operating
       point.
     - settle testbench, own row settling (31.25 nA) at five corners on the extracted front end.
   * - 22
     - The DAC's unit gate line (over 100 pF) was charged by the 2 uA reference alone: on a supply
       ramp it took about 30 us to settle and every conversion up to 33 us was wrong, and no
       testbench started from a ramp. The same line made the first test-mode read after reset
       about 8 nA low.
     - serious
     - The reference has 32 units on 8 uA, which recovers the line with a time constant of 0.84 to
       1.02 us, and a self-timed kick in the bias cell charges the line on power-up and is off once
       a unit on the line carries more than the detector's current. No device lies between the
       reference's gate and the units' gates.
     - startup testbench on the macro, own row startup (10 us) at tt, ss_cold and ff_hot, the
       slowest corners; DAC testbench, own row dac_startup_kick_off (0.1 nA); the first test-mode
       read by hand (design notes, "Gate line started over tens of microseconds").
   * - 23
     - The 8-unit reference scaled every unit by its own mismatch, about 0.21 % sigma, so after a
       mid-scale trim the full-scale error was about 67 nA sigma, 0.8 LSB at 3 sigma, and the code
       rows, which run without mismatch, never saw it.
     - serious
     - 32 reference units on 8 uA halve the sigma. A gain trim was not taken, because it would need
       a second forced code and a second register.
     - DAC testbench, row dac_gain_error, on nominal devices only. No row draws the reference's
       mismatch yet: the model's gain error and transfer yield over its instances are not built.
   * - 24
     - The model's threshold check compared the converter's DC balance with itself, so doubling Rf
       or tripling the preamp gain passed the 20 nA limit.
     - serious
     - Not repaired yet: the model is to take its parameters from the blocks simulated on their own
       and to be compared with the converter at several codes and trim codes.
     - not yet covered; row model_threshold still compares the converter with itself.
   * - 25
     - The trim yield kept one sample's comparator offsets for all drawn instances, and the decision
       noise stopped at 5 MHz where the loop crosses near 30 MHz.
     - medium
     - Not repaired yet.
     - not yet covered.
   * - 26
     - No planted fault moved a figure of the model, and the model's stretch rows gate nothing.
     - medium
     - Not repaired yet.
     - not yet covered.
   * - 27
     - tia.sp never checks that the output is inside the settling band at the end of its window,
       and a clamp measure that fails keeps the other clamp's value.
     - minor
     - Not repaired yet.
     - not yet covered.
   * - 28
     - The preamp's outputs were routed unequally (1.5 fF more on outn, most of it to tail2), and
       the latch's kick at each strobe turned that into a threshold 5.8 to 9.1 mV off its own
       testbench's in the converter. vcm came through the bench's 1 kOhm with nothing on the macro.
     - minor
     - The outputs run on tracks of the same span between vss shields, and 2.9 pF of MIM in the
       preamp holds vcm. The rest of the +18.5 to +28 mV was the latch's own mismatch, which its
       testbench does not draw.
     - preamp configuration (DRC, LVS, preamp_gain); the trace by hand with benches/latch_trace.py
       at five corners, within 0.15 mV of the latch testbench (design notes, "Latch offset in the
       converter").
   * - 29
     - The tester's decision and edge readers, its pin waveforms, the model testbench's balance
       arithmetic and the flow report readers had no tests.
     - minor
     - Not repaired yet.
     - not yet covered.
   * - 30
     - A buffer that speeds up the gate line adds its offset to every unit: 1 mV is a 1.35 % gain
       error, and a precharge alone leaves the line's 3 us recovery.
     - serious
     - No buffer between the reference and the units. The 32-unit reference recovers the line in
       about 1 us, and the kick that starts it is off in operation. Dummy units tie gate, drain and
       source to vss, which the DAC generator states for the layout to come.
     - DAC testbench rows dac_gain_error and dac_startup_kick_off; startup row.
   * - 31
     - A start-up row with the ss supply reached only at the ramp's end, inputs near full scale and
       the run length left to the bench could pass a dead DAC.
     - serious
     - t0 is vdd crossing 1.70 V, the references are final by then, clk runs from time zero, rst_n
       is released at t0 + 0.5 us, and the inputs change every conversion within 200.5 to 250.5
       LSB, up to t0 + 20 us.
     - startup testbench; on the eight-unit reference it read 255 on every conversion and gave no
       start-up time at all (design notes).
   * - 32
     - The latch flipped 18.5 to 28 mV off its own testbench in the converter, most of the model's
       20 nA at the input, and thresholds stepped through codes in one session carried the gate
       line's recovery.
     - serious
     - The unequal preamp outputs are mirrored (finding 28), which brings the latch in the
       converter within 0.15 mV of its testbench with the same draw. The model's rework, with a
       session per point, is not built yet.
     - the trace by hand at five corners (design notes, "Latch offset in the converter").
   * - 33
     - The CPU budget could not hold a power-up testbench at five corners, six model thresholds in
       their own sessions and a model fault.
     - serious
     - The whole CI is held under 180 CPU minutes, and the startup testbench runs at its three
       slowest corners with the reason beside the row.
     - CPU time of the clean-clone run named in the README.
   * - 34
     - C-only extraction hides the DAC's own IR drops, and a missing gate-line strap changes no row.
     - serious
     - Not repaired yet: the DAC array is still a schematic.
     - not yet covered.

Findings of the review of the start-up and margins repairs and of the plan for the hard macro
---------------------------------------------------------------------------------------------

The repaired converter was read as analog design, with runs outside the project on the extracted
front end (35 to 37). The plan for the DAC repair and the hard macro was then read against the
specification, the findings and the locked limits, by hand calculation only (38 to 41). The covering
runs are those of the CI run named in the README unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - Every bit that switched moved its switch node by a few hundred millivolts, and the step
       coupled through the cascode's gate-drain capacitance into the iref net, which fed the unit
       gate line through the bias resistor. The line recovers in about 1 us, so the droops of a
       conversion added up: in a conversion climbing from code 0 the DAC was 28.96, 53.91, 60.34,
       56.42 and 27.27 nA short at trial codes 128, 192, 224, 240 and 255 at ff_hot (13.03, 23.58,
       25.66, 23.18 and 9.90 nA at tt), while the settling row, which stepped once from rest, read
       28.7 nA.
     - serious
     - The bit cascodes and the reference cascode take their gate from vcas, a line of their own
       made in the bias cell by a cascode replica at the cascodes' current density over a 0.42 V
       resistor drop, with about 1.8 pF of MIM to vss. The iref net now feeds only the gate line's
       resistor and the trim DAC's cascodes, and the unit drains sit at about 0.42 V in place of
       0.28 to 0.33 V. The same climbing conversion gives 6.53, 7.66, 4.09, 0.25 and -4.04 nA at
       ff_hot (2.53, 2.82, 1.38, -0.09 and -1.70 nA at tt).
     - settle testbench over whole conversions (from codes 0 and 255, the paths of 85.5 and 170.5
       LSB after conversions at 0 and at 255, and the steps from rest), row settling (31.25 nA)
       at five corners on the extracted front end; planted fault dac_cascode_on_iref, which that
       row catches and the steps from rest alone do not. Before and after runs by hand of commits
       f55ebd3 and db7aab1 (design notes, "DAC current droops through a conversion").
   * - 36
     - The DAC array is still a schematic with 2 fF estimated on each switch node, and about 0.8 nA
       per fF of coupling from the bit-7 switch node into the iref net would have used up the old
       margin.
     - serious
     - The fix of finding 35 moves that coupling onto vcas, which is held by the replica and its
       capacitor. The drawn DAC's extracted coupling is not in any row yet.
     - not yet covered for the drawn DAC, which is not drawn.
   * - 37
     - The datasheet asked for iref, ibias and vcm at their final values by t0, while every
       conversion from the first after reset was right with all of them ramped with the supply and
       with a 20 us supply ramp.
     - minor
     - The datasheet states the power-up conditions that were run: the start-up testbench's case
       and the cases run by hand, each with its run.
     - startup row (10 us) at tt, ss_cold and ff_hot; runs by hand named in the datasheet's
       power-up section.
   * - 38
     - The macro row as first planned (three inputs within 1 LSB) passed a crossed or dead low bit,
       never exercised the trim path, and simulated a netlist other than the one LVS matches.
     - serious
     - Not repaired yet: the locked row macro_codes asks every code exact at 84.5, 85.5, 170.5 and
       250.5 LSB; the macro is not assembled.
     - not yet covered.
   * - 39
     - More capacitance on the gate line is no remedy for the droop: the droops add up, and the
       line would need about 2.85 times its 110 pF, which puts the start-up past its row.
     - serious
     - The charge is kept off the gate line (finding 35); no capacitance was added to it.
     - settling row over whole conversions; startup row.
   * - 40
     - The macro row's CPU was underestimated: the logic as transistors makes the extracted macro
       about 2.9 times the analog core, about 5 CPU minutes a corner.
     - medium
     - Not repaired yet: the macro row is to run at ss_cold and ff_hot only, with its CPU in the
       design notes' table.
     - not yet covered.
   * - 41
     - The loop testbench breaks the loop at the tia's input, which in the macro is one net with
       the summing node, so no testbench can run the loop on the flat extracted macro.
     - minor
     - Not repaired yet: a command testbench is to take the summing node's capacitance from the
       extracted macro and rerun the loop testbench with it.
     - not yet covered.
   * - 42
     - The datasheet showed the model threshold row as met against the transistors, though the
       check cannot fail.
     - minor
     - The datasheet's status and text, and the README's row, say so.
     - no test; the datasheet generator prints the status.
