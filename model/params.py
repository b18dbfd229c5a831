import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np


KEYS = ("corner", "vdd", "temp", "generated_by", "f_ref_hz", "coarse_codes", "coarse_periods_s",
        "fine_weights", "correction", "beta", "null_s", "lock_range_s", "supply_sensitivity_per_v",
        "detector", "reference_noise_rms_s", "ring_noise", "bank_linger", "divider_delay_s")

FINE_BITS = 10
FINE_MID = 512
WRAP_GAP = 20e-12       # largest gap across the ends of a correction curve taken as a whole ring period


def _require(table, keys, where):
    missing = [key for key in keys if key not in table]
    if missing:
        raise ValueError(f"{where} lacks {', '.join(missing)}")


def _array(values, name, size=None, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} must be a list of at least {minimum} numbers")
    if size is not None and array.size != size:
        raise ValueError(f"{name} has {array.size} entries, expected {size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinity")
    return array


def _positive(value, name, zero=False):
    value = float(value)
    if not np.isfinite(value) or value < 0 or (value == 0 and not zero):
        raise ValueError(f"{name} must be {'non-negative' if zero else 'positive'}, got {value}")
    return value


@dataclass(frozen=True)
class Params:
    corner: str
    vdd: float
    temp: float
    generated_by: str
    f_ref: float
    coarse_codes: np.ndarray
    coarse_periods: np.ndarray
    weight_periods: np.ndarray          # period of each fine-weight entry, ascending
    weight_bits: np.ndarray             # one row of ten bit weights per entry
    correction_phase: np.ndarray
    correction: np.ndarray
    correction_period: object          # ring period that the curve covers whole, or None
    beta: float
    null: float
    lock_range: float
    supply_sensitivity: float
    detector_offset: float
    detector_noise: float
    reference_noise: float
    noise_offsets: np.ndarray
    noise_dbc: np.ndarray
    bank_linger: np.ndarray             # share of the fine weight switched off that still acts, by cycle
    divider_delay: float

    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    # RING PERIOD

    def coarse_period(self, coarse):
        if not self.coarse_codes[0] <= coarse <= self.coarse_codes[-1]:
            raise ValueError(f"coarse code {coarse} lies outside the table")
        return float(np.interp(coarse, self.coarse_codes, self.coarse_periods))

    def bit_weights(self, period):
        if self.weight_periods.size == 1:
            return self.weight_bits[0]
        return np.array([np.interp(period, self.weight_periods, self.weight_bits[:, bit])
                         for bit in range(FINE_BITS)])

    def period(self, coarse, fine):
        if int(fine) != fine or not 0 <= fine < 2 ** FINE_BITS:
            raise ValueError(f"fine code {fine} is not a 10-bit code")
        base = self.coarse_period(coarse)
        weights = self.bit_weights(base)
        bits = (int(fine) ^ FINE_MID) & ((1 << FINE_BITS) - 1)
        step = 0.0
        for bit in range(FINE_BITS):
            if bits >> bit & 1:
                step += weights[bit] if int(fine) >> bit & 1 else -weights[bit]
        return base + step

    def switched_off(self, coarse, before, after):
        """Period of the fine bits that go from on to off between two codes."""
        weights = self.bit_weights(self.coarse_period(coarse))
        off = int(before) & ~int(after)
        return float(sum(weights[bit] for bit in range(FINE_BITS) if off >> bit & 1))

    # INJECTION

    def injection(self, phase):
        if self.correction_period is not None:
            return float(np.interp(phase, self.correction_phase, self.correction, period=self.correction_period))
        if not self.correction_phase[0] <= phase <= self.correction_phase[-1]:
            raise ValueError(f"phase {phase * 1e12:.1f} ps lies outside the measured correction curve "
                             f"({self.correction_phase[0] * 1e12:.1f} to {self.correction_phase[-1] * 1e12:.1f} ps)")
        return float(np.interp(phase, self.correction_phase, self.correction))


