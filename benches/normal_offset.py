#!/usr/bin/env python3
"""Mid-scale threshold in normal conversion after trim."""

import argparse
import math
import re
import sys
from dataclasses import dataclass

from offset import trim
from tester import (DRIVE_DELAY, FIRST_STROBE, MAX_STEP, PERIOD, READ_AFTER, Session, SimulationError,
                    Tester, report_cpu, simulation_cpu, standalone_files)

from isar.transition import LSB_UA, TransitionError, offset_na
from isar.trim import NEAR_UA, TARGET_UA, WINDOW_UA, TrimLogError

# history conversions, one input each, half an LSB into the end codes
HISTORIES = [(0, 0.5 * LSB_UA), (255, 255.5 * LSB_UA)]
RESOLUTION_UA = 0.0005
REACH_UA = 8 * LSB_UA

# strobes of the sequencer in normal conversion, counted from its LOAD strobe
RELEASE_STROBES = 2
CONVERSION_STROBES = 10
MSB, LSB, DONE = 1, 8, 9
LEAD_CONVERSIONS = 1
MAX_PAIRS = 24
TRIM_NETS = ["v(xdut.t4)", "v(xdut.t3)", "v(xdut.t2)", "v(xdut.t1)", "v(xdut.t0)"]
CODE_PINS = [f"v(code{bit})" for bit in range(7, -1, -1)]


class ThresholdError(ValueError):
    pass


@dataclass(frozen=True)
class Halt:
    strobe: int
    time: float
    action: str


def load_strobe(conversion):
    """LOAD strobe of a conversion, the first after reset being 0."""
    if not isinstance(conversion, int) or conversion < 0:
        raise ThresholdError(f"no conversion {conversion}")
    return RELEASE_STROBES + CONVERSION_STROBES * conversion


def read_halt(strobe, action):
    return Halt(strobe, FIRST_STROBE + strobe * PERIOD + READ_AFTER, action)


def drive_halt(strobe, action):
    return Halt(strobe, FIRST_STROBE + strobe * PERIOD + DRIVE_DELAY, action)


def lead_halts():
    """Trim write and the step to the history input, in the conversion ahead of the first pair."""
    load = load_strobe(0)
    return [read_halt(load, "trim_written"),
            drive_halt(load + LSB, "to_history"),
            read_halt(load + DONE, "lead_done")]


def pair_halts(pair):
    """Halts of a history conversion and the probed conversion after it."""
    if not isinstance(pair, int) or not 0 <= pair < MAX_PAIRS:
        raise ThresholdError(f"pair {pair} is outside 0 to {MAX_PAIRS - 1}")
    history = load_strobe(LEAD_CONVERSIONS + 2 * pair)
    probed = history + CONVERSION_STROBES
    return [drive_halt(history + LSB, "to_probe"),
            read_halt(history + DONE, "history_done"),
            read_halt(probed + MSB, "msb"),
            drive_halt(probed + LSB, "to_history"),
            read_halt(probed + DONE, "probe_done")]


def session_strobes():
    """Strobes that a session may run, enough for every pair allowed."""
    return pair_halts(MAX_PAIRS - 1)[-1].strobe + 1


class Bracket:
    """Flip of a rising decision, found by widening a window until it holds the flip and then halving it."""

    def __init__(self, centre_ua, half_width_ua, resolution_ua=RESOLUTION_UA, reach_ua=REACH_UA):
        values = (centre_ua, half_width_ua, resolution_ua, reach_ua)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ThresholdError(f"the bracket needs finite numbers, not {values}")
        if not (half_width_ua > 0 and resolution_ua > 0 and reach_ua >= half_width_ua):
            raise ThresholdError(f"half width {half_width_ua}, resolution {resolution_ua} and reach {reach_ua} uA "
                                 f"must be positive, with the reach no less than the half width")
        self.centre, self.resolution, self.reach = centre_ua, resolution_ua, reach_ua
        self.first = centre_ua - half_width_ua
        self.width = 2 * half_width_ua
        self.low = self.high = self.asked = None
        self.steps = []

    @property
    def done(self):
        return self.low is not None and self.high is not None and self.high - self.low <= self.resolution

    @property
    def threshold_ua(self):
        if not self.done:
            raise ThresholdError("the flip is not bracketed to the resolution yet")
        return 0.5 * (self.low + self.high)

    def next_level(self):
        """Input of the next probe, or None once the bracket is narrow enough."""
        if self.asked is not None:
            raise ThresholdError(f"{self.asked:.6f} uA still waits for its decision")
        if self.done:
            return None
        if self.low is None and self.high is None:
            level = self.first
        elif self.high is None:
            level = self.low + self.width
        elif self.low is None:
            level = self.high - self.width
        else:
            level = 0.5 * (self.low + self.high)
        if abs(level - self.centre) > self.reach:
            raise ThresholdError(f"no flip within {self.reach:.3f} uA of {self.centre:.6f} uA, "
                                 f"after {len(self.steps)} probes")
        self.asked = level
        return level

    def record(self, level_ua, decision):
        if self.asked is None or level_ua != self.asked:
            raise ThresholdError(f"a decision at {level_ua} uA, which was not asked for")
        if decision not in (0, 1):
            raise ThresholdError(f"a decision is 0 or 1, not {decision!r}")
        first = not self.steps
        self.steps.append((level_ua, int(decision)))
        self.asked = None
        if decision:
            self.high = level_ua
        else:
            self.low = level_ua

        # widen while the flip stays outside
        if not first and (self.low is None or self.high is None):
            self.width *= 2


