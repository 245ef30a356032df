Design notes
============

These notes record each design failure met while the converter was built and drawn, with its
cause and fix, and the CPU time that each testbench run takes. A figure in a note on a design failure
comes from a run of a block or converter testbench, or of a reduced deck, made while that fix was
built, on the schematic unless the note says extracted; most notes do not name that run further. The
figures that stand now are those of the CI run named in the README.

CPU time of the testbenches
---------------------------

Each ngspice run uses one thread. The whole run of ``.ci/run`` on a clean clone of commit 14278c4,
with an empty HOME, took 1492 s on 8 cores and 144.6 CPU minutes (142.5 user and 2.1 system, from
``time``), against the budget of 180 CPU minutes. The run of commit 3383e35, before the settle
testbench took whole conversions, took 137.0, and the run of commit af75ec3, before the start-up and
settle testbenches, 136.0; whole-run CPU times here vary by about 20 %. The command testbenches
except flow print the CPU time of their own simulations, and the table gives those figures of the
run of commit 14278c4; for the deck testbenches and flow it gives the time from the first to the last
file written in each run folder under build/signoff/isar/spec, which with every core busy is close
to, and no less than, the CPU time.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs in CI
     - Time per run
     - Total
   * - offset
     - 20
     - 52 to 156 CPU-s
     - 37.1 min
   * - sweep_trim
     - 5
     - 200 to 224 CPU-s
     - 17.9 min
   * - settle
     - 5
     - 149 to 184 CPU-s
     - 13.5 min
   * - decision
     - 5
     - 110 to 118 CPU-s
     - 9.5 min
   * - loop
     - 5
     - 91 to 117 s
     - 8.6 min
   * - model
     - 10
     - 46 to 55 CPU-s
     - 8.3 min
   * - startup
     - 3
     - 155 to 163 s
     - 8.0 min
   * - sweep
     - 1
     - 230 s
     - 3.8 min
   * - tia
     - 5
     - 41 to 50 s
     - 3.7 min
   * - dac
     - 5
     - 10 to 68 s
     - 3.7 min
   * - dnl
     - 20
     - 10 to 13 s
     - 3.7 min
   * - flow
     - 1
     - 142 s
     - 2.4 min
   * - latch, preamp, bias, noise
     - 5 each
     - 9 to 11 s, and under 2 s
     - 1.1 min
   * - logic
     - 1
     - under 1 s
     - under 0.1 min

