"""Tests of the production trim."""

import pytest

from isar.trim import TARGET_UA, Candidate, TrimLogError, parse_log, pick, production_trim, scan_flip

KNOWN = """# mid-scale transitions
code transition_ua
-3 31.940
-2 32.012
"""


def test_known_answer():
    print("trim: known answer")
    chosen = pick(parse_log(KNOWN))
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


@pytest.mark.parametrize("text, where", [
    ("code transition_ua\n-3 31.940\n-2 3x.012\n", "line 3"),
    ("code transition_ua\n-3 31.940 extra\n", "line 2"),
    ("code current\n-3 31.940\n", "line 1"),
    ("code transition_ua\n16 32.0\n", "line 2"),
    ("code transition_ua\n1 32.0\n1 32.1\n", "line 3"),
    ("code transition_ua\n", "no measurements"),
    ("", "empty"),
])
def test_garbled_log_fails(text, where):
    print(f"trim: garbled log ({where})")
    with pytest.raises(TrimLogError, match=where):
        parse_log(text)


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
