"""Tests of the production trim."""

from pathlib import Path

import pytest

from isar.trim import TARGET_UA, Candidate, TrimLogError, parse_log, pick, production_trim, scan_flip

CASES = Path(__file__).resolve().parent / "cases"


def test_known_answer():
    print("trim: known answer")
    chosen = pick(parse_log((CASES / "trim_known.log").read_text()))
    assert chosen.code == -2
    assert chosen.error_na == pytest.approx(12.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_candidates_both_orders(order):
    print(f"trim: unequal candidates, order {order}")
    candidates = [Candidate(4, 31.970), Candidate(5, 32.021)]
    chosen = pick([candidates[index] for index in order])
    assert chosen.code == 5


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_below_target_wins_when_closer(order):
    print(f"trim: closer candidate below the target, order {order}")
    candidates = [Candidate(-7, 31.996), Candidate(-6, 32.030)]
    assert pick([candidates[index] for index in order]).code == -7


def test_equal_distance_takes_smaller_code():
    print("trim: tie")
    assert pick([Candidate(1, 32.010), Candidate(0, 31.990)]).code == 0


@pytest.mark.parametrize("case, where", [
    ("trim_garbled_number", "line 3"),
    ("trim_extra_word", "line 2"),
    ("trim_wrong_header", "line 1"),
    ("trim_code_out_of_range", "line 2"),
    ("trim_code_twice", "line 3"),
    ("trim_header_only", "no measurements"),
    ("trim_empty", "empty"),
])
def test_garbled_log_fails(case, where):
    print(f"trim: garbled log {case} ({where})")
    with pytest.raises(TrimLogError, match=where):
        parse_log((CASES / f"{case}.log").read_text())


def linear_tester(untrimmed_ua, step_ua=0.03125):
    def transition(code):
        return untrimmed_ua - code * step_ua

    def decide(codes):
        return [int(TARGET_UA > transition(code)) for code in codes]

    return decide, transition


@pytest.mark.parametrize("untrimmed_ua, code", [(32.100, 3), (31.800, -6), (32.000, 0), (33.000, 15), (31.000, -16)])
def test_production_trim_known_answers(tmp_path, untrimmed_ua, code):
    print(f"trim: production trim with the untrimmed transition at {untrimmed_ua} uA")
    decide, transition = linear_tester(untrimmed_ua)
    chosen = production_trim(decide, transition, tmp_path / "tester.log")
    assert chosen.code == code
    assert (tmp_path / "tester.log").read_text().startswith("code transition_ua")


def test_non_monotonic_scan_fails(tmp_path):
    print("trim: non-monotonic scan")
    with pytest.raises(TrimLogError, match="not monotonic"):
        production_trim(lambda codes: [int(code in (0, 2)) for code in codes], lambda code: 32.0, tmp_path / "tester.log")


@pytest.mark.parametrize("untrimmed_ua, flip, decided", [
    (32.100, 4, [0, 1, 2, 3, 4, 5]),
    (31.900, -3, [0, -1, -2, -3, -4]),
    (32.000, 1, [0, 1, 2]),
    (33.000, None, list(range(16))),
    (31.000, -16, list(range(0, -17, -1))),
])
def test_scan_steps_from_zero(untrimmed_ua, flip, decided):
    print(f"trim: stepped scan with the untrimmed transition at {untrimmed_ua} uA")
    decide, _ = linear_tester(untrimmed_ua)
    asked = []

    def logged(codes):
        asked.extend(codes)
        return decide(codes)

    assert scan_flip(logged) == flip
    assert sorted(asked) == sorted(decided)
    assert asked[0] == 0


@pytest.mark.parametrize("answer", [[], [0, 1], [2]])
def test_garbled_scan_fails(answer):
    print(f"trim: scan answered {answer}")
    with pytest.raises(TrimLogError, match="the scan returned"):
        scan_flip(lambda codes: answer)
