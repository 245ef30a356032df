"""Tests of the normal-conversion threshold bench."""

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("normal_offset_bench", ROOT / "benches" / "normal_offset.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


bench = load_bench()


def strobes_and_times(halts):
    return [(halt.strobe, round(halt.time * 1e9, 6), halt.action) for halt in halts]


def run_bracket(bracket, threshold_ua):
    levels = []
    level = bracket.next_level()
    while level is not None:
        levels.append(level)
        bracket.record(level, int(level > threshold_ua))
        level = bracket.next_level()
    return levels


def test_lead_schedule_known_answer():
    print("normal_offset: trim write and history step in the first conversion")
    assert strobes_and_times(bench.lead_halts()) == [
        (2, 725.0, "trim_written"),
        (10, 2630.0, "to_history"),
        (11, 2975.0, "lead_done"),
    ]


def test_pair_schedule_known_answer():
    print("normal_offset: first pair of history and probed conversions")
    assert strobes_and_times(bench.pair_halts(0)) == [
        (20, 5130.0, "to_probe"),
        (21, 5475.0, "history_done"),
        (23, 5975.0, "msb"),
        (30, 7630.0, "to_history"),
        (31, 7975.0, "probe_done"),
    ]


def test_pairs_follow_each_other():
    print("normal_offset: pairs twenty strobes apart, halts in order")
    first, third = bench.pair_halts(0), bench.pair_halts(2)
    assert [halt.strobe - 40 for halt in third] == [halt.strobe for halt in first]
    times = [halt.time for halt in bench.lead_halts()]
    for pair in range(bench.MAX_PAIRS):
        times += [halt.time for halt in bench.pair_halts(pair)]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert bench.session_strobes() == 2 + 10 * (1 + 2 * bench.MAX_PAIRS)


def test_probe_input_holds_done_and_load_before_msb():
    print("normal_offset: probed input in place for the DONE, LOAD and MSB cycles")
    halts = {halt.action: halt for halt in bench.pair_halts(3)}
    assert halts["msb"].strobe - halts["to_probe"].strobe == 3
    assert halts["to_probe"].time - (bench.FIRST_STROBE + halts["to_probe"].strobe * bench.PERIOD) == pytest.approx(5e-9)
    assert halts["to_history"].strobe == halts["probe_done"].strobe - 1


@pytest.mark.parametrize("pair", [-1, bench.MAX_PAIRS, 1.5, "0", None])
def test_impossible_pair_raises(pair):
    print(f"normal_offset: pair {pair!r} is refused")
    with pytest.raises(bench.ThresholdError):
        bench.pair_halts(pair)


def test_bracket_known_answer():
    print("normal_offset: flip inside the first window")
    bracket = bench.Bracket(32.0, 0.08)
    levels = run_bracket(bracket, 32.0123)
    assert levels[:3] == pytest.approx([31.92, 32.08, 32.0])
    assert len(levels) == 11
    assert bracket.high - bracket.low <= bench.RESOLUTION_UA
    assert abs(bracket.threshold_ua - 32.0123) <= 0.5 * bench.RESOLUTION_UA


def test_bracket_replays_a_run():
    print("normal_offset: the decisions of a run after code 0 give its threshold again")
    bracket = bench.Bracket(32.01375, 0.08)
    for decision in [0, 1, 1, 0, 0, 0, 0, 0, 1, 1, 1]:
        bracket.record(bracket.next_level(), decision)
    assert bracket.next_level() is None
    assert (bracket.threshold_ua - 32.0) * 1000 == pytest.approx(11.40625)


@pytest.mark.parametrize("threshold, widened", [
    (31.7, [31.92, 31.76, 31.44]),
    (32.5, [31.92, 32.08, 32.4, 33.04]),
])
def test_bracket_widens_on_both_sides(threshold, widened):
    print(f"normal_offset: flip at {threshold} uA outside the first window")
    bracket = bench.Bracket(32.0, 0.08)
    levels = run_bracket(bracket, threshold)
    assert levels[:len(widened)] == pytest.approx(widened)
    assert abs(bracket.threshold_ua - threshold) <= 0.5 * bench.RESOLUTION_UA


def test_flip_beyond_reach_raises():
    print("normal_offset: no flip within the reach")
    with pytest.raises(bench.ThresholdError, match="no flip"):
        run_bracket(bench.Bracket(32.0, 0.08), 35.0)


@pytest.mark.parametrize("decision", [2, -1, "1", None, 0.5])
def test_garbled_decision_raises(decision):
    print(f"normal_offset: decision {decision!r} is refused")
    bracket = bench.Bracket(32.0, 0.08)
    with pytest.raises(bench.ThresholdError):
        bracket.record(bracket.next_level(), decision)


def test_decision_not_asked_for_raises():
    print("normal_offset: decisions at levels that were not asked for")
    bracket = bench.Bracket(32.0, 0.08)
    with pytest.raises(bench.ThresholdError):
        bracket.record(31.92, 0)
    level = bracket.next_level()
    with pytest.raises(bench.ThresholdError):
        bracket.next_level()
    with pytest.raises(bench.ThresholdError):
        bracket.record(level + 0.001, 0)
    bracket.record(level, 0)
    with pytest.raises(bench.ThresholdError):
        bracket.record(level, 0)


def test_threshold_before_done_raises():
    print("normal_offset: no threshold from an open bracket")
    bracket = bench.Bracket(32.0, 0.08)
    bracket.record(bracket.next_level(), 0)
    with pytest.raises(bench.ThresholdError):
        bracket.threshold_ua


@pytest.mark.parametrize("arguments", [
    (32.0, 0.0, 0.0005, 2.0),
    (32.0, 0.08, 0.0, 2.0),
    (32.0, 0.08, -0.0005, 2.0),
    (32.0, 0.08, 0.0005, 0.04),
    (math.nan, 0.08, 0.0005, 2.0),
    (32.0, math.inf, 0.0005, 2.0),
    ("32", 0.08, 0.0005, 2.0),
])
def test_impossible_bracket_raises(arguments):
    print(f"normal_offset: bracket {arguments} is refused")
    with pytest.raises(bench.ThresholdError):
        bench.Bracket(*arguments)
