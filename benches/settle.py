#!/usr/bin/env python3
"""Residue at the strobe during DAC steps and whole conversions."""

import re
import subprocess
import sys

from tester import DRIVE_DELAY, FIRST_STROBE, PERIOD, TRTOL, SimulationError, Tester, report_cpu

from isar.transition import LSB_UA

# one DAC step from rest at each end of the scale, input half an LSB above the target
ONE_STEPS = [(0, 128), (255, 128), (0, 64), (255, 64)]

# Each conversion's result is the history of the next, so this order holds a climbing conversion
# after 0, a falling one after 255, and the paths of 85 and 170 after 0 and after 255.
REST_CODE = 0
RESULTS = [255, 0, 85, 255, 170, 0, 170, 255, 85]
# The sequencer holds each result through its DONE and LOAD strobes.
HOLD_STROBES = 2
TRANSIMPEDANCE_CODE = 128

READ_BEFORE = 1e-9
ONE_STEP_END = FIRST_STROBE + PERIOD
# The chain's 5 ns maximum step gave every strobe within 0.15 nA of a 1 ns step at ff_hot, for
# 98 against 160 CPU-s; the steps from rest keep 1 ns, because they settle from the clamps.
STEP_MAX_STEP = 1e-9
CHAIN_MAX_STEP = 5e-9
PROBES = ["v(xcore.tia_out)", "v(xcore.dac_vbn)", "v(iref)"]
# Vectors made before the first analysis live in the constants plot, so every later plot sees them.
CONSTANTS = ["let low = 0", "let high = 0", "let settled = 0", "let stepped = 0"]


def sar_trials(result):
    """Trial codes that the sequencer puts on the DAC on its way to a result."""
    trials, code = [], 0
    for bit in reversed(range(8)):
        code |= 1 << bit
        trials.append(code)
        if not result >> bit & 1:
            code &= ~(1 << bit)
    return trials


def conversion_codes():
    """DAC code at every strobe of the chain, with the conversion and trial that each strobe judges."""
    codes = [REST_CODE] * HOLD_STROBES
    labels = [None] * HOLD_STROBES
    history = REST_CODE
    for index, result in enumerate(RESULTS):
        name = f"conversion {index + 1} to {result} after {history}"
        for trial, code in enumerate(sar_trials(result)):
            codes.append(code)
            labels.append(f"{name}, bit {7 - trial}")
        codes += [result] * HOLD_STROBES
        labels += [f"{name}, result"] * HOLD_STROBES
        history = result
    return codes, labels


def sense_ua(code):
    return (code + 0.5) * LSB_UA


def core_lines(tester, name, dac_sources, sense_source):
    """The analog core with its trim at 0, the DAC pins and sense current from the given sources."""
    return tester._circuit(name, sense_source, ["dc 0"] * 5, dac_sources)


