import math

import numpy as np

F_CARRIER = 4.0e9          # the ring noise is given at 4.0 GHz
BAND = (1.0e4, 125.0e6)    # random-jitter band


def ring_level(params, offsets):
    """L(f) of the free-running ring in dBc/Hz, log-log interpolated and extended along the end slopes."""
    logs = np.log10(params.noise_offsets)
    levels = params.noise_dbc
    query = np.log10(np.asarray(offsets, dtype=float))
    inside = np.interp(query, logs, levels)
    if logs.size >= 2:
        low = (levels[1] - levels[0]) / (logs[1] - logs[0])
        high = (levels[-1] - levels[-2]) / (logs[-1] - logs[-2])
        inside = np.where(query < logs[0], levels[0] + low * (query - logs[0]), inside)
        inside = np.where(query > logs[-1], levels[-1] + high * (query - logs[-1]), inside)
    return inside


def ring_jitter_per_cycle(params):
    """Timing jitter that the free ring gathers over one reference period, from its 1/f^2 part.

    For L(f) = A / f^2 the edge time walks with variance A * tau / f0^2 over tau. The flicker part is
    left out because it lies far below the injection's corner.
    """
    offsets = params.noise_offsets
    region = (offsets >= 1e6) & (offsets <= 1e8)
    if not np.any(region):
        region = np.ones_like(offsets, dtype=bool)
    weight = np.median(10 ** (params.noise_dbc[region] / 10) * offsets[region] ** 2)
    return math.sqrt(weight * params.t_ref / F_CARRIER ** 2)


def _delay(frequency, params):
    return np.exp(-2j * np.pi * frequency / params.f_ref)


def spectra(params, tracking_bw_hz, offsets=None):
    """One-sided timing PSD (s^2/Hz) at the output by source, after injection and tracking."""
    if offsets is None:
        offsets = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 400)
    offsets = np.asarray(offsets, dtype=float)
    z = _delay(offsets, params)
    beta = params.beta

    # injection: y[k] = (1 - beta) y[k-1] + ring increment + beta * reference
    injection_highpass = np.abs(1 - z) ** 2 / np.abs(1 - (1 - beta) * z) ** 2
    injection_lowpass = beta ** 2 / np.abs(1 - (1 - beta) * z) ** 2
    tracking_highpass = offsets ** 2 / (offsets ** 2 + tracking_bw_hz ** 2)
    tracking_lowpass = tracking_bw_hz ** 2 / (offsets ** 2 + tracking_bw_hz ** 2)

    free = 2 * 10 ** (ring_level(params, offsets) / 10) / (2 * math.pi * F_CARRIER) ** 2
    white_reference = 2 * params.reference_noise ** 2 / params.f_ref
    white_detector = 2 * params.detector_noise ** 2 / params.f_ref
    return {
        "offsets": offsets,
        "ring free": free,
        "ring": free * injection_highpass * tracking_highpass,
        "reference": white_reference * injection_lowpass,
        "detector": white_detector * tracking_lowpass,
    }


def random_jitter(params, tracking_bw_hz):
    """RMS jitter in seconds over 10 kHz to 125 MHz: an estimate from linearised transfers."""
    parts = spectra(params, tracking_bw_hz, np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 2000))
    total = parts["ring"] + parts["reference"] + parts["detector"]
    return math.sqrt(np.trapezoid(total, parts["offsets"])), {
        name: math.sqrt(np.trapezoid(parts[name], parts["offsets"])) for name in ("ring", "reference", "detector")}


def plot(params, tracking_bw_hz, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    parts = spectra(params, tracking_bw_hz)
    scale = (2 * math.pi * F_CARRIER) ** 2 / 2
    total = parts["ring"] + parts["reference"] + parts["detector"]
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for name, style in (("ring free", ":"), ("ring", "-"), ("reference", "-"), ("detector", "-")):
        axes.semilogx(parts["offsets"], 10 * np.log10(parts[name] * scale), style, label=name)
    axes.semilogx(parts["offsets"], 10 * np.log10(total * scale), "k-", linewidth=2, label="total")
    rms, _ = random_jitter(params, tracking_bw_hz)
    axes.set_title(f"{params.corner}: output phase noise at 4.0 GHz by source (model), "
                   f"{rms * 1e12:.2f} ps rms")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