class NormalSession(Session):
    """A session on the macro with test low, converting from reset on with the trim code written at its first LOAD."""

    decision_node = "v(decision)"

    def __init__(self, tester, name, trim_code, sense_ua):
        super().__init__(tester, name, 128, trim_code, sense_ua)
        self.limit = session_strobes()
        self.started = False
        self._command(f"save v(eoc) {' '.join(CODE_PINS)} {' '.join(TRIM_NETS)}")

    def _lines(self):
        lines = self.tester._macro_circuit(self.name, f"dc {self.sense_ua:.6f}u", self.trim_code, writing=True)
        vdd = self.tester.vdd

        # test low
        replaced = {"vtest ": "vtest testsrc 0 0"}
        for start, line in replaced.items():
            found = [index for index, text in enumerate(lines) if text.startswith(start)]
            if len(found) != 1:
                raise SimulationError(f"{self.name}: expected one '{start.strip()}' source in the macro deck")
            lines[found[0]] = line
        return lines

    def halt(self, stop):
        """Run to a halt and check that ngspice stopped there."""
        if stop.strobe >= self.limit:
            raise SimulationError(f"{self.name} needs more than {self.limit} strobes")
        self._command(f"stop when time = {stop.time:.9g}")
        if self.started:
            self._command("resume")
        else:
            self._command(f"tran 1n {FIRST_STROBE + self.limit * PERIOD:.9g} 0 {MAX_STEP:g}")
            self.started = True
        self.strobes = stop.strobe + 1
        time = self.read(["time"])["time"]
        if abs(time - stop.time) > 1e-12:
            raise SimulationError(f"{self.name}: halted at {time:.9g} s, not at {stop.time:.9g} s ({stop.action})")

    def read(self, vectors):
        output = self._command("print " + " ".join(f"{vector}[length(time)-1]" for vector in vectors))
        found = dict(re.findall(r"(?m)^(\S+?)\[length\(time\)-1\] = (\S+)", output))
        try:
            return {vector: float(found[vector]) for vector in vectors}
        except (KeyError, ValueError):
            raise SimulationError(f"{self.name}: cannot read {vectors} at strobe {self.strobes}") from None

    def bits(self, vectors):
        """Logic levels of pins or nets, MSB first, as one number."""
        levels = self.read(vectors)
        value = 0
        for vector in vectors:
            level = levels[vector]
            if 0.2 * self.tester.vdd < level < 0.8 * self.tester.vdd:
                raise SimulationError(f"{self.name}: {vector} is at {level:.3f} V, between the logic levels")
            value = 2 * value + (level > 0.5 * self.tester.vdd)
        return value

    def set_sense(self, level_ua):
        self._command(f"alter isense dc = {level_ua:.9f}u")
        self.sense_ua = level_ua

    def release_trim(self):
        self._command("alter vtrim_we dc = 0")


def fail(session, stop, text):
    raise SimulationError(f"{session.name}, strobe {stop.strobe} ({stop.action}): {text}")


