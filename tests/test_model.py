"""Tests of the converter model."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from isar.model import (BITS, MID_CODE, TOP_CODE, Model, ParameterError, Parameters, linearity_over_instances,
                        parameters_from_log, trim_yield, unit_statistics)
from isar.transition import ideal_code

ROOT = Path(__file__).resolve().parent.parent
STEPS_UA = (0.03125, 0.0625, 0.125, 0.25, 0.5)


def load_bench():
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def ideal(**changes):
    values = dict(bit_ua=tuple(0.25 * (1 << bit) for bit in range(BITS)), unit_ua=0.25, unit_sigma_pct=0.0,
                  iref_ua=8.0, trim_zero_ua=0.0, trim_step_ua=STEPS_UA, trim_sigma_pct=0.0, rf_kohm=40.0,
                  vos_op_mv=0.0, vos_pre_mv=0.0, vos_latch_mv=0.0, preamp_gain=40.0, noise_mid_na=0.0,
                  noise_full_na=0.0)
    values.update(changes)
    return Parameters(**values)


def test_ideal_transfer():
    print("model: ideal converter, codes and INL")
    model = Model(ideal())
    levels = np.concatenate([np.arange(TOP_CODE + 1) * 0.25, np.linspace(-1.0, 70.0, 997)])
    codes = model.convert(levels)
    assert codes.tolist() == [ideal_code(level) for level in levels]
    dnl, inl = model.linearity()
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9


def test_gain_and_offset_leave_endpoint_linearity():
    print("model: 3 % gain error and 0.4 LSB offset, endpoint INL and DNL")
    bits = tuple(0.25 * 1.03 * (1 << bit) for bit in range(BITS))
    dnl, inl = Model(ideal(bit_ua=bits, trim_zero_ua=0.1)).linearity()
    assert np.max(np.abs(dnl)) < 0.02
    assert np.max(np.abs(inl)) < 0.02


def test_planted_step_at_mid_scale_carry():
    print("model: 1 LSB more on bit 7 gives DNL 1 at code 127")
    bits = tuple(0.25 * (1 << bit) for bit in range(BITS - 1)) + (32.25,)
    dnl, inl = Model(ideal(bit_ua=bits)).linearity()
    codes = np.arange(1, TOP_CODE)
    assert dnl[codes == 127][0] == pytest.approx(1.0, abs=0.02)
    assert np.max(np.abs(dnl[codes != 127])) < 0.01
    assert np.max(np.abs(inl)) == pytest.approx(0.5, abs=0.02)


def test_doubled_unit_sigma_doubles_dnl_spread():
    print("model: doubled unit sigma, DNL spread")
    spreads = [np.std(linearity_over_instances(Model(ideal(unit_sigma_pct=sigma)), 40, seed=3).dnl)
               for sigma in (0.7, 1.4)]
    assert 1.6 < spreads[1] / spreads[0] < 2.4


def test_unit_sigma_estimate():
    print("model: unit sigma from the spread of bit currents")
    rng = np.random.default_rng(5)
    estimates = []
    for _ in range(400):
        units = 0.25 * (1 + 0.01 * rng.standard_normal(TOP_CODE))
        bits = [units[(1 << bit) - 1:(2 << bit) - 1].sum() for bit in range(BITS)]
        estimates.append(unit_statistics(bits)[1] ** 2)
    assert np.mean(estimates) == pytest.approx(1.0, rel=0.1)


@pytest.mark.parametrize("sign", [1, -1])
def test_threshold_equation(sign):
    print(f"model: threshold equation, offsets of sign {sign:+d}")
    bits = tuple(0.25 * (1 << bit) for bit in range(BITS - 1)) + (32.010,)
    model = Model(ideal(bit_ua=bits, trim_zero_ua=0.012, trim_step_ua=(0.031, 0.063, 0.124, 0.252, 0.497),
                        vos_op_mv=0.8 * sign, vos_pre_mv=-1.3 * sign, vos_latch_mv=12.0 * sign))

    # 0.8 mV over 1 MOhm, and (0.8 - 1.3 + 12 / 40) mV over 40 kOhm
    source, residue = 0.0008 * sign, -0.005 * sign
    assert model.threshold_ua(MID_CODE, 0) == pytest.approx(32.010 - 0.012 + source + residue, abs=1e-9)
    assert model.threshold_ua(5, 0) == pytest.approx(1.25 - 0.012 + source + residue, abs=1e-9)

    # code -3 sets the sign bit and bits 3, 2 and 0
    trim = 0.012 + 0.031 + 0.124 + 0.252 - 0.497
    assert model.threshold_ua(MID_CODE, -3) == pytest.approx(32.010 - trim + source + residue, abs=1e-9)


def test_trim_known_answers():
    print("model: trim yield inside and outside the trim range")
    inside = trim_yield(Model(ideal(trim_zero_ua=0.1)), 20, seed=1)
    assert inside.share == 1.0
    assert inside.offsets_na == pytest.approx(np.full(20, -6.25), abs=1e-6)
    outside = trim_yield(Model(ideal(trim_zero_ua=0.8)), 20, seed=1)
    assert outside.share == 0.0
    assert outside.offsets_na == pytest.approx(np.full(20, -300.0), abs=1e-6)


def flat():
    return ideal().as_mapping()


@pytest.mark.parametrize("name, value", [("rf_kohm", None), ("bit3_ua", "0.25x"), ("vos_pre_mv", "nan"),
                                         ("preamp_gain", "-40"), ("trim_step4_ua", "")])
def test_missing_or_garbled_parameter(name, value):
    print(f"model: parameter {name}, {'missing' if value is None else repr(value)}")
    values = flat()
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(ParameterError, match=name):
        Parameters.from_mapping(values)


def test_parameters_round_trip_and_unknown_name():
    print("model: parameters from the printed names")
    values = {name: str(value) for name, value in flat().items()}
    assert Parameters.from_mapping(values) == ideal()
    values["rf_ohm"] = "40000"
    with pytest.raises(ParameterError, match="rf_ohm"):
        Parameters.from_mapping(values)
    with pytest.raises(ParameterError, match="bit_ua"):
        ideal(bit_ua=(0.25,) * 7)


# print output of ngspice's pipe mode, as the model bench reads it
PRINTED = (ROOT / "tests" / "cases" / "model_print.log").read_text()
NAMES = ["v(iin)-v(vcm)", "v(xcore.pre_p)-v(xcore.pre_n)"]


def test_print_parser():
    print("model: bench parser of print output")
    bench = load_bench()
    assert bench.parse_print(PRINTED, NAMES) == {NAMES[0]: -5.70932e-04, NAMES[1]: 1.267601e-01}
    missing = PRINTED.replace("v(xcore.pre_p)-v(xcore.pre_n) = 1.267601e-01",
                              "Warning from checkvalid: vector xcore.pre_p is not available or has zero length.")
    for text in (missing, PRINTED.replace("-5.70932e-04", "-5.70.932e-04"), PRINTED.replace("1.267601e-01", "nan"),
                 PRINTED + "v(iin)-v(vcm) = -5.70932e-04\n", ""):
        with pytest.raises(bench.OutputError):
            bench.parse_print(text, NAMES)


def test_parameters_from_bench_log():
    print("model: parameters from a bench log")
    lines = [f"{name} = {value}" for name, value in flat().items()]
    log = "\n".join(["model: latch offset", "threshold_error_na = 0.31"] + lines) + "\n"
    assert parameters_from_log(log) == ideal()
    with pytest.raises(ParameterError, match="vos_latch_mv"):
        parameters_from_log("\n".join(line for line in lines if not line.startswith("vos_latch_mv")))
    with pytest.raises(ParameterError, match="rf_kohm"):
        parameters_from_log(log + "rf_kohm = 41.0\n")