The four planted faults took 463 s of wall time in the same run (signoff's faults check), against
113 s for three before: the new fault dac_cascode_on_iref reruns the settle testbench at the five
corners, about 13 minutes of CPU. The settle testbench grew from 23 to 26 s a run to 149 to 184 s,
because it now runs nine whole conversions (92 strobes) beside its steps from rest. Its settled
values come from operating points and its transimpedance from mid-scale only, which took about a
fifth off a run (see "Settle testbench over whole conversions"). The start-up testbench is a 22 us
macro transient at each of its three corners. The loop testbench sweeps the residue 80 uA past
balance (see "Loop testbench sweep past full scale"), and the DAC testbench takes up to 68 s where
the kick's switch makes its DC sweep step gmin.

The configurations of the drawn tia, preamp and latch add their DRC, LVS and extraction (seconds)
and their block rows at five corners (53 s, 10 s and under 10 s of wall time for the three runs of
spec). The first cut took 266 CPU minutes (offset 162, sweep_trim 50, decision 20, loop 16), and
these levers brought it down, with no corner, sample or case fewer:

- The simulated tester keeps one ngspice session in pipe mode for each corner and sample, halts it
  100 ns after every strobe, and steers the sense current and trim code from each decision. A
  transition takes 11 strobes by bisection (8 near an expected value) where the coarse and fine
  ramps took 64, and each session loads the models once.
- The trim scan steps the code from 0 to the flip and decides the code above it, instead of all 32
  codes.
- The sweep runs with a maximum step of 2 ns instead of 0.5 ns, which gave the same 12 codes, and
  the simulated tester at 5 ns, which gave the same transitions and decisions as 2 ns.
- The loop testbench finds its clamp currents from one DC sweep per code instead of bisections of
  operating points, and the latch testbench runs with trtol = 1 and a 1 ns maximum step.

Transimpedance stage and bias
-----------------------------

Clamped loop unstable
   With 30 uA in the low clamp the loop had 18 degrees. A conducting clamp feeds current from the
   output into the capacitive summing node, so the loop holds two integrators. The Miller zero
   resistor was raised to about 9 kOhm and each clamp got a series res_high_po (about 6 kOhm on the
   NMOS clamp, 3 kOhm on the PMOS clamp). The worst clamped margin was then 49 degrees
   (ss_hot_lowrc); the CI run of commit 47a21a3 gives 48.3 degrees there.

Flat loop gain at ss_cold
   A zero resistor of L = 30 um held the loop gain near 0 dB up to 120 to 140 MHz at ss_cold and gave
   38 to 46 degrees with the clamps off. It was shortened to L = 27 um and the first-stage mirror was
   enlarged. A capacitor across the zero resistor removed the flat region but cut the clamped margin to
   36 degrees, so it was not kept.

Clamp onset moved to 0.2 V
   With the clamp onset 0.3 V from vcm the output came within 0.126 V of vdd at ss_hot_highrc with
   64 uA in the high clamp. The onset is set by a current from ibias through a res_high_po, which grows
   by about 17 % at high resistance. The onset was lowered to 0.2 V, which gives 0.161 V at the worst
   corner. This differs from the 0.4 V of the plan.

Op-amp offset
   The 16/0.5 PMOS mirror gave 1.99 mV sigma. A 32/1 mirror gives 1.19 mV (30 samples at tt).

Margin lost with the real DAC on the summing node
   The stage was designed with 1 pF standing for the DAC's drains on the summing node. The DAC puts
   only its eight steering drains there, so the feedback factor at high frequency rose towards
   Cf / (Cf + 2 pF), and the converter loop bench gave 25 degrees at ss_cold and 49 degrees at
   ss_hot_highrc. A 1.5 pF MIM capacitor from the summing node to vss inside the tia restores the
   design point: 112 degrees at ss_cold and 104 degrees at ss_hot_highrc, with settling of 119 ns at
   ss_cold and noise of 17.2 nA (runs of `signoff sim` on the schematic, 2026-12-24).

Gain shelf above the Miller zero
   At ss_cold, code 255, the loop gain stayed between -1.1 and -0.97 dB from 50 to 100 MHz, with a
   gain margin of 8.2 dB and a minimum of abs(1 + L) of 0.49. Above the zero the op-amp's gain levels
   off at about gm1 times Rz and rolls off at a pole set by Rz and the capacitance of d2, which is
   mostly the gate of M6. A lower Rz with or without a larger Cc, less tail current, more Cin, Cf
   and Cin scaled together, and more clamp degeneration each cut the clamped margin at ss_hot_lowrc
   below 45 degrees (it was 46.3 degrees before), and more degeneration also took the low clamp's
   rail margin to 0.07 V. M6 was shrunk from 128/0.5 to 24/0.25, which raises the pole and also
   raised the clamped margin. On the schematic the loop testbench then gives 14.5 dB and 0.721 at
   ss_cold and 47.9 degrees clamped at ss_hot_lowrc. Extraction took the minimum of abs(1 + L) at
   ss_cold to 0.701, mostly through the plate fringe across Cf, so the drawn Cf is 19.5 um square,
   which gives 0.709 with 46.4 degrees clamped at ss_hot_lowrc. Both are thin margins.

High clamp replica at its output limit
   At ss_cold the high replica's output vgp sat at 84 mV with M20 at the edge of triode, and xp was
   11.8 mV from vcm. M19 and M20 were widened from 1/1 to 8/1, which raises the replica's loop gain
   there from 12 to 20 dB: xp is 7.0 mV from vcm and vgp is 78 mV.

Compensation without the gain shelf
   Both thin margins of "Gain shelf above the Miller zero" came from the same place. The 9 kOhm
   zero resistor put a left-half-plane zero near 30 MHz, which gave the phase that the loop needed
   with a clamp conducting, and above it the gain levelled off at gm1 times Rz. The 1.5 pF of C8 held
   the feedback factor Cf / (Cf + Csum) near 0.17, so the feedback network's pole and zero were six
   times apart. The stage was reworked so that the zero resistor only cancels the second pole, the
   feedback factor rises to about 0.4 with no capacitor on sum, and a conducting clamp no longer
   costs most of the phase at the crossover. The sizes are:

   .. list-table::
      :header-rows: 1

      * - Device
        - Before
        - After
        - Reason
      * - R2, Rf
        - L 122, 39 kOhm at tt
        - L 52, 17.2 kOhm at tt
        - less clamp transconductance times Rf (see "A conducting clamp is a transconductor")
      * - C2, Cf
        - 19.5 um square, 0.8 pF
        - 29 um square, about 1.7 pF
        - keeps Rf Cf near 30 ns for settling, and the feedback factor near 0.4
      * - C8, Cin
        - 27 um square on sum
        - removed
        - the feedback network's pole and zero come within 2.5 times of each other
      * - C1, Cc
        - 17 um square
        - 19 um square
        - gain-bandwidth down to 54.8 MHz at ss_hot_highrc, for a crossover of 25 to 34 MHz
      * - R1, Rz
        - L 27, about 9 kOhm
        - L 7, about 2.3 kOhm
        - the zero lands near the second pole at every corner (see "Zero resistor against corners")
      * - M6
        - 24/0.25
        - 40/0.3, eight units
        - more gm for the second pole; L sets the systematic offset (see "Systematic offset of M6")
      * - R4, R3
        - L 18 and 9
        - L 28 and 13
        - less clamp transconductance, with both rail margins above 0.16 V
      * - R5 and C3
        - none
        - L 34, about 11 kOhm, and 29 x 19 um, about 1.1 pF
        - the clamp drains reach sum through a 12 ns low-pass (see "Clamp current filter")

   The op-amp keeps its pair, mirror, tail and output current: its supply current is 200 uA at tt as
   before, and the sweep testbench gives 312.3 uA for the converter in both designs. Its offset was
   taken from 100 mismatch samples at tt of the stage alone as a follower (runs by hand, seeds 1 to
   100): 1.20 mV sigma before and after, with a mean of 0.21 mV before and 0.29 mV after.

   The loop, tia, settle and noise figures below come from ``signoff sim -j 2 signoff/isar.toml loop
   tia settle noise --corner tt,ss_cold,ss_hot_lowrc,ss_hot_highrc,ff_hot`` with the extracted front
   end: before on commit 535ed21 (settle on commit 1f33dfc, the same design), after on commit
   2376fda.

   .. list-table::
      :header-rows: 1

      * - Figure, before / after
        - tt
        - ss_cold
        - ss_hot_lowrc
        - ss_hot_highrc
        - ff_hot
      * - loop: pm_deg
        - 98.4 / 82.9
        - 109.4 / 88.4
        - 83.4 / 75.1
        - 102.0 / 86.2
        - 84.2 / 76.4
      * - loop: pm_clamp_deg
        - 63.4 / 71.2
        - 73.5 / 77.9
        - 46.4 / 57.8
        - 63.1 / 67.5
        - 49.6 / 59.5
      * - loop: gm_db
        - 16.5 / 24.1
        - 14.3 / 21.7
        - 20.2 / 27.5
        - 16.2 / 23.8
        - 20.4 / 27.3
      * - loop: min_return
        - 0.773 / 0.882
        - 0.709 / 0.861
        - 0.852 / 0.873
        - 0.762 / 0.884
        - 0.853 / 0.883
      * - tia: rf_kohm
        - 39.0 / 17.2
        - 43.6 / 19.1
        - 32.9 / 14.9
        - 45.8 / 20.3
        - 34.5 / 15.4
      * - tia: gbw_mhz
        - 89.3 / 72.4
        - 83.0 / 67.3
        - 85.0 / 69.0
        - 67.5 / 54.8
        - 86.7 / 70.3
      * - tia: pm_deg
        - 98.0 / 84.7
        - 107.6 / 90.1
        - 83.0 / 76.6
        - 101.6 / 87.5
        - 85.2 / 78.0
      * - tia: clamp_low_margin_v
        - 0.272 / 0.281
        - 0.232 / 0.218
        - 0.312 / 0.341
        - 0.160 / 0.169
        - 0.290 / 0.326
      * - tia: clamp_high_margin_v
        - 0.352 / 0.347
        - 0.230 / 0.204
        - 0.289 / 0.306
        - 0.176 / 0.161
        - 0.459 / 0.475
      * - tia: settle_ns
        - 141.6 / 134.7
        - 144.1 / 159.0
        - 116.3 / 116.4
        - 186.6 / 184.5
        - 121.0 / 118.1
      * - settle: residue_na
        - 15.3 / 14.1
        - 4.8 / 12.1
        - 7.8 / 8.0
        - 3.6 / 22.2
        - 35.0 / 35.1
      * - noise: in_rms_na
        - 16.4 / 16.7
        - 16.1 / 16.4
        - 17.1 / 17.5
        - 17.2 / 17.5
        - 17.0 / 17.5

   The converter testbenches were run after the change with ``signoff sim -j 2 signoff/isar.toml
   decision dnl sweep_trim offset sweep model`` (each row's own corners and samples) on commit
   be1329e. Every row they feed is met: no wrong decision and no balanced step with more than one
   rdy edge at any corner, codes within 0 LSB untrimmed at tt and within 1 LSB trimmed (tt and
   ss_hot_highrc), offset after trim at most 16.25 nA (ss_hot_lowrc sample 4), DNL at most 0.167 LSB
   (ss_cold sample 5), model threshold within 10.08 nA (tt sample 2) and INL at most 0.35 LSB. The
   CI run of commit af75ec3 gave 11.25 nA, 0.23 LSB, 0.078 nA and 0.27 LSB for the same rows. With Rf
   at less than half, every offset in volts counts for more than twice the current: the offset
   before trim reaches 151.25 nA (91.25 nA before), and the offset with the 27 C trim code reaches
   40 nA (16.25 nA before). Half an LSB is now 2.1 mV at tia_out at tt and 1.9 mV at ss_hot_lowrc,
   against 4.9 and 4.1 mV, so the preamplifier and latch see less than half the signal. The noise
   testbench integrates at tia_out, which leaves the preamplifier out. The same .noise taken at the
   preamplifier outputs (runs by hand of the two noise decks at tt and ss_hot_highrc) gives 16.4 and
   17.3 nA before and 17.1 and 17.9 nA after. Most of it is the DAC's at full scale, and the stage's
   own share grows from 3.9 to 4.9 nA at ss_hot_highrc.

   .. figure:: design_notes_decision.png

      tia_out around a full-scale step at ss_hot_highrc, the slowest corner, before and after
      (``signoff sim signoff/isar.toml decision --corner ss_hot_highrc``, extracted front end, on
      commit 1f33dfc and in the converter run of commit be1329e above). At the next strobe the
      residues of +125 and -125 nA are 11.5 mV apart before and 5.0 mV after, which is 250 nA times
      Rf at this corner in both. The plot is drawn by ``python3 doc/design_notes_plot.py`` from the
      two runs' waveforms.

A conducting clamp is a transconductor
   The first reworks kept Rf near 20 kOhm with Cf 1.6 pF and had no further change to the clamps,
   and they gave 42 to 50 degrees with 30 uA in a clamp at ss_hot_lowrc while the clamps-off margin
   was 60 to 74 degrees. A clamp's drain sits on sum and its source follows out through its
   degeneration, so it feeds a current Gc times v(out) into sum that does not depend on v(sum). The
   feedback factor then starts at 1 + Gc Rf at low frequency, and its zero moves up by the same
   factor, from 1 / (2 pi Rf Cf) to about 12 to 28 MHz, close to the crossover. Smaller Csum / Cf
   alone does not move that zero. More degeneration lowers Gc but pushes out towards the rails: with
   R3 at 8 kOhm and Rf at 20 kOhm the high clamp left 0.09 V to vdd at ss_hot_highrc. A capacitor from
   each clamp source to vss did not help, because the transistor's own 1 / gm shunts it, and it
   loaded the output.

Clamp current filter
   The clamp drains now reach sum through R5 (11 kOhm) with C3 (1.1 pF) to vss at their common node,
   so above about 13 MHz a clamp's current goes into C3 and sum sees R5 to ground. With a clamp
   conducting, the feedback factor keeps its phase near the crossover, and the margin with 30 uA in a
   clamp at ss_hot_lowrc rose by about 10 degrees on the schematic (51 to 62 degrees in one trial). C3 charges to the clamp
   current times R5, and that charge returns into sum when the clamp lets go. With 1.8 pF and Rf at
   20 kOhm with Cf 1.6 pF, the output overshot after the clamp released and tia_settling reached 246 ns
   at ss_hot_highrc. Rf of 17 kOhm with Cf 1.7 pF and 1.1 pF for C3 gives 184.5 ns there. The
   residue of the settle testbench at ss_hot_highrc rose from 3.6 to 22.2 nA, on the step from code
   255 to code 64, which starts from the largest clamp current of the four steps.

Zero resistor against corners
   Rz of about 1.3 kOhm, close to 1/gm of M6, left the zero far above the second pole, which sat near
   75 MHz at ss_hot_lowrc against a crossover of 33 MHz, and gave 60 degrees with the clamps off there. Rz of
   4 kOhm gave 74 degrees there, but at ss_cold Rz is higher and 1/gm of M6 lower, so the zero fell
   below the second pole and the shelf came back, with a minimum of abs(1 + L) of 0.79. Rz of
   2.3 kOhm, with the wider M6, holds 0.861 at ss_cold and 57.8 degrees clamped at ss_hot_lowrc.

Systematic offset of M6
   Widening M6 to 48/0.25 for more gm raised the op-amp's systematic offset at tt from 0.1 to 0.75 mV
   (operating points of the stage alone as a follower), because its gate voltage at 160 uA fell below
   the mirror's, and it would have taken about 45 nA of the trim range. 40/0.3 gives 0.19 mV and
   costs about 1.5 degrees of clamped margin.

Loop testbench sweep past full scale
   With Rf near 17 kOhm, Rf carries a larger share of the residue, and 30 uA in a clamp needs a
   residue of 60 to 71 uA. The loop testbench swept only 48 uA and reported that it never reached
   30 uA. It now sweeps 80 uA from balance, beyond full scale, so the 30 uA case is still judged at
   every corner. A run takes 95 to 132 s instead of 67 to 86 s (runs of commits 535ed21 and 2376fda
   above, timed from the files of each run folder).

Loop gain by double injection
   The loop testbench drives the op-amp input from an ideal source and leaves the input's own
   capacitance off the summing node. benches/loop_injection.sp breaks the loop at the same point with
   a series voltage source and a current source into the op-amp side, and combines both injections
   as Middlebrook does. It is run by hand in the folder of one corner of a loop run, as its first
   lines say, and takes 3 to 4 CPU-s. On the loop run of commit 2376fda above:

   .. list-table::
      :header-rows: 1

      * - Code 255, clamps off
        - Loop testbench
        - Double injection
        - Series voltage injection alone
      * - ss_cold, 1 MHz
        - 35.27 dB, -107.9 deg
        - 35.20 dB, -108.7 deg
        - 35.27 dB, -107.9 deg
      * - ss_cold, 10 MHz
        - 9.50 dB, -95.9 deg
        - 9.24 dB, -96.5 deg
        - 9.46 dB, -95.3 deg
      * - ss_cold, 100 MHz
        - -8.09 dB, -106.2 deg
        - -8.49 dB, -107.0 deg
        - -8.66 dB, -100.0 deg
      * - ss_cold, crossover and phase margin
        - 33.2 MHz, 88.5 deg
        - 31.8 MHz, 88.0 deg
        - 32.8 MHz, 90.7 deg
      * - ss_cold, minimum of abs(1 + L)
        - 0.862
        - 0.867
        - 0.916
      * - ss_hot_lowrc, crossover and phase margin
        - 26.6 MHz, 75.6 deg
        - 25.6 MHz, 75.1 deg
        - 26.1 MHz, 77.7 deg
      * - ss_hot_lowrc, minimum of abs(1 + L)
        - 0.876
        - 0.877
        - 0.917

   The loop testbench agrees with the double injection within 0.5 dB and 1 degree up to 100 MHz,
   and within 0.5 degree of phase margin. Its crossover is 4 % higher, because the op-amp's input
   capacitance is left off the summing node. The series voltage injection alone is 3 degrees
   optimistic at the crossover and wrong above 100 MHz.

tia configuration without the DAC unit
   The tia testbench biases the stage from the bias cell, whose new gate-line port it loads with one
   DAC unit on 250 nA. The tia's own configuration included only the bias cell's netlist, so in the
   clean-clone run of commit 14100d4 every corner of tia_phase_margin stopped with "unknown subckt"
   and signoff/tia.toml failed while the converter configuration passed. The configuration now
   includes the DAC unit's netlist as well.

Residue at the strobe at ff_hot
   The settle testbench gives 35 nA at ff_hot, over its 31.25 nA, before and after the change (35.0
   and 35.1 nA). At the strobe the summing node is within 1 uV of its settled value, and the residue
   is the DAC's: 245 ns after a step from code 0 to code 128, iref is still 1.7 mV and dac_vbn
   0.12 mV below their settled values (run by hand of the ff_hot deck of commit 2376fda with iref,
   dac_vbn and sum saved). The reference line recovers over microseconds, as in "Threshold bisected
   right after a full-scale step".

   With the 32-unit reference of "Gate line started over tens of microseconds" the same testbench
   gives 28.7 nA at ff_hot, within the row, and 6.6 to 22.5 nA at the other corners (``signoff sim
   -j 7 signoff/isar.toml startup settle loop tia dac bias noise`` at the five corners, commit
   0301f34). A run by hand of that ff_hot deck with the nets saved puts the summing node within
   0.3 uV of its settled value at the strobe, iref 0.07 mV and dac_vbn 61 uV below theirs, so the
   residue is still the gate line's recovery, now with a time constant of about 1 us. This is the
   thinnest converter row, at 92 % of its limit.

Preamplifier and latch
----------------------

Latch decided low for every positive input
   The NAND SR latch hung directly on the StrongARM outputs. Its input load depends on the stored
   state, so the core saw an asymmetric load, and kickback through the source resistance flipped the
   input during a short integration phase. Two inverters per side now buffer the outputs and the tail
   was reduced to W = 2 um. The latch bench counts no wrong decision at any corner.

rdy too close to cmp
   rdy rose only 80 to 120 ps after cmp at tt. Two L = 1 um inverters in the rdy path give 0.9 to
   1.3 ns of lead.

Preamplifier offset
   The first pair of W/L 10/0.5 gave 3.05 mV sigma. W/L 20/1 gives 1.46 mV (30 samples at tt).

vcm held on the macro
   The vcm pin is driven through 1 kOhm, which the datasheet allows, and the macro had nothing to
   hold it. At each strobe the latch's kick reached vcm through the preamp's reference input and the
   op-amp's + input, +0.49 mV at its peak and gone within 5 ns. Two MIM capacitors of 24 x 30 um (C1
   and C2, 2.9 pF with 1440 um2 of top plate) now tie vcm to vss inside the preamp, in the free area
   left of its load resistors. With the pin's 1 kOhm they give a time constant of 3 ns, which has
   long settled by the next strobe, and they cut the kick to +0.044 mV, a tenth. These kicks come
   from the converter deck that benches/latch_trace.py writes, run by hand at balance with a 0.05 ns
   maximum step (tt, nominal devices, commits 535ed21 and f880f87). A vcm driven through 1 mOhm instead
   moved the latch threshold by at most 0.14 mV before the capacitors (ff_hot) and 0.07 mV after, so
   vcm's impedance was not the cause of the latch offset in the converter (see "Latch offset in the
   converter" under "Error and noise model"). The extracted preamp keeps its rows at the five
   corners: gain 38.3 to 85.1, common mode 0.44 to 0.58 V below vdd and bandwidth 49.4 to 68.9 MHz,
   where the first stage's 58.2 MHz at tt was 60.9 MHz before (``signoff sim -j 2 signoff/isar.toml
   preamp latch``, commit f880f87).