def from_dict(table, where="parameter file"):
    if not isinstance(table, dict):
        raise ValueError(f"{where} is not a JSON object")
    _require(table, KEYS, where)

    codes = _array(table["coarse_codes"], "coarse_codes")
    if np.any(np.diff(codes) <= 0) or np.any(codes != np.round(codes)):
        raise ValueError("coarse_codes must be ascending integers")
    periods = _array(table["coarse_periods_s"], "coarse_periods_s", size=codes.size)
    if np.any(periods <= 0):
        raise ValueError("coarse_periods_s must be positive")

    entries = table["fine_weights"]
    if not isinstance(entries, list) or not entries:
        raise ValueError("fine_weights must be a non-empty list")
    rows = []
    for number, entry in enumerate(entries):
        if not isinstance(entry, dict):
            raise ValueError(f"fine_weights[{number}] is not an object")
        _require(entry, ("coarse", "period_s", "bits_s"), f"fine_weights[{number}]")
        rows.append((_positive(entry["period_s"], f"fine_weights[{number}].period_s"),
                     _array(entry["bits_s"], f"fine_weights[{number}].bits_s", size=FINE_BITS)))
    rows.sort(key=lambda row: row[0])
    weight_periods = np.array([row[0] for row in rows])
    if np.any(np.diff(weight_periods) <= 0):
        raise ValueError("fine_weights repeats a period")

    correction = table["correction"]
    _require(correction, ("phase_s", "correction_s"), "correction")
    phase = _array(correction["phase_s"], "correction.phase_s", minimum=3)
    if np.any(np.diff(phase) <= 0):
        raise ValueError("correction.phase_s is not strictly increasing")
    pulled = _array(correction["correction_s"], "correction.correction_s", size=phase.size)
    # A curve wraps by its ring period only where it covers the whole period.
    period = None
    if "period_s" in correction:
        period = _positive(correction["period_s"], "correction.period_s")
        if phase[-1] - phase[0] >= period:
            raise ValueError("correction.phase_s spans more than correction.period_s")
        if phase[0] + period - phase[-1] > WRAP_GAP:
            period = None

    detector = table["detector"]
    _require(detector, ("offset_s", "noise_rms_s"), "detector")
    noise = table["ring_noise"]
    _require(noise, ("offset_hz", "dbc_hz"), "ring_noise")
    offsets = _array(noise["offset_hz"], "ring_noise.offset_hz")
    if np.any(np.diff(offsets) <= 0) or offsets[0] <= 0:
        raise ValueError("ring_noise.offset_hz must be positive and ascending")
    dbc = _array(noise["dbc_hz"], "ring_noise.dbc_hz", size=offsets.size)

    f_ref = _positive(table["f_ref_hz"], "f_ref_hz")
    null = float(table["null_s"])
    if not phase[0] < null < phase[-1]:
        raise ValueError("null_s lies outside the correction curve")

    return Params(
        corner=str(table["corner"]), vdd=_positive(table["vdd"], "vdd"), temp=float(table["temp"]),
        generated_by=str(table["generated_by"]), f_ref=f_ref,
        coarse_codes=codes, coarse_periods=periods,
        weight_periods=weight_periods, weight_bits=np.array([row[1] for row in rows]),
        correction_phase=phase, correction=pulled, correction_period=period,
        beta=_positive(table["beta"], "beta"), null=null,
        lock_range=_positive(table["lock_range_s"], "lock_range_s"),
        supply_sensitivity=float(table["supply_sensitivity_per_v"]),
        detector_offset=float(detector["offset_s"]),
        detector_noise=_positive(detector["noise_rms_s"], "detector.noise_rms_s", zero=True),
        reference_noise=_positive(table["reference_noise_rms_s"], "reference_noise_rms_s", zero=True),
        noise_offsets=offsets, noise_dbc=dbc,
        bank_linger=_array(table["bank_linger"], "bank_linger", minimum=1),
        divider_delay=_positive(table["divider_delay_s"], "divider_delay_s", zero=True),
    )


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not valid JSON: {error}") from None
    return from_dict(table, str(path))
