#!/usr/bin/env python3
"""Decisions one clock after a full-scale DAC step."""

import sys

from tester import SETTLE_STROBES, SimulationError, Tester, report_cpu

from isar.transition import LSB_UA, TransitionError
from isar.trim import WINDOW_UA

RESIDUE_UA = 0.125
BALANCE_UA = 6e-6
HOLD_STROBES = 4
CASES = [(255, 1, +1), (255, 1, -1), (1, 255, +1), (1, 255, -1), (255, 1, 0), (1, 255, 0)]


def main():
    try:
        tester = Tester.from_environment(label="decision")

        # static thresholds at the target codes, fine enough that the balanced cases sit at balance
        # Each code gets a session of its own, because a full-scale DAC step kicks the unit gate line and
        # shifts the DAC current for microseconds after it.
        thresholds = {}
        for code in sorted({target for _, target, _ in CASES}):
            print(f"decision: static threshold at code {code}", flush=True)
            session = tester.session(f"threshold{code}", dac_code=code, sense_ua=code * LSB_UA)
            try:
                session.settle()
                thresholds[code] = session.transition(0, code * LSB_UA - WINDOW_UA, code * LSB_UA + WINDOW_UA,
                                                      BALANCE_UA)
            finally:
                session.close()
            print(f"threshold_code{code}_ua = {thresholds[code]:.6f}")

        # full-scale steps, one case a segment
        codes = [CASES[0][0]] * SETTLE_STROBES
        levels = [thresholds[CASES[0][1]]] * SETTLE_STROBES
        checks = []
        for start, target, sign in CASES:
            level = thresholds[target] + sign * RESIDUE_UA
            codes += [start] * HOLD_STROBES + [target]
            levels += [level] * (HOLD_STROBES + 1)
            checks.append((len(codes) - 1, start, target, sign))
        print("decision: full-scale steps", flush=True)
        decisions, edges = tester.sequence("steps", tester.staircase(levels), codes)
    except (SimulationError, TransitionError) as error:
        print(f"decision: {error}", file=sys.stderr)
        return 1

    # judge each step
    errors, multiple = 0, 0
    for strobe, start, target, sign in checks:
        wanted = {+1: 1, -1: 0}.get(sign)
        if sign == 0:
            multiple += edges[strobe] > 1
            print(f"step {start} to {target}, balanced: decision {decisions[strobe]}, {edges[strobe]} rdy edges")
            continue
        wrong = decisions[strobe] != wanted or edges[strobe] != 1
        errors += wrong
        print(f"step {start} to {target}, residue {sign * RESIDUE_UA * 1000:+.0f} nA: decision {decisions[strobe]}, "
              f"{edges[strobe]} rdy edges, {'wrong' if wrong else 'right'}")
    print(f"balanced_multiple_rdy = {multiple}")
    print(f"errors = {errors}")
    report_cpu("decision")
    return 0


if __name__ == "__main__":
    sys.exit(main())