DAC and trim DAC
----------------

Stacked reference gave 3.7 % gain error
   The plan puts 128 unit devices in 32 strings of four as the DAC reference. In the kit's models a
   string of four 4.2/19 devices carries 4 to 8 % more than a quarter of one device at the same gate
   and drain voltage, and the ratio moves by about 7 % for 50 mV of gate voltage, so the full-scale gain
   was 3.7 % high and would drift with temperature. The reference is eight parallel unit devices, which
   gives 0.02 to 0.03 % gain error. Its mismatch is about 0.21 % of full scale (67 nA at code 128)
   against the 28 nA of the plan's offset budget. The production trim removes it at mid-scale.

Long devices have no model
   ngspice finds no model for nfet_01v8 with L of 20 um or more. The unit devices are 4.2/19.

Finger count changes the current
   A single-finger 0.5/10 pfet carried about 4.5 % less than one finger of an nf = 8 device, which gave
   13 % trim step error. Every trim source is a repeated single-finger device, and the step error is
   now at most 1.7 %.

Planted fault in the unit sink
   The planted fault dac_unit_short_length draws the unit sink with L = 1.9 um instead of 19 um, a
   slipped decimal point, so by the area rule of mismatch each unit's threshold spreads about three
   times as much. The model bench
   would see it in its bit currents and unit sigma, but the dnl testbench is the shortest that
   catches it: in the run of commit af75ec3 it gave 1.06 LSB at ss_cold sample 7, with 4 of its 20
   runs above 0.5 LSB.

Unit drains too low
   With a cascode of L = 1.2 um the unit drains sat at 0.20 V at ss_hot_lowrc and the gain error rose
   to 0.09 %. A cascode of L = 2.5 um and a longer bias resistor put them at 0.27 to 0.35 V.

Gate line started over tens of microseconds
   The unit gate line, dac_vbn, carries the gates of the 287 units of the array and its reference,
   three trim DAC units and the start-up detector. Its admittance at 10 MHz in the DAC testbench gives
   106 to 118 pF over the corners, against about 130 pF from 290 gates of 4.2/19 um at two thirds of
   8.5 fF/um2. With eight reference units the 2 uA of iref alone charged it, and then held it with a
   time constant of about 3 us. The power-up testbench on commit 535ed21 (eight units, iref 2 uA,
   ``signoff sim signoff/isar.toml startup --corner tt``) gave every one of its seven codes as 255, and
   the start-up row failed with 1000 us, its figure for no settled run of conversions:

   .. list-table::
      :header-rows: 1

      * - Time after t0
        - 0
        - 1 us
        - 2 us
        - 4 us
        - 8 us
        - 18 us
      * - dac_vbn, eight units, no kick (commit 535ed21)
        - 0.045 V
        - 0.090 V
        - 0.134 V
        - 0.217 V
        - 0.356 V
        - 0.554 V
      * - dac_vbn, 32 units and kick (commit 68af8af)
        - 0.434 V
        - 0.622 V
        - 0.618 V
        - 0.617 V
        - 0.6166 V
        - 0.6166 V

   Two changes fix it. The reference has 32 parallel units on an 8 uA iref, so the line's own
   conductance is 111 to 141 uS and its time constant 0.84 to 1.02 us (DAC testbench, five corners).
   The bias cell drives a start-up kick into the line, and nothing of it stays on:

   .. list-table::
      :header-rows: 1

      * - Device
        - W/L
        - Purpose
      * - M24, pfet on vbp
        - 1/8
        - detector current, 177 to 211 nA over the corners, below the 250 nA of a unit
      * - M25, nfet on dac_vbn
        - 4.2/19
        - detector, a DAC unit, so the threshold follows the units over the corners
      * - M26, pfet on vbp
        - 32/1
        - kick of about 30 uA, which charges the line in about 2 us
      * - M27, nfet
        - 2/1
        - switch from M26 into dac_vbn, its gate on the detector's drain (det)

   While a unit on the line would carry less than the detector current, det is high and the kick
   flows. Once it would carry more, det falls to about 60 mV and the switch's gate sits 0.5 V below its
   source, which is on the line. The reference then settles the line alone, and the kick's current
   into the line is -0.6 pA at tt and -8.3 pA at the hot corners (``signoff sim signoff/isar.toml dac``,
   five corners, commit 68af8af); own row dac_startup_kick_off holds it below 0.1 nA. The detector
   draws its 177 to 211 nA at all times. A loop that drives the reference's gates from its drain was
   not built: the kick meets the start-up row with about 4 us to spare, puts nothing between the
   reference's gate and the units' gates and needs no compensation, where the loop would need a
   compensation capacitor of tens of picofarads, its own phase-margin row and a share of the noise.
   Dummy units, which the layout adds, must tie gate, drain and source to vss, so that they add no
   gate capacitance to the line.

   The start-up time in the power-up testbench (``signoff sim signoff/isar.toml startup``, five
   corners, commit 68af8af) and where the line stood one microsecond after t0:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Start-up time
        - dac_vbn at t0 + 1 us, from its final value
        - Line within 0.3 mV after t0
      * - tt
        - 5.99 us (second conversion)
        - +5.8 mV
        - 3.60 us
      * - ss_cold
        - 5.89 us (second conversion)
        - -6.6 mV
        - 3.66 us
      * - ss_hot_lowrc
        - 3.39 us (first conversion)
        - +0.7 mV
        - 1.74 us
      * - ss_hot_highrc
        - 3.39 us (first conversion)
        - +0.05 mV
        - 0.51 us
      * - ff_hot
        - 5.83 us (second conversion)
        - +15.5 mV
        - 6.11 us

   The start-up row runs at tt, ss_cold and ff_hot, the three slowest corners, where the line lands
   furthest from its final value; the two hot slow corners start in 3.4 us. At ff_hot the second conversion read 249 for 250.5 LSB, 1 LSB from ideal, so a little
   more overshoot there would move the figure to the third conversion, 8.3 us, still within the
   10 us of the row.

