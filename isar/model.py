"""Error and noise model of the converter."""

import math
import re
import sys
import tempfile
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from isar.transition import LSB_UA, MID_SCALE_UA, TransitionError, bisect_transition
from isar.trim import RESOLUTION_UA, TARGET_UA, TrimLogError, measure_near, production_trim

BITS = 8
TOP_CODE = (1 << BITS) - 1
MID_CODE = 1 << (BITS - 1)
TRIM_BITS = 5
TRIM_UNITS = (1, 2, 4, 8, 16)
SOURCE_KOHM = 1000.0
REFERENCE_UNITS = 32
TRIM_REFERENCE_UNITS = 8
POST_TRIM_LIMIT_NA = 62.5

DENSITY_PER_LSB = 64
RAMP_MARGIN_LSB = 4
LINEARITY_INSTANCES = 200
YIELD_INSTANCES = 1000
INSTANCE_SEED = 1


class ModelError(ValueError):
    pass


class ParameterError(ModelError):
    pass


@dataclass(frozen=True)
class Parameters:
    """One corner and mismatch sample, as its block runs measured it."""

    # DAC and reference
    bit_ua: tuple
    unit_ua: float
    unit_sigma_pct: float
    iref_ua: float

    # trim DAC
    # A balance at the summing node cannot tell the trim DAC from the DAC at code 0, so
    # trim_zero_ua also holds the DAC's own current there. The last step is the sign bit's.
    trim_zero_ua: float
    trim_step_ua: tuple
    trim_sigma_pct: float

    # comparator, each offset at its own input
    rf_kohm: float
    vos_op_mv: float
    vos_pre_mv: float
    vos_latch_mv: float
    preamp_gain: float

    # input-referred noise to 5 MHz, at codes 128 and 255
    noise_mid_na: float
    noise_full_na: float

    def __post_init__(self):
        object.__setattr__(self, "bit_ua", _vector("bit_ua", self.bit_ua, BITS))
        object.__setattr__(self, "trim_step_ua", _vector("trim_step_ua", self.trim_step_ua, TRIM_BITS))
        for name in SCALARS:
            object.__setattr__(self, name, _number(name, getattr(self, name)))
        for index, value in enumerate(self.bit_ua):
            _positive(f"bit{index}_ua", value)
        for index, value in enumerate(self.trim_step_ua):
            _positive(f"trim_step{index}_ua", value)
        for name in ("unit_ua", "iref_ua", "rf_kohm", "preamp_gain"):
            _positive(name, getattr(self, name))
        for name in ("unit_sigma_pct", "trim_sigma_pct", "noise_mid_na", "noise_full_na"):
            if getattr(self, name) < 0:
                raise ParameterError(f"model parameter {name} = {getattr(self, name)} is negative")

    @classmethod
    def from_mapping(cls, values):
        """Parameters from flat names and values, as the model bench prints them."""
        known = set(NAMES)
        unknown = sorted(set(values) - known)
        if unknown:
            raise ParameterError(f"unknown model parameter {unknown[0]}")
        for name in NAMES:
            if name not in values:
                raise ParameterError(f"model parameter {name} is missing")
        numbers = {name: _number(name, values[name]) for name in NAMES}
        bits = tuple(numbers[f"bit{index}_ua"] for index in range(BITS))
        steps = tuple(numbers[f"trim_step{index}_ua"] for index in range(TRIM_BITS))
        return cls(bit_ua=bits, trim_step_ua=steps, **{name: numbers[name] for name in SCALARS})

    def as_mapping(self):
        flat = {f"bit{index}_ua": value for index, value in enumerate(self.bit_ua)}
        flat.update({f"trim_step{index}_ua": value for index, value in enumerate(self.trim_step_ua)})
        flat.update({name: value for name, value in asdict(self).items() if name in SCALARS})
        return flat


