#!/usr/bin/env python3
"""Datasheet of the isar converter."""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
TEMPLATE = DOC / "datasheet_template.rst"
OUTPUT = DOC / "datasheet.rst"
CONFIG = ROOT / "signoff" / "isar.toml"
FRONT_END = ["tia", "preamp", "latch"]
VCM_V = 0.9
PLOTS = {
    "transfer_plot": "datasheet_transfer.png",
    "offset_plot": "datasheet_offset.png",
    "loop_plot": "datasheet_loop.png",
    "decision_plot": "datasheet_decision.png",
}
LAYOUT_PLOTS = {"tia_layout_plot": "layout_tia.png", "preamp_layout_plot": "layout_preamp.png",
                "latch_layout_plot": "layout_latch.png"}
OPTIONAL_PLOTS = {"logic_layout_plot": "layout_sar_logic.png"}
FIGURE_SIZE = (6.4, 4.0)
DPI = 100
BENCH_SOURCES = {"logic": "Icarus", "flow": "OpenROAD flow"}
HEADER_VALUES = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"(?m)^([a-z][a-z0-9_]*) = (\S+)\s*$")
CONVERSION = re.compile(r"(?m)^conversion (\d+) at \S+ s: input (\S+) LSB, code (\d+), ideal (\d+)\s*$")
CROSSING = re.compile(r"(?m)^code (\d+), 0 uA in a clamp \(.*\): (\d+) crossings, worst at (\S+) MHz, "
                      r"phase margin (\S+) deg\s*$")
STEP = re.compile(r"(?m)^step (\d+) to (\d+), (?:residue ([+-]\d+) nA|balanced): decision ([01]), (\d+) rdy edges"
                  r"(?:, (right|wrong))?\s*$")
PLACEHOLDER = re.compile(r"\{([a-z][a-z0-9_]*)\}")
FIGURE_BLOCK = re.compile(r"(?m)^\.\. figure:: \{([a-z0-9_]+)\}\n(?:(?:[ \t]+\S.*)?\n)*?(?=\S|\Z)")
# rows whose check cannot fail, with what the status says beside "met"
CANNOT_FAIL = {"model_threshold": "but the check cannot fail (Error and noise model)"}

sys.path.insert(0, str(ROOT / "benches"))
import decision as decision_bench  # noqa: E402
import tester as tester_bench  # noqa: E402


class DatasheetError(RuntimeError):
    pass


@dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str


@dataclass
class Conversion:
    input_lsb: float
    code: int
    ideal: int


def say(text):
    print(f"datasheet: {text}", flush=True)


def shown(path):
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# read the build
def read_text(path):
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    return path.read_text(errors="replace")


def figures_of(path):
    return dict(FIGURE_LINE.findall(read_text(path)))


def number(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{shown(path)} has no line '{name} = ...'")
    try:
        value = float(figures[name])
    except ValueError:
        raise DatasheetError(f"{shown(path)}: cannot read '{name} = {figures[name]}'") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{shown(path)}: {name} is {figures[name]}")
    return value


def read_columns(path, columns, least_rows=10):
    rows = []
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DatasheetError(f"{shown(path)}, line {line_number}: cannot read '{line.strip()}'") from None
        if len(values) != columns:
            raise DatasheetError(f"{shown(path)}, line {line_number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < least_rows:
        raise DatasheetError(f"{shown(path)} holds {len(rows)} rows, too few to plot")
    return list(zip(*rows))


def load_config(path):
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"cannot read {shown(path)}: {error}") from None
    merged = {"corner": [], "spec": [], "bench": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = load_config(ROOT / include)
        for key in merged:
            merged[key] += inner[key]
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def read_values(path):
    rows = list(csv.reader(read_text(path).splitlines()))
    if not rows or rows[0] != HEADER_VALUES:
        raise DatasheetError(f"{shown(path)} does not start with the header {','.join(HEADER_VALUES)}")
    values = {}
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(HEADER_VALUES):
            raise DatasheetError(f"{shown(path)}, line {line}: {len(row)} fields, expected {len(HEADER_VALUES)}")
        name, where, text, unit, netlist = row
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{shown(path)}, line {line}: cannot read the value '{text}' of {name}") from None
        values.setdefault(name, []).append(Value(where, value, unit, netlist))
    return values


def read_report(path):
    try:
        data = json.loads(read_text(path))
        checks = data["checks"]
        spec = checks["spec"]
        judged = {item["name"]: item["status"] for item in spec["items"]}
        notes = spec["notes"]
        return data["verdict"], data["figures"], judged, notes, checks
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"cannot read {shown(path)}: {error!r}") from None


def run_folder(spec_dir, bench, folder):
    path = spec_dir / bench / folder
    if not path.is_dir():
        raise DatasheetError(f"{shown(path)} is missing: the build has no {bench} run at {folder.replace('_', ' ')}")
    return path


def git(*args):
    try:
        result = subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(args)} failed: {error}") from None
    return result.stdout.strip()


