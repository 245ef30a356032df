#!/usr/bin/env python3
"""Latch threshold in the converter against the latch testbench."""

import argparse
import re
import sys
from pathlib import Path

import tester as tester_module
from model import PROBES, BlockSession, BlockTester, OutputError, balance_preamp, parse_print
from tester import FIRST_STROBE, PERIOD, ROOT, SimulationError, report_cpu

from isar.model import MID_CODE
from isar.transition import MID_SCALE_UA, TransitionError, bisect_transition

# The latch input is read 2 ns before the clock source starts its edge.
BEFORE_STROBE = 2.5e-9
SETTLE_STROBES = 2
# about 100 kOhm across the preamp outputs, as in the model testbench
LATCH_KOHM = 100.0
WINDOWS_MV = (40.0, 160.0)
RESOLUTION_MV = 0.1
FINE_STEP = 1e-9

# The latch bench's source network: the preamp's load resistor and 10 fF on each input.
BENCH_NETWORK = [
    "xrsrcp srcp xcore.lat_p 0 sky130_fd_pr__res_high_po W=0.69 L=107 mult=1",
    "xrsrcn srcn xcore.lat_n 0 sky130_fd_pr__res_high_po W=0.69 L=107 mult=1",
    "cinp xcore.lat_p 0 10f",
    "cinn xcore.lat_n 0 10f",
]

# Each variant changes one thing against the converter. The cut variants move the latch inputs
# to nets of their own, lat_p and lat_n, and leave the preamp outputs unloaded.
VARIANTS = {
    "converter": "the core as the model testbench runs it, flipped by a current across the preamp outputs",
    "rejoined": "the latch inputs cut from the preamp and joined again by 1 mOhm, to show the same mismatch draw",
    "fine_step": "the converter at a maximum step of 1 ns instead of 5 ns",
    "vcm_stiff": "the vcm pin driven through 1 mOhm instead of 1 kOhm",
    "no_kickback": "the latch driven through the bench's network from copies of the preamp outputs",
    "bench_drive": "the latch driven through the bench's network from sources at the preamp's output common mode",
    "preamp_mirrored": "the converter with each wiring capacitor of the preamp averaged with its mirror image",
    "outputs_mirrored": "the converter with each wiring capacitor of the preamp outputs averaged with its mirror image",
    "preamp_unwired": "the converter with no wiring capacitance in the preamp",
}
MIRROR = {"inp": "inn", "inn": "inp", "mid_n": "mid_p", "mid_p": "mid_n", "outp": "outn", "outn": "outp"}
CUT = ("rejoined", "no_kickback", "bench_drive")
WIRING = {"preamp_mirrored": (True,), "outputs_mirrored": (True, ("outp", "outn")), "preamp_unwired": (False,)}


def preamp_wiring(netlist, mirrored, nets=tuple(MIRROR)):
    """The cells' netlist with the preamp's wiring capacitors on some nets averaged with their mirror images,
    or with none."""
    def mirror(pair):
        return tuple(sorted(MIRROR.get(net, net) for net in pair))

    lines, inside, wiring = [], False, {}
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "preamp"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
            if not wiring:
                raise SimulationError("the preamp in the cells' netlist has no wiring capacitors")
            if mirrored:
                for pair in sorted(set(wiring) | {mirror(pair) for pair in wiring}):
                    farads = wiring.get(pair, 0.0)
                    if set(pair) & set(nets):
                        farads = 0.5 * (farads + wiring.get(mirror(pair), 0.0))
                    if farads:
                        lines.append(f"Cw_{pair[0]}_{pair[1]} {pair[0]} {pair[1]} {farads:.6g}")
        elif inside and re.match(r"(?i)^c", line) and len(words) == 4:
            pair = tuple(sorted(words[1:3]))
            wiring[pair] = wiring.get(pair, 0.0) + float(words[3])
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