SCALARS = ("unit_ua", "unit_sigma_pct", "iref_ua", "trim_zero_ua", "trim_sigma_pct", "rf_kohm", "vos_op_mv",
           "vos_pre_mv", "vos_latch_mv", "preamp_gain", "noise_mid_na", "noise_full_na")
NAMES = tuple(f"bit{index}_ua" for index in range(BITS)) + tuple(
    f"trim_step{index}_ua" for index in range(TRIM_BITS)) + SCALARS


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"model parameter {name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ParameterError(f"model parameter {name} = {value!r} is not finite")
    return number


def _vector(name, values, length):
    try:
        values = tuple(values)
    except TypeError:
        raise ParameterError(f"model parameter {name} must hold {length} values, not {values!r}") from None
    if len(values) != length:
        raise ParameterError(f"model parameter {name} must hold {length} values, not {len(values)}")
    return tuple(_number(f"{name}[{index}]", value) for index, value in enumerate(values))


def _positive(name, value):
    if not value > 0:
        raise ParameterError(f"model parameter {name} = {value} must be positive")


def unit_statistics(bit_ua):
    """Unit current and unit sigma (percent) from the eight bit currents of one sample.

    Bit k holds 2^k units, each its own draw, so its error has a variance of 2^k unit variances.
    The weighted sum of squares has 7 degrees of freedom once the unit current is taken from the sum.
    """
    return _spread(bit_ua, [1 << bit for bit in range(BITS)])


def trim_statistics(step_ua):
    """Trim step and its unit sigma (percent) from the five trim bit currents of one sample."""
    return _spread(step_ua, TRIM_UNITS)


def _spread(currents_ua, units):
    currents, units = np.asarray(currents_ua, float), np.asarray(units, float)
    unit = currents.sum() / units.sum()
    errors = currents / unit - units
    variance = float(np.sum(errors ** 2 / units)) / (len(units) - 1)
    return float(unit), 100.0 * math.sqrt(variance)


def _bits(codes, width):
    codes = np.asarray(codes) % (1 << width)
    return (codes[..., None] >> np.arange(width)) & 1


