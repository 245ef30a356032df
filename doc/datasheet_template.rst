isar datasheet
==============

isar is an 8-bit current-input successive-approximation converter for on-die load-current
telemetry. It is a hard macro on SKY130 1.8 V devices (nfet_01v8, pfet_01v8, res_high_po,
cap_mim_m3_1 and sky130_fd_sc_hd cells). Full scale is 64 uA and one LSB is 250 nA. It converts at
400 kS/s from a 4 MHz clock, for supplies of 1.71 to 1.89 V and temperatures of 0 to 110 C. After
production trim its input-referred offset is below a quarter LSB (62.5 nA).

The sense current meets the DAC current at a summing node that a transimpedance stage holds at vcm.
Replica-biased clamps across the feedback resistor keep the loop closed on large residues, so the
stage recovers from a full-scale DAC step by linear settling instead of slewing out of a rail. A
two-stage preamplifier and a StrongARM latch decide on each rising clock edge, and the sequencer is
clocked by the latch's own decision-ready signal rdy. A 5-bit signed trim DAC adds or removes up to 500 nA at
the summing node to cancel the offset that you measure in production.

::

                      source: Iin || 1 MOhm || 2 pF
                                   |
    trim_q[4:0] > trim DAC ------> + sum (held at vcm) <--+-- Rf 17k, Cf 1.7p --+
                  +-500 nA         |                      +-- clamps vgn, vgp --+
                                   |                                            |
    8-bit DAC <--------------------+---> (-) tia  (+) <-- vcm                   |
    255 x 250 nA units                        |  out -------------------------- +
         ^                                    v
         | kit inverters               preamp, ref vcm
         |                                    v
    dac[7:0]                     StrongARM + SR + rdy filter <-- clk
         |                                    | cmp, rdy
         +---------- sar_logic (rdy-clocked) <+ ---> code[7:0], eoc, decision
                     ^    trim register, test mode
                     +--- rst_n, test, trim_we, trim[4:0]

The trim code reaches the trim DAC through a register in sar_logic, which you write with trim_we.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - iin
     - analog in
     - sense current, 0 to 64 uA into the pin, which is held at vcm
   * - iref
     - analog in
     - DAC reference, 8.000 uA into the pin
   * - ibias
     - analog in
     - amplifier bias, 10 uA into the pin
   * - vcm
     - analog in
     - virtual-ground reference, 0.90 V, connected to gates and to 2.9 pF of decoupling to vss, so
       it draws no DC current
   * - clk
     - in
     - 4 MHz, the latch decides on the rising edge
   * - rst_n
     - in
     - asynchronous reset, active low, released on the second rdy edge
   * - trim[4:0]
     - in
     - signed trim code, two's complement, +31.25 nA into the summing node per step
   * - trim_we
     - in
     - while high, the trim register takes trim[4:0] at every rdy edge. The register holds its value
       while trim_we is low and resets to 0
   * - test
     - in
     - forced mid-scale mode: while high, the DAC holds code 1000 0000 and every decision is shown on
       decision
   * - decision
     - out
     - the latest comparator decision, registered on rdy
   * - code[7:0]
     - out
     - result, code = floor(Iin / 250 nA), limited to 255
   * - eoc
     - out
     - high for one cycle after every conversion, and in test mode as described under Operation

Operation
---------

A conversion takes ten rdy edges, and rdy rises a few nanoseconds after each rising edge of clk. The
DAC therefore changes right after each decision, and the residue has nearly a full 250 ns cycle to
settle before the next strobe.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - State (one rdy edge each)
     - Action
   * - LOAD
     - trial code 1000 0000
   * - BIT7 to BIT0
     - the decision is stored in the current bit and the next bit is set
   * - DONE
     - code[7:0] is updated, and eoc is high until the next rdy edge

The transfer is truncating, so code N covers inputs from N x 250 nA to (N + 1) x 250 nA. A
comparison that has not resolved when clk falls gives no rdy edge at all, never two. The sequence
then waits one clock cycle, so that conversion takes 11 cycles and no register samples a moving
value.

rst_n is asserted at once and released through two flip-flops clocked by rdy, because rdy is the
clock that the sequencer really uses. clk must therefore run while rst_n is released. The trim
register is reset to 0 with the rest of the logic, so you must write the trim code again after every
reset.

