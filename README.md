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
   trim[4:0] --> trim DAC ------> + sum (held at vcm) <--+-- Rf 40k, Cf 0.8p --+
                 +-500 nA         |                      +-- clamps vgn, vgp --+
                                  |                                            |
   8-bit DAC <--------------------+---> (-) tia  (+) <-- vcm                   |
   255 x 250 nA units                        |  out -------------------------- +
        ^                                    v
        | kit inverters               preamp, ref vcm
        |                                    v
   dac[7:0]                     StrongARM + SR + rdy filter <-- clk
        |                                    | cmp, rdy
        +---------- sar_logic (rdy-clocked) <+ ---> code[7:0], eoc
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| iin | analog in | sense current, 0 to 64 uA into the pin, pin held at vcm |
| iref | analog in | DAC reference, 2.000 uA into the pin |
| ibias | analog in | amplifier bias, 10 uA into the pin |
| vcm | analog in | virtual-ground reference, 0.90 V, gates only |
| clk | in | 4 MHz, the latch decides on the rising edge |
| rst_n | in | asynchronous reset, active low, released on the second rdy edge |
| trim[4:0] | in | signed trim code, two's complement, +31.25 nA into the summing node per step |
| code[7:0] | out | result, code = floor(Iin / 250 nA), limited to 255 |
| eoc | out | high for one cycle after every conversion |

## Results

Every figure below comes from the schematic with estimated wire loads, because no block is drawn or
extracted yet. The figures are those of the run of `.ci/run` on a clean clone of commit 47a21a3
(`signoff run signoff/isar.toml`, SIGNOFF OPEN); the run on a clean clone of commit e6cf2d1 gave
the same figures.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Codes at 12 inputs, untrimmed, tt | within 1 LSB | 0 LSB | tt |
| Codes at 12 inputs, trimmed, five corners | within 1 LSB | 1 LSB | ss_cold (127.99 LSB gives 128) |
| Offset after trim, 4 samples at five corners | at most 62.5 nA | 17.5 nA | ss_hot_highrc sample 1 |
| Offset before trim (reported) | none | 197.5 nA largest | 20 samples |
| Offset with the 27 C trim code (reported) | none | 27.5 nA largest | 20 samples |
| Wrong decisions after a full-scale step | 0 | 0 | five corners |
| Loop phase margin, clamps off, codes 0 and 255 | at least 60 deg | 82.8 deg | ss_hot_lowrc |
| Loop phase margin, 1 to 30 uA in a clamp | at least 45 deg | 48.3 deg | ss_hot_lowrc |
| DNL over 10 samples | at most 0.5 LSB | 0.14 LSB | ss_cold sample 4 |
| Supply current over the sweep | at most 800 uA | 310 uA | tt |
| Input-referred noise to 5 MHz (.noise estimate) | at most 25 nA | 17.2 nA | ss_hot_highrc |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus |
| Model threshold, INL, flow slack and violations | | not built | |

The block rows (preamplifier gain and common mode, latch rdy counts and delay, op-amp
gain-bandwidth, clamp rail margins, settling, DAC gain error and trim steps) are met at all five
corners in the same run. Every testbench was also run once outside CI at the three crossings that
the corners leave out (ff at 110 C and 1.71 V, tt at 0 C and 110 C) on the schematic of commit
75df67f, and every row was met there; doc/design_notes.rst gives those runs and figures.

Rows that are not met or not built are listed in signoff/pending, which `make test` prints.

## Commands

A fresh machine needs two commands:

| Command | What it does |
|---|---|
| `make typ` | Builds the netlists and the sequencer, runs the conversion sweep on transistors at tt and prints the 12 codes against the ideal ones. |
| `make test` | Builds everything from source, runs the Python tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending. |

Further targets are `make corners` (every corner and the mismatch runs of the converter and block
testbenches), `make trim SEED=7` (the production trim on one mismatch sample at tt, printing the
pre-trim offset, the chosen code and the post-trim offset), `make model` and `make datasheet`. The
last two say that their part is not built yet and exit non-zero.

CI runs `.ci/run`, which installs the pinned Python packages and calls `make test`. A whole run of
.ci/run on a clean clone of commit 47a21a3, with an empty HOME, took 32.7 minutes (1959 s) on 8
cores, and one of commit e6cf2d1 took 36.5 minutes (2190 s). An earlier whole run, of commit
ff02b3d, took 31.4 minutes and 244 CPU minutes.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification from the
project's own testbenches. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, and it is not a sign-off.

## Tools

ngspice 45 with d_cosim and Icarus Verilog 13, xschem, Magic, Netgen and KLayout, Python 3.11 with
pytest, and the SKY130 PDK under $PDK_ROOT. Yosys and OpenROAD will be needed for the sequencer's
flow, which is not built yet.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf schematics (bias, tia, preamp, latch, dac_unit, trim_dac), drawn in xschem and edited directly |
| spice/ | isar_analog and isar (hand-written), dac_array (typed out by make_dac_array.py) |
| layout/ | one Magic Tcl script per drawn cell (preamp, latch) |
| rtl/ | sar_logic.sv, the rdy-clocked sequencer |
| benches/ | ngspice testbenches, the command testbenches with the simulated tester, and the sequencer testbench |
| isar/ | production trim and the transition measurement |
| tests/ | pytest tests of isar/, and the planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design notes and the layout pictures |