# format figures
def show(value, unit=""):
    if unit == "count":
        return f"{value:.0f}"
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.0f}" if abs(value) >= 1 else f"{value:.3e}"
    return text


def signed_code(code):
    return f"{code:+.0f}" if code else "0"


def with_unit(text, unit):
    return f"{text} {unit}" if unit and unit != "count" else text


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return with_unit(f"{show(spec['min'])} to {show(spec['max'])}", unit)
    if "max" in spec:
        return "at most " + with_unit(show(spec["max"], unit), unit)
    if "min" in spec:
        return "at least " + with_unit(show(spec["min"], unit), unit)
    return "none, reported"


def corner_text(corner):
    passives = f", {corner['res']} res and cap" if "res" in corner else ""
    return f"{corner['process']}, {corner['vdd']:.2f} V, {corner['temp']:g} C{passives}"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return "\n".join(lines)


# fill the signoff rows
def row_sources(spec_dir, bench):
    """What a bench simulated, from the cell list that signoff wrote into its run folders."""
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    files = sorted((spec_dir / bench).glob("*/cells.spice"))
    if not files:
        raise DatasheetError(f"{shown(spec_dir / bench)} holds no run folder with cells.spice")
    extracted = set()
    for path in files:
        extracted |= set(re.findall(r"(?m)^\* (\w+), extracted by Magic\s*$", path.read_text()))
    drawn = [cell for cell in FRONT_END if cell in extracted]
    if len(drawn) == len(FRONT_END):
        return "extracted front end"
    return "extracted " + ", ".join(drawn) if drawn else "schematic"


def stretch_status(notes, name):
    for note in notes:
        found = re.match(rf"stretch row {name}, ([^:]+)", note)
        if found:
            phrase = found.group(1)
            if phrase.startswith("not measured"):
                return "not measured"
            if phrase.startswith("not met"):
                return "not met (stretch)"
            if phrase.startswith("met"):
                return "met (stretch)"
            if phrase.startswith("measured"):
                return "reported"
            raise DatasheetError(f"report.json: cannot read the stretch note '{note}'")
    return None


def row_fields(spec, values, figures, judged, notes, source, draft):
    """Placeholders of one signoff row: limit, worst and where, least, greatest, source and status."""
    name, unit = spec["name"], spec.get("unit", "")
    rows = values.get(name, [])
    status = stretch_status(notes, name)
    if status is None:
        if name not in judged:
            raise DatasheetError(f"report.json does not judge row {name}")
        state = judged[name]
        status = {"pass": "met"}.get(state, "not met" if rows else "not measured")
    if status == "met" and name in CANNOT_FAIL:
        status = f"met, {CANNOT_FAIL[name]}"
    fields = {"limit": limit_text(spec), "source": source, "status": status}
    if not rows:
        if not draft:
            raise DatasheetError(f"values.csv has no value of row {name}: the build did not measure it")
        missing = "not measured"
        fields.update(worst=missing, where="", least=missing, greatest=missing, range=missing)
        return fields

    # take signoff's worst where there is a limit, else the largest magnitude
    if "min" in spec or "max" in spec:
        key = f"spec.{name}"
        if key not in figures:
            raise DatasheetError(f"report.json has no figure {key}")
        worst = float(figures[key])
        matches = [row for row in rows if math.isclose(row.value, worst, rel_tol=1e-9, abs_tol=1e-12)]
        if not matches:
            raise DatasheetError(f"report.json gives {worst} for {name}, which no line of values.csv holds")
        chosen = matches[0]
    else:
        chosen = max(rows, key=lambda row: abs(row.value))
    least = min(row.value for row in rows)
    greatest = max(row.value for row in rows)
    where = chosen.where
    if len(rows) > 1 and least == greatest:
        where = "all corners and samples" if any("sample" in row.where for row in rows) else "all corners"
    fields.update(worst=with_unit(show(chosen.value, unit), unit), where=where,
                  least=show(least, unit), greatest=show(greatest, unit),
                  range=with_unit(f"{show(least, unit)} to {show(greatest, unit)}", unit))
    return fields


