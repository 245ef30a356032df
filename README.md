# isar

isar is an 8-bit current-input successive-approximation converter for on-die load-current telemetry,
built on SKY130 1.8 V devices (nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1 and sky130_fd_sc_hd
cells). Full scale is 64 uA and one LSB is 250 nA. It converts at 400 kS/s from a 4 MHz clock, for
supplies of 1.71 to 1.89 V and temperatures of 0 to 110 C. Its main figure is an input-referred offset
below a quarter LSB (62.5 nA) after production trim.

The sense current meets the DAC current at a summing node that a transimpedance stage holds at vcm.
Replica-biased clamps across the feedback resistor keep the loop closed on large residues, so recovery
after a DAC step is linear settling. A two-stage preamplifier and a StrongARM latch decide on each
rising clock edge, and the sequencer runs on the latch's own rdy.

```
                     bench source: Iin || 1 MOhm || 2 pF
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
```

The datasheet, doc/datasheet.rst, is the user guide: pins, operating conditions, the electrical
characteristics with their limits and worst corners, and the production trim on the macro's pins.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| iin | analog in | sense current, 0 to 64 uA into the pin, pin held at vcm |
| iref | analog in | DAC reference, 8.000 uA into the pin |
| ibias | analog in | amplifier bias, 10 uA into the pin |
| vcm | analog in | virtual-ground reference, 0.90 V, gates and 2.9 pF of decoupling only |
| clk | in | 4 MHz, the latch decides on the rising edge |
| rst_n | in | asynchronous reset, active low, released on the second rdy edge |
| trim[4:0] | in | signed trim code, two's complement, +31.25 nA into the summing node per step |
| trim_we | in | while high, the trim register takes trim[4:0] at every rdy edge; it holds while low and resets to 0 |
| test | in | forced mid-scale mode: while high the DAC holds code 1000 0000 and every decision is shown on decision |
| decision | out | the latest comparator decision, registered on rdy |
| code[7:0] | out | result, code = floor(Iin / 250 nA), limited to 255 |
| eoc | out | high for one cycle after every conversion; in test mode high from each mid-scale decision's rdy edge until rdy falls |

## Results

The tia, preamp and latch are drawn in Magic, and every converter figure below is simulated with
their extracted netlists (C only); the DAC array, the trim DAC and the bias cell stay schematic, as
the specification allows, so signoff labels these rows "met on the schematic". The DNL row is the
DAC into the extracted tia. The figures are those of the run of `.ci/run` on a clean clone of commit
14278c4 (`signoff run signoff/isar.toml`, SIGNOFF PASS, 35 of 35 rows met, and 4 of 4 planted faults
caught). doc/datasheet.rst gives every row with its source and the run, and was made from the same
run.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Codes at 12 inputs, untrimmed, tt | within 1 LSB | 0 LSB | tt |
| Codes at 12 inputs, trimmed, five corners | within 1 LSB | 1 LSB | tt, ss_hot_lowrc, ss_hot_highrc |
| Offset after trim, 4 samples at five corners | at most 62.5 nA | 16.25 nA | ff_hot sample 4 |
| Offset before trim (reported) | none | 178.75 nA largest | ff_hot sample 1, 20 samples |
| Offset with the 27 C trim code (reported) | none | 32.5 nA largest | ff_hot sample 3, 20 samples |
| Wrong decisions after a full-scale step | 0 | 0 | five corners |
| Balanced decisions after a step with more than one rdy edge | 0 | 0 | five corners |
| Residue at every strobe of whole conversions from both ends and both histories, and one clock after a step from rest, against the settled residue | at most 31.25 nA | 26.7 nA (whole conversions 9.0 nA, ff_hot) | ss_hot_highrc, step from rest at 255 to 64 |
| Start-up time from vdd at 1.70 V, rst_n released 0.5 us later | at most 10 us | 5.99 us | tt (run at tt, ss_cold, ff_hot) |
| Loop phase margin at every crossing, clamps off, codes 0 and 255 | at least 60 deg | 75.0 deg | ss_hot_lowrc |
| Loop gain margin, clamps off | at least 10 dB | 23.1 dB | ss_cold |
| Loop minimum of abs(1 + L), clamps off | at least 0.8 | 0.874 | ss_cold |
| Loop phase margin, 1 to 30 uA in a clamp | at least 55 deg | 57.9 deg | ss_hot_lowrc |
| Clamp replica loop phase margin | at least 60 deg | 87.0 deg | ff_hot |
| DNL over 10 samples | at most 0.5 LSB | 0.17 LSB | ss_cold sample 8 |
| Model threshold against the transistors, 2 samples at five corners | at most 20 nA | 0.23 nA (cannot fail, see below) | ss_hot_lowrc sample 1 |
| INL from the model's code density, 200 instances a run | at most 0.5 LSB | 0.25 LSB | ss_hot_lowrc sample 1 |
| Supply current over the sweep, analog | at most 800 uA | 321 uA | tt |
| Supply current with the routed logic's 4.7 uA (8.4 uW from the flow) | at most 800 uA | 326 uA | tt |
| Input-referred noise to 5 MHz (.noise estimate) | at most 25 nA | 17.9 nA | ss_hot_lowrc |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus |
| Routed logic setup and hold slack, slow hot, slow cold and fast Liberty, 5 % derate | at least 0 | 0.278 ns, 0.152 ns | flow |
| Routed logic routing, antenna, DRC and timing violations | 0 | 0 | flow |