While test is high, every rdy edge holds the DAC at 1000 0000 and registers the decision against
mid-scale on decision. eoc then rises at each rdy edge that registers such a decision and falls when
rdy falls, so you see one pulse per decision and none for a comparison that did not resolve. The edge
that enters test mode gives no pulse, because its decision belongs to the abandoned conversion. The
rdy edge that samples test low again acts as LOAD, and the next conversion starts from 1000 0000.

Power-up
~~~~~~~~

The DAC's 287 unit devices share one gate line of about 110 pF, which the 32-unit reference holds
with a time constant of about 1 us. On power-up a self-timed kick in the bias cell charges the line
from ibias until a unit on it would carry about 200 nA, and then turns off, so it draws no current
from the line in operation. clk may run from the start of the supply ramp. Release rst_n at least
0.5 us after vdd reaches 1.70 V (t0). The start-up time runs from t0 to the eoc of the first
conversion after which every conversion is within 1 LSB, with the input changed every conversion
within 200.5 to 250.5 LSB. Codes of earlier conversions are wrong and must be discarded. These
power-up conditions were run:

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - Supply and references
     - Start-up time
     - Run
   * - vdd from 0 over 2 us; vcm, iref, ibias and the source from 0 over the first 1.5 us
     - at most {startup_worst} ({startup_where})
     - startup row at tt, ss_cold and ff_hot, {run}
   * - vdd from 0 over 2 us; vcm, iref, ibias and the source rising in proportion to vdd, so that
       they are final only at the end of the ramp, after t0
     - 5.99, 5.89 and 5.83 us at tt, ss_cold and ff_hot
     - by hand on commit fc8dcc8, ``signoff sim -j 3 signoff/isar.toml startup --corner
       tt,ss_cold,ff_hot --at reference_ramp=2u``
   * - vdd from 0 over 20 us; vcm, iref, ibias and the source rising in proportion to vdd
     - 3.49, 3.50 and 5.89 us at tt, ss_cold and ff_hot
     - by hand on commit fc8dcc8, the same with ``--at supply_ramp=20u --at reference_ramp=20u``

So iref, ibias and vcm may ramp with vdd, and they need not be final by t0. With the 20 us ramp at
ff_hot the first conversion read 208 for 200.5 LSB, because the gate line was still 12 mV below its
final value at t0, and every later one was right. A dip of vdd without a reset was not run in the
project.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - Supply vdd
     - 1.71 to 1.89 V
   * - Temperature
     - 0 to 110 C
   * - Clock clk
     - 4 MHz, 50 % duty cycle, 10 cycles per conversion (400 kS/s)
   * - Bias current ibias
     - 10 uA into the pin
   * - Reference iref
     - 8.000 uA into the pin, one LSB is iref / 32
   * - Reference vcm
     - 0.90 V
   * - Input iin
     - 0 to 64 uA into the pin
   * - Source impedance
     - 1 MOhm in parallel with 2 pF, returned to 0.9 V

The source impedance is the one that every figure below was simulated with. At virtual ground the
source then delivers its programmed current, and the offset that you trim includes the op-amp's
offset voltage over the 1 MOhm. That part of the offset changes with the source resistance, so you
should trim with the source of the application in place. The corners of the characterization are:

{corner_table}

Electrical characteristics
--------------------------

Every figure in this section and in the plots below, except the model's INL and DNL plot, comes from
{run}, whose converter configuration ended SIGNOFF {verdict}. Each row gives the limit of the
specification, the worst value over the corners and mismatch samples that the row covers, and where
it occurred. A row with no limit gives the largest value.

The tia, preamp and latch are simulated from their extracted layouts (wiring capacitance only),
while the DAC array, the trim DAC and the bias cell stay schematic. The sign-off tool labels every
converter row "schematic" because of those schematic cells. The Source column instead says what each
testbench simulated, read from the cell list in its run folders. "Extracted front end" means the
extracted tia, preamp and latch with the schematic DACs and bias cell, and "model" means the Python
error and noise model.