# read each piece of the build
def sweep_piece(spec_dir, corners):
    def conversions(path):
        found = CONVERSION.findall(read_text(path))
        if not found or [int(one[0]) for one in found] != list(range(1, len(found) + 1)):
            raise DatasheetError(f"{shown(path)} holds no complete numbered list of conversions")
        return [Conversion(float(one[1]), int(one[2]), int(one[3])) for one in found]

    untrimmed = conversions(run_folder(spec_dir, "sweep", "tt") / "run.log")
    trimmed, trim_codes = {}, {}
    for corner in corners:
        path = run_folder(spec_dir, "sweep_trim", corner) / "command.log"
        trimmed[corner] = conversions(path)
        trim_codes[corner] = int(number(figures_of(path), "trim_code", path))
        if [one.input_lsb for one in trimmed[corner]] != [one.input_lsb for one in untrimmed]:
            raise DatasheetError(f"{shown(path)} converts other inputs than the sweep at tt")
    return untrimmed, trimmed, trim_codes


def offset_piece(spec_dir, spec):
    samples = int(spec.get("samples", 0))
    if samples < 1:
        raise DatasheetError("the offset row has no sample count")
    result = {}
    for corner in spec["corners"]:
        for sample in range(1, samples + 1):
            path = run_folder(spec_dir, "offset", f"{corner}_sample_{sample}") / "command.log"
            figures = figures_of(path)
            result[corner, sample] = {name: number(figures, name, path) for name in
                                      ["pre_signed_na", "post_signed_na", "post27_signed_na", "trim_code",
                                       "trim27_code"]}
    return result


def loop_piece(spec_dir, corners):
    margins = {}
    for corner in corners:
        path = run_folder(spec_dir, "loop", corner) / "run.log"
        margins[corner] = number(figures_of(path), "pm_deg", path)
    worst = min(corners, key=lambda corner: margins[corner])
    folder = run_folder(spec_dir, "loop", worst)
    crossings = {int(code): (float(mhz), float(margin)) for code, _, mhz, margin in
                 CROSSING.findall(read_text(folder / "run.log"))}
    curves = {}
    for code in (0, 255):
        if code not in crossings:
            raise DatasheetError(f"{shown(folder / 'run.log')} has no crossing line of code {code} with the clamps off")
        frequency, magnitude, again, phase = read_columns(folder / f"loop_code{code}.data", 4)
        if frequency != again:
            raise DatasheetError(f"{shown(folder / f'loop_code{code}.data')}: the two frequency columns differ")
        curves[code] = (frequency, magnitude, phase)
    return worst, margins, crossings, curves


