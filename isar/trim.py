"""Production trim."""

from dataclasses import dataclass
from pathlib import Path

from isar.transition import TransitionError

TARGET_UA = 32.000
CODE_MIN = -16
CODE_MAX = 15
HEADER = ("code", "transition_ua")
# nominal trim step, an eighth of an LSB
TRIM_STEP_UA = 0.03125

# A trim transition is measured in a window of 80 nA around where it is expected and, where that
# misses, in one of 640 nA around the centre, each bisected to 3 nA.
NEAR_UA = 0.08
WINDOW_UA = 0.64
RESOLUTION_UA = 0.003


class TrimLogError(ValueError):
    pass


@dataclass(frozen=True)
class Candidate:
    code: int
    transition_ua: float

    @property
    def error_na(self):
        return (self.transition_ua - TARGET_UA) * 1000.0


def parse_log(text, source="tester log"):
    """Read a tester log of trim codes and their measured mid-scale transitions."""
    candidates, header_seen = [], False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if not header_seen:
            if tuple(words) != HEADER:
                raise TrimLogError(f"{source}, line {number}: expected the header '{' '.join(HEADER)}', found '{raw.strip()}'")
            header_seen = True
            continue
        if len(words) != 2:
            raise TrimLogError(f"{source}, line {number}: expected a code and a transition, found '{raw.strip()}'")
        try:
            code, transition = int(words[0]), float(words[1])
        except ValueError:
            raise TrimLogError(f"{source}, line {number}: cannot read '{raw.strip()}'") from None
        if not CODE_MIN <= code <= CODE_MAX:
            raise TrimLogError(f"{source}, line {number}: trim code {code} is outside {CODE_MIN} to {CODE_MAX}")
        if not 0.0 < transition < 64.0:
            raise TrimLogError(f"{source}, line {number}: transition {transition} uA is outside the input range")
        if any(one.code == code for one in candidates):
            raise TrimLogError(f"{source}, line {number}: trim code {code} appears twice")
        candidates.append(Candidate(code, transition))
    if not header_seen:
        raise TrimLogError(f"{source}: no header, the log is empty")
    if not candidates:
        raise TrimLogError(f"{source}: the log has a header but no measurements")
    return candidates


def pick(candidates):
    """The candidate whose transition lies closest to the target, to 1 pA; ties go to the smaller code magnitude."""
    if not candidates:
        raise TrimLogError("no candidates to pick from")
    return min(candidates, key=lambda one: (round(abs(one.transition_ua - TARGET_UA), 6), abs(one.code), one.code))


def write_log(path, candidates):
    lines = [" ".join(HEADER)] + [f"{one.code} {one.transition_ua:.6f}" for one in candidates]
    Path(path).write_text("\n".join(lines) + "\n")


def trim_from_log(path):
    return pick(parse_log(Path(path).read_text(), str(path)))


def main(argv=None):
    import sys

    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m isar.trim TESTER_LOG", file=sys.stderr)
        return 2
    try:
        chosen = trim_from_log(args[0])
    except (OSError, TrimLogError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"trim code {chosen.code}, transition {chosen.transition_ua:.4f} uA, offset {chosen.error_na:+.1f} nA")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())


def scan_flip(decide):
    """First code, counting up, whose decision at the target input is 1, or None if no code reaches it.

    The code is stepped from 0 towards the flip, one code at a time. decide(codes) returns the decisions at
    TARGET_UA for the codes in the order given. Positive trim adds current into the summing node, so the
    decisions must rise with the code. The codes on both sides of the flip and the one above it are always
    decided, so that a scan that is not monotonic there fails.
    """
    seen = {}

    def at(code):
        decisions = list(decide([code]))
        if len(decisions) != 1 or decisions[0] not in (0, 1):
            raise TrimLogError(f"the scan returned {decisions} for trim code {code}")
        seen[code] = decisions[0]
        return seen[code]

    # step from code 0 towards the flip
    code = 0
    if at(code) == 0:
        while code < CODE_MAX and at(code + 1) == 0:
            code += 1
        flip = None if code == CODE_MAX else code + 1
    else:
        while code > CODE_MIN and at(code - 1) == 1:
            code -= 1
        flip = code

    # confirm the code above the flip
    if flip is not None and flip < CODE_MAX and flip + 1 not in seen:
        at(flip + 1)
    ordered = [seen[one] for one in sorted(seen)]
    if any(later < earlier for earlier, later in zip(ordered, ordered[1:])):
        raise TrimLogError(f"the scan is not monotonic: {dict(sorted(seen.items()))}")
    return flip


def neighbours(flip):
    """The two codes beside the flip, whose transitions straddle the target."""
    if flip is None:
        return [CODE_MAX - 1, CODE_MAX]
    if flip == CODE_MIN:
        return [CODE_MIN, CODE_MIN + 1]
    return [flip - 1, flip]


def measure_near(measure, expected_ua, centre_ua):
    """Transition in the narrow window around an expected value, and in the wide one around the centre where that misses.

    measure(low_ua, high_ua) returns the transition within one window, or raises TransitionError.
    """
    try:
        return measure(expected_ua - NEAR_UA, expected_ua + NEAR_UA)
    except TransitionError:
        return measure(centre_ua - WINDOW_UA, centre_ua + WINDOW_UA)


def production_trim(decide, measure, log_path):
    """Scan the code at the target input, measure the codes beside the flip, log them, pick from the log."""
    codes = neighbours(scan_flip(decide))
    write_log(log_path, [Candidate(code, measure(code)) for code in codes])
    return trim_from_log(log_path)