The residue row, the start-up row, the kick row below and the loop rows' limits of 0.8 and 55
degrees are the project's own, not the specification's. The model testbench also gives, over its ten
runs, a DNL of 0.23 to 0.34 LSB over its instances, a trim yield of 0.988 to 0.999 (the share of
1000 modelled parts within 62.5 nA after trim; the misses are parts whose modelled trim fails, with
comparator noise of 11.2 to 12.5 nA rms drawn at each decision) and parameters measured on
transistors of the same sample. The bias cell's new devices changed the order of the mismatch draw,
so each numbered sample is another part than in earlier runs (0.999 to 1 before);
doc/design_notes.rst, "Mismatch samples drawn anew", gives the figures. Its threshold check still compares the converter with its own DC balance, so it cannot
fail; doc/design_review.rst lists that and the model's other open findings.

The block rows of the same run are met at all five corners: preamplifier gain 38.3 to 85.1 (at
least 20) with its common mode 0.44 to 0.58 V below vdd, latch rdy counts with a clock-to-rdy delay
of at most 4.28 ns (ss_cold, limit 5 ns), op-amp gain-bandwidth of at least 54.8 MHz, clamp rail
margins of at least 0.161 V (ss_hot_highrc, limit 0.15 V), settling in at most 184.5 ns, DAC gain
error at most 0.023 %, the DAC's start-up kick at most 0.008 nA into the gate line in operation
(limit 0.1 nA) and trim steps within 2.3 %. The drawn cells' own configurations end SIGNOFF PASS in
the same run, with zero DRC errors, an LVS match and their locked rows on the extracted netlist:

| Cell | Size | Wiring capacitance | Locked row | Worst |
|---|---|---|---|---|
| tia | 91 x 61 um | 433 fF | phase margin at least 60 deg | 76.6 deg |
| preamp | 36 x 138 um, with 2.9 pF of vcm decoupling | 239 fF | gain at least 20 | 38.3 |
| latch | 2786 um2 | 313 fF | no wrong decision | 0 |
| sar_logic (routed, OpenROAD) | 67 x 67 um die, 1732 um2 of cells | | slack at least 0 | 0.152 ns hold |

The transimpedance stage has Rf of 17 kOhm with Cf of 1.7 pF and no capacitor on the summing node,
and the DAC's reference is 32 units on an 8 uA iref. The DAC's cascodes, the reference's among them,
take their gate from a line of their own (dac_vcas), which the bias cell holds with a cascode replica
and a MIM capacitor, so a bit that switches no longer disturbs the units' gate line: in a conversion
climbing from code 0 the DAC was up to 60.3 nA short at the strobe at ff_hot with the cascodes on the
iref net, and is within 9.0 nA now. doc/design_notes.rst gives the reasons and the figures before
and after. The thinnest margins are the residue at the strobe at ss_hot_highrc (85 % of its limit,
the loop's recovery from the clamp after a step from rest at code 255; whole conversions stay within
9.0 nA at every corner, against a design target of 15.6 nA) and the clamped phase margin at
ss_hot_lowrc. The testbenches that the DAC's rework touches (block, loop, settle, start-up, noise
and DNL) were run once outside CI at the three crossings that the corners leave out (ff at 110 C and
1.71 V, tt at 0 C and 110 C) on the circuits of commit db7aab1, and every row that they feed was met
there; the offset, trimmed sweep, decision, sweep and model testbenches were last run at the
crossings on an earlier design. doc/design_notes.rst gives those runs and figures. The routed logic
was not compared against its netlist, because the stock flow's LVS step does not run in this
installation.