def decision_piece(spec_dir, corners, corner):
    expected = [(start, target, sign) for start, target, sign in decision_bench.CASES]
    steps = {}
    for one in corners:
        path = run_folder(spec_dir, "decision", one) / "command.log"
        found = STEP.findall(read_text(path))
        cases = [(int(start), int(target), 0 if not residue else (1 if int(residue) > 0 else -1))
                 for start, target, residue, *_ in found]
        if cases != expected:
            raise DatasheetError(f"{shown(path)} lists the steps {cases}, not the bench's {expected}")
        steps[one] = [(int(decision), int(edges), verdict) for *_, decision, edges, verdict in found]

    # find the strobe of each step, as the decision bench lays them out
    strobes, count = [], tester_bench.SETTLE_STROBES
    for _ in decision_bench.CASES:
        count += decision_bench.HOLD_STROBES + 1
        strobes.append(count - 1)
    path = run_folder(spec_dir, "decision", corner) / "decision_steps.data"
    columns = read_columns(path, 8)
    for index in (2, 4, 6):
        if columns[index] != columns[0]:
            raise DatasheetError(f"{shown(path)}: the time columns differ")
    waves = {"time": columns[0], "cmp": columns[1], "rdy": columns[3], "tia_out": columns[5], "clk": columns[7]}
    last = tester_bench.FIRST_STROBE + max(strobes) * tester_bench.PERIOD
    if waves["time"][-1] < last:
        raise DatasheetError(f"{shown(path)} ends at {waves['time'][-1]:.4g} s, before the last step's strobe")
    return steps, strobes, waves


def model_piece(spec_dir, spec):
    samples = int(spec.get("samples", 0))
    names = ["threshold_error_na", "inl_lsb", "dnl_lsb", "trim_yield", "noise_na"]
    result = {}
    for corner in spec["corners"]:
        for sample in range(1, samples + 1):
            path = run_folder(spec_dir, "model", f"{corner}_sample_{sample}") / "command.log"
            figures = figures_of(path)
            result[f"{corner} sample {sample}"] = {name: number(figures, name, path) for name in names}
    plots = [path for path in sorted(DOC.glob("model*.png")) if re.search(r"linearity|inl|dnl", path.name)]
    if len(plots) != 1:
        found = ", ".join(path.name for path in plots) or "none"
        raise DatasheetError(f"expected one INL and DNL plot of make model in doc/ (model*.png), found {found}")
    return result, plots[0]


def flow_piece(spec_dir):
    folders = sorted(path for path in (spec_dir / "flow").glob("*") if path.is_dir())
    if len(folders) != 1:
        raise DatasheetError(f"{shown(spec_dir / 'flow')} must hold exactly one run folder, it holds {len(folders)}")
    path = folders[0] / "command.log"
    figures = figures_of(path)
    return {name: number(figures, name, path) for name in
            ["setup_slack_ns", "hold_slack_ns", "violations", "power_uw", "current_ua", "cell_area_um2"]}


def block_piece(signoff_dir, cell):
    config = load_config(ROOT / "signoff" / f"{cell}.toml")
    if len(config["spec"]) != 1:
        raise DatasheetError(f"signoff/{cell}.toml locks {len(config['spec'])} rows, the datasheet shows one")
    spec = config["spec"][0]
    folder = signoff_dir / cell
    verdict, figures, judged, notes, checks = read_report(folder / "report.json")
    values = read_values(folder / "spec" / "values.csv")
    fields = row_fields(spec, values, figures, judged, notes, "extracted", draft=False)
    try:
        area = float(figures[f"{cell}.area_um2"])
        wiring = float(figures[f"{cell}.wiring_fF"])
        drc = checks["drc"]["status"]
        lvs = checks["lvs"]["items"][0]["text"]
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise DatasheetError(f"cannot read the layout checks of {shown(folder / 'report.json')}: {error!r}") from None
    fields.update(verdict=verdict, area=f"{area:.0f}", wiring=f"{wiring:.0f}",
                  drc="no violation" if drc == "pass" else drc, lvs=lvs)
    return {f"{cell}_block_{key}": text for key, text in fields.items()}


# draw the plots
def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=FIGURE_SIZE, dpi=DPI, **options)
    return figure, axes


def save(figure, name, run):
    path = DOC / name
    # The PNG names its generator and run but no software version, so that a rerun gives the same file.
    figure.savefig(path, dpi=DPI, metadata={"Software": None,
                                            "Description": f"Generated by doc/make_datasheet.py from {run}"})
    plt.close(figure)
    say(f"drew {shown(path)}")