class TraceTester(BlockTester):
    """The model testbench's core deck, with one variant applied."""

    variant = "converter"
    common_mode = 1.3

    def deck_head(self, title):
        lines = super().deck_head(title)
        if self.variant in WIRING:
            cells = self.folder / f"cells_{self.variant}.spice"
            cells.write_text(preamp_wiring(self.netlist.read_text(), *WIRING[self.variant]))
            lines = [line.replace(str(self.netlist), str(cells)) for line in lines]
        return lines

    def _circuit(self, name, sense, trim_pins, dac_pins):
        lines = super()._circuit(name, sense, trim_pins, dac_pins)
        if self.variant in CUT:
            core = (ROOT / "spice" / "isar_analog.spice").read_text()
            cut = core.replace("xlatch vdd vss clk_buf pre_p pre_n cmp rdy latch",
                               "xlatch vdd vss clk_buf lat_p lat_n cmp rdy latch")
            if cut == core:
                raise SimulationError("no latch instance to cut in spice/isar_analog.spice")
            cut = cut.replace(".include dac_array.spice", f".include {ROOT}/spice/dac_array.spice")
            (self.folder / "isar_analog_cut.spice").write_text(cut)
            lines = [line.replace(f"{ROOT}/spice/isar_analog.spice", str(self.folder / "isar_analog_cut.spice"))
                     for line in lines]

        # Added elements follow the core, so that every device of the core draws the same mismatch.
        if self.variant == "vcm_stiff":
            if "rcm vcmsrc vcm 1k" not in lines:
                raise SimulationError("no 1 kOhm vcm pin driver in the tester's deck")
            lines = [line.replace("rcm vcmsrc vcm 1k", "rcm vcmsrc vcm 1m") for line in lines]
        elif self.variant == "rejoined":
            lines += ["rjoinp xcore.pre_p xcore.lat_p 1m", "rjoinn xcore.pre_n xcore.lat_n 1m"]
        elif self.variant == "no_kickback":
            lines += ["ecopyp srcp 0 xcore.pre_p 0 1", "ecopyn srcn 0 xcore.pre_n 0 1", *BENCH_NETWORK]
        elif self.variant == "bench_drive":
            lines += [f"vsrcp srcp 0 dc {self.common_mode:.6f}", f"vsrcn srcn 0 dc {self.common_mode:.6f}",
                      *BENCH_NETWORK]
        return lines

    def session(self, name, dac_code=MID_CODE, trim_code=0, sense_ua=MID_SCALE_UA):
        return TraceSession(self, f"{self.label}_{name}", dac_code, trim_code, sense_ua)


class TraceSession(BlockSession):
    """A model session that also halts just before each strobe and reads the latch input."""

    def latch_nodes(self):
        if self.tester.variant in CUT:
            return ("v(xcore.lat_p)", "v(xcore.lat_n)")
        return ("v(xcore.pre_p)", "v(xcore.pre_n)")

    def latch_input(self):
        return "-".join(self.latch_nodes())

    def set_level(self, level):
        """Latch input level: a current across the preamp outputs in uA, or a source difference in mV."""
        if self.tester.variant == "bench_drive":
            self._command(f"alter vsrcp dc = {self.tester.common_mode + level / 2e3:.9f}")
            self._command(f"alter vsrcn dc = {self.tester.common_mode - level / 2e3:.9f}")
        else:
            self._command(f"alter ilatch dc = {level:.9f}u")

    def before_strobe(self):
        """Latch input in volts, halted just before the next strobe."""
        node = self.latch_input().replace(")", ")[length(time)-1]")
        self._command(f"stop when time = {FIRST_STROBE + self.strobes * PERIOD - BEFORE_STROBE:.9g}")
        self._command("resume")
        return parse_print(self._command(f"print {node}"), [node])[node]

    def decide(self, level):
        """Decision at one level, with the latch input read just before its strobe."""
        self.set_level(level)
        before = self.before_strobe()
        decision = self.strobe()
        self.readings.append((level, before, decision))
        print(f"trace: {self.tester.variant}, level {level:+.5f}, latch input {before * 1e3:+.3f} mV before "
              f"the strobe, decision {decision}", flush=True)
        return decision

    def operating_point(self, level):
        """Latch input in mV from an operating point at one level, as the model testbench reads it."""
        node = self.latch_input()
        self.set_level(level)
        self._command("op")
        return parse_print(self._command(f"print {node}"), [node])[node] * 1e3