# An operating point serves as the settled value, because the clock's kick into tia_out has died
# out by the strobe: at ff_hot it agreed within 0.07 nA with a transient held at the code. The
# transimpedance is taken at mid-scale only, because it varied by 0.03 % over the codes.
def static_deck(tester, codes):
    """Transimpedance at mid-scale and the settled output at each code, from operating points."""
    lines = core_lines(tester, "settle static", ["dc 0"] * 8, "dc 0")
    lines += [".control", "set num_threads=1", "save v(xcore.tia_out)", *CONSTANTS]

    def set_code(code):
        return [f"alter vd{bit} dc = {(code >> bit & 1) * tester.vdd:g}" for bit in range(8)]

    sense = sense_ua(TRANSIMPEDANCE_CODE) * 1e-6
    lines += set_code(TRANSIMPEDANCE_CODE)
    for name, level in (("low", sense - 0.1e-6), ("high", sense + 0.1e-6)):
        lines += [f"alter isense dc = {level:.6e}", "op", f"let {name} = v(xcore.tia_out)"]
    lines.append("echo \"transimpedance: $&low $&high\"")
    for code in codes:
        lines += set_code(code)
        lines += [f"alter isense dc = {sense_ua(code) * 1e-6:.6e}", "op", "let settled = v(xcore.tia_out)",
                  f"echo \"static {code}: $&settled\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def one_step_deck(tester):
    """Steps from rest, each in a transient of its own with the pins stepping 5 ns after the first strobe."""
    step_time = FIRST_STROBE + DRIVE_DELAY
    pins = [f"pwl(0 {{vdd * start{bit}}} {step_time:.6g} {{vdd * start{bit}}} {step_time + 0.3e-9:.6g} {{vdd * target{bit}}})"
            for bit in range(8)]
    lines = core_lines(tester, "settle steps", pins, "dc {sense}")
    lines.insert(-len(TRTOL), ".param " + " ".join(f"start{bit}=0 target{bit}=0" for bit in range(8)) + " sense=0")
    lines += [".control", "set num_threads=1", "save v(xcore.tia_out)", *CONSTANTS]
    for start, target in ONE_STEPS:
        for bit in range(8):
            lines += [f"alterparam start{bit} = {start >> bit & 1}", f"alterparam target{bit} = {target >> bit & 1}"]
        lines += [
            f"alterparam sense = {sense_ua(target) * 1e-6:.6e}",
            "reset",
            f"tran 0.1n {ONE_STEP_END:.6g} 0 {STEP_MAX_STEP:g}",
            "let stepped = 1000",
            f"meas tran stepped find v(xcore.tia_out) at={ONE_STEP_END - READ_BEFORE:.6g}",
            f"echo \"step {start} {target}: $&stepped\"",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def chain_deck(tester, codes):
    """The conversions as one transient, the sense current following each code."""
    pins = [f"pwl({pwl})" for pwl in tester._pin_pwls(codes, 8)]
    sense = tester.driven_pwl([sense_ua(code) for code in codes], "u")
    lines = core_lines(tester, "settle conversions", pins, f"pwl({sense})")
    stop = FIRST_STROBE + (len(codes) - 1) * PERIOD + 2e-9
    lines += [".control", "set num_threads=1", f"save {' '.join(PROBES)}",
              f"tran 0.1n {stop:.6g} 0 {CHAIN_MAX_STEP:g}"]
    for strobe in range(len(codes)):
        lines.append(f"meas tran strobe{strobe} find v(xcore.tia_out) at={FIRST_STROBE + strobe * PERIOD - READ_BEFORE:.6g}")
    lines += [f"wrdata conversions.data {' '.join(PROBES)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(tester, name, deck):
    (tester.folder / f"{name}.sp").write_text(deck)
    print(f"settle: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tester.folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (tester.folder / f"{name}.log").write_text(text)
    if result.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small|failed", text):
        raise SimulationError(f"ngspice failed in {tester.folder / name}.log")
    return text


def number(text, pattern, what):
    found = re.search(pattern, text, re.M)
    if not found:
        raise SimulationError(f"no {what} in the output")
    try:
        value = float(found.group(1))
    except ValueError:
        raise SimulationError(f"cannot read {what}: {found.group(1)}") from None
    if abs(value) > 100:
        raise SimulationError(f"no sample for {what}")
    return value


def main():
    try:
        tester = Tester.from_environment(label="settle")
        codes, labels = conversion_codes()
        judged = sorted(set(codes[HOLD_STROBES:]) | {target for _, target in ONE_STEPS})

        # settled output at every code that a strobe judges
        text = run(tester, "static", static_deck(tester, judged))
        low = number(text, r"^transimpedance: (\S+) \S+$", "the output below mid-scale")
        high = number(text, r"^transimpedance: \S+ (\S+)$", "the output above mid-scale")
        transimpedance = (low - high) / 0.2e-6
        settled = {code: number(text, rf"^static {code}: (\S+)$", f"the settled output at code {code}") for code in judged}
        print(f"settle: transimpedance {transimpedance / 1e3:.3f} kOhm at code {TRANSIMPEDANCE_CODE}")

        # one step from rest
        worst_step = 0.0
        text = run(tester, "steps", one_step_deck(tester))
        for start, target in ONE_STEPS:
            stepped = number(text, rf"^step {start} {target}: (\S+)$", f"step {start} to {target}")
            error = (settled[target] - stepped) / transimpedance * 1e9
            print(f"step_{start}_to_{target}_na = {error:.3f}")
            worst_step = max(worst_step, abs(error))

        # whole conversions
        text = run(tester, "conversions", chain_deck(tester, codes))
        worst_conversion, worst_label = 0.0, ""
        for strobe in range(HOLD_STROBES, len(codes)):
            value = number(text, rf"^strobe{strobe}\s*=\s*(\S+)", f"strobe {strobe}")
            code = codes[strobe]
            error = (settled[code] - value) / transimpedance * 1e9
            print(f"{labels[strobe]}: code {code}, residue error {error:+.2f} nA")
            if abs(error) > worst_conversion:
                worst_conversion, worst_label = abs(error), labels[strobe]
    except SimulationError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    print(f"settle: worst in the conversions at {worst_label}")
    print(f"step_na = {worst_step:.3f}")
    print(f"conversion_na = {worst_conversion:.3f}")
    print(f"residue_na = {max(worst_step, worst_conversion):.3f}")
    report_cpu("settle")
    return 0


if __name__ == "__main__":
    sys.exit(main())