.. list-table:: Converter
   :header-rows: 1
   :widths: 34 14 12 14 16 10

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Status
   * - Code error at {sweep_points} inputs, untrimmed
     - {codes_typical_limit}
     - {codes_typical_worst}
     - {codes_typical_where}
     - {codes_typical_source}
     - {codes_typical_status}
   * - Code error at {sweep_points} inputs, trimmed, every corner
     - {codes_trimmed_limit}
     - {codes_trimmed_worst}
     - {codes_trimmed_where}
     - {codes_trimmed_source}
     - {codes_trimmed_status}
   * - Offset after trim, {offset_samples} samples at every corner
     - {offset_trimmed_limit}
     - {offset_trimmed_worst}
     - {offset_trimmed_where}
     - {offset_trimmed_source}
     - {offset_trimmed_status}
   * - Offset before trim
     - {offset_untrimmed_limit}
     - {offset_untrimmed_worst}
     - {offset_untrimmed_where}
     - {offset_untrimmed_source}
     - {offset_untrimmed_status}
   * - Offset with the code of a 27 C trim
     - {offset_trimmed_27c_limit}
     - {offset_trimmed_27c_worst}
     - {offset_trimmed_27c_where}
     - {offset_trimmed_27c_source}
     - {offset_trimmed_27c_status}
   * - Wrong decisions on a 0.5 LSB residue one clock after a full-scale DAC step
     - {decision_limit}
     - {decision_worst}
     - {decision_where}
     - {decision_source}
     - {decision_status}
   * - Loop phase margin, clamps off, DAC codes 0 and 255
     - {phase_margin_limit}
     - {phase_margin_worst}
     - {phase_margin_where}
     - {phase_margin_source}
     - {phase_margin_status}
   * - DNL of the DAC over mismatch
     - {dnl_limit}
     - {dnl_worst}
     - {dnl_where}
     - {dnl_source}
     - {dnl_status}
   * - INL from the model's code density
     - {inl_limit}
     - {inl_worst}
     - {inl_where}
     - {inl_source}
     - {inl_status}
   * - Model threshold against the transistors
     - {model_threshold_limit}
     - {model_threshold_worst}
     - {model_threshold_where}
     - {model_threshold_source}
     - {model_threshold_status}
   * - Input-referred noise to 5 MHz, estimate from .noise
     - {noise_limit}
     - {noise_worst}
     - {noise_where}
     - {noise_source}
     - {noise_status}
   * - Supply current over the sweep, DAC included, logic not included
     - {supply_current_limit}
     - {supply_current_worst}
     - {supply_current_where}
     - {supply_current_source}
     - {supply_current_status}

The DNL row is measured on the DAC driving the extracted tia. INL, offset before trim and offset with
the 27 C trim code are reported only and gate nothing. The noise row is an estimate. ngspice has no
periodic noise analysis and its devices are silent in transient, so the noise of the clocked
converter is taken from a .noise analysis of the front end around its operating point at each corner.

.. list-table:: Stability and recovery
   :header-rows: 1
   :widths: 34 14 12 14 16 10

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Status
   * - Loop phase margin with 1 to 30 uA in a clamp
     - {phase_margin_clamped_limit}
     - {phase_margin_clamped_worst}
     - {phase_margin_clamped_where}
     - {phase_margin_clamped_source}
     - {phase_margin_clamped_status}
   * - Loop gain margin, clamps off
     - {loop_gain_margin_limit}
     - {loop_gain_margin_worst}
     - {loop_gain_margin_where}
     - {loop_gain_margin_source}
     - {loop_gain_margin_status}
   * - Minimum of abs(1 + L), clamps off
     - {loop_min_return_limit}
     - {loop_min_return_worst}
     - {loop_min_return_where}
     - {loop_min_return_source}
     - {loop_min_return_status}
   * - Balanced comparisons after a step with more than one rdy edge
     - {decision_balanced_rdy_limit}
     - {decision_balanced_rdy_worst}
     - {decision_balanced_rdy_where}
     - {decision_balanced_rdy_source}
     - {decision_balanced_rdy_status}
   * - Clamp replica loop phase margin
     - {replica_phase_margin_limit}
     - {replica_phase_margin_worst}
     - {replica_phase_margin_where}
     - {replica_phase_margin_source}
     - {replica_phase_margin_status}
   * - Residue at every strobe of whole conversions from codes 0 and 255 and of the paths of 85.5
       and 170.5 LSB after each, and one clock after a step from rest, against the settled residue
     - {settling_limit}
     - {settling_worst}
     - {settling_where}
     - {settling_source}
     - {settling_status}
   * - Start-up time from vdd at 1.70 V, rst_n released 0.5 us later
     - {startup_limit}
     - {startup_worst}
     - {startup_where}
     - {startup_source}
     - {startup_status}

