"""Simulated tester for the isar analog core."""

import copy
import os
import re
import resource
import select
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isar.transition import LSB_UA, bisect_transition  # noqa: E402
from isar.trim import RESOLUTION_UA, TARGET_UA, measure_near  # noqa: E402

PERIOD = 250e-9
FIRST_STROBE = 125e-9
SETTLE_STROBES = 4
READ_AFTER = 100e-9
DRIVE_DELAY = 5e-9
# A 5 ns maximum step gave the same transitions, trim codes and decisions as 2 ns at tt and
# ss_hot_highrc, for about a third less CPU at the slow corner.
MAX_STEP = 5e-9
SCAN_STROBES = 2
SESSION_STROBES = 400
RESET_FALL = 20e-9
RESET_RELEASE = 60e-9
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELLS = ["bias", "tia", "preamp", "latch", "dac_unit", "trim_dac"]
# deck lines that tighten the truncation tolerance for the latch, with their reason
TRTOL = [
    "* The default truncation tolerance lets the latch regenerate within one coarse step and",
    "* decide at random, so it is tightened as the XSPICE devices of the converter deck do.",
    ".options trtol=1",
]


class SimulationError(RuntimeError):
    pass


def standalone_files(kind, corner, seed):
    """Run folder, header and schematic netlist for a run by hand at tt, as the sign-off tool would make them."""
    if corner != "tt":
        raise SimulationError("a run by hand is at tt only; other corners run through signoff")
    folder = ROOT / "build" / kind / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = folder / "header.spice"
    header.write_text(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt_mm\n"
                      f".option seed={seed}\n.temp 27\n.param vdd=1.8\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "build" / "xschem" / f"{cell}.spice").read_text() for cell in CELLS))
    return folder, header, netlist


def simulation_cpu():
    """CPU seconds of the simulations that this run has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report_cpu(label):
    print(f"{label}: simulations used {simulation_cpu():.1f} CPU seconds", flush=True)


class Tester:
    """Runs ngspice on the analog core with its code pins driven from the bench."""

    def __init__(self, folder, header, netlist, vdd, temp, label="run"):
        self.folder, self.vdd, self.temp, self.label = Path(folder), float(vdd), float(temp), label
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = re.sub(r"(?m)^\.temp .*$", f".temp {self.temp:g}", Path(header).read_text())
        self.netlist = Path(netlist)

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
        other.temp, other.label = float(temp), label
        other.header = re.sub(r"(?m)^\.temp .*$", f".temp {other.temp:g}", self.header)
        return other

    # deck pieces
    def deck_head(self, title):
        """Title, corner header, the cells' netlist and the kit's standard cells."""
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        return [title, self.header, f".include {self.netlist}", f".include {pdk}/{KIT_CELLS}"]

    def _sources(self, sense):
        """Supply, references, the sense source with its impedance, and the clock."""
        return [
            f"vdd vdd 0 {self.vdd}",
            "vss vss 0 0",
            "vcmsrc vcmsrc 0 0.9",
            "rcm vcmsrc vcm 1k",
            "iref vdd iref 8u",
            "ibias vdd ibias 10u",
            "vreturn return 0 0.9",
            f"isense return iin {sense}",
            "rsource iin return 1meg",
            "csource iin return 2p",
            f"vclk clksrc 0 pulse(0 {self.vdd} {FIRST_STROBE - 0.5e-9:.4g} 1n 1n 124n 250n)",
            "rclk clksrc clk 50",
        ]

    def _circuit(self, name, sense, trim_pins, dac_pins):
        """The analog core with its bench sources; each pin source is given as its ngspice value text."""
        lines = [*self.deck_head(f"isar core {name}"), f".include {ROOT}/spice/isar_analog.spice", *self._sources(sense)]
        # drive the code pins through their own drivers
        for bit, value in enumerate(dac_pins):
            lines += [f"vd{bit} d{bit}src 0 {value}", f"rd{bit} d{bit}src d{bit} 1k"]
        for bit, value in enumerate(trim_pins):
            lines += [f"vt{bit} t{bit}src 0 {value}", f"rt{bit} t{bit}src t{bit} 1k"]
        lines.append("xcore vdd vss iin iref ibias vcm clk d7 d6 d5 d4 d3 d2 d1 d0 t4 t3 t2 t1 t0 cmp rdy isar_analog")
        return lines + TRTOL

    def macro_include(self):
        """Include line of the macro, copied into the run folder with its compiled logic."""
        logic = self.folder / "sar_logic.vvp"
        logic.unlink(missing_ok=True)
        logic.symlink_to(ROOT / "build" / "rtl" / "sar_logic.vvp")
        # ngspice lowers the case of sim_args, so the logic is reached through a link in the run folder
        top = (ROOT / "spice" / "isar.spice").read_text().replace("$ROOT/build/rtl/sar_logic.vvp", "./sar_logic.vvp")
        top = top.replace(".include isar_analog.spice", f".include {ROOT}/spice/isar_analog.spice")
        (self.folder / "isar.spice").write_text(top)
        return f".include {self.folder / 'isar.spice'}"

    def _macro_circuit(self, name, sense, trim_code, writing=False):
        """The macro in test mode, with its reset released before the first strobe."""
        lines = [
            *self.deck_head(f"isar macro {name}"),
            self.macro_include(),
            *self._sources(sense),
            # rst_n falls before its release, because the logic's reset acts on an edge in Icarus,
            # and a rst_n that is low from the start would leave the flops unknown.
            f"vrst rstsrc 0 pwl(0 {self.vdd} {RESET_FALL:g} {self.vdd} {RESET_FALL + 1e-9:g} 0 "
            f"{RESET_RELEASE:g} 0 {RESET_RELEASE + 1e-9:g} {self.vdd})",
            "rrst rstsrc rst_n 1k",
            f"vtest testsrc 0 {self.vdd}",
            "rtest testsrc test 1k",
            f"vtrim_we trim_wesrc 0 {self.vdd if writing else 0:g}",
            "rtrim_we trim_wesrc trim_we 1k",
        ]
        for bit in range(5):
            lines += [f"vtrim{bit} trim{bit}src 0 {((trim_code % 32) >> bit & 1) * self.vdd:g}",
                      f"rtrim{bit} trim{bit}src trim{bit} 1k"]
        lines += [
            "xdut vdd vss iin iref ibias vcm clk rst_n trim4 trim3 trim2 trim1 trim0 trim_we test",
            "+ decision code7 code6 code5 code4 code3 code2 code1 code0 eoc isar",
        ]
        return lines + TRTOL

    def _deck(self, name, sense_pwl, trim_codes, strobes, dac_codes=None):
        stop = FIRST_STROBE + strobes * PERIOD
        dac_codes = dac_codes or [128] * strobes
        lines = self._circuit(name, f"pwl({sense_pwl})", [f"pwl({pwl})" for pwl in self._pin_pwls(trim_codes, 5)],
                              [f"pwl({pwl})" for pwl in self._pin_pwls(dac_codes, 8)])
        lines += [
            ".control",
            "set num_threads=1",
            "save v(cmp) v(rdy) v(xcore.tia_out) v(clk)",
            f"tran 1n {stop:.6g} 0 {MAX_STEP:g}",
            f"wrdata {name}.data v(cmp) v(rdy) v(xcore.tia_out) v(clk)",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def session(self, name, dac_code=128, trim_code=0, sense_ua=TARGET_UA):
        """A session on the analog core, its DAC and trim pins driven from the bench."""
        return Session(self, f"{self.label}_{name}", dac_code, trim_code, sense_ua)

    def test_mode_session(self, name, trim_code=0, sense_ua=TARGET_UA):
        """A session on the macro in test mode, trim written with trim_we and read on decision."""
        return TestModeSession(self, f"{self.label}_{name}", 128, trim_code, sense_ua)

    def _run(self, name, deck, strobes):
        (self.folder / f"{name}.sp").write_text(deck)
        print(f"tester: {name} at {self.temp:g} C, {strobes} strobes", flush=True)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small", result.stdout + result.stderr):
            raise SimulationError(f"ngspice failed in {self.folder / name}.log")
        # The waveform stays in the run folder for the datasheet's plot.
        return self._decisions(self.folder / f"{name}.data", strobes)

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
        return [self.driven_pwl([((code % (1 << bits)) >> bit & 1) * self.vdd for code in codes_per_strobe])
                for bit in range(bits)]

    @staticmethod
    def driven_pwl(levels, unit=""):
        """PWL text of one level a strobe, changing in 0.3 ns from 5 ns after the strobe before."""
        def text(level):
            return f"{level:.6f}{unit}" if unit else f"{level:g}"

        points = [f"0 {text(levels[0])}"]
        for strobe in range(1, len(levels)):
            if levels[strobe] != levels[strobe - 1]:
                edge = FIRST_STROBE + (strobe - 1) * PERIOD + DRIVE_DELAY
                points += [f"{edge:.6g} {text(levels[strobe - 1])}", f"{edge + 0.3e-9:.6g} {text(levels[strobe])}"]
        return " ".join(points)

    @staticmethod
    def staircase(levels_ua):
        """Sense current as PWL text, one level a strobe, stepping 1 ns after the clock's falling edges."""
        points = [f"0 {levels_ua[0]:.6f}u"]
        for strobe in range(1, len(levels_ua)):
            if levels_ua[strobe] != levels_ua[strobe - 1]:
                edge = FIRST_STROBE + (strobe - 0.5) * PERIOD
                points += [f"{edge:.6g} {levels_ua[strobe - 1]:.6f}u", f"{edge + 1e-9:.6g} {levels_ua[strobe]:.6f}u"]
        return " ".join(points)

    def sequence(self, name, sense_pwl, dac_codes, trim_code=0):
        """Decisions and rdy edge counts for a DAC code sequence, one code a strobe."""
        deck = self._deck(f"{self.label}_{name}", sense_pwl, [trim_code] * len(dac_codes), len(dac_codes), dac_codes)
        return self._run(f"{self.label}_{name}", deck, len(dac_codes)), self.rdy_edges


class Session:
    """One transient of the analog core in ngspice's pipe mode, halted after every strobe.

    The tester reads each decision 100 ns after its strobe and sets the sense current, the trim code
    and the DAC code for the next strobe at once, as a tester that steers its source from each
    decision would.
    Every measurement of the session therefore sees one mismatch sample and one continuous history.
    """

    decision_node = "v(cmp)"

    def __init__(self, tester, name, dac_code, trim_code, sense_ua):
        self.tester, self.name, self.strobes = tester, name, 0
        self.dac_code, self.trim_code, self.sense_ua = dac_code, trim_code, sense_ua
        lines = self._lines() + [".end"]
        self.folder = tester.folder
        (self.folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
        self.log = open(self.folder / f"{name}.log", "w")
        print(f"tester: {name} at {tester.temp:g} C, session", flush=True)
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=0)
        self.pending = b""
        self.marks = 0
        self._command("set num_threads=1")
        self._command(f"save {self.decision_node}")

    def _lines(self):
        vdd = self.tester.vdd
        dac_pins = [f"dc {(self.dac_code >> bit & 1) * vdd:g}" for bit in range(8)]
        trim_pins = [f"dc {((self.trim_code % 32) >> bit & 1) * vdd:g}" for bit in range(5)]
        return self.tester._circuit(self.name, f"dc {self.sense_ua:.6f}u", trim_pins, dac_pins)

    def _set_trim(self, code):
        self._alter("vt", [(code % 32) >> bit & 1 for bit in range(5)])

    def _after_strobe(self):
        pass

    @staticmethod
    def _read_time(strobe):
        return FIRST_STROBE + strobe * PERIOD + READ_AFTER

    def _command(self, text):
        """Send one command and return what ngspice printed for it, up to a marker line."""
        self.marks += 1
        mark = f"tester-mark-{self.marks}"
        try:
            self.process.stdin.write(f"{text}\necho {mark}\n".encode())
        except BrokenPipeError:
            raise SimulationError(f"ngspice stopped: see {self.folder / self.name}.log") from None
        pattern = re.compile(rf"(?m)^(?:ngspice \d+ -> )?{mark}\s*$")
        while True:
            text_so_far = self.pending.decode(errors="replace")
            found = pattern.search(text_so_far)
            if found:
                output, self.pending = text_so_far[:found.start()], text_so_far[found.end():].encode()
                break
            select.select([self.process.stdout], [], [])
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                self.log.write(text_so_far)
                self.log.close()
                raise SimulationError(f"ngspice ended during '{text}': see {self.folder / self.name}.log")
            self.pending += chunk
        self.log.write(output)
        self.log.flush()
        if re.search(r"(?im)^\s*error|timestep too small|singular matrix|no such vector", output):
            raise SimulationError(f"ngspice failed during '{text}': see {self.folder / self.name}.log")
        return output

    def _alter(self, source, values):
        for bit, value in enumerate(values):
            self._command(f"alter {source}{bit} dc = {value * self.tester.vdd:g}")

    def set_pins(self, sense_ua=None, trim_code=None, dac_code=None):
        """Change the sources of the pins that differ from their present values."""
        if dac_code is not None and dac_code != self.dac_code:
            self._alter("vd", [dac_code >> bit & 1 for bit in range(8)])
            self.dac_code = dac_code
        if sense_ua is not None and sense_ua != self.sense_ua:
            self._command(f"alter isense dc = {sense_ua:.9f}u")
            self.sense_ua = sense_ua
        if trim_code is not None and trim_code != self.trim_code:
            self._set_trim(trim_code)
            self.trim_code = trim_code

    def strobe(self, sense_ua=None, trim_code=None, dac_code=None):
        """Set the pins for the next strobe and return its decision."""
        self.set_pins(sense_ua, trim_code, dac_code)
        if self.strobes >= SESSION_STROBES:
            raise SimulationError(f"{self.name} needs more than {SESSION_STROBES} strobes")
        self._command(f"stop when time = {self._read_time(self.strobes):.6g}")
        if self.strobes:
            self._command("resume")
        else:
            self._command(f"tran 1n {FIRST_STROBE + SESSION_STROBES * PERIOD:.6g} 0 {MAX_STEP:g}")
        self.strobes += 1
        self._after_strobe()
        output = self._command(f"print {self.decision_node}[length(time)-1] time[length(time)-1]")
        values = dict(re.findall(r"(?m)^(v\(\w+\)|time)\S* = (\S+)", output))
        try:
            level, time = float(values[self.decision_node]), float(values["time"])
        except (KeyError, ValueError):
            raise SimulationError(f"{self.name}: cannot read the decision of strobe {self.strobes}") from None
        if abs(time - self._read_time(self.strobes - 1)) > 1e-12:
            raise SimulationError(f"{self.name}: halted at {time:.6g} s, not at the read time of strobe {self.strobes}")
        return int(level > 0.5 * self.tester.vdd)

    def settle(self, strobes=SETTLE_STROBES):
        for _ in range(strobes):
            self.strobe()

    def decide(self, codes):
        """Decisions at the target input for each trim code, each code held for SCAN_STROBES strobes.

        A trim source switched from its dump node to the summing node charges its drain and kicks
        the PMOS bias line, so only the last strobe of each code is read.
        """
        decisions = []
        for code in codes:
            for _ in range(SCAN_STROBES):
                decision = self.strobe(sense_ua=TARGET_UA, trim_code=code)
            decisions.append(decision)
        return decisions

    def transition(self, code, low_ua, high_ua, resolution_ua=RESOLUTION_UA):
        """Transition at one trim code by successive approximation of the sense current."""
        for _ in range(SCAN_STROBES - 1):
            self.strobe(trim_code=code)
        found = bisect_transition(lambda level: self.strobe(sense_ua=level, trim_code=code), low_ua, high_ua,
                                  resolution_ua)
        print(f"tester: {self.name}, trim code {code}: transition {found:.6f} uA after {self.strobes} strobes",
              flush=True)
        return found

    def transition_near(self, code, expected_ua):
        """Transition in a narrow window around an expected value, and in the wide one where that misses."""
        return measure_near(lambda low, high: self.transition(code, low, high), expected_ua, self.dac_code * LSB_UA)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        if not self.log.closed:
            self.log.write(self.pending.decode(errors="replace"))
            self.log.close()


class TestModeSession(Session):
    """A session on the macro with test high, so the DAC holds 1000 0000 and decision shows each decision.

    A new trim code is put on the trim pins with trim_we high and loaded at the next rdy edge, and
    trim_we goes low again after that strobe, as a tester writes the trim register.
    """

    decision_node = "v(decision)"

    def _lines(self):
        # A first code other than 0 is written at the first rdy edge after reset, the third strobe.
        self.write_until = 3 if self.trim_code % 32 else 0
        return self.tester._macro_circuit(self.name, f"dc {self.sense_ua:.6f}u", self.trim_code,
                                          writing=bool(self.write_until))

    def _set_trim(self, code):
        self._alter("vtrim", [(code % 32) >> bit & 1 for bit in range(5)])
        if not self.write_until:
            self._command(f"alter vtrim_we dc = {self.tester.vdd:g}")
        self.write_until = self.strobes + 1

    def _after_strobe(self):
        if self.write_until and self.strobes >= self.write_until:
            self._command("alter vtrim_we dc = 0")
            self.write_until = 0