Start-up kick overshoots
   The switch opens about 160 ns after the line passes the detector's threshold (tt), because det
   moves only with the small difference between the detector's two currents, while the kick raises
   the line by about 0.2 mV per ns. The line therefore lands up to 15.5 mV above its final value (ff_hot, where
   the kick is strongest and the threshold closest), and the first conversion after reset is wrong at
   tt, ss_cold and ff_hot. Two other forms were tried in a reduced deck of the DAC array and the bias
   cell, at tt, ss_cold, ss_hot_lowrc and ff_hot. An inverter pair between det and a stronger switch
   overshot by 11 to 14 mV at all four, because the kit's PMOS threshold of about 1 V puts the inverter's switching point
   low, so det still had to fall by about 1 V. A smaller switch (W/L 0.5/0.5) lightened det but starved
   the kick at 1.71 V, and left the line 19 to 27 mV low one microsecond after t0 at ss_cold and
   ss_hot_lowrc. The drawn form lands between 6.6 mV below and 15.5 mV above.

Reference mismatch left a gain error after trim
   With 0.6 % unit sigma, eight reference units set the full-scale gain to 0.21 % sigma, about 67 nA
   at full scale after the mid-scale trim, and the pins leave no room for a gain trim. Thirty-two units
   give 0.11 % sigma, about 34 nA (0.4 LSB at 3 sigma). The model's gain error for seed 7 at tt
   (``python3 benches/model.py --corner tt --seed 7``, commit 68af8af) is 0.0066 %, against -0.25 % with
   eight units. The model takes 32 reference units and an iref of 8 uA, and keeps the trim DAC's own
   eight diode units as a constant of their own.

Bias resistor scaled by the current alone
   A quarter of the old length, 46.25 um for four times the current, put the unit drains 4.5 mV
   higher (0.3073 V against 0.3025 V at tt), because the resistor's contacts do not scale with its
   length. At 45.65 um the unit drains are within 0.8 mV of where they were at every corner, 0.265 to
   0.353 V, and the reference cascode is 22.4/2.5 um, four times the old width.

Trim DAC with the larger reference
   The trim DAC takes vbn and the iref net, whose voltages the rescaled resistor and cascode keep
   within a millivolt, so it is unchanged. Its worst step error is 0.12 to 1.72 % over the corners
   (0.12 to 1.70 % before) and its range -499.9 to +469.7 nA.

   .. list-table::
      :header-rows: 1

      * - Figure (five corners unless stated)
        - Eight units, commit 535ed21
        - 32 units and kick, commit 68af8af
      * - dac_gain_error
        - 0.019 to 0.032 %
        - 0.0027 to 0.0113 %
      * - dac_output_resistance
        - 0.00017 to 0.00089 LSB
        - 0.00017 to 0.00089 LSB
      * - trim_step
        - 0.12 to 1.70 %
        - 0.12 to 1.72 %
      * - dnl, 10 samples at ss_cold and ff_hot
        - 0.23 LSB (CI run of commit af75ec3)
        - 0.137 LSB (ss_cold sample 8, commit 798b1d7)
      * - noise, tt and ss_hot_lowrc
        - 16.37 and 17.06 nA
        - 16.31 and 17.33 nA
      * - replica_phase_margin
        - 87.0 deg
        - 87.0 deg
      * - codes_typical and supply_current, tt
        - 0 LSB, 312 uA (CI run of commit af75ec3)
        - 0 LSB, 318 uA

   The other figures come from ``signoff sim signoff/isar.toml dac bias noise`` and
   ``signoff sim signoff/isar.toml dnl`` and ``sweep --corner tt``. The supply current grows by the
   6 uA of extra iref and the detector's 0.2 uA. The decision testbench gave no wrong decision and no
   balanced decision with two rdy edges after a full-scale step at the five corners (commit 798b1d7),
   so the kick, which stays off, disturbs no conversion. The loop testbench at ss_cold gave a minimum
   of abs(1 + L) of 0.709 and a gain margin of 14.3 dB, as before.

First test-mode read after reset
   The macro was run by hand in test mode from reset, as the simulated tester starts a session, at tt
   on seed 7 of the ``tt_mm`` models with schematic cells and a sense current of 32.027 uA, with the
   DAC's and trim DAC's currents into the summing node probed and read just before each strobe. The DAC
   steps from code 0 to code 128 at 0.625 us. With eight units (commit 535ed21) the current was 11.7 nA
   short at 1.4 us, 8.7 nA at 2.4 us and 1.9 nA at 7.4 us, and within 1 nA from 9.6 us. With 32 units
   and the kick (commit 68af8af) it is 4.1 nA short at 1.4 us, 1.4 nA at 2.4 us and 0.46 nA at 3.4 us,
   and within 1 nA from 2.9 us, so a wait of 3 us in test mode brings the first read within 1 nA.

Power-up testbench
   benches/startup.sp runs the macro with the sequencer in Icarus from a supply ramp of 0 to the
   corner's vdd over 2 us. Time zero, t0, is vdd crossing 1.70 V. vcm, iref, ibias and the sense
   source's return are ramped from 0 over the first 1.5 us, the clock runs from time zero with its high
   level on the supply, and rst_n is released at t0 + 0.5 us. The sense current changes 25 ns after
   every DONE edge, within 200.5 to 250.5 LSB, where a DAC 1 % short moves the code by 2 and a dead DAC
   gives 255. The figure is the time from t0 to the eoc of the first conversion after which every
   conversion up to t0 + 20 us is within 1 LSB of floor(input / 250 nA), or 1000 us if the last one is
   not, and an eoc more than 50 ns from its place also gives 1000 us. A run takes about 180 to 200
   CPU-s with a 2 ns maximum step, so CI runs it at two corners. The DAC testbench now holds
   the bias cell too and takes about 6 CPU-s a run, against about 4.

   A first version read the line's settling with a ``meas ... cross=last`` on each side of its final
   value. Where the line never crossed one side, the measure found nothing and signoff took the whole
   run as failed, at ss_cold and ss_hot_highrc. The settling time is now taken from the saved vector.

Planted fault in the unit sink leaves the kick on
   The kick's detector is drawn in the bias cell as its own 4.2/19 nfet, so it follows the units only
   while they keep that size. With the planted fault dac_unit_short_length (units of L = 1.9 um) the
   line settles where the short units carry their share, the detector stays below its current, and
   the kick keeps 14 to 31 uA flowing into the line: the DAC's full scale rose 179 to 393 % and the
   dnl row was missed at 3.3 to 5.4 LSB in all 20 runs, against 1.06 LSB at most before the kick
   (``signoff sim signoff/isar.toml dnl dac`` on a patched copy of commit 84632f3). The fault is still
   caught by its row, and rows dac_gain_error and dac_startup_kick_off fail with it. Any change to the
   unit's size must be made to the detector too.