.. list-table:: Blocks
   :header-rows: 1
   :widths: 34 14 12 14 16 10

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Status
   * - Transimpedance op-amp gain-bandwidth
     - {tia_gbw_limit}
     - {tia_gbw_worst}
     - {tia_gbw_where}
     - {tia_gbw_source}
     - {tia_gbw_status}
   * - Output distance from vss, 64 uA into the summing node
     - {tia_clamp_low_limit}
     - {tia_clamp_low_worst}
     - {tia_clamp_low_where}
     - {tia_clamp_low_source}
     - {tia_clamp_low_status}
   * - Output distance from vdd, 64 uA out of the summing node
     - {tia_clamp_high_limit}
     - {tia_clamp_high_worst}
     - {tia_clamp_high_where}
     - {tia_clamp_high_source}
     - {tia_clamp_high_status}
   * - Settling to 1.25 mV after a clamped residue
     - {tia_settling_limit}
     - {tia_settling_worst}
     - {tia_settling_where}
     - {tia_settling_source}
     - {tia_settling_status}
   * - Preamplifier gain at DC
     - {preamp_gain_limit}
     - {preamp_gain_worst}
     - {preamp_gain_where}
     - {preamp_gain_source}
     - {preamp_gain_status}
   * - Preamplifier output common mode below vdd
     - {preamp_common_mode_limit}
     - {preamp_common_mode_range}
     - all corners
     - {preamp_common_mode_source}
     - {preamp_common_mode_status}
   * - Bandwidth of the slower preamplifier stage
     - {preamp_bandwidth_limit}
     - {preamp_bandwidth_worst}
     - {preamp_bandwidth_where}
     - {preamp_bandwidth_source}
     - {preamp_bandwidth_status}
   * - Latch strobes with more than one rdy edge near balance
     - {latch_double_rdy_limit}
     - {latch_double_rdy_worst}
     - {latch_double_rdy_where}
     - {latch_double_rdy_source}
     - {latch_double_rdy_status}
   * - Wrong latch decisions beyond 1 mV
     - {latch_wrong_limit}
     - {latch_wrong_worst}
     - {latch_wrong_where}
     - {latch_wrong_source}
     - {latch_wrong_status}
   * - Latch strobes of 5 mV or more with no rdy edge
     - {latch_missing_limit}
     - {latch_missing_worst}
     - {latch_missing_where}
     - {latch_missing_source}
     - {latch_missing_status}
   * - Clock to rdy with 5 mV at the latch
     - {latch_delay_limit}
     - {latch_delay_worst}
     - {latch_delay_where}
     - {latch_delay_source}
     - {latch_delay_status}
   * - DAC full-scale gain error against 255 x iref / 32
     - {dac_gain_error_limit}
     - {dac_gain_error_range}
     - all corners
     - {dac_gain_error_source}
     - {dac_gain_error_status}
   * - DAC code-255 change for 10 mV on the summing node
     - {dac_output_resistance_limit}
     - {dac_output_resistance_worst}
     - {dac_output_resistance_where}
     - {dac_output_resistance_source}
     - {dac_output_resistance_status}
   * - Current of the gate line's start-up kick in operation
     - {dac_startup_kick_off_limit}
     - {dac_startup_kick_off_worst}
     - {dac_startup_kick_off_where}
     - {dac_startup_kick_off_source}
     - {dac_startup_kick_off_status}
   * - Worst trim step against 31.25 nA
     - {trim_step_limit}
     - {trim_step_worst}
     - {trim_step_where}
     - {trim_step_source}
     - {trim_step_status}

The DAC gain error and the preamplifier's common mode have a range as their limit, so their rows give
the range over the corners (worst values {dac_gain_error_worst} and {preamp_common_mode_worst}).

