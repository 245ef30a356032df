#!/usr/bin/env python3
"""Conversion sweep after the production trim."""

import re
import subprocess
import sys

from offset import trim
from tester import ROOT, SimulationError, Tester, report_cpu

from isar.transition import TransitionError
from isar.trim import TrimLogError


def sweep_deck(tester):
    """The conversion sweep deck under this corner's header and netlist, as a deck testbench gets them."""
    title, *body = (ROOT / "benches" / "sweep.sp").read_text().splitlines()
    body = [tester.macro_include() if line.startswith(".include $ROOT/spice/isar.spice") else line for line in body]
    return "\n".join(tester.deck_head(title) + body) + "\n"


def main():
    session = None
    try:
        tester = Tester.from_environment(label="sweep_trim")
        print("sweep_trim: production trim", flush=True)
        session = tester.test_mode_session("trim")
        session.settle()
        chosen = trim(session, "tester.log")
        session.close()
        print(f"sweep_trim: trim code {chosen.code}, offset {chosen.error_na:+.1f} nA", flush=True)

        print("sweep_trim: conversion sweep", flush=True)
        (tester.folder / "sweep.sp").write_text(sweep_deck(tester))
        result = subprocess.run(["ngspice", "-b", "-D", f"trim_code={chosen.code}", "sweep.sp"], cwd=tester.folder,
                                capture_output=True, text=True)
        text = result.stdout + result.stderr
        (tester.folder / "sweep.log").write_text(text)
        figure = re.search(r"(?m)^code_error_lsb = (\S+)$", text)
        if result.returncode != 0 or re.search(r"(?im)^\s*error|failed", text) or not figure:
            raise SimulationError(f"the sweep failed: see {tester.folder / 'sweep.log'}")
    except (SimulationError, TransitionError, TrimLogError) as error:
        print(f"sweep_trim: {error}", file=sys.stderr)
        return 1
    finally:
        if session:
            session.close()

    print("\n".join(re.findall(r"(?m)^conversion .*$", text)))
    print(f"trim_code = {chosen.code}")
    print(f"code_error_lsb = {float(figure[1]):g}")
    report_cpu("sweep_trim")
    return 0


if __name__ == "__main__":
    sys.exit(main())