def plot_transfer(untrimmed, trimmed, limit_lsb):
    figure, (transfer, error) = new_figure(1, 2, layout="constrained", gridspec_kw={"width_ratios": [1, 1.5]})
    inputs = [one.input_lsb for one in untrimmed]
    staircase = [step * 0.25 for step in range(0, 1025)]
    transfer.plot(staircase, [min(255, math.floor(level)) for level in staircase], color="0.6", lw=1,
                  label="floor(input)")
    transfer.plot(inputs, [one.code for one in untrimmed], "o", ms=4, color="C0", label="tt, untrimmed")
    transfer.set_xlabel("input (LSB of 250 nA)")
    transfer.set_ylabel("code")
    transfer.set_xlim(0, 256)
    transfer.set_ylim(0, 256)
    transfer.legend(loc="upper left", fontsize=8)
    transfer.set_title("transfer at tt", fontsize=9)

    series = [("tt, untrimmed", untrimmed)] + [(f"{corner}, trimmed", runs) for corner, runs in trimmed.items()]
    for index, (label, runs) in enumerate(series):
        shift = (index - (len(series) - 1) / 2) * 1.6
        error.plot([one.input_lsb + shift for one in runs], [one.code - one.ideal for one in runs], "os^vDx"[index % 6],
                   ms=4, mfc="none", label=label)
    for level in (-limit_lsb, limit_lsb):
        error.axhline(level, color="C3", ls="--", lw=1)
    error.set_xlabel("input (LSB of 250 nA)")
    error.set_ylabel("code less ideal code")
    error.set_ylim(-1.5, 2.9)
    error.set_yticks([-1, 0, 1])
    error.legend(loc="upper center", fontsize=7, ncol=2)
    error.set_title("code error", fontsize=9)
    return figure


def plot_offset(offsets, corners, limit_na):
    figure, axes = new_figure(layout="constrained")
    samples = sorted({sample for _, sample in offsets})
    series = [("pre_signed_na", "before trim", "o", "0.55"), ("post_signed_na", "after trim", "s", "C0"),
              ("post27_signed_na", "with the 27 C trim code", "x", "C1")]
    for kind, label, marker, colour in series:
        places, levels = [], []
        for position, corner in enumerate(corners):
            for sample in samples:
                places.append(position + (sample - (len(samples) + 1) / 2) * 0.12)
                levels.append(offsets[corner, sample][kind])
        axes.plot(places, levels, marker, color=colour, mfc="none" if marker != "x" else colour, ms=5, ls="none",
                  label=label)
    for level in (-limit_na, limit_na):
        axes.axhline(level, color="C3", ls="--", lw=1)
    axes.axhline(0, color="0.8", lw=0.8)
    largest = max(abs(one[kind]) for one in offsets.values() for kind, *_ in series)
    axes.set_ylim(-1.15 * max(largest, limit_na), 1.5 * max(largest, limit_na))
    axes.text(len(corners) - 0.45, limit_na + 3, f"{limit_na:g} nA", color="C3", fontsize=8, ha="right")
    axes.set_xticks(range(len(corners)), corners)
    axes.set_xlim(-0.6, len(corners) - 0.4)
    axes.set_ylabel("offset (nA)")
    axes.set_xlabel(f"corner, samples 1 to {len(samples)} from left to right")
    axes.legend(loc="upper center", fontsize=8, ncol=3)
    return figure