def at_flip(readings, flip):
    """Latch input before the strobe at the flip, between the two nearest levels of either decision."""
    below = max((reading for reading in readings if reading[2] == 0 and reading[0] <= flip), default=None)
    above = min((reading for reading in readings if reading[2] == 1 and reading[0] >= flip), default=None)
    if below is None or above is None:
        raise OutputError("no decisions on both sides of the flip")
    share = (flip - below[0]) / (above[0] - below[0])
    return 1e3 * (below[1] + share * (above[1] - below[1]))


def trace(tester, variant, name):
    tester.variant = variant
    session = tester.session(name)
    try:
        # balance the preamp at mid-scale, as the model testbench does
        balance_ua, _ = balance_preamp(session)
        session.set_pins(sense_ua=balance_ua)
        if variant == "bench_drive":
            session._save(("v(xcore.pre_p)", "v(xcore.pre_n)"))
            session._command("op")
            levels = parse_print(session._command("print v(xcore.pre_p) v(xcore.pre_n)"),
                                 ["v(xcore.pre_p)", "v(xcore.pre_n)"])
            tester.common_mode = 0.5 * (levels["v(xcore.pre_p)"] + levels["v(xcore.pre_n)"])
            session.set_level(0.0)

        # bisect the level at which the clocked latch flips
        session._save(("v(cmp)", *session.latch_nodes()))
        session.readings = []
        session.settle(SETTLE_STROBES)
        scale = 1.0 if variant == "bench_drive" else 1.0 / LATCH_KOHM
        for window in WINDOWS_MV:
            try:
                flip = bisect_transition(session.decide, -window * scale, window * scale, RESOLUTION_MV * scale)
                break
            except TransitionError as error:
                print(f"trace: {variant}, {error}; widening the window", flush=True)
        else:
            raise OutputError(f"{variant}: the latch does not flip within {WINDOWS_MV[-1]:g} mV")
        before = at_flip(session.readings, flip)
        session._save(PROBES + session.latch_nodes())
        operating = session.operating_point(flip)
    finally:
        session.close()
    return before, operating


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a sample folder of the model testbench under signoff sim")
    parser.add_argument("--out", type=Path, required=True, help="folder for the decks and logs")
    parser.add_argument("--nominal", action="store_true", help="switch the mismatch of the sample's header off")
    parser.add_argument("--variants", default=",".join(VARIANTS), help="variants, with commas between them")
    args = parser.parse_args()

    # take the corner and sample from the sign-off run folder
    header = (args.run / "header.spice").read_text()
    if args.nominal:
        if ".param MC_MM_SWITCH=1" not in header:
            raise SystemExit(f"latch_trace: {args.run / 'header.spice'} has no mismatch switch to turn off")
        header = header.replace(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0")
    vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", header).group(1))
    temp = float(re.search(r"(?m)^\.temp (\S+)", header).group(1))
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "header.spice").write_text(header)

    # Signoff starts ngspice with ngbehavior=hsa, which changes the mismatch draw, so the sessions
    # here start with it too, from a start-up file in their working folder.
    (args.out / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    tester = TraceTester(args.out, args.out / "header.spice", args.run / "cells.spice", vdd, temp, "trace")
    results = {}
    try:
        for variant in args.variants.split(","):
            if variant not in VARIANTS:
                raise SimulationError(f"no variant {variant}; the variants are {', '.join(VARIANTS)}")
            print(f"trace: {variant}: {VARIANTS[variant]}", flush=True)
            if variant == "fine_step":
                tester_module.MAX_STEP, coarse = FINE_STEP, tester_module.MAX_STEP
                try:
                    results[variant] = trace(tester, "converter", variant)
                finally:
                    tester_module.MAX_STEP = coarse
            else:
                results[variant] = trace(tester, variant, variant)
    except (SimulationError, TransitionError) as error:
        print(f"trace: {error}", file=sys.stderr)
        return 1

    print(f"trace: latch input at the flip, {vdd:g} V, {temp:g} C, {'nominal' if args.nominal else 'mismatch'}")
    for variant, (before, operating) in results.items():
        print(f"{variant}_before_mv = {before:.4f}")
        print(f"{variant}_op_mv = {operating:.4f}")
    report_cpu("trace")
    return 0


if __name__ == "__main__":
    sys.exit(main())
