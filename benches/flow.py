#!/usr/bin/env python3
"""Sequencer flow on sky130hd: routed slack, violations and power."""

import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
REPORTS = WORK / "reports" / "sky130hd" / "sar_logic" / "base"
LOGS = WORK / "logs" / "sky130hd" / "sar_logic" / "base"
# The kit's slow Liberty files stop at 100 C and at -40 C, and at 1.60 V the cold one is the slower,
# so both are timed.
CORNERS = ["slow", "slow_cold", "fast"]
SUPPLY_V = 1.8


class Unread(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise Unread(f"{path} is missing")
    return path.read_text()


def read_corner(name):
    path = WORK / f"corner_{name}.rpt"
    text = read_text(path)
    values = {}
    for key in ["setup_slack_ns", "hold_slack_ns", "recovery_slack_ns", "removal_slack_ns", "setup_checks",
                "hold_checks", "recovery_checks", "removal_checks", "raw_reset_pins", "timed_reset_pins",
                "electrical_violations", "setup_problems", "power_w", "cells", "cell_area_um2"]:
        found = re.findall(rf"(?m)^{key} (\S+)$", text)
        if len(found) != 1:
            raise Unread(f"{path.name}: {key} is not given exactly once")
        try:
            values[key] = float(found[0])
        except ValueError:
            raise Unread(f"{path.name}: {key} is not a number") from None
        if not math.isfinite(values[key]):
            raise Unread(f"{path.name}: {key} is {found[0]}")
    return values


def last_count(name, text, pattern):
    found = re.findall(pattern, text)
    if not found:
        raise Unread(f"{name}: no line matches {pattern}")
    return int(found[-1])


def klayout_items(path):
    text = read_text(path)
    if "<report-database>" not in text or "</report-database>" not in text:
        raise Unread(f"{path.name} is not a complete KLayout report")
    return len(re.findall(r"<item>", text))


def main():
    # run the flow
    print("flow: running flow/run.sh", flush=True)
    run = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT)
    if run.returncode != 0:
        print(f"flow: flow/run.sh failed with exit code {run.returncode}", file=sys.stderr)
        return 1

    # read the reports
    try:
        corners = {name: read_corner(name) for name in CORNERS + ["typical"]}
        route_log = read_text(LOGS / "5_2_route.log")
        route_drc = last_count("5_2_route.log", route_log, r"Number of violations = (\d+)\.")
        antenna_nets = last_count("5_2_route.log", route_log, r"Found (\d+) net violations")
        antenna_pins = last_count("5_2_route.log", route_log, r"Found (\d+) pin violations")
        layout_drc = klayout_items(REPORTS / "6_drc.lyrdb")
    except Unread as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # check that every timed reset pin has its recovery and removal checks
    for name in CORNERS:
        values = corners[name]
        if values["raw_reset_pins"] != 2:
            print(f"flow: rst_n reaches {values['raw_reset_pins']:.0f} endpoints, where only the two reset flops "
                  "may be left untimed", file=sys.stderr)
            return 1
        pins = values["timed_reset_pins"]
        if pins == 0 or values["recovery_checks"] != pins or values["removal_checks"] != pins:
            print(f"flow: at the {name} corner {pins:.0f} reset pins have {values['recovery_checks']:.0f} recovery "
                  f"and {values['removal_checks']:.0f} removal checks", file=sys.stderr)
            return 1
        if values["setup_checks"] == 0 or values["hold_checks"] == 0:
            print(f"flow: the {name} corner has no setup or hold checks", file=sys.stderr)
            return 1

    # print the per-corner figures
    for name in CORNERS + ["typical"]:
        values = corners[name]
        for key in ["setup_slack_ns", "hold_slack_ns", "recovery_slack_ns", "removal_slack_ns"]:
            print(f"{key.replace('_ns', '')}_{name}_ns = {values[key]:.4f}")
        print(f"electrical_violations_{name} = {values['electrical_violations']:.0f}")
        print(f"setup_problems_{name} = {values['setup_problems']:.0f}")
        print(f"power_{name}_uw = {values['power_w'] * 1e6:.3f}")
    print(f"route_drc = {route_drc}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"layout_drc = {layout_drc}")
    print(f"cells = {corners['typical']['cells']:.0f}")
    print(f"cell_area_um2 = {corners['typical']['cell_area_um2']:.1f}")

    # Recovery and removal count as setup and hold, as in the timer's own worst slack.
    setup = min(min(corners[name]["setup_slack_ns"], corners[name]["recovery_slack_ns"]) for name in CORNERS)
    hold = min(min(corners[name]["hold_slack_ns"], corners[name]["removal_slack_ns"]) for name in CORNERS)
    violations = route_drc + antenna_nets + antenna_pins + layout_drc + sum(
        int(corners[name]["electrical_violations"]) + int(corners[name]["setup_problems"]) for name in CORNERS)
    power_uw = corners["typical"]["power_w"] * 1e6
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    print(f"power_uw = {power_uw:.3f}")
    print(f"current_ua = {power_uw / SUPPLY_V:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
