#!/usr/bin/env python3
"""Converter model from block runs, against one transistor threshold."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from tester import Session, SimulationError, Tester, report_cpu, standalone_files

from isar.model import (INSTANCE_SEED, LINEARITY_INSTANCES, MID_CODE, POST_TRIM_LIMIT_NA, SOURCE_KOHM, TOP_CODE,
                        YIELD_INSTANCES, Model, ModelError, Parameters, linearity_over_instances, trim_statistics,
                        trim_yield, unit_statistics)
from isar.transition import MID_SCALE_UA, TransitionError, bisect_transition
from isar.trim import TRIM_STEP_UA

IREF_UA = 8.0
PROBES = ("v(iin)", "v(vcm)", "v(return)", "v(xcore.tia_out)", "v(xcore.pre_p)", "v(xcore.pre_n)")
OPAMP_IN = "v(iin)-v(vcm)"
RESIDUE = "v(iin)-v(xcore.tia_out)"
SOURCE = "v(iin)-v(return)"
PREAMP_IN = "v(vcm)-v(xcore.tia_out)"
PREAMP_OUT = "v(xcore.pre_p)-v(xcore.pre_n)"
PRINTED = (OPAMP_IN, RESIDUE, SOURCE, PREAMP_IN, PREAMP_OUT)

# preamp balance search: gain about 60 times Rf about 17 kOhm, linear within 0.4 V at its output
SLOPE_GUESS_V_PER_UA = 1.0
LINEAR_V = 0.4
STEP_LIMIT_UA = 0.25
BALANCE_V = 0.002
BALANCE_POINTS = 8
GAIN_STEP_UA = 0.02

# The current across the latch inputs sees the two preamp load resistors, about 100 kOhm in all.
LATCH_KOHM = 100.0
LATCH_WINDOWS_MV = (40.0, 160.0)
LATCH_RESOLUTION_MV = 0.5
LATCH_SETTLE_STROBES = 2

THRESHOLD_WINDOWS_UA = (0.02, 0.16, 0.64)
THRESHOLD_RESOLUTION_UA = 0.0002
TRIM_CODES = (1, 2, 4, 8, -16)
NOISE_BAND = "dec 40 1k 5meg"


class OutputError(SimulationError):
    pass


def parse_print(text, names):
    """Values of a print command, one 'name = number' line for each name."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
        if len(found) != 1:
            raise OutputError(f"ngspice printed {len(found)} values of {name}, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise OutputError(f"cannot read {name} = {found[0]}") from None
        if not math.isfinite(value):
            raise OutputError(f"{name} = {found[0]} is not finite")
        values[name] = value
    return values


class BlockTester(Tester):
    """The tester's core deck with one more source, across the latch inputs."""

    def _circuit(self, name, sense, trim_pins, dac_pins):
        return super()._circuit(name, sense, trim_pins, dac_pins) + [
            "* A top-level element reaches a net inside the core by its flat name. Only ideal sources",
            "* follow the core, so every device draws the same mismatch as in the tester's own decks.",
            "ilatch xcore.pre_n xcore.pre_p dc 0",
            "* KLU breaks .noise, so the sparse solver is used here.",
            ".options sparse",
        ]

    def session(self, name, dac_code=MID_CODE, trim_code=0, sense_ua=MID_SCALE_UA):
        return BlockSession(self, f"{self.label}_{name}", dac_code, trim_code, sense_ua)


class BlockSession(Session):
    """DC, noise and latch runs of one sample in one ngspice process."""

    def __init__(self, *arguments):
        super().__init__(*arguments)
        self._save(PROBES)

    def _save(self, names):
        self._command("delete all")
        if names:
            self._command("save " + " ".join(names))

    def probe(self, sense_ua=None, latch_ua=None):
        """Operating point at the present pins, as the differences that the model reads."""
        self.set_pins(sense_ua=sense_ua)
        if latch_ua is not None:
            self._command(f"alter ilatch dc = {latch_ua:.9f}u")
        self._command("op")
        return parse_print(self._command("print " + " ".join(PRINTED)), PRINTED)

    def start_strobes(self):
        self._save(("v(cmp)",))

    def stop_strobes(self):
        self._save(PROBES)

    def noise_na(self):
        """Input-referred rms noise to 5 MHz, from .noise at the present pins."""
        self._save(())
        self._command("alter @isense[acmag] = 1")
        self._command(f"noise v(xcore.tia_out, vcm) isense {NOISE_BAND}")
        value = parse_print(self._command("print inoise_total"), ["inoise_total"])["inoise_total"]
        self._save(PROBES)
        return value * 1e9

    def latch_decision(self, latch_ua):
        self._command(f"alter ilatch dc = {latch_ua:.9f}u")
        return self.strobe()


def source_ua(values):
    return values[SOURCE] * 1e3 / SOURCE_KOHM


def net_current_ua(values, sense_ua, rf_ohm):
    """Current that the DAC and trim DAC take from the summing node, from the residue through Rf."""
    return sense_ua - source_ua(values) - values[RESIDUE] / rf_ohm * 1e6


def balance_preamp(session):
    """Secant search for the input at which the preamp outputs balance; the last operating point."""
    points, sense = [], MID_SCALE_UA
    for _ in range(BALANCE_POINTS):
        values = session.probe(sense_ua=sense)
        out = values[PREAMP_OUT]
        if abs(out) <= BALANCE_V:
            return sense, values
        slope = 0.0
        if points and abs(out) < LINEAR_V and abs(points[-1][1][PREAMP_OUT]) < LINEAR_V:
            slope = (out - points[-1][1][PREAMP_OUT]) / (sense - points[-1][0])
        points.append((sense, values))
        if slope > 0:
            sense -= out / slope
        else:
            sense -= max(-STEP_LIMIT_UA, min(STEP_LIMIT_UA, out / SLOPE_GUESS_V_PER_UA))
    raise OutputError(f"the preamp outputs do not balance within {BALANCE_POINTS} operating points")


def measure_blocks(tester):
    """Model parameters from operating points, noise and a latch transient of one sample."""
    found = {}
    session = tester.session("blocks")
    try:
        # balance the preamp at mid-scale
        print("model: preamp balance at mid-scale", flush=True)
        balance_ua, balanced = balance_preamp(session)
        nudged = session.probe(sense_ua=balance_ua + GAIN_STEP_UA)
        change_ua = GAIN_STEP_UA - (source_ua(nudged) - source_ua(balanced))
        rf_ohm = (nudged[RESIDUE] - balanced[RESIDUE]) / (change_ua * 1e-6)
        slope = (nudged[PREAMP_OUT] - balanced[PREAMP_OUT]) / GAIN_STEP_UA
        gain = (nudged[PREAMP_OUT] - balanced[PREAMP_OUT]) / (nudged[PREAMP_IN] - balanced[PREAMP_IN])
        if not (rf_ohm > 0 and gain > 0):
            raise OutputError(f"Rf {rf_ohm:.6g} Ohm and preamp gain {gain:.6g} must both be positive")
        mid_ua = net_current_ua(balanced, balance_ua, rf_ohm)
        found.update(rf_kohm=rf_ohm / 1e3, vos_op_mv=balanced[OPAMP_IN] * 1e3, preamp_gain=gain,
                     vos_pre_mv=(balanced[PREAMP_IN] - balanced[PREAMP_OUT] / gain) * 1e3)

        # step the trim code with the input kept near balance
        print("model: trim DAC balances", flush=True)
        steps = []
        for code in TRIM_CODES:
            sense_ua = mid_ua - code * TRIM_STEP_UA
            session.set_pins(trim_code=code)
            change = mid_ua - net_current_ua(session.probe(sense_ua=sense_ua), sense_ua, rf_ohm)
            steps.append(change if code > 0 else -change)

        # noise at mid-scale
        print("model: noise at mid-scale", flush=True)
        session.set_pins(trim_code=0, sense_ua=balance_ua)
        found["noise_mid_na"] = session.noise_na()

        # DAC code 0, then each bit with the input near its balance
        print("model: DAC bit balances", flush=True)
        session.set_pins(dac_code=0)
        zero_ua = net_current_ua(session.probe(sense_ua=0.0), 0.0, rf_ohm)
        bits = []
        for bit in range(7):
            code = 1 << bit
            sense_ua = zero_ua + (mid_ua - zero_ua) * code / MID_CODE
            session.set_pins(dac_code=code)
            bits.append(net_current_ua(session.probe(sense_ua=sense_ua), sense_ua, rf_ohm) - zero_ua)
        bits.append(mid_ua - zero_ua)

        # noise at full scale
        print("model: noise at full scale", flush=True)
        session.set_pins(dac_code=TOP_CODE, sense_ua=zero_ua + sum(bits) + balance_ua - mid_ua)
        found["noise_full_na"] = session.noise_na()

        # flip the latch by a current across its own inputs
        # The op-amp and preamp stay at their balance, and the latch still sees the preamp's output
        # resistance and its own kickback, as in a conversion.
        print("model: latch offset", flush=True)
        session.set_pins(dac_code=MID_CODE, trim_code=0, sense_ua=balance_ua)
        session.start_strobes()
        session.settle(LATCH_SETTLE_STROBES)
        for window in LATCH_WINDOWS_MV:
            try:
                flip_ua = bisect_transition(session.latch_decision, -window / LATCH_KOHM, window / LATCH_KOHM,
                                            LATCH_RESOLUTION_MV / LATCH_KOHM)
                break
            except TransitionError as error:
                print(f"model: latch, {error}; widening the window", flush=True)
        else:
            raise OutputError(f"the latch does not flip within about {LATCH_WINDOWS_MV[-1]:g} mV")
        session.stop_strobes()
        found["vos_latch_mv"] = session.probe(latch_ua=flip_ua)[PREAMP_OUT] * 1e3

        unit_ua, unit_sigma = unit_statistics(bits)
        _, trim_sigma = trim_statistics(steps)
        parameters = Parameters(bit_ua=tuple(bits), unit_ua=unit_ua, unit_sigma_pct=unit_sigma, iref_ua=IREF_UA,
                                trim_zero_ua=-zero_ua, trim_step_ua=tuple(steps), trim_sigma_pct=trim_sigma, **found)

        # check the linear terms against the operating point at the prediction
        predicted = Model(parameters).threshold_ua(MID_CODE, 0)
        session.set_pins(dac_code=MID_CODE, trim_code=0)
        at_prediction = session.probe(sense_ua=predicted, latch_ua=0.0)
        dc_threshold_ua = predicted + (found["vos_latch_mv"] * 1e-3 - at_prediction[PREAMP_OUT]) / slope
    finally:
        session.close()
    return parameters, dc_threshold_ua


def measure_threshold(tester, predicted_ua):
    """Transition at code 128 and trim 0 on transistors, in a window around the prediction."""
    session = tester.session("model", dac_code=MID_CODE, trim_code=0, sense_ua=predicted_ua)
    try:
        session.settle()
        for window in THRESHOLD_WINDOWS_UA:
            try:
                return session.transition(0, predicted_ua - window, predicted_ua + window, THRESHOLD_RESOLUTION_UA)
            except TransitionError as error:
                print(f"model: threshold, {error}; widening the window", flush=True)
        raise OutputError(f"the transition lies more than {THRESHOLD_WINDOWS_UA[-1]:g} uA from the prediction")
    finally:
        session.close()


def standalone(corner, seed):
    """Run folder, header, netlist, supply and temperature for a run by hand at tt, on the schematic netlists."""
    return (*standalone_files("model", corner, seed), 1.8, 27.0)


def plot(folder, sample, instances, offsets_na, source):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    # Each PNG names its generator and run but no software version, so that a rerun gives the same file.
    metadata = {"Software": None, "Description": f"Generated by benches/model.py from {source}"}

    # draw DNL and INL against code
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    rows = ((top, sample[0], instances.dnl, "DNL"), (bottom, sample[1], instances.inl, "INL"))
    for axes, values, worst, name in rows:
        codes = np.arange(1, len(values) + 1)
        envelope = np.max(np.abs(worst), axis=0)
        axes.fill_between(codes, -envelope, envelope, color="0.85", label=f"worst of {len(worst)} instances")
        axes.plot(codes, values, linewidth=0.8, label="measured sample")
        axes.set_ylabel(f"{name} (LSB)")
        axes.grid(True, linewidth=0.3)
    top.legend(fontsize=7, loc="upper right")
    bottom.set_xlabel("code (INL endpoint, at each transition)")
    figure.tight_layout()
    figure.savefig(folder / "model_linearity.png", metadata=metadata)
    plt.close(figure)

    # draw the post-trim offsets
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    finite = offsets_na[np.isfinite(offsets_na)]
    axes.hist(finite, bins=np.arange(-70, 72.5, 2.5), color="C0")
    for limit in (-POST_TRIM_LIMIT_NA, POST_TRIM_LIMIT_NA):
        axes.axvline(limit, color="C3", linewidth=0.8)
    axes.set_xlabel("offset after trim (nA)")
    axes.set_ylabel(f"instances of {len(offsets_na)}")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(folder / "model_trim_offsets.png", metadata=metadata)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run by hand at this corner (tt only), on the schematic netlists")
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--plots", type=Path, help="folder for the PNG plots")
    args = parser.parse_args()

    try:
        if args.corner:
            files = standalone(args.corner, args.seed)
            tester, blocks = Tester(*files), BlockTester(*files)
        else:
            tester, blocks = Tester.from_environment(), BlockTester.from_environment()

        # parameters from the block runs
        parameters, dc_threshold_ua = measure_blocks(blocks)
        model = Model(parameters)
        predicted = model.threshold_ua(MID_CODE, 0)
        print(f"model: predicted threshold {predicted:.6f} uA at code {MID_CODE}, trim 0", flush=True)

        # one transistor threshold of the same sample
        measured = measure_threshold(tester, predicted)

        # code density and trim yield over drawn instances
        print(f"model: code density of the sample and of {LINEARITY_INSTANCES} instances", flush=True)
        sample = model.linearity(rng=np.random.default_rng(INSTANCE_SEED))
        instances = linearity_over_instances(model, LINEARITY_INSTANCES, INSTANCE_SEED)
        print(f"model: production trim of {YIELD_INSTANCES} instances", flush=True)
        trimmed = trim_yield(model, YIELD_INSTANCES, INSTANCE_SEED)
        if args.plots:
            source = (f"a run by hand at {args.corner}, seed {args.seed}" if args.corner else
                      "a run under signoff")
            plot(args.plots, sample, instances, trimmed.offsets_na, source)
            print(f"model: plots in {args.plots}", flush=True)
    except (SimulationError, TransitionError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    error_na = (measured - predicted) * 1000.0
    finite = trimmed.offsets_na[np.isfinite(trimmed.offsets_na)]
    figures = {
        "threshold_error_na": abs(error_na),
        "threshold_error_signed_na": error_na,
        "predicted_ua": predicted,
        "measured_ua": measured,
        "dc_threshold_ua": dc_threshold_ua,
        "pre_trim_offset_na": (predicted - MID_SCALE_UA) * 1000.0,
        "inl_lsb": instances.inl_lsb,
        "dnl_lsb": instances.dnl_lsb,
        "sample_inl_lsb": float(np.max(np.abs(sample[1]))),
        "sample_dnl_lsb": float(np.max(np.abs(sample[0]))),
        "trim_yield": trimmed.share,
        "trim_failures": trimmed.failures,
        "post_trim_worst_na": float(np.max(np.abs(finite))) if len(finite) else math.nan,
        "noise_na": parameters.noise_mid_na,
        "gain_error_pct": 100.0 * (model.full_scale_gain() - 1.0),
        "flip_residue_mv": model.flip_residue_mv(),
    }
    figures.update(parameters.as_mapping())
    print(f"model: INL is endpoint, from the code density of {LINEARITY_INSTANCES} instances with noise; "
          f"trim yield is the share of {YIELD_INSTANCES} instances within {POST_TRIM_LIMIT_NA} nA after trim")
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    report_cpu("model")
    return 0


if __name__ == "__main__":
    sys.exit(main())