In normal conversion the mid-scale threshold of one trimmed sample (seed 7, tt, all cells on their
schematics, `make normal_offset` on commit a115e1b) was +11.41 nA after a conversion at code 0 and
+12.97 nA after one at full scale, against +13.75 nA measured in test mode by the trim.

Rows that are not met or not built are listed in signoff/pending, which `make test` prints. It lists
the drawn DAC array, trim DAC and bias cell and the hard macro, whose locked rows no configuration
runs yet.

## Commands

A fresh machine needs two commands:

| Command | What it does |
|---|---|
| `make typ` | Builds the netlists, the layouts and the sequencer, runs the conversion sweep at tt and prints the 12 codes against the ideal ones. |
| `make test` | Builds everything from source, runs the Python tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending. |

Further targets are `make layout` (the drawn cells into build/layout/, with `make layout_pictures`
for doc/layout_tia.png, doc/layout_preamp.png and doc/layout_latch.png), `make corners` (every
corner and the mismatch runs of the converter and block testbenches), `make trim SEED=7` (the
production trim on one mismatch sample at tt, printing the pre-trim offset, the chosen code and the
post-trim offset), `make model SEED=7` (the error and noise model of one sample at tt: its
parameters from the block runs, its threshold against one transistor run, its code-density INL and
DNL, its trim yield and noise, and the plots doc/model_linearity.png and
doc/model_trim_offsets.png), `make normal_offset SEED=7` (the same trim, then the mid-scale
threshold in normal conversion after a conversion at code 0 and after one at full scale, about 9 CPU
minutes), `make flow` (the sequencer through the PDK's stock OpenROAD flow on sky130_fd_sc_hd, with
`make flow_picture` for doc/layout_sar_logic.png) and `make datasheet` (doc/datasheet.rst and its
plots from the signoff run in build/, running `signoff run` first where build/ holds none, and `make
model` where its plot is missing; `RUN="..."` names the run in the datasheet). `make trim` and `make
model` start ngspice without signoff's `set ngbehavior=hsa`, which changes the mismatch draw, so
their seed 7 is none of signoff's samples.

CI runs `.ci/run`, which installs make and patch where they are missing, checks for the tools,
installs the pinned Python packages and calls `make test`. The run on a clean clone of commit
14278c4, with an empty HOME and the shared lock beside it, took 1492 s on 8 cores and 144.6 CPU
minutes (142.5 user and 2.1 system), against a budget of 180. The first cut's run, of commit abe4945, took 266 CPU minutes;
doc/design_notes.rst gives the CPU time of each testbench and what made them cheaper.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification from the
project's own testbenches. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, and it is not a sign-off.

## Tools

ngspice 45 with d_cosim and Icarus Verilog 13, xschem, Magic, Netgen and KLayout, Yosys and
OpenROAD with the stock flow under $FLOW_HOME, Python 3.11 with pytest, numpy and matplotlib (pinned
in requirements.txt), and the SKY130 PDK under $PDK_ROOT.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf schematics (bias, tia, preamp, latch, dac_unit, trim_dac), drawn in xschem and edited directly |
| spice/ | isar_analog and isar (hand-written), dac_array (typed out by make_dac_array.py) |
| layout/ | one Magic Tcl script per drawn cell (tia, preamp, latch) |
| rtl/ | sar_logic.sv, the rdy-clocked sequencer |
| benches/ | ngspice testbenches, the command testbenches with the simulated tester, and the sequencer testbench |
| flow/ | the sequencer's OpenROAD configuration, constraints and run script |
| isar/ | production trim, the transition measurement and the error and noise model |
| tests/ | pytest tests of isar/ and the model bench, their input files in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet (generated by make_datasheet.py from datasheet_template.rst) with its plots, design review, design notes, and the layout pictures with their generator layout_png.py |