def plot_loop(corner, curves, crossings):
    figure, (gain, phase) = new_figure(2, 1, sharex=True, layout="constrained")
    for index, (code, (frequency, magnitude, degrees)) in enumerate(sorted(curves.items())):
        megahertz, margin = crossings[code]
        label = f"code {code}: crossing {megahertz:.1f} MHz, margin {margin:.1f} deg"
        style = "-" if index == 0 else "--"
        gain.semilogx(frequency, magnitude, style, color=f"C{index}", label=label)
        phase.semilogx(frequency, degrees, style, color=f"C{index}")
        gain.axvline(megahertz * 1e6, color=f"C{index}", ls=":", lw=1)
        phase.axvline(megahertz * 1e6, color=f"C{index}", ls=":", lw=1)
    gain.axhline(0, color="0.6", lw=0.8)
    phase.axhline(-180, color="0.6", lw=0.8)
    gain.set_ylabel("|L| (dB)")
    phase.set_ylabel("phase of L (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(loc="lower left", fontsize=8)
    gain.set_title(f"loop gain at {corner}, clamps off", fontsize=9)
    return figure


def plot_decision(corner, waves, strobes, steps):
    figure, axes = new_figure(3, 2, sharex=True, layout="constrained",
                              gridspec_kw={"height_ratios": [2, 2, 1]})
    period, first = tester_bench.PERIOD, tester_bench.FIRST_STROBE
    time = waves["time"]
    # Each step comes a drive delay after a strobe, so the strobes before and after it stand at fixed times from it.
    strobe_before = -tester_bench.DRIVE_DELAY * 1e9
    strobe_after = (period - tester_bench.DRIVE_DELAY) * 1e9
    for column, (start, target) in enumerate([(255, 1), (1, 255)]):
        full, zoom, comparator = axes[:, column]
        for index, (case, strobe) in enumerate(zip(decision_bench.CASES, strobes)):
            if case[:2] != (start, target) or case[2] == 0:
                continue
            step_time = first + (strobe - 1) * period + tester_bench.DRIVE_DELAY
            # The window ends 40 ns after the deciding strobe, because the bench steps the DAC again 5 ns after it.
            begin, end = step_time - 30e-9, first + strobe * period + 40e-9
            picked = [sample for sample, when in enumerate(time) if begin <= when <= end]
            relative = [(time[sample] - step_time) * 1e9 for sample in picked]
            colour = "C0" if case[2] > 0 else "C1"
            label = f"residue {case[2] * 125:+d} nA, decision {steps[index][0]}"
            for axis in (full, zoom):
                axis.plot(relative, [(waves["tia_out"][sample] - VCM_V) * 1e3 for sample in picked], color=colour,
                          lw=1, label=label)
            comparator.plot(relative, [waves["cmp"][sample] for sample in picked], color=colour, lw=1)
        for axis in (full, zoom, comparator):
            for mark in (strobe_before, strobe_after):
                axis.axvline(mark, color="0.4", ls="--", lw=0.8)
        zoom.set_ylim(-20, 20)
        zoom.axhline(0, color="0.8", lw=0.8)
        full.set_title(f"DAC code {start} to {target}", fontsize=9)
        full.legend(loc="best", fontsize=7)
        comparator.set_xlabel("time after the DAC step (ns)")
        comparator.set_ylim(-0.2, 2.0)
    axes[0, 0].set_ylabel("tia_out - vcm (mV)", fontsize=8)
    axes[1, 0].set_ylabel("zoomed (mV)", fontsize=8)
    axes[2, 0].set_ylabel("cmp (V)", fontsize=8)
    figure.suptitle(f"recovery at {corner}, strobes dashed", fontsize=9)
    return figure


# fill the template
def fill(template, values, draft):
    """Fill the placeholders; a figure whose picture is not there is dropped in a draft."""
    def figure(match):
        name = match.group(1)
        if name in values:
            return match.group(0)
        if name in OPTIONAL_PLOTS:
            return ""
        if draft:
            return f"*The {name.replace('_', ' ')} is not in this build.*\n\n"
        raise DatasheetError(f"the template places the figure {{{name}}}, which the generator does not make")

    text = FIGURE_BLOCK.sub(figure, template)
    unfilled = sorted({name for name in PLACEHOLDER.findall(text) if name not in values})
    if unfilled and not draft:
        raise DatasheetError(f"the template has placeholders that nothing fills: {', '.join(unfilled)}")
    return PLACEHOLDER.sub(lambda match: values.get(match.group(1), "(not in this build)"), text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build", help="build folder of the run (default build)")
    parser.add_argument("--run", help="name of the run that made the build, printed in the datasheet")
    parser.add_argument("--draft", action="store_true",
                        help="write a draft that marks the pieces missing from the build instead of failing")
    args = parser.parse_args()
    build = Path(args.build)
    if not build.is_absolute():
        build = ROOT / build
    try:
        return make(build, args.run, args.draft)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1


def make(build, run, draft):
    signoff_dir = build / "signoff"
    spec_dir = signoff_dir / "isar" / "spec"
    if run is None:
        dirty = " with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else ""
        run = f"the build folder {shown(build)}, made at commit {git('rev-parse', '--short', 'HEAD')}{dirty}"
    say(f"figures of {run}")
    template = read_text(TEMPLATE)
    missing = []

    def piece(name, load):
        say(f"reading {name}")
        try:
            return load()
        except DatasheetError as error:
            if not draft:
                raise
            say(f"left out of this draft: {name}, because {error}")
            missing.append(name)
            return None

    # read the configuration and the verdicts
    config = load_config(CONFIG)
    corners = [corner["name"] for corner in config["corner"]]
    specs = {spec["name"]: spec for spec in config["spec"]}
    benches = {bench["name"] for bench in config["bench"]}
    say(f"reading {shown(spec_dir / 'values.csv')} and {shown(signoff_dir / 'isar' / 'report.json')}")
    if not (spec_dir / "values.csv").is_file():
        raise DatasheetError(f"{shown(spec_dir / 'values.csv')} is missing: run signoff run signoff/isar.toml first")
    values = read_values(spec_dir / "values.csv")
    verdict, figures, judged, notes, _ = read_report(signoff_dir / "isar" / "report.json")
    unknown = sorted(set(values) - set(specs))
    if unknown:
        raise DatasheetError(f"values.csv holds rows that signoff/isar.toml does not define: {', '.join(unknown)}")

    def source_of(name, bench):
        if bench not in benches:
            raise DatasheetError(f"row {name} needs the bench {bench}, which signoff/isar.toml does not define")
        if bench == "model":
            return "model against the " + row_sources(spec_dir, bench) if name == "model_threshold" else "model"
        return row_sources(spec_dir, bench)

    fill_values = {"run": run, "verdict": verdict}
    for name, spec in specs.items():
        try:
            source = source_of(name, spec["figure"].split(".")[0])
        except DatasheetError:
            if not draft:
                raise
            source = "not in this build"
        for key, text in row_fields(spec, values, figures, judged, notes, source, draft).items():
            fill_values[f"{name}_{key}"] = text
    for name in specs:
        if f"{{{name}_worst}}" not in template:
            raise DatasheetError(f"the template shows no worst value of row {name} ({{{name}_worst}})")

    # list the corners
    fill_values["corner_table"] = list_table(
        ["Corner", "Process, supply, temperature, passives"],
        [[f"``{corner['name']}``", corner_text(corner)] for corner in config["corner"]], [25, 75])

    # draw the transfer
    sweep = piece("the conversion sweeps", lambda: sweep_piece(spec_dir, corners))
    if sweep:
        untrimmed, trimmed, trim_codes = sweep
        limit_lsb = float(specs["codes_trimmed"]["max"])
        save(plot_transfer(untrimmed, trimmed, limit_lsb), PLOTS["transfer_plot"], run)
        header = ["Input (LSB)", "Ideal", "tt, untrimmed"] + [f"{corner}, trimmed" for corner in corners]
        rows = [[f"{one.input_lsb:g}", str(one.ideal), str(one.code)] + [str(trimmed[corner][index].code)
                for corner in corners] for index, one in enumerate(untrimmed)]
        rows.append(["Trim code", "", "0"] + [signed_code(trim_codes[corner]) for corner in corners])
        fill_values["transfer_table"] = list_table(header, rows)
        fill_values["sweep_points"] = str(len(untrimmed))
        fill_values["transfer_plot"] = PLOTS["transfer_plot"]

    # draw the offsets
    offset_spec = specs["offset_trimmed"]
    fill_values["offset_samples"] = str(int(offset_spec["samples"]))
    offsets = piece("the offset runs", lambda: offset_piece(spec_dir, offset_spec))
    if offsets:
        save(plot_offset(offsets, offset_spec["corners"], float(offset_spec["max"])), PLOTS["offset_plot"], run)
        codes = [one["trim_code"] for one in offsets.values()]
        fill_values.update(offset_runs=str(len(offsets)),
                           trim_code_least=signed_code(min(codes)), trim_code_greatest=signed_code(max(codes)),
                           offset_plot=PLOTS["offset_plot"])
        for kind in ("pre", "post", "post27"):
            signed = [one[f"{kind}_signed_na"] for one in offsets.values()]
            fill_values[f"offset_{kind}_least"] = f"{min(signed):+.2f}"
            fill_values[f"offset_{kind}_greatest"] = f"{max(signed):+.2f}"

    # draw the loop gain
    loop = piece("the loop runs", lambda: loop_piece(spec_dir, corners))
    if loop:
        worst, margins, crossings, curves = loop
        save(plot_loop(worst, curves, crossings), PLOTS["loop_plot"], run)
        fill_values.update(loop_corner=worst, loop_plot=PLOTS["loop_plot"],
                           loop_crossing_code0_mhz=f"{crossings[0][0]:.1f}",
                           loop_crossing_code255_mhz=f"{crossings[255][0]:.1f}",
                           loop_margin_code0_deg=f"{crossings[0][1]:.1f}",
                           loop_margin_code255_deg=f"{crossings[255][1]:.1f}")

    # draw the recovery at the corner that settles slowest
    settling = values.get("tia_settling")
    if not settling:
        raise DatasheetError("values.csv has no tia_settling row to choose the corner of the decision plot")
    slowest = max(settling, key=lambda row: row.value).where
    decision = piece("the decision runs", lambda: decision_piece(spec_dir, corners, slowest))
    if decision:
        steps, strobes, waves = decision
        save(plot_decision(slowest, waves, strobes, steps[slowest]), PLOTS["decision_plot"], run)
        fill_values.update(decision_corner=slowest, decision_plot=PLOTS["decision_plot"])

    # read the model
    model = piece("the model runs", lambda: model_piece(spec_dir, specs["model_threshold"]))
    if model:
        runs, plot = model
        for name, label in [("dnl_lsb", "model_dnl"), ("trim_yield", "model_yield"), ("noise_na", "model_noise")]:
            levels = {where: one[name] for where, one in runs.items()}
            fill_values[f"{label}_least"] = show(min(levels.values()))
            fill_values[f"{label}_greatest"] = show(max(levels.values()))
            fill_values[f"{label}_least_where"] = min(levels, key=levels.get)
            fill_values[f"{label}_greatest_where"] = max(levels, key=levels.get)
        fill_values.update(model_runs=str(len(runs)), model_plot=plot.name)

    # add the logic's current to the supply
    flow = piece("the flow run", lambda: flow_piece(spec_dir))
    supply = [row for row in values.get("supply_current", []) if row.where == "tt"]
    if not supply:
        raise DatasheetError("values.csv has no supply_current at tt")
    fill_values["supply_analog_ua"] = f"{supply[0].value:.1f}"
    if flow:
        fill_values.update(logic_power_uw=show(flow["power_uw"]), logic_current_ua=show(flow["current_ua"]),
                           logic_area_um2=f"{flow['cell_area_um2']:.0f}",
                           supply_total_ua=f"{supply[0].value + flow['current_ua']:.1f}")

    # read the drawn cells
    for cell in FRONT_END:
        block = piece(f"the {cell} configuration", lambda: block_piece(signoff_dir, cell))
        if block:
            fill_values.update(block)
    for name, file in {**LAYOUT_PLOTS, **OPTIONAL_PLOTS}.items():
        if (DOC / file).is_file():
            fill_values[name] = file
        elif name in LAYOUT_PLOTS:
            raise DatasheetError(f"doc/{file} is missing")

    # write the datasheet
    text = fill(template, fill_values, draft)
    lines = [f".. Generated by doc/make_datasheet.py from doc/datasheet_template.rst, with the figures of {run}.",
             "   Do not edit this file: edit the template and run make datasheet."]
    if missing:
        lines.append(f"   This is a draft, and the build lacks {', '.join(missing)}.")
    OUTPUT.write_text("\n".join(lines) + "\n\n" + text)
    say(f"wrote {shown(OUTPUT)}" + (f", a draft without {', '.join(missing)}" if missing else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
