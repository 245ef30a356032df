"""Simulated tester for the isar analog core."""

import copy
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isar.transition import LSB_UA, first_flip  # noqa: E402
from isar.trim import TARGET_UA  # noqa: E402

PERIOD = 250e-9
FIRST_STROBE = 125e-9
SETTLE_STROBES = 4
READ_AFTER = 100e-9
DRIVE_DELAY = 5e-9
MAX_STEP = 2e-9
SCAN_STROBES = 2
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELLS = ["bias", "tia", "preamp", "latch", "dac_unit", "trim_dac"]


class SimulationError(RuntimeError):
    pass


class Tester:
    """Runs ngspice on the analog core with its code pins driven from the bench."""

    def __init__(self, folder, header, netlist, vdd, temp, label="run"):
        self.folder, self.vdd, self.temp, self.label = Path(folder), float(vdd), float(temp), label
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = re.sub(r"(?m)^\.temp .*$", f".temp {self.temp:g}", Path(header).read_text())
        self.netlist = Path(netlist)
        self.runs = 0

    @classmethod
    def from_environment(cls, label="run"):
        """Take the corner and sample that the sign-off tool sets."""
        environment = os.environ
        if "SIGNOFF_HEADER" not in environment:
            raise SimulationError("no SIGNOFF_HEADER: run this through signoff, or through make trim")
        return cls(environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                   environment["SIGNOFF_VDD"], environment["SIGNOFF_TEMP"], label)

    def at_temperature(self, temp, label):
        """The same corner and sample at another temperature."""
        other = copy.copy(self)
        other.temp, other.label, other.runs = float(temp), label, 0
        other.header = re.sub(r"(?m)^\.temp .*$", f".temp {other.temp:g}", self.header)
        return other

    # deck pieces
    def _deck(self, name, sense_pwl, trim_codes, strobes, dac_codes=None):
        self.runs += 1
        stop = FIRST_STROBE + strobes * PERIOD
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        lines = [
            f"isar core {name}",
            self.header,
            f".include {self.netlist}",
            f".include {pdk}/{KIT_CELLS}",
            f".include {ROOT}/spice/isar_analog.spice",
            f"vdd vdd 0 {self.vdd}",
            "vss vss 0 0",
            "vcmsrc vcmsrc 0 0.9",
            "rcm vcmsrc vcm 1k",
            "iref vdd iref 2u",
            "ibias vdd ibias 10u",
            "vreturn return 0 0.9",
            f"isense return iin pwl({sense_pwl})",
            "rsource iin return 1meg",
            "csource iin return 2p",
            f"vclk clksrc 0 pulse(0 {self.vdd} {FIRST_STROBE - 0.5e-9:.4g} 1n 1n 124n 250n)",
            "rclk clksrc clk 50",
        ]
        # drive the code pins through their own drivers
        dac_codes = dac_codes or [128] * strobes
        for bit, pwl in enumerate(self._pin_pwls(dac_codes, 8)):
            lines += [f"vd{bit} d{bit}src 0 pwl({pwl})", f"rd{bit} d{bit}src d{bit} 1k"]
        for bit, pwl in enumerate(self._pin_pwls(trim_codes, 5)):
            lines += [f"vt{bit} t{bit}src 0 pwl({pwl})", f"rt{bit} t{bit}src t{bit} 1k"]
        lines += [
            "xcore vdd vss iin iref ibias vcm clk d7 d6 d5 d4 d3 d2 d1 d0 t4 t3 t2 t1 t0 cmp rdy isar_analog",
            "* The default truncation tolerance lets the latch regenerate within one coarse step and",
            "* decide at random, so it is tightened as the XSPICE devices of the converter deck do.",
            ".options trtol=1",
            ".control",
            "set num_threads=1",
            "save v(cmp) v(rdy)",
            f"tran 1n {stop:.6g} 0 {MAX_STEP:g}",
            f"wrdata {name}.data v(cmp) v(rdy)",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def _run(self, name, deck, strobes):
        (self.folder / f"{name}.sp").write_text(deck)
        print(f"tester: {name} at {self.temp:g} C, {strobes} strobes", flush=True)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small", result.stdout + result.stderr):
            raise SimulationError(f"ngspice failed in {self.folder / name}.log")
        decisions = self._decisions(self.folder / f"{name}.data", strobes)
        (self.folder / f"{name}.data").unlink()
        return decisions

    def _decisions(self, path, strobes):
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        try:
            times = [float(row[0]) for row in rows]
            cmp = [float(row[1]) for row in rows]
        except (ValueError, IndexError):
            raise SimulationError(f"cannot read {path}") from None
        decisions, index = [], 0
        self.rdy_edges = self._edges(times, [float(row[3]) for row in rows], strobes)
        for strobe in range(strobes):
            when = FIRST_STROBE + strobe * PERIOD + READ_AFTER
            while index < len(times) - 1 and times[index + 1] <= when:
                index += 1
            if times[-1] < when:
                raise SimulationError(f"{path} ends at {times[-1]:.4g} s, before strobe {strobe}")
            decisions.append(int(cmp[index] > 0.5 * self.vdd))
        return decisions

    def _edges(self, times, levels, strobes):
        """Rising rdy edges in each clock period, counted from each strobe."""
        counts = [0] * strobes
        for index in range(1, len(times)):
            if levels[index - 1] <= 0.5 * self.vdd < levels[index]:
                strobe = int((times[index] - FIRST_STROBE + 10e-9) // PERIOD)
                if 0 <= strobe < strobes:
                    counts[strobe] += 1
        return counts

    def _pin_pwls(self, codes_per_strobe, bits):
        """Pin levels as PWL text, LSB first, changing 5 ns after the strobe before, as the sequencer would."""
        pwls = []
        for bit in range(bits):
            levels = [((code % (1 << bits)) >> bit & 1) * self.vdd for code in codes_per_strobe]
            points = [f"0 {levels[0]:g}"]
            for strobe in range(1, len(levels)):
                if levels[strobe] != levels[strobe - 1]:
                    edge = FIRST_STROBE + (strobe - 1) * PERIOD + DRIVE_DELAY
                    points += [f"{edge:.6g} {levels[strobe - 1]:g}", f"{edge + 0.3e-9:.6g} {levels[strobe]:g}"]
            pwls.append(" ".join(points))
        return pwls

    # tester operations
    def decide(self, codes):
        """Decisions at the target input for each trim code, read at the last strobe of each code.

        A trim source switched from its dump node to the summing node charges its drain and kicks
        the PMOS bias line, so each code is held for SCAN_STROBES strobes and the first is not used.
        """
        per_strobe = [codes[0]] * SETTLE_STROBES + [code for code in codes for _ in range(SCAN_STROBES)]
        name = f"{self.label}_scan"
        deck = self._deck(name, f"0 {TARGET_UA}u", per_strobe, len(per_strobe))
        decisions = self._run(name, deck, len(per_strobe))
        return [decisions[SETTLE_STROBES + SCAN_STROBES * (index + 1) - 1] for index in range(len(codes))]

    @staticmethod
    def staircase(levels_ua):
        """Sense current as PWL text, one level a strobe, stepping 1 ns after the clock's falling edges."""
        points = [f"0 {levels_ua[0]:.6f}u"]
        for strobe in range(1, len(levels_ua)):
            if levels_ua[strobe] != levels_ua[strobe - 1]:
                edge = FIRST_STROBE + (strobe - 0.5) * PERIOD
                points += [f"{edge:.6g} {levels_ua[strobe - 1]:.6f}u", f"{edge + 1e-9:.6g} {levels_ua[strobe]:.6f}u"]
        return " ".join(points)

    def ramp(self, code, start_ua, step_ua, steps, dac_code=128):
        """Transition on a staircase ramp that steps at each falling clock edge."""
        inputs = [start_ua + index * step_ua for index in range(steps)]
        strobes = SETTLE_STROBES + steps
        name = f"{self.label}_ramp{self.runs + 1}_trim{code}_dac{dac_code}"
        deck = self._deck(name, self.staircase([start_ua] * SETTLE_STROBES + inputs), [code] * strobes, strobes, [dac_code] * strobes)
        decisions = self._run(name, deck, strobes)[SETTLE_STROBES:]
        return first_flip(inputs, decisions)

    def sequence(self, name, sense_pwl, dac_codes, trim_code=0):
        """Decisions and rdy edge counts for a DAC code sequence, one code a strobe."""
        deck = self._deck(f"{self.label}_{name}", sense_pwl, [trim_code] * len(dac_codes), len(dac_codes), dac_codes)
        return self._run(f"{self.label}_{name}", deck, len(dac_codes)), self.rdy_edges

    def transition(self, code, around_ua=None, dac_code=128):
        """Coarse then fine ramp; with a known neighbourhood, the fine ramp alone."""
        if around_ua is None:
            around_ua = self.ramp(code, dac_code * LSB_UA - 0.62, 0.04, 31, dac_code)
        return self.ramp(code, around_ua - 0.06, 0.005, 25, dac_code)
