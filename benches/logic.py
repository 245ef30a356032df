#!/usr/bin/env python3
"""Sequencer testbench in Icarus."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main():
    folder = ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    print("logic: compiling", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "logic_tb.vvp"), str(ROOT / "rtl" / "sar_logic.sv"),
                               str(ROOT / "benches" / "logic_tb.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        print(f"logic: iverilog failed\n{compiled.stdout}{compiled.stderr}", file=sys.stderr)
        return 1
    print("logic: running", flush=True)
    result = subprocess.run(["vvp", "-n", str(folder / "logic_tb.vvp")], capture_output=True, text=True, timeout=300)
    print(result.stdout)
    figures = dict(re.findall(r"(?m)^(failures|unknown_outputs) = (\d+)$", result.stdout))
    if result.returncode != 0 or set(figures) != {"failures", "unknown_outputs"}:
        print(f"logic: the testbench did not finish\n{result.stderr}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