.. list-table:: Logic
   :header-rows: 1
   :widths: 34 14 12 14 16 10

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Status
   * - Failed checks of the self-checking sequencer testbench
     - {logic_bench_limit}
     - {logic_bench_worst}
     - {logic_bench_where}
     - {logic_bench_source}
     - {logic_bench_status}
   * - Unknown outputs after reset
     - {logic_reset_limit}
     - {logic_reset_worst}
     - {logic_reset_where}
     - {logic_reset_source}
     - {logic_reset_status}
   * - Setup slack of the routed logic, slow hot, slow cold and fast corners, 5 % derate
     - {flow_setup_slack_limit}
     - {flow_setup_slack_worst}
     - {flow_setup_slack_where}
     - {flow_setup_slack_source}
     - {flow_setup_slack_status}
   * - Hold slack of the routed logic, slow hot, slow cold and fast corners, 5 % derate
     - {flow_hold_slack_limit}
     - {flow_hold_slack_worst}
     - {flow_hold_slack_where}
     - {flow_hold_slack_source}
     - {flow_hold_slack_status}
   * - Routing and DRC violations of the routed logic
     - {flow_violations_limit}
     - {flow_violations_worst}
     - {flow_violations_where}
     - {flow_violations_source}
     - {flow_violations_status}

Transfer
~~~~~~~~

The conversion sweep converts {sweep_points} inputs spread over full scale, once at tt with trim code
0 and once at every corner after the production trim of that corner. The input of 127.99 LSB sits
2.5 nA below the MSB threshold, so the converter's residual offset decides its code.

{transfer_table}

.. figure:: {transfer_plot}

   Codes of the conversion sweep against the ideal truncating transfer (left), and each code less
   its ideal code at tt untrimmed and at every corner trimmed (right), from {run}.

Supply current
--------------

The sweep testbench measures {supply_analog_ua} uA from vdd at tt, averaged over the conversion
sweep with the DAC included. The sequencer runs in that testbench as a co-simulated logic model,
which draws no supply current, so the current of the routed logic from the flow's power report
({logic_power_uw} uW, {logic_current_ua} uA) is added here. The total is {supply_total_ua} uA,
against the specification's 0.8 mA at typical.

Offset and production trim
--------------------------

The offset is the input current at which the decision flips with the DAC held at code 128, less
32.000 uA. The trim DAC moves it by 31.25 nA per code, and positive codes add current into the summing
node. Each part must be trimmed once on a tester, using only the macro's pins, and the code stored
for the system to write after every reset. The procedure is the one of the project's trim code
(isar/trim.py), which the offset and trimmed-sweep testbenches run on the simulated macro:

#. Release rst_n with clk running, and wait for two rdy edges.
#. Set test high. From the next rdy edge on, the DAC holds 1000 0000 and decision shows every
   decision. Force the input at the mid-scale target of 32.000 uA, and wait 5 us (20 rdy edges)
   before the first read, for the reason given under Known limits. The simulated tester of the
   testbenches waits only 4 rdy edges.
#. Write trim code 0: put it on trim[4:0] and hold trim_we high for one rdy edge. The trim DAC takes
   the code at that edge.
#. Read decision after the next rdy edge, which registers the first comparison made with the new
   code.
#. Step the code from 0 toward the flip, writing and reading each code in the same way. If the
   decision at code 0 is 0, step up until it is 1, and if it is 1, step down until it is 0. The flip
   is the lowest code whose decision is 1. Decide the code above the flip as well. The trim fails if
   the decisions do not rise with the code.
#. Measure the transition of each of the two codes beside the flip (the flip and the code below it)
   by bisecting the input current until the bracket is 3 nA wide. If no code up to +15 flips, measure
   +14 and +15, and if the flip is at -16, measure -16 and -15.
#. Pick the code whose transition is closest to 32.000 uA. A tie goes to the code of smaller
   magnitude.
#. Write the chosen code with trim_we, and set test low to resume conversions.

Over {offset_runs} runs ({offset_samples} mismatch samples at every corner) the offset before trim
lay between {offset_pre_least} and {offset_pre_greatest} nA, and after trim at the corner's own
temperature between {offset_post_least} and {offset_post_greatest} nA. The chosen codes lay between
{trim_code_least} and {trim_code_greatest}. With the code found by a trim at 27 C, the offset at the
corner lay between {offset_post27_least} and {offset_post27_greatest} nA.

.. figure:: {offset_plot}

   Signed offset of each mismatch sample before trim, after trim at the corner, and with the code of a
   27 C trim, with the limit of 62.5 nA, from {run}.

The trim runs in test mode, where the DAC holds code 128 and never steps. In normal conversion the
DAC steps through the trial codes, and the mid-scale threshold is the input at which the MSB decision
flips. In a run by hand at tt on one mismatch sample (seed 7, all cells on their schematics, commit
a115e1b, ``make normal_offset``, 554 CPU-s), the sample trimmed to code -4 with an offset of +13.75
nA in test mode. Its MSB decision in normal conversion flipped at +11.41 nA after a conversion at code
0 and at +12.97 nA after one at full scale, each found by bisecting the input of a conversion that
followed a history conversion, to 0.5 nA. The test-mode figure comes from the trim's 3 nA bracket, so
the three agree within its resolution.