def threshold_after(tester, history_code, history_ua, trim_code, centre_ua):
    """Mid-scale threshold of conversions that each follow one conversion at the history input."""
    bracket = Bracket(centre_ua, NEAR_UA)
    session = NormalSession(tester, f"{tester.label}_after{history_code}", trim_code, centre_ua)
    try:
        # lead conversion and trim write
        for stop in lead_halts():
            session.halt(stop)
            if stop.action == "trim_written":
                written = session.bits(TRIM_NETS)
                if written != trim_code % 32:
                    fail(session, stop, f"the trim register holds {written}, not {trim_code % 32}")
                session.release_trim()
            elif stop.action == "to_history":
                session.set_sense(history_ua)
            elif session.bits(["v(eoc)"]) != 1:
                fail(session, stop, "eoc is low at the DONE strobe of the first conversion")

        # history and probed conversions
        pair, level, msb = 0, bracket.next_level(), None
        while level is not None:
            for stop in pair_halts(pair):
                session.halt(stop)
                if stop.action == "to_probe":
                    session.set_sense(level)
                elif stop.action == "to_history":
                    session.set_sense(history_ua)
                elif stop.action == "msb":
                    if session.bits(["v(eoc)"]) != 0:
                        fail(session, stop, "eoc is high at the MSB strobe")
                    msb = session.bits([session.decision_node])
                else:
                    if session.bits(["v(eoc)"]) != 1:
                        fail(session, stop, "eoc is low at the DONE strobe")
                    code = session.bits(CODE_PINS)
                    if stop.action == "history_done" and code != history_code:
                        fail(session, stop, f"the history conversion gave code {code}, not {history_code}")
                    if stop.action == "probe_done" and code >> 7 != msb:
                        fail(session, stop, f"code7 of code {code} disagrees with decision {msb} at the MSB strobe")
            print(f"normal_offset: after code {history_code}, pair {pair}: input {level:.6f} uA, MSB {msb}, "
                  f"code {code}", flush=True)
            bracket.record(level, msb)
            pair, level = pair + 1, bracket.next_level()
    finally:
        session.close()
    return bracket.threshold_ua, session.strobes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=7)
    args = parser.parse_args()

    session = None
    try:
        tester = Tester(*standalone_files("normal_offset", args.corner, args.seed), 1.8, 27.0, "normal_offset")

        # production trim in test mode, as make trim runs it
        print("normal_offset: production trim in test mode", flush=True)
        session = tester.test_mode_session("trim")
        session.settle()
        untrimmed = session.transition(0, TARGET_UA - WINDOW_UA, TARGET_UA + WINDOW_UA)
        chosen = trim(session, "tester.log")
        session.close()
        trim_strobes, trim_cpu = session.strobes, simulation_cpu()
        print(f"normal_offset: trim code {chosen.code}, test-mode offset {offset_na(untrimmed):+.1f} nA before trim "
              f"and {chosen.error_na:+.1f} nA after, {trim_strobes} strobes, {trim_cpu:.1f} CPU seconds", flush=True)

        # thresholds in normal conversion
        results = []
        for code, level in HISTORIES:
            print(f"normal_offset: normal conversion after code {code} ({level:.3f} uA)", flush=True)
            before = simulation_cpu()
            threshold, strobes = threshold_after(tester, code, level, chosen.code, chosen.transition_ua)
            results.append((code, offset_na(threshold), strobes, simulation_cpu() - before))
    except (SimulationError, TransitionError, TrimLogError, ThresholdError) as error:
        print(f"normal_offset: {error}", file=sys.stderr)
        return 1
    finally:
        if session:
            session.close()

    # table of both histories beside the trim
    row = "{:<10}{:>20}{:>24}{:>9}{:>8}"
    print(f"normal_offset: seed {args.seed} at {args.corner}, trim code {chosen.code}")
    print(row.format("history", "threshold - 32 uA", "test mode after trim", "strobes", "CPU s"))
    print(row.format("trim", "", f"{chosen.error_na:+.2f} nA", trim_strobes, f"{trim_cpu:.1f}"))
    for code, offset, strobes, cpu in results:
        print(row.format(f"code {code}", f"{offset:+.2f} nA", f"{chosen.error_na:+.2f} nA", strobes, f"{cpu:.1f}"))
    print(f"trim_code = {chosen.code}")
    print(f"post_signed_na = {chosen.error_na:.2f}")
    for code, offset, strobes, _ in results:
        print(f"after{code}_signed_na = {offset:.2f}")
        print(f"after{code}_strobes = {strobes}")
    report_cpu("normal_offset")
    return 0


if __name__ == "__main__":
    sys.exit(main())