DAC current droops through a conversion
   Each bit that switches moves its switch node, the cascode's drain, between the summing node's
   level and vdd less a switch's Vgs. With the cascode gates on the iref net, the step coupled
   through each cascode's gate-drain capacitance into that net, and from there through the bias
   resistor onto the unit gate line, which the reference restores with a time constant of about
   1 us. The droops of the bits that turn on in one conversion therefore added up. The settle
   testbench now drives whole conversions (see "Settle testbench over whole conversions"), and on
   commit f55ebd3, the design before the change, it reproduced the shortfall that the review had
   found outside the project. The climbing conversion from rest at code 0 gave, at each strobe, the
   residue error below (positive where the DAC current is short). These are runs by hand with
   ``signoff sim signoff/isar.toml settle --corner ff_hot`` and ``--corner tt`` on f55ebd3 and on
   db7aab1, the design after the change.

   .. list-table::
      :header-rows: 1

      * - Trial code
        - ff_hot, f55ebd3
        - ff_hot, db7aab1
        - tt, f55ebd3
        - tt, db7aab1
      * - 128
        - +28.96 nA
        - +6.53 nA
        - +13.03 nA
        - +2.53 nA
      * - 192
        - +53.91 nA
        - +7.66 nA
        - +23.58 nA
        - +2.82 nA
      * - 224
        - +60.34 nA
        - +4.09 nA
        - +25.66 nA
        - +1.38 nA
      * - 240
        - +56.42 nA
        - +0.25 nA
        - +23.18 nA
        - -0.09 nA
      * - 248
        - +49.11 nA
        - -2.30 nA
        - +19.59 nA
        - -1.12 nA
      * - 252
        - +41.17 nA
        - -3.63 nA
        - +15.88 nA
        - -1.61 nA
      * - 254
        - +33.73 nA
        - -4.11 nA
        - +12.63 nA
        - -1.77 nA
      * - 255
        - +27.27 nA
        - -4.04 nA
        - +9.90 nA
        - -1.70 nA
      * - worst over all strobes
        - 60.34 nA
        - 8.98 nA
        - 25.66 nA
        - 3.36 nA
      * - worst step from rest
        - 28.68 nA
        - 4.87 nA
        - 11.83 nA
        - 1.40 nA

   The steps from rest alone read 28.7 nA at ff_hot before the change, under the row's 31.25 nA,
   while the conversion read 60.3 nA. doc/design_notes_dac_line.png shows dac_vbn and the residue
   error through that conversion at ff_hot, before (the run by hand of f55ebd3) and after (the CI run
   of commit 14278c4, which gave the same figures as the run by hand of db7aab1), drawn by
   ``python3 doc/dac_line_plot.py`` from the two runs' folders.

   .. image:: design_notes_dac_line.png

Cascode gate line of its own
   The bit cascodes and the reference cascode now take their gate from dac_vcas, which the bias cell
   makes. A 2/1 pfet on the PMOS reference line (vbp) feeds 2.5 uA into a diode-connected 7/2.5 nfet,
   ten cascodes' width at ten units' current, whose source sits on a 150 um res_high_po resistor
   (0.42 V at 2.5 uA), and about 1.8 pF of MIM (30 by 30 um) holds the line to vss. Every cascode runs at
   the replica's current density and body voltage, so the unit drains sit one cascode Vgs below the
   line, at the resistor's drop, in the reference and in every bit alike. A switch node's step now
   lands on that line, which the replica restores without touching the unit gate line. The iref net
   keeps the gate line's resistor, which holds the iref pin about 0.37 V above the gate line, and the
   trim DAC's cascode gates, whose switches move only when the trim code changes. No device stands
   between the reference's gate and the units' gates, and no capacitance was added to the gate line.

Reference cascode left on the iref net
   A version with only the bit cascodes on dac_vcas and the reference cascode on the iref net put
   the reference units and the bit units at different drain voltages, 0.28 against 0.34 V at ff_hot,
   and the DAC testbench gave a gain error of 0.38 % at ff_hot and 0.22 % at tt against the limit of
   0.1 % (runs by hand of the DAC testbench on a copy of commit 33d0dea). The units' current moves
   about 0.06 % per 10 mV of drain voltage, so the reference cascode shares the line.

Cascode line noise with the unit drains at 0.34 V
   The first line had a 119 um resistor, which put the unit drains at 0.34 V. The settle testbench
   gave 12.1 nA at ff_hot, but the noise row rose from 17.8 to 18.8 nA at ss_hot_lowrc, and the
   start-up row from 5.8 to 8.3 us at ff_hot (commit 33d0dea, runs by hand of the noise and startup
   testbenches). An AC source in series with the line showed why: the DAC current followed the line
   by 24 nA per mV above 250 kHz at ss_hot_lowrc, where the units sat at 0.29 V, close to the edge
   of saturation, and the line's own noise reached the summing node (402 uV rms to 5 MHz, falling as
   the square root of frequency from 3.7 uV per root hertz at 1 kHz). On power-up the line rose slower than the
   gate line at ff_hot, the reference cascode starved, and the gate line overshot by 27 mV before it
   settled. A larger current made it worse in .noise runs, 25.3 nA at 5 uA and 39.4 nA at 10 uA with
   the resistor scaled to keep its drop, because the mirror gave less than its ratio and the unit
   drains fell (0.22 V at 10 uA). A PMOS mirror of the line's own gave 26.6 nA. A larger capacitor helped the noise (17.5 nA with
   60 by 60 um) but slowed the line and raised the settle testbench's figure to 14.7 nA at ff_hot.
   The remedy was to raise the unit drains.

Unit drains at 0.50 V starve the reference cascode
   With a 178 um resistor the unit drains sat at 0.50 V. Noise fell to 17.75 nA, the start-up row
   returned to 5.8 to 6.0 us and the settle testbench gave 10.3 nA at ff_hot, but the DAC's gain
   error rose to 0.080 % at ff_hot against the limit of 0.1 %. The reference cascode's drain is the
   gate line, 0.555 V at ff_hot, so at 0.50 V on its source it was in the triode region and the
   reference units sat lower than the bit units. Runs of the DAC testbench with 135, 150 and 160 um
   gave 0.012, 0.019 and 0.030 % at ff_hot, and .noise at ss_hot_lowrc gave 18.1 and 17.9 nA at 135
   and 150 um. The resistor is 150 um, for 0.42 V on the unit drains, which leaves the reference
   cascode about 0.13 V of drain-source voltage at ff_hot. A .noise run with 150 um gave 17.88 nA at
   ss_hot_lowrc, and on commit db7aab1 the start-up testbench gave 5.83 to 5.99 us at tt, ss_cold
   and ff_hot and the settle testbench 8.98 nA at ff_hot and 3.36 nA at tt.

Steps from rest now set the settling row
   In the CI run of commit 14278c4 the settling row's worst figure is 26.71 nA at ss_hot_highrc and
   16.57 nA at ss_cold, both on the step from rest at code 255 to code 64 with the input at 64.5 LSB,
   while every strobe of the whole conversions stays at or below 8.98 nA (ff_hot). That step starts
   from the largest clamp current of the four, and its residue is the loop's recovery from the
   clamp: a run by hand of the CI run's deck at ss_hot_highrc with 1 uF on dac_vbn and on dac_vcas,
   which freezes both lines, moved the stepped output by 5 uV, 0.3 nA. With the cascodes on the iref
   net the same step gave 22.2 nA (CI run of 3383e35) and 22.0 nA with the planted fault below,
   because the DAC's droop after a step that turns bits off has the opposite sign and hid part of the
   loop's error. The design target of 15.6 nA (1/16 LSB) is therefore met by the DAC over whole
   conversions at every corner, but not by the loop's recovery from the clamp at ss_hot_highrc and
   ss_cold, which this change did not touch.

Mismatch samples drawn anew
   The four devices added to the bias cell change the order in which ngspice draws mismatch, so every
   numbered sample of the mismatch rows is another part than before: in the CI run of commit 14278c4
   the offset before trim lay between -176.25 and +178.75 nA (-98.75 to +146.25 nA before), the
   trimmed offset between -16.25 and +13.75 nA, and the model's trim yield between 0.988 and 0.999
   (0.999 to 1 before), with 1 to 12 of its 1000 modelled parts whose production trim fails (a scan
   that is not monotonic or a transition that is not found, with the comparator noise drawn at each
   decision). The model testbench at tt on the design before the change (commit f55ebd3) and after
   gave a latch offset of 3.16 mV against 21.17 mV for sample 1, so the draws differ, and the model's
   yield keeps each sample's comparator offsets for all its instances, which the model's rework is to
   change.

Planted fault: bit cascodes left on the iref net
   The planted fault dac_cascode_on_iref leaves the bit cascodes' gates on the iref net, the slip of
   a connection of the fix, while the reference cascode takes dac_vcas. On a patched copy of commit
   db7aab1, ``signoff sim -j 5 signoff/isar.toml settle`` at the five corners gave 60.87 nA at ff_hot
   over whole conversions, against 31.25 nA, while the steps from rest stayed at or below 29.21 nA at
   every corner (ff_hot), so the steps alone would not catch it.

Layout
------

Drawn latch offset of 15 mV
   The first latch layout matched its schematic and was DRC-clean, but the extracted cell decided
   wrong on 23 strobes at every corner, with its threshold more than 15 mV from zero. Runs on copies
   of the extracted netlist with every capacitor pair made equal brought the offset to 0.05 mV, and
   equalising one group at a time found the causes: unequal wiring capacitance on inp and inn, clock
   coupling into the inputs, unequal dn and dp, and unequal coupling from clk to latn and latp. About
   50 aF of clock coupling imbalance moved the offset by 2.5 mV. The script now shields both input
   tracks with vss, crosses every input stub over both input tracks, places the tail switch outside
   the input pair, makes dn and dp an adjacent pair, and guards each core pair with a supply track.
   The drawn latch flips between +0.3 and +0.6 mV at the five corners, so any change to
   layout/latch.tcl must be followed by ``signoff run signoff/latch.toml``.

