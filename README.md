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
             1 MOhm || 2 pF (bench source)
  iin  ---------------+------------------------------------+
                      |  summing node, held at vcm         |
  trim[4:0] -> trim DAC (+-500 nA)     +-- Rf 40k, Cf 0.8p --+
                      |                +-- clamps (vgn, vgp) -+
  8-bit DAC  <--------+----(-) tia (+)-- vcm                  |
  255 x 250 nA units         |                                |
        ^                    v                                |
        | dac[7:0]     preamp (ref vcm)                       |
  kit inverters              v                                |
        ^              StrongARM + SR + rdy filter <-- clk    |
        |                    | cmp, rdy                       |
  sar_logic (rdy-clocked) <--+ ---> code[7:0], eoc            |
```

## Results

Every figure below comes from the schematic with estimated wire loads. No block is drawn or
extracted yet. Each figure names the run that made it.

RESULTS_TABLE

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

CI runs `.ci/run`, which installs the pinned Python packages and calls `make test`. CI_TIME

## Sign-off

The project needs the `signoff` command, which judges every row of the specification from the
project's own testbenches. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, and it is not a sign-off.

## Tools

ngspice 45 with d_cosim and Icarus Verilog 13, xschem, Python 3.11 with pytest, and the SKY130 PDK
under $PDK_ROOT. Magic, Netgen, KLayout, Yosys and OpenROAD will be needed for the front-end layout
and the sequencer's flow, which are not built yet.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf schematics (bias, tia, preamp, latch, dac_unit, trim_dac), typed out by xschem/draw |
| spice/ | isar_analog and isar (hand-written), dac_array (typed out by make_dac_array.py) |
| rtl/ | sar_logic.sv, the rdy-clocked sequencer |
| benches/ | ngspice testbenches, the command testbenches and the sequencer testbench |
| isar/ | production trim and the transition measurement |
| tests/ | pytest tests of isar/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
