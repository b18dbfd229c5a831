import json
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
PS = 1e-12
F_REF = 250e6
T_OUT = 250 * PS                      # 4.0 GHz

# Typed-in test inputs: figures from the README (ring bench codes, coarse and fine steps, supply
# sensitivity, ring power), the design review's measured injection figures (beta, lock range, tt
# correction points) and the assumptions below. Nothing written here is a measurement.

# CORRECTION AT TT (ring phase before the pulse, correction), ps
# Points at -68, -37, -23, -6 and +40 ps are the review's; the rest are drawn between them and to
# zero at half a ring period.
EARLY_SIDE = [(-125, 0.0), (-100, 0.6), (-68, 1.3), (-50, -2.2), (-37, -4.8), (-30, -7.0),
              (-23, -8.1), (-15, -7.2), (-10, -5.4), (-6, -3.1), (-3, -1.6)]
LATE_SIDE = [(0, 0.0), (3, 1.7), (5, 2.8), (10, 5.6), (20, 10.5), (30, 13.8), (40, 15.9), (60, 16.9),
             (90, 10.0), (125, 0.0)]

CORNERS = {
    # vdd, temp, 4 GHz codes, coarse step MHz, fine span in coarse steps, beta, lock range ps,
    # supply %/mV, ring power mW, detector offset ps, extra weight of fine bit 9 ps
    "tt": dict(vdd=0.70, temp=25, codes=(23, 487), coarse_mhz=106, span=3.59, beta=0.563,
               lock_range=8.1, supply=0.144, power=0.97, offset=2.7, bit9_extra=0.0),
    "ss": dict(vdd=0.665, temp=125, codes=(10, 567), coarse_mhz=163, span=3.68, beta=0.538,
               lock_range=8.5, supply=0.148, power=0.63, offset=3.7, bit9_extra=0.0215),
    "ff": dict(vdd=0.735, temp=-40, codes=(43, 582), coarse_mhz=69, span=3.38, beta=0.441,
               lock_range=6.1, supply=0.130, power=1.49, offset=1.0, bit9_extra=0.0),
}

# ASSUMPTIONS
FIGURE_OF_MERIT = -155.0              # dB, the plan's ring figure
FLICKER_CORNER = 500e3
DETECTOR_NOISE = 0.3 * PS
REFERENCE_NOISE = 0.1 * PS
BANK_LINGER = [0.0005, 0.011, 0.002]   # assumed, of the size that the ring bench's bit-9 carry shows at tt
DIVIDER_DELAY = 60 * PS


def corner_file(name, figures):
    coarse_step = T_OUT * figures["coarse_mhz"] / 4000
    lsb = T_OUT * figures["span"] * figures["coarse_mhz"] / 1023 / 4000
    coarse_4g, fine_4g = figures["codes"]
    bits = [lsb * 2 ** bit for bit in range(10)]
    bits[9] += figures["bit9_extra"] * PS
    periods = [T_OUT + (code - coarse_4g) * coarse_step + (512 - fine_4g) * lsb for code in range(64)]

    early_scale = figures["lock_range"] / 8.1
    late_scale = figures["beta"] / 0.563
    points = [(phase, value * early_scale) for phase, value in EARLY_SIDE] + \
             [(phase, value * late_scale) for phase, value in LATE_SIDE]

    level_1mhz = FIGURE_OF_MERIT + 20 * math.log10(4e9 / 1e6) - 10 * math.log10(figures["power"])
    offsets = [1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8]
    levels = [level_1mhz - 20 * math.log10(f / 1e6) + 10 * math.log10(1 + FLICKER_CORNER / f) for f in offsets]

    return {
        "note": "typed-in test inputs from README figures, the design review and stated assumptions; not measured",
        "corner": name, "vdd": figures["vdd"], "temp": figures["temp"],
        "generated_by": "python3 tests/cases/typed_params.py",
        "f_ref_hz": F_REF,
        "coarse_codes": list(range(64)),
        "coarse_periods_s": periods,
        "fine_weights": [{"coarse": coarse_4g, "period_s": T_OUT, "bits_s": bits}],
        "correction": {"phase_s": [phase * PS for phase, _ in points],
                       "correction_s": [value * PS for _, value in points]},
        "beta": figures["beta"], "null_s": 0.0, "lock_range_s": figures["lock_range"] * PS,
        "supply_sensitivity_per_v": figures["supply"] * 10,
        "detector": {"offset_s": figures["offset"] * PS, "noise_rms_s": DETECTOR_NOISE},
        "reference_noise_rms_s": REFERENCE_NOISE,
        "ring_noise": {"offset_hz": offsets, "dbc_hz": levels},
        "bank_linger": BANK_LINGER,
        "divider_delay_s": DIVIDER_DELAY,
    }


if __name__ == "__main__":
    for name, figures in CORNERS.items():
        path = HERE / f"model_params_typed_{name}.json"
        path.write_text(json.dumps(corner_file(name, figures), indent=1) + "\n")
        print(path.relative_to(HERE.parent.parent))