Unequal preamp outputs
   The first preamp layout ran outn and outp on stacked tracks of different lengths, and outn beside
   the tail2 track for about 17 um, so outn carried 1.5 fF more wiring capacitance than outp, nearly
   all of it to tail2. The latch kicks both outputs by about 0.2 V at each strobe, and the unequal
   capacitance turned the kick into a latch offset of +5.8 to +9.1 mV in the converter (see "Latch
   offset in the converter" under "Error and noise model"). The outputs now run on two tracks of the
   same span between three vss shields. Every drain of the second pair runs down to the outn track
   in the same metal and takes its via on its own track, so the drains of M3 and M4 cross the same
   tracks. Each output rises to its load on an m3 riser of the same length under the head of R3 or R4,
   and both mid tracks run on across both risers. The extracted capacitance of the outputs, in fF,
   from ``signoff run signoff/preamp.toml`` (its netlists/preamp.spice) on commits 535ed21 (before)
   and f880f87 (after):

   .. list-table::
      :header-rows: 1

      * - To
        - outn before
        - outp before
        - outn after
        - outp after
      * - total
        - 7.91
        - 6.42
        - 9.23
        - 9.25
      * - the other output
        - 2.32
        - 2.32
        - 0.46
        - 0.46
      * - tail2
        - 2.25
        - 0.71
        - 0.89
        - 0.98
      * - vss
        - 1.48
        - 1.87
        - 6.61
        - 6.65
      * - vdd
        - 0.31
        - 0.34
        - 0.31
        - 0.31
      * - mid_n
        - 0.83
        - 0.38
        - 0.48
        - 0.27
      * - mid_p
        - 0.69
        - 0.78
        - 0.37
        - 0.45
      * - inp
        - 0.02
        - 0.00
        - 0.10
        - 0.12
      * - inn
        - 0.01
        - 0.02
        - 0.00
        - 0.02

   The mirror image of outn to mid_n is outp to mid_p. The pairs that still differ (tail2, and outn
   to mid_p against outp to mid_n) moved the latch threshold by less than 0.1 mV in the trace. The
   cell is now 36.3 x 137.8 um (35.1 x 136.2 um before) with 239 fF of wiring capacitance (69 fF
   before), 161 fF of which lies between the vcm capacitors' bottom plates and vss.

MIM spacing in the preamp
   The first placement of the vcm capacitors ran their vss strap 1.15 um from the top plates and
   0.95 um from the bottom plates, and both DRC decks refused it (capm.11 asks for 1.34 um from a top
   plate to other metal 3, capm.2b_a for 1.2 um from a bottom plate). The strap now runs 2 um left of
   the substrate tap column, 2.5 um from the top plates.

Extracted latch delay
   The extracted latch took 4.31 ns from the clk pin to rdy at ss_cold (2.12 ns on the schematic)
   when it was first drawn, against the 5 ns of row latch_delay; the run of commit af75ec3 gives
   4.28 ns. The clock buffer adds 0.2 ns of it.

High-resistance poly at W = 1 um
   The schematic's res_high_po devices in the tia are 1 um wide, which is none of the kit's drawn
   widths (0.35, 0.69, 1.41, 2.85 and 5.73 um), so its generator refuses them. layout/tia.tcl draws them
   with the 0.69 um generator and its maximum width raised to 1 um, which both DRC decks accept and
   which extracts as W = 1 um. Long resistors are snakes whose segment length is set so that the
   extracted length matches the schematic within 0.04 %.

Wiring capacitance of the drawn tia
   Magic counts each MIM capacitor's plate fringe as wiring, so the extracted tia carried 399 fF of
   wiring capacitance when this was found (381 fF in the run of commit af75ec3), 134 fF of it on sum and 36 fF across Cf (4.5 % more Cf). The loop rows are
   judged with it.

Converter testbenches
---------------------

Source current through the vcm pin
   The first benches returned the sense source, with its 1 MOhm and 2 pF, to the vcm pin, which the
   bench drives through 1 kOhm. Up to 64 uA then moved vcm by up to 64 mV, and in the loop bench the
   injected signal moved vcm with the output, which inverted the measured loop gain. The source now
   returns to a bench node of its own at 0.9 V, and vcm carries no current.

Latch decisions at random in coarse time steps
   In a transient of the core alone, the latch decided 1 with -190 mV at its input on some strobes.
   With the default truncation tolerance ngspice took steps of up to the maximum step across the
   regeneration, which lasts about 100 ps. The converter deck has XSPICE devices, which make ngspice
   use trtol = 1, and decided correctly. The decks of the command testbenches now set trtol = 1. A
   reduced deck of the latch alone decides correctly at steps of 0.5 and 2 ns with trtol = 1.

Trim scan settling
   A trim source switched from its dump node to the summing node first charges its drain and kicks
   the PMOS bias line. The scan therefore holds each trim code for two strobes and reads the second.

Threshold bisected right after a full-scale step
   The decision testbench first measured both static thresholds in one session, switching the DAC
   from code 1 to code 255 between them. The step kicks the gate line of the 263 unit devices, and the
   DAC current took microseconds to return, so an early decision at 63.75 uA came out 1 and fixed the
   upper end of the bisection. The code-255 threshold came out as 63.749998 uA at tt and at
   ss_hot_highrc, against 63.7725 uA from the earlier ramps. Each threshold now has a session that
   starts at its own code, which gives 63.7715 uA at tt (``signoff sim signoff/isar.toml decision
   --corner tt``).

Loop gain reference phase
   The first loop bench started at 10 kHz, where the 1 MOhm and 2 pF of the source already take 39
   degrees, and took the margin against that phase. The sweep now starts at 1 Hz and the margin is
   read at the last 0 dB crossing.

Settle testbench over whole conversions
   benches/settle.py drives the analog core's DAC pins 5 ns after each strobe, as the sequencer
   does, through nine conversions in one transient from rest at code 0: up to 255, down to 0, 85,
   255, 170, 0, 170, 255 and 85. Each conversion's result is the history of the next, so the chain
   holds the climbing conversion after 0, the falling one after 255, and the paths of 85.5 and 170.5
   LSB after a conversion at 0 and after one at 255, with every bit decided both ways. Each result is
   held for the DONE and LOAD strobes. The sense current follows each trial code half an LSB above
   it, stepping with the pins, so that the stage stays linear and the residue at each strobe shows
   the DAC's own error. That residue, 1 ns before each strobe, is compared with the settled output
   at the same code and current from an operating point, and referred to the input through the
   transimpedance at mid-scale. The four steps from rest of the first version, from codes 0 and 255
   to codes 128 and 64 with the input half an LSB above the target, stay in the same figure.

   An operating point agreed within 0.07 nA with a transient held at the code for one clock at all
   28 codes at ff_hot, and the transimpedance varied by 0.03 % over the codes, so the settled values
   come from one operating point per code. The chain runs with a 5 ns maximum step, which gave every
   strobe within 0.15 nA of a 1 ns step at ff_hot; the steps from rest keep 1 ns, because they settle
   from the clamps. A run takes about 150 to 190 CPU-s, against about 25 for the steps alone.

Trim register and test mode
---------------------------

Test-mode eoc at the entry edge
   The rdy edge that enters test mode registers the decision of the abandoned conversion's trial.
   A pulse there would run into the pulse of the first mid-scale decision, so a tester would count
   one pulse too few or take a decision on the wrong trial. eoc in test mode is the difference of a
   toggle on rising rdy and its copy on falling rdy, the toggle moves only in the TEST state, so the
   entry edge gives no pulse, and the difference is gated with the synchronised reset, because the
   two flops reset together would leave a runt on eoc. The planted fault
   test_eoc_copy_on_rising_rdy clocks the copy on the rising edge; the logic testbench then counts
   211 failed checks.

Trim write and first read
   trim_we loads the trim register at a rdy edge, and the trim DAC then kicks its bias line (see
   "Trim scan settling"), so the simulated tester holds trim_we high for one strobe, holds each code
   for two strobes and reads the second. The first comparison made with a new code is the one of the
   rdy edge after the write.

Threshold of the macro below that of the core
   On the same sample (make trim, seed 7, tt, schematic cells) the untrimmed threshold measured in
   test mode on the macro was 32.023750 uA, and on the analog core with its pins driven from the bench
   32.031250 uA. The maximum step (5 and 1 ns) and the 1 kOhm pin drivers of the core deck (1 kOhm and
   1 Ohm) changed neither figure. Runs by hand of both decks at a fixed 32.027 uA showed the cause: the
   macro leaves reset with its DAC at code 0, whose operating point is the one ngspice starts from,
   and the DAC goes to code 128 at the first rdy edge. From 1.4 to 2.4 us after that the DAC bias
   nodes iref and dac_vbn still moved by about 6 uV per us, which with the transconductance of 128
   units is about 2.6 nA per us at the summing node, and tia_out rose by 0.12 mV per us. The change
   per strobe shrank by about 0.92 each strobe, a time constant of about 3 us. The core deck starts
   at code 128 and is settled. This is the bias line's slow recovery seen in "Threshold bisected right
   after a full-scale step". The untrimmed offset of the offset testbench, its first measurement, is
   therefore taken before the line has settled, by up to about 8 nA; the trim and the trimmed offset
   come later in the session. A longer wait in the testbench would cost about 50 CPU-s a session, so
   the datasheet asks a tester to wait 10 us in test mode before the first read instead, which no
   testbench simulates.

Logic not reset in the simulated tester
   The simulated tester's macro deck held rst_n low from time zero and released it at 60 ns, before
   the first rdy edge. In Icarus the logic's reset acts on an edge, so with no falling edge and no rdy
   edge while rst_n was low its flops started unknown: the sequencer left reset one strobe early and
   eoc sat at mid-supply in test mode. The normal-conversion run below found it. rst_n now starts
   high and falls at 20 ns. The offset testbench at tt on samples 1 and 2 gave the same figures
   before and after (+126.25 and +111.25 nA before trim, +3.75 and -13.75 nA after; runs by hand of
   ``signoff sim signoff/isar.toml offset --corner tt --samples 2`` on commits dd0422c and 4e3b849),
   because trim_we holds the first code through the first rdy edge after reset and every decision is
   registered from the first edge on.

Threshold in normal conversion
   ``make normal_offset`` trims one mismatch sample at tt in test mode as ``make trim`` does, writes
   the chosen code with trim_we, sets test low and finds the input at which the MSB decision flips in
   normal conversion. Each probe is a pair of conversions in one session: a history conversion at
   0.5 LSB (code 0) or 255.5 LSB (code 255), then the probed one. The input steps 5 ns after the
   strobe that decides bit 0 of the conversion before, so it has the DONE and LOAD cycles before the
   MSB strobe, and the MSB is read from decision after the probed conversion's first bit strobe and
   checked against code7 after its DONE. The bisection runs to 0.5 nA. On seed 7 (commit a115e1b,
   all cells on their schematics) the trim chose code -4 with +13.75 nA in test mode, and the
   threshold lay +11.41 nA above 32 uA after a conversion at 0 and +12.97 nA after one at full scale,
   in 232 strobes each. The run took 554 CPU-s (``time``: 550 user and 4 system). Before the DAC's
   cascodes had their own line, the review found the MSB flipping 45 to 60 nA above 32 uA after a
   conversion at full scale at ff_hot (0 to 15 after one at 0), on nominal devices; this run is at
   tt on one sample, and the two histories now differ by 1.6 nA.

Error and noise model
---------------------

Mismatch draw changes with the ngspice start-up file
   signoff starts ngspice with ``set ngbehavior=hsa``, and with it the same seed draws another
   mismatch sample than without it. ``make trim`` and ``make model`` run ngspice without it, so their
   seed 7 is not any of signoff's samples. DC sweeps of the converter deck were also much slower under
   hsa than operating points, so the model testbench uses operating points in one pipe-mode session.

Latch offset in the converter
   The model isolates the latch's offset with a current source across the preamp outputs, in the
   same session as the op-amp and preamp offsets, with the latch clocked as in conversion. Seen at
   the preamp output, the drawn latch then flips at +18.5 to +28 mV over the corners and samples of
   the model runs, where the latch testbench, whose inputs come from ideal sources, flips between
   +0.3 and +0.6 mV (a schematic run of sample 1 gave -6.3 mV). Referred to the input through the
   preamp gain and Rf it is below 20 nA, and the production trim removes it with the rest. Its cause,
   most likely the latch's kickback into the preamp's resistive loads, was not traced further.

   A reduced deck, ``benches/latch_trace.py`` (run by hand, not a sign-off testbench), traced it. It
   reads a sample folder of the model testbench under ``signoff sim`` (its header and its cells'
   netlist with the extracted front end), builds the model's core deck with the same current source
   across the preamp outputs, balances the preamp at mid-scale, and bisects the flip to 0.1 mV in one
   pipe-mode session, as the model does. It reads the latch input from the transient 2 ns before each
   clock edge and from an operating point at the flip. ngspice starts with ``ngbehavior=hsa`` there,
   so that a sample is signoff's draw (see "Mismatch draw changes with the ngspice start-up file"),
   and ``--nominal`` switches mismatch off. Each variant changes one thing against the converter:

   .. list-table::
      :header-rows: 1

      * - Variant
        - Change against the converter
      * - converter
        - none; the latch is flipped by the current across the preamp outputs
      * - fine_step
        - a maximum step of 1 ns instead of 5 ns
      * - vcm_stiff
        - the vcm pin driven through 1 mOhm instead of 1 kOhm
      * - bench_drive
        - the latch inputs cut from the preamp and driven as in the latch testbench, through the
          preamp's load resistor and 10 fF from sources at the preamp's output common mode
      * - no_kickback
        - the same network driven from copies of the preamp outputs, so the latch's kick does not
          reach the preamp
      * - outputs_mirrored
        - each wiring capacitor of the preamp outputs averaged with its mirror image
      * - preamp_mirrored, preamp_unwired
        - every wiring capacitor of the preamp averaged with its mirror image, or none at all
      * - rejoined
        - the latch inputs cut from the preamp and joined again by 1 mOhm

   The runs were ``signoff sim -j 2 signoff/isar.toml model --out DIR`` on commit 535ed21 (before the
   fix) and f880f87 (after), then ``python3 benches/latch_trace.py DIR/spec/model/CORNER_sample_N
   --out TRACE --variants ...`` with and without ``--nominal`` at each corner, with the script of
   commit fc171dd.

   The measurement itself was sound. The operating point and the transient just before the strobe
   agreed within 0.003 mV at every corner and sample, because the latch inputs draw no current at DC
   and the kick has died out within 20 ns. A 1 ns maximum step moved the flip by 0.08 mV, and
   rejoined gave the converter's figure exactly (tt, sample 1), so cutting the latch from the
   preamp leaves the mismatch draw alone. bench_drive reproduced the latch testbench within 0.16 mV
   at every corner (the testbench steps by 0.1 mV), so the clock buffer and the supplies, which are
   the same in both decks, played no part. no_kickback and outputs_mirrored each brought the
   converter to within 0.1 mV of bench_drive, preamp_mirrored and preamp_unwired both gave +0.34 mV
   at tt, and vcm_stiff moved it by at most 0.14 mV.

   The mechanism is the latch's kick at the strobe into preamp outputs of unequal capacitance. When
   clk rises, the precharge switches turn off and the tail switch turns on, and through the input
   pair's gate capacitance the latch lifts both of its inputs by about 0.24 V within 0.6 ns and then
   pulls them 0.12 V below their level at 1 ns (tt, nominal). The outputs recover through their
   50 kOhm loads within a few ns, so no operating point sees the kick, but the latch decides inside
   it. outn carried 1.5 fF more than outp, so pre_n was kicked 15 mV less than pre_p at the first
   peak, and the threshold moved positive. The latch testbench drives both inputs through equal
   networks and sees none of it. Its size with nominal devices, in mV at the latch input, and in nA
   at the converter input through the preamp gain and Rf of the model's sample 1:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Latch testbench
        - Converter before
        - bench_drive
        - Gap before
        - Gap before at the input
        - Converter after
      * - tt
        - +0.45
        - +7.76
        - +0.43
        - +7.33
        - 3.0 nA
        - +0.49
      * - ss_cold
        - +0.35
        - +6.15
        - +0.35
        - +5.80
        - 1.7 nA
        - +0.37
      * - ss_hot_lowrc
        - +0.35
        - +7.39
        - +0.51
        - +6.88
        - 5.7 nA
        - +0.50
      * - ss_hot_highrc
        - +0.45
        - +6.20
        - +0.35
        - +5.85
        - 2.1 nA
        - +0.39
      * - ff_hot
        - +0.55
        - +9.71
        - +0.59
        - +9.12
        - 6.5 nA
        - +0.52

   The latch testbench's threshold is its new figure threshold_mv, the middle of the 0.1 mV step at
   which its fine sweep flips (``signoff sim -j 2 signoff/isar.toml preamp latch``, commit bfbfd0b).
   With the outputs mirrored about their shields ("Unequal preamp outputs" under "Layout") the latch
   in the converter flips within 0.15 mV of the latch testbench at every corner.

   The rest of the +18.5 to +28 mV was the latch's own mismatch, which the latch testbench cannot
   show because it runs without mismatch. In sample 1 before the fix, bench_drive flipped at +12.9 to
   +13.9 mV and the converter at +19.8 to +22.4 mV, against +19.7 to +22.5 mV from the model; the gap
   was 0.15 to 0.31 mV larger than in the nominal runs. After the fix, the converter flips within 0.1 mV of
   bench_drive in both samples at every corner, which makes the model's latch term the latch's own
   offset, mismatch included:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Sample 1 converter
        - Sample 1 bench_drive
        - Sample 1 model
        - Sample 2 converter
        - Sample 2 bench_drive
        - Sample 2 model
      * - tt
        - +1.56
        - +1.60
        - +1.67
        - -14.08
        - -14.02
        - -13.97
      * - ss_cold
        - +2.09
        - +2.07
        - +1.97
        - -14.35
        - -14.34
        - -14.39
      * - ss_hot_lowrc
        - +1.50
        - +1.60
        - +1.60
        - -14.22
        - -14.26
        - -14.32
      * - ss_hot_highrc
        - +2.00
        - +1.99
        - +2.05
        - -15.00
        - -15.04
        - -14.96
      * - ff_hot
        - +0.89
        - +0.98
        - +0.86
        - -14.12
        - -14.10
        - -14.15

   The model's figures are vos_latch_mv of its runs, bisected to 0.5 mV. The preamp's new devices
   change the mismatch draw of every cell after it in the netlist, so sample 1 of the latch is another
   draw after the fix (bench_drive at tt went from +13.4 to +1.6 mV): compare samples only within
   one netlist. Sample 2's -14.3 mV at ss_hot_lowrc is about 12 nA at the converter input. Each
   variant of the trace costs 23 to 36 CPU-s, and the runs above took 34 CPU minutes.

Trim scan against noise
   The model's comparator noise of 10.7 to 11.7 nA rms at code 128 is about a third of a trim step
   (31.25 nA), so near the flip a repeated decision can change. The model predicts that 0.1 to 0.2 %
   of parts fail the scan's monotonic check, which is the share that the trim yield misses, and its
   worst offsets after trim are 55 to 57.5 nA.

Sequencer flow
--------------

Constraints of a rdy-clocked sequencer
   rdy is the clock, at 4 MHz. cmp settles at least 1.4 ns before the rdy edge that samples it
   (the extracted latch's lead is 1.46 to 2.14 ns over the corners in the latch testbench of the
   run of commit af75ec3, least at ff_hot), and it
   changes again only with the next decision, which starts at the next rising clk edge, at least half
   a period after rdy. Its input delay is therefore 248.6 ns at most and 125 ns at least. The tester
   pins (rst_n, test, trim_we, trim) have half a period each way, rst_n's own release is a false path
   because it goes through the two reset flops, and the DAC and trim drivers must settle within 3 ns
   of rdy into 4.5 fF. The four-input OR and NOR cells are left out, because their four-high PMOS
   stacks took over 1 ns on the cmp path at the slow corner. The kit has no Liberty file at 110 C or
   at 1.71 V, so the slow corner is ss at 100 C and 1.60 V and the fast corner is ff at -40 C and
   1.95 V, both beyond the specification's range.

Slow corner at -40 C
   The flow first timed only ss at 100 C, with 0.452 ns of setup slack on the cmp path. At 1.60 V
   the kit's ss cells are slower cold than hot: timing the same routed block with ss at -40 C and
   1.60 V gave 0.278 ns (runs of flow/corners.tcl by hand on the routed block of the run of commit
   61db99d; ff at 100 C and 1.95 V gave more hold and removal slack than ff at -40 C, 0.171 against
   0.152 ns, so the fast corner stays). The flow testbench
   now times ss at -40 C as well and takes the worst of the three corners; in the run of commit
   af75ec3 it gives 0.278 ns of setup slack, at that cold corner. The flow still repairs
   only at ss at 100 C and ff at -40 C, because the cold corner has positive slack as routed.

Short rdy pulse
   A comparison that resolves just before clk falls gives rdy a short pulse. Static timing bounds
   every path between rdy edges a period apart, but not the test-mode toggle's copy on the falling
   rdy edge after such a pulse, nor the flops' minimum pulse width. No testbench measures the shortest
   rdy pulse; the datasheet lists it as a known limit.

LVS of the routed logic
   The stock flow's LVS step fails as installed, so the routed logic is checked by its timing, its
   router and KLayout DRC counts and its antenna counts only.

Redrawn schematics
------------------

Every leaf schematic was redrawn with wires and the schematic writer was deleted. Before any size
change, each redrawn netlist was compared with the netlist that the writer's schematic gave, with
``netgen -batch lvs "old.spice CELL" "new.spice CELL" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl``.
For preamp and latch the old netlist had its estimated wire-load capacitors deleted, because the drawn
cells lose them. Every comparison ended "Circuits match uniquely" (bias, tia, preamp, latch, trim_dac
and dac_unit). The trim DAC's repeated sources became instance vectors, which renames them (M3a to
M3h become M3[7] to M3[0], for example), and with mismatch on its testbench gives the same figures
with both netlists.