class Model:
    """Thresholds, conversions and trim of one converter instance.

    The decision at DAC code c and trim code t turns to 1 at the input
        I_th = sum(c_k I_k) - I_trim(t) + V_os,op / R_source + (V_os,op + V_os,pre + V_os,latch / A_pre) / R_f
    where R_source is the 1 MOhm of the bench source, returned to vcm.
    """

    def __init__(self, parameters):
        self.parameters = parameters
        codes = np.arange(TOP_CODE + 1)
        self.dac_table_ua = _bits(codes, BITS) @ np.array(parameters.bit_ua)

    # static error
    def dac_ua(self, code):
        """Current that the DAC sinks from the summing node at one code."""
        return float(self.dac_table_ua[int(code)])

    def trim_ua(self, code):
        """Current that the trim DAC adds at one signed code; the sign bit removes its 16 units."""
        p = self.parameters
        bits = _bits(code, TRIM_BITS)
        return float(p.trim_zero_ua + np.dot(bits[:4], p.trim_step_ua[:4]) - bits[4] * p.trim_step_ua[4])

    def flip_residue_mv(self):
        """Voltage across Rf at which the decision flips: op-amp, preamp and latch offsets."""
        p = self.parameters
        return p.vos_op_mv + p.vos_pre_mv + p.vos_latch_mv / p.preamp_gain

    def threshold_ua(self, code, trim_code=0):
        """Input current at which the decision turns to 1, at one DAC code and trim code."""
        p = self.parameters
        return (self.dac_ua(code) - self.trim_ua(trim_code) + p.vos_op_mv / SOURCE_KOHM
                + self.flip_residue_mv() / p.rf_kohm)

    def thresholds_ua(self, trim_code=0):
        """Thresholds at every DAC code, code 0 first."""
        return self.threshold_ua(0, trim_code) + self.dac_table_ua

    def full_scale_gain(self):
        """Unit current against its share of iref, which the parallel reference units carry."""
        p = self.parameters
        return p.unit_ua * REFERENCE_UNITS / p.iref_ua

    # noise
    def noise_ua(self, code):
        """Input-referred rms noise of one decision; the DAC's share of the power grows with its code."""
        p = self.parameters
        mid, full = (p.noise_mid_na * 1e-3) ** 2, (p.noise_full_na * 1e-3) ** 2
        power = mid + (full - mid) * (np.asarray(code, float) - MID_CODE) / (TOP_CODE - MID_CODE)
        return np.sqrt(np.maximum(power, 0.0))

    # conversion
    def convert(self, levels_ua, trim_code=0, rng=None):
        """Codes of a successive-approximation conversion, with noise drawn for each decision."""
        levels = np.asarray(levels_ua, float)
        thresholds = self.thresholds_ua(trim_code)
        code = np.zeros(levels.shape, int)
        for bit in reversed(range(BITS)):
            trial = code | (1 << bit)
            noise = 0.0 if rng is None else rng.standard_normal(levels.shape) * self.noise_ua(trial)
            code = np.where(levels + noise >= thresholds[trial], trial, code)
        return code

    def code_density(self, trim_code=0, rng=None, per_lsb=DENSITY_PER_LSB):
        """Transition levels in LSB, codes 1 to 255, from the histogram of a fine uniform ramp."""
        thresholds = self.thresholds_ua(trim_code) / LSB_UA
        start = math.floor(thresholds[1]) - RAMP_MARGIN_LSB
        count = (math.ceil(thresholds[TOP_CODE]) + RAMP_MARGIN_LSB - start) * per_lsb
        levels = (start + (np.arange(count) + 0.5) / per_lsb) * LSB_UA
        histogram = np.bincount(self.convert(levels, trim_code, rng), minlength=TOP_CODE + 1)
        if histogram[0] == 0 or histogram[TOP_CODE] == 0:
            raise ModelError(f"the ramp to {RAMP_MARGIN_LSB} LSB beyond the end thresholds does not reach "
                             f"codes 0 and {TOP_CODE}")
        return start + np.cumsum(histogram)[:-1] / per_lsb

    def linearity(self, trim_code=0, rng=None):
        """Endpoint DNL (codes 1 to 254) and INL (transitions 1 to 255) from the code density."""
        return endpoint_linearity(self.code_density(trim_code, rng))

    # mismatch
    def draw(self, rng):
        """Another instance: DAC units, reference and trim units redrawn, comparator offset kept."""
        p = self.parameters
        units = 1 + p.unit_sigma_pct / 100 * rng.standard_normal(TOP_CODE)
        reference = 1 + p.unit_sigma_pct / 100 * rng.standard_normal(REFERENCE_UNITS)
        edges = np.cumsum([0] + [1 << bit for bit in range(BITS)])
        bits = p.unit_ua / reference.mean() * np.add.reduceat(units, edges[:-1])

        # redraw the trim sources; the sink under them is kept as measured
        step, _ = trim_statistics(p.trim_step_ua)
        sink = p.trim_step_ua[4] - p.trim_zero_ua
        trim_units = 1 + p.trim_sigma_pct / 100 * rng.standard_normal(sum(TRIM_UNITS))
        trim_reference = 1 + p.trim_sigma_pct / 100 * rng.standard_normal(TRIM_REFERENCE_UNITS)
        trim_edges = np.cumsum((0,) + TRIM_UNITS)
        steps = step / trim_reference.mean() * np.add.reduceat(trim_units, trim_edges[:-1])
        changed = dict(asdict(p), bit_ua=tuple(bits), trim_step_ua=tuple(steps), trim_zero_ua=steps[4] - sink)
        return Model(Parameters(**changed))

    # production trim
    def trim(self, rng, log_path):
        """Production trim on the modelled transitions; the post-trim offset in nA, or None if it fails."""
        noise = float(self.noise_ua(MID_CODE))

        def decision(level_ua, trim_code):
            return int(level_ua + noise * rng.standard_normal() >= self.threshold_ua(MID_CODE, trim_code))

        def decide(codes):
            return [decision(TARGET_UA, code) for code in codes]

        # each trim transition is measured as the simulated tester measures it
        def measure(code):
            return measure_near(lambda low, high: bisect_transition(lambda level: decision(level, code), low, high,
                                                                    RESOLUTION_UA), TARGET_UA, MID_SCALE_UA)

        try:
            chosen = production_trim(decide, measure, log_path)
        except (TrimLogError, TransitionError):
            return None
        return (self.threshold_ua(MID_CODE, chosen.code) - TARGET_UA) * 1000.0