Stability and recovery
----------------------

The transimpedance loop is loaded by the DAC and the source, and its phase margin is judged at every
0 dB crossing with the clamps off, at DAC codes 0 and 255. The least margin occurs at {loop_corner}.
There the loop crosses 0 dB at {loop_crossing_code0_mhz} MHz with {loop_margin_code0_deg} degrees at
code 0, and at {loop_crossing_code255_mhz} MHz with {loop_margin_code255_deg} degrees at code 255.

.. figure:: {loop_plot}

   Loop gain magnitude and phase at {loop_corner}, DAC codes 0 and 255, clamps off, with the 0 dB
   crossings dotted, from {run}.

After a full-scale DAC step the transimpedance output runs into a clamp and must settle to the
residue of the new code within one clock. The decision testbench steps the DAC between codes 1 and
255 in both directions, with a residue of +125 nA or -125 nA against the static threshold that it
measures at the target code, and judges the decision one clock after the step. It also runs both
steps at balance, where either decision is allowed but only one rdy edge is. The plot shows the
corner that settles slowest in the settling row, {decision_corner}.

.. figure:: {decision_plot}

   Transimpedance output (as tia_out less 0.9 V, in full and zoomed) and latch output cmp after a step
   of the DAC from code 255 to 1 and from 1 to 255 at {decision_corner}. The dashed lines are the
   strobe that caused the step and the strobe that decides on the new residue. From {run}.

Error and noise model
---------------------

The Python model (isar/model.py) holds the DAC bit currents with their unit mismatch and the 32-unit
reference, the comparator offset of the op-amp, preamplifier and latch referred to the input, the
comparator noise and the trim DAC. The model testbench measures these parameters in the converter's
own deck at the same corner and mismatch sample. The model takes its mid-scale threshold from the
converter's own DC balance in the same session, so the comparison with the transistors cannot fail,
and the agreement of a model built from blocks simulated on their own is not shown. Over
{model_runs} runs the worst disagreement is {model_threshold_worst} at {model_threshold_where},
against 20 nA. The transistor threshold is bisected in a window of 40 nA centred on the prediction
down to a bracket of 0.156 nA, so 0.078 nA, half that bracket, is the least disagreement that the
testbench can report.

Over many drawn instances the model gives the code-density INL and DNL and the trim yield, which is
the share of instances whose offset after the production trim is at most 62.5 nA. The worst INL is
{inl_worst} at {inl_where}. The DNL lay between {model_dnl_least} and {model_dnl_greatest} LSB, the
trim yield between {model_yield_least} ({model_yield_least_where}) and {model_yield_greatest}, and
the model's noise between {model_noise_least} and {model_noise_greatest} nA rms.

.. figure:: {model_plot}

   INL and DNL against code from the model's code density, made by ``make model``, which runs the
   model testbench alone at tt on the schematic netlists. It starts ngspice without signoff's
   ``set ngbehavior=hsa``, which changes the mismatch draw, so its sample is none of the samples of
   the signoff runs in the table.

Layout
------

The tia, preamp and latch are drawn in Magic by one script each, with common-centroid input pairs,
and each has a sign-off configuration of its own that runs DRC, LVS, extraction and one locked row on
the extracted cell. The same run gave:

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 14 18 16 12

   * - Cell
     - Area (um2)
     - Wiring capacitance (fF)
     - DRC
     - Locked row
     - Worst
     - Verdict
   * - tia
     - {tia_block_area}
     - {tia_block_wiring}
     - {tia_block_drc}
     - phase margin, {tia_block_limit}
     - {tia_block_worst} at {tia_block_where}
     - {tia_block_verdict}
   * - preamp
     - {preamp_block_area}
     - {preamp_block_wiring}
     - {preamp_block_drc}
     - gain, {preamp_block_limit}
     - {preamp_block_worst} at {preamp_block_where}
     - {preamp_block_verdict}
   * - latch
     - {latch_block_area}
     - {latch_block_wiring}
     - {latch_block_drc}
     - wrong decisions, {latch_block_limit}
     - {latch_block_worst} at {latch_block_where}
     - {latch_block_verdict}

