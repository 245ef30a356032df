#!/usr/bin/env python3
"""Offset before and after the production trim."""

import argparse
import sys

from tester import SimulationError, Tester, report_cpu, standalone_files

from isar.transition import TransitionError, offset_na
from isar.trim import TARGET_UA, TRIM_STEP_UA, WINDOW_UA, TrimLogError, production_trim

TRIM_TEMP = 27.0


def standalone(corner, seed):
    """Tester for a run by hand at tt, as the sign-off tool would set it up."""
    return Tester(*standalone_files("trim", corner, seed), 1.8, 27.0, "trim")


def trim(session, log_name):
    """Production trim on the simulated core; the codes beside the flip are measured around the target."""
    return production_trim(session.decide, lambda code: session.transition_near(code, TARGET_UA),
                           session.folder / log_name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim-only", action="store_true", help="trim one sample at tt and print the result")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=7)
    args = parser.parse_args()

    sessions = []
    try:
        tester = standalone(args.corner, args.seed) if args.trim_only else Tester.from_environment()
        session = tester.test_mode_session("offset")
        sessions.append(session)
        session.settle()

        # untrimmed transition
        print("offset: untrimmed transition", flush=True)
        untrimmed = session.transition(0, TARGET_UA - WINDOW_UA, TARGET_UA + WINDOW_UA)
        pre = offset_na(untrimmed)

        # trim at the corner's own temperature
        print("offset: production trim", flush=True)
        chosen = trim(session, "tester.log")
        post = chosen.error_na

        if args.trim_only:
            print(f"pre-trim offset {pre:+.1f} nA, trim code {chosen.code}, post-trim offset {post:+.1f} nA")
            return 0

        # trim at 27 C, check at the corner
        if tester.temp == TRIM_TEMP:
            code27, post27 = chosen.code, post
        else:
            print("offset: trim at 27 C", flush=True)
            session27 = tester.at_temperature(TRIM_TEMP, "trim27").test_mode_session("offset")
            sessions.append(session27)
            session27.settle()
            code27 = trim(session27, "tester27.log").code
            post27 = offset_na(session.transition_near(code27, untrimmed - code27 * TRIM_STEP_UA))
    except (SimulationError, TransitionError, TrimLogError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    finally:
        for one in sessions:
            one.close()

    print(f"pre_signed_na = {pre:.2f}")
    print(f"post_signed_na = {post:.2f}")
    print(f"post27_signed_na = {post27:.2f}")
    print(f"trim_code = {chosen.code}")
    print(f"trim27_code = {code27}")
    print(f"pre_na = {abs(pre):.2f}")
    print(f"post_na = {abs(post):.2f}")
    print(f"post27_na = {abs(post27):.2f}")
    report_cpu("offset")
    return 0


if __name__ == "__main__":
    sys.exit(main())