def endpoint_linearity(transitions_lsb):
    """DNL and INL against the line through the first and last transitions."""
    transitions = np.asarray(transitions_lsb, float)
    lsb = (transitions[-1] - transitions[0]) / (len(transitions) - 1)
    if not lsb > 0:
        raise ModelError("the first and last transitions do not rise")
    dnl = np.diff(transitions) / lsb - 1
    inl = (transitions - transitions[0]) / lsb - np.arange(len(transitions))
    return dnl, inl


@dataclass
class Linearity:
    dnl: np.ndarray
    inl: np.ndarray

    @property
    def dnl_lsb(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def inl_lsb(self):
        return float(np.max(np.abs(self.inl)))


@dataclass
class TrimYield:
    offsets_na: np.ndarray

    @property
    def failures(self):
        return int(np.count_nonzero(np.isnan(self.offsets_na)))

    @property
    def share(self):
        passed = np.abs(np.nan_to_num(self.offsets_na, nan=np.inf)) <= POST_TRIM_LIMIT_NA
        return float(np.count_nonzero(passed)) / len(self.offsets_na)


def linearity_over_instances(model, count, seed):
    """Code-density DNL and INL of drawn instances (instance by code), noise drawn for each decision."""
    rng = np.random.default_rng(seed)
    rows = [model.draw(rng).linearity(rng=rng) for _ in range(count)]
    return Linearity(np.array([row[0] for row in rows]), np.array([row[1] for row in rows]))


def trim_yield(model, count, seed):
    """Post-trim offsets of drawn instances, NaN where the production trim fails."""
    rng = np.random.default_rng(seed)
    offsets = []
    with tempfile.TemporaryDirectory(prefix="isar_model_") as folder:
        log_path = Path(folder) / "tester.log"
        for _ in range(count):
            offset = model.draw(rng).trim(rng, log_path)
            offsets.append(math.nan if offset is None else offset)
    return TrimYield(np.array(offsets))


def parameters_from_log(text, source="model log"):
    """Parameters from the 'name = value' lines that the model bench prints."""
    values = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        if name in NAMES:
            if name in values:
                raise ParameterError(f"{source}: model parameter {name} appears twice")
            values[name] = value
    return Parameters.from_mapping(values)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m isar.model MODEL_BENCH_LOG", file=sys.stderr)
        return 2
    try:
        model = Model(parameters_from_log(Path(args[0]).read_text(), args[0]))
        print(f"model: code density of {LINEARITY_INSTANCES} instances", flush=True)
        linearity = linearity_over_instances(model, LINEARITY_INSTANCES, INSTANCE_SEED)
        print(f"model: production trim of {YIELD_INSTANCES} instances", flush=True)
        trimmed = trim_yield(model, YIELD_INSTANCES, INSTANCE_SEED)
    except (OSError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"threshold {model.threshold_ua(MID_CODE, 0):.6f} uA at code {MID_CODE}, trim 0")
    print(f"endpoint INL {linearity.inl_lsb:.3f} LSB, DNL {linearity.dnl_lsb:.3f} LSB, worst of the instances")
    print(f"trim yield {trimmed.share:.3f}, {trimmed.failures} trims failed")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