LVS gave "{tia_block_lvs}" for the tia, "{preamp_block_lvs}" for the preamp and "{latch_block_lvs}"
for the latch.

.. figure:: {tia_layout_plot}

   Layout of the tia.

.. figure:: {preamp_layout_plot}

   Layout of the preamp.

.. figure:: {latch_layout_plot}

   Layout of the latch.

Logic
-----

sar_logic is written in SystemVerilog. In Icarus its self-checking testbench counts
{logic_bench_worst} failed checks, and the reset test finds {logic_reset_worst} unknown outputs. It is placed and routed with the PDK's stock OpenROAD flow on sky130_fd_sc_hd. Its
standard cells cover {logic_area_um2} um2, has a worst setup slack of {flow_setup_slack_worst} and a worst
hold slack of {flow_hold_slack_worst} over the slow corners (ss at 100 C and at -40 C, 1.60 V) and
the fast corner (ff at -40 C, 1.95 V) with a 5 % derate, has
{flow_violations_worst} violations and draws {logic_power_uw} uW.

.. figure:: {logic_layout_plot}

   Routed layout of sar_logic.

Known limits
------------

The preamplifier's gain is {preamp_gain_range} over the corners, well above the gain of 20 that the
specification names. Each stage's gain is its gm times its load resistance, which is (gm/Id) times
the drop across the load. That drop is set by the output common mode that the latch needs, 0.4 to
0.6 V below vdd, and the input pair is sized for offset (W/L 20/1 for 1.46 mV sigma), so gm/Id is
high and the gain follows. The extra gain lowers the input-referred offset and noise of the latch,
and the slower stage keeps at least {preamp_bandwidth_worst} of bandwidth ({preamp_bandwidth_where})
against the 30 MHz per stage that the block needs.

The loop's own rows hold the minimum of abs(1 + L) to 0.8 and the phase margin with current in a
clamp to 55 degrees. The thinner of the two is the clamped margin, {phase_margin_clamped_worst} at
{phase_margin_clamped_where}. The residue at the strobe, over whole conversions and after steps
from rest, is {settling_worst} at {settling_where} against 31.25 nA. At the slow corners with high
passives the worst value comes from the step from rest at code 255 to code 64, which is the loop's
recovery from its largest clamp current, and the strobes of whole conversions stay lower at every
corner (design notes, "Steps from rest now set the settling row"). The DAC's cascodes take their
gate from a line of their own in the bias cell, so a bit that switches leaves the units' gate line
alone. With the cascodes on the iref net, as before, the droops of the bits that turn on added up
over a conversion, and the same testbench gave 60.3 nA at ff_hot (design notes, "DAC current droops
through a conversion").

The trim is made at one temperature. A code found at 27 C leaves up to {offset_trimmed_27c_worst} at
{offset_trimmed_27c_where}, and no two-temperature trim for drift is provided.

The DAC array, the trim DAC and the bias cell are characterized on their schematics, and only the
front end is extracted.

The DAC's gate line takes about a microsecond to settle after a large change of the DAC code. The
macro leaves reset with the DAC at code 0, and in test mode it goes to code 128. In a run by hand at
tt on one mismatch sample (seed 7, schematic cells, outside CI), the threshold read in test mode was
4.1 nA low 1.4 us after the session started and within 1 nA after 2.9 us, where it was 11.7 nA low
and took 9.6 us with the earlier 8-unit reference. The line's time constant is 0.84 to 1.02 us over
the corners (DAC testbench), so a tester should wait 5 us in test mode before the first read. The
simulated tester of the offset testbench waits four strobes, so its offset before trim carries part
of this error. The trim is made later in the same session.

A comparison that resolves just before clk falls can give rdy a short pulse. The sequencer's timing
is checked by static timing analysis at the 4 MHz period, which does not bound the width of a rdy
pulse. The latch testbench checks that no strobe near balance gives more than one rdy edge, and the
converter testbenches found no wrong code, but no testbench measures the shortest rdy pulse against
the minimum pulse width of the sequencer's flip-flops.

The routed logic was not compared against its netlist (LVS), because the stock flow's LVS step does
not run in this installation. Its violation count is the sum of the detailed router's DRC count, the
antenna violations, the KLayout DRC of the final layout and the electrical and setup problems of the
three timing corners.