Runs at the crossings
---------------------

The five corners leave out three crossings that the specification's ranges allow: ff at 110 C with
1.71 V, and tt at 0 C and at 110 C.

After the DAC's cascodes moved to their own line, the testbenches that the change touches were run
there once outside CI on the circuits of commit db7aab1 (the settle runs again on a115e1b, whose
circuits are the same), with ``signoff sim -j 3
signoff/isar.toml settle dac bias tia noise startup loop dnl --corner ff_hot --at vdd=1.71`` and the
same with ``--corner tt --at temp=0,110 --samples 2``. Every row that they feed was met at all three
crossings:

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ff, 110 C, 1.71 V
     - tt, 0 C
     - tt, 110 C
   * - settle: residue_na (31.25)
     - 4.57
     - 2.99
     - 5.31
   * - loop: pm_deg (60), pm_clamp_deg (55)
     - 76.1, 59.6
     - 83.3, 72.9
     - 81.3, 66.6
   * - loop: gm_db (10), min_return (0.8)
     - 29.0, 0.893
     - 24.9, 0.890
     - 26.9, 0.903
   * - bias: pm_deg (60)
     - 87.0
     - 89.4
     - 87.4
   * - dnl: dnl_lsb (0.5), largest over the samples
     - 0.138 (10 samples)
     - 0.101 (2 samples)
     - 0.080 (2 samples)
   * - noise: in_rms_na (25)
     - 17.79
     - 16.51
     - 17.72
   * - startup: time_us (10)
     - 5.89
     - 5.99
     - 5.99
   * - tia: gbw_mhz (50), settle_ns (230)
     - 70.1, 118.1
     - 76.2, 130.0
     - 61.9, 150.4
   * - tia: clamp margins low and high (0.15 V)
     - 0.327, 0.295
     - 0.291, 0.355
     - 0.244, 0.315
   * - dac: gain_error_pct (0.1), rout_lsb (0.1)
     - 0.0156, 0.00054
     - 0.0057, 0.00054
     - 0.0232, 0.00061
   * - dac: kick_abs_na (0.1), trim_step_error_pct (50)
     - 0.0082, 0.99
     - 0.0006, 1.65
     - 0.0082, 0.99

