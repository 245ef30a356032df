Design notes
============

These notes record each design failure met while the first cut was built, with its cause and fix,
and the CPU time that each testbench run takes. Figures are from the schematic.

Transimpedance stage and bias
-----------------------------

Clamped loop unstable
   With 30 uA in the low clamp the loop had 18 degrees. A conducting clamp feeds current from the
   output into the capacitive summing node, so the loop holds two integrators. The Miller zero
   resistor was raised to about 9 kOhm and each clamp got a series res_high_po (about 6 kOhm on the
   NMOS clamp, 3 kOhm on the PMOS clamp). The worst clamped margin is now 49 degrees (ss_hot_lowrc).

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

Unit drains too low
   With a cascode of L = 1.2 um the unit drains sat at 0.20 V at ss_hot_lowrc and the gain error rose
   to 0.09 %. A cascode of L = 2.5 um and a longer bias resistor put them at 0.27 to 0.35 V.
