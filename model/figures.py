import math

from . import loop, noise


def figures(params, plot_path=None):
    """The model's sign-off figures for one corner, with the cold starts that did not lock."""
    bandwidth, _, _ = loop.tracking_bandwidth(params)
    (worst_time, worst_key), times = loop.cold_start_worst(params)
    jitter, parts = noise.random_jitter(params, bandwidth)
    try:
        ripple, slipped = loop.ripple_phase(params), 0
    except loop.RingSlip:
        ripple, slipped = math.nan, 1
    if plot_path is not None:
        noise.plot(params, bandwidth, plot_path)

    missed = sorted(key for key, value in times.items() if value is None)
    locked = [value for value in times.values() if value is not None]
    return {
        "tracking_bw_mhz": bandwidth / 1e6,
        "cold_start_us": math.nan if worst_time is None else worst_time * 1e6,
        "cold_start_worst_ratio": worst_key[0],
        "cold_start_unlocked": len(missed),
        "cold_start_locked_worst_us": max(locked) * 1e6 if locked else math.nan,
        "rj_ps": jitter * 1e12,
        "rj_ring_ps": parts["ring"] * 1e12,
        "rj_reference_ps": parts["reference"] * 1e12,
        "rj_detector_ps": parts["detector"] * 1e12,
        "ripple_phase_pp_ps": ripple * 1e12,
        "ripple_slipped": slipped,
    }, missed


def step_response_ps(params, ratio=16, step_s=20e-12):
    return [float(value * 1e12) for value in loop.step_response(params, ratio, step_s)]