The offset, trimmed sweep, decision, sweep and model testbenches were not rerun at the crossings
after this change.

After the compensation change, the 32-unit reference, the start-up kick and the mirrored preamp,
the block testbenches and the loop, settle, start-up, noise and DNL testbenches were run there once
outside CI on commit 3383e35, with ``signoff sim -j 4 signoff/isar.toml settle loop tia dac bias
noise preamp latch dnl startup --corner ff_hot --at vdd=1.71`` and the same with ``--corner tt --at
temp=0,110 --samples 2``. Every row that they feed was met at all three crossings. The closest to
their limits were the start-up time (5.89 us at ff with 1.71 V, 5.99 us at tt at both temperatures,
against 10 us), the clamped phase margin (59.6 degrees at ff with 1.71 V, against 55), the residue
at the strobe (14.3 nA at ff with 1.71 V, 13.4 nA at tt at 110 C, against 31.25 nA) and the minimum
of abs(1 + L) (0.890 at tt at 0 C, against 0.8). The offset, trimmed sweep, decision, sweep and model
testbenches were not rerun at the crossings after this change.

The earlier design, before these changes, had every converter and block testbench run there once
outside CI, on commit 2e269a3 with the extracted tia, preamp and latch (the DAC, trim DAC and bias cell are
schematic), with

- ``signoff sim -j 4 signoff/isar.toml sweep sweep_trim offset decision loop dnl noise dac tia bias
  preamp latch --corner ff_hot --at vdd=1.71`` (offset and dnl with the sample counts of their rows,
  4 and 10),
- the same with ``--corner tt --at temp=0,110 --samples 2`` (the mismatch rows on samples 1 and 2,
  the others on the nominal devices).

Every row of signoff/isar.toml that these testbenches feed was met at all three crossings. The
figures below are the nominal runs unless a sample count is given, where they are the largest over
the samples. At tt the offset and DNL rows had two samples, not the four and ten of CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 110 C, 1.71 V
     - tt, 0 C
     - tt, 110 C
   * - sweep: code_error_lsb (untrimmed)
     - 0
     - 0
     - 0
   * - sweep: supply_ua
     - 316.4
     - 311.4
     - 314.4
   * - sweep_trim: code_error_lsb
     - 1
     - 0
     - 1
   * - offset: post_na, largest
     - 13.75 (4 samples)
     - 3.75 (2 samples)
     - 13.75 (2 samples)
   * - offset: pre_na, largest (reported)
     - 76.25
     - 88.75
     - 73.75
   * - offset: post27_na, largest (reported)
     - 16.25
     - 3.75
     - 16.25
   * - decision: errors, balanced_multiple_rdy
     - 0, 0
     - 0, 0
     - 0, 0
   * - loop: pm_deg
     - 85.4
     - 100.2
     - 94.0
   * - loop: pm_clamp_deg
     - 48.6
     - 65.1
     - 58.5
   * - loop: gm_db
     - 20.2
     - 16.0
     - 17.9
   * - loop: min_return
     - 0.848
     - 0.760
     - 0.804
   * - bias: pm_deg
     - 86.9
     - 89.2
     - 87.4
   * - dnl: dnl_lsb, largest
     - 0.178 (10 samples)
     - 0.084 (2 samples)
     - 0.065 (2 samples)
   * - noise: in_rms_na
     - 17.0
     - 16.0
     - 17.1
   * - dac: gain_error_pct
     - 0.018
     - 0.022
     - 0.019
   * - dac: trim_step_error_pct
     - 0.28
     - 0.98
     - 0.36
   * - tia: gbw_mhz
     - 86.2
     - 94.0
     - 76.4
   * - tia: clamp_low_margin_v
     - 0.295
     - 0.287
     - 0.221
   * - tia: clamp_high_margin_v
     - 0.276
     - 0.362
     - 0.314
   * - tia: settle_ns
     - 120.7
     - 136.0
     - 156.2
   * - preamp: gain
     - 42.4
     - 71.3
     - 54.7
   * - preamp: cm_below_vdd_v
     - 0.458
     - 0.493
     - 0.528
   * - preamp: bw_mhz
     - 70.0
     - 61.2
     - 59.3
   * - latch: delay_ns
     - 3.22
     - 3.15
     - 3.21
   * - latch: double_rdy, wrong, missing
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
