import bisect
import math

import numpy as np

from . import control
from .control import Bus, Controller
from .noise import ring_jitter_per_cycle
from .plant import Plant

RATIOS = range(control.RATIO_MINIMUM, control.RATIO_MAXIMUM + 1)


def locked_codes(params, ratio):
    """Coarse and fine codes whose free period is nearest T_ref / N, with the fine code nearest mid-scale."""
    target = params.t_ref / ratio
    best = None
    for coarse in range(64):
        middle = params.period(coarse, 512)
        lsb = params.bit_weights(middle)[0]
        guess = int(round(512 + (target - middle) / lsb))
        if not 16 <= guess <= 1007:
            continue
        fine = min(range(guess - 4, guess + 5), key=lambda code: abs(params.period(coarse, code) - target))
        if best is None or abs(fine - 512) < abs(best[1] - 512):
            best = (int(coarse), int(fine))
    if best is None:
        raise ValueError(f"no code reaches {1e-9 / target:.3f} GHz at {params.corner}")
    return best


def manual_start(coarse, fine, ratio, gear=control.GEAR_TOP):
    """Register writes that start tracking from preset codes, one a cycle."""
    return [
        Bus(True, True, control.ADDR_COARSE_PRESET, coarse),
        Bus(True, True, control.ADDR_FINE_PRESET, fine),
        Bus(True, True, control.ADDR_RATIO, ratio),
        Bus(True, True, control.ADDR_CONTROL,
            control.CONTROL_ENABLE | control.CONTROL_START | control.CONTROL_MANUAL | gear << 4),
    ]


def automatic_start(ratio, gear=control.GEAR_TOP):
    return [
        Bus(True, True, control.ADDR_RATIO, ratio),
        Bus(True, True, control.ADDR_CONTROL, control.CONTROL_ENABLE | control.CONTROL_START | gear << 4),
    ]


# TRACKING IN LOCK
# The reference-rate loop with the divider counting the injected edge. The phase is taken modulo the
# ring period about the null, and a wrap under injection is a count slip. Each cycle:
#   drift  = N * period(codes) - T_ref - N * period * sensitivity * ripple + noise
#   phase += drift
#   phase -= correction(phase)                 (injection, measured curve)
#   early  = phase < null + offset + noise     (detector, registered by the logic next edge)
def track(params, ratio, coarse, fine, cycles, phase=None, writes=(), drift=None, reference_step=None,
          supply=None, noise=True, seed=1):
    rng = np.random.default_rng(seed)
    ring_sigma = ring_jitter_per_cycle(params) if noise else 0.0
    detector_sigma = params.detector_noise if noise else 0.0
    reference_sigma = params.reference_noise if noise else 0.0
    released = [0.0] * params.bank_linger.size
    fine_before = fine
    controller = Controller()
    writes = list(manual_start(coarse, fine, ratio)) + list(writes)

    phase = params.null if phase is None else phase
    pins = [False, False]
    trace = {name: np.zeros(cycles) for name in ("phase", "fine", "lock", "lol", "drift", "gear", "slip")}
    for cycle in range(cycles):
        controller.tick(pins[0], bus=writes[cycle] if cycle < len(writes) else None)

        released = [params.switched_off(controller.coarse, fine_before, controller.fine)] + released[:-1]
        fine_before = controller.fine
        period = params.period(controller.coarse, controller.fine) + float(np.dot(params.bank_linger, released))
        step = ratio * period - params.t_ref
        if supply is not None:
            step -= ratio * period * params.supply_sensitivity * supply(cycle / params.f_ref)
        if drift is not None:
            step += drift(cycle)
        if noise:
            step += ring_sigma * rng.standard_normal()
        phase += step
        slip = round((phase - params.null) / period)
        phase -= slip * period
        if reference_step is not None and cycle == reference_step[0]:
            phase -= reference_step[1]
        reference = reference_sigma * rng.standard_normal()
        if controller.inj_en:
            phase -= params.injection(phase - reference)
        early = phase - reference < params.null + params.detector_offset + detector_sigma * rng.standard_normal()

        pins = [pins[1], early]
        trace["phase"][cycle] = phase
        trace["fine"][cycle] = controller.fine
        trace["lock"][cycle] = controller.lock
        trace["lol"][cycle] = controller.lol
        trace["drift"][cycle] = step
        trace["gear"][cycle] = controller.gear
        trace["slip"][cycle] = slip if controller.inj_en else 0
    return trace


def first_lock(trace):
    hits = np.nonzero(trace["lock"])[0]
    return int(hits[0]) if hits.size else None


def held_lock(trace):
    """First cycle of a lock that stays asserted, with lol low, to the end of the run; None without one."""
    lock = np.asarray(trace["lock"], dtype=bool)
    lol = np.asarray(trace["lol"], dtype=bool)
    if lock.size == 0 or lock.shape != lol.shape:
        raise ValueError("a lock trace needs lock and lol of the same, non-zero length")
    first = first_lock(trace)
    if first is None:
        return None
    return first if lock[first:].all() and not lol[first:].any() else None


# LOCK TIME
# As the README defines it: from the first injection until the phase after injection stays within
# LOCK_BAND of its final value, the mean of the last LOCK_TAIL cycles.
LOCK_BAND = 5e-12
LOCK_TAIL = 32


def lock_time(phase, first_injection, band=LOCK_BAND, tail=LOCK_TAIL):
    """Cycles from the first injection until the phase stays within band of its final value; None if the
    last tail cycles themselves stray from it."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or not 0 <= first_injection < phase.size - tail or not np.all(np.isfinite(phase)):
        raise ValueError("a lock time needs a finite phase trace longer than its tail after the first injection")
    final = phase[-tail:].mean()
    outside = np.nonzero(np.abs(phase[first_injection:] - final) > band)[0]
    if outside.size and outside[-1] >= phase.size - first_injection - tail:
        return None
    return int(outside[-1] + 1) if outside.size else 0


# MANUAL START ON THE PLANT
# The ring runs at the reset codes through the four register writes of the start, then from the presets.
def manual_run(params, ratio, coarse, fine, ring_phase, cycles, seed=1, noise=True):
    """One manual start on the plant: trace of the phase after injection, flags, fine code and gear, and the
    first cycle with INJ_EN."""
    plant = Plant(params, ratio=ratio, ring_phase=ring_phase, seed=seed, ring_noise=noise,
                  reference_noise=noise, detector_noise=noise)
    controller = Controller()
    writes = manual_start(coarse, fine, ratio)
    pins = [False, False]
    trace = {name: np.zeros(cycles) for name in ("phase", "fine", "lock", "lol", "gear", "inj_en")}
    for cycle in range(cycles):
        controller.tick(pins[0], bus=writes[cycle] if cycle < len(writes) else None)
        result = plant.step(controller.coarse, controller.fine, controller.ratio, controller.inj_en,
                            controller.div_sync)
        pins = [pins[1], result["early"]]
        trace["phase"][cycle] = result["phase_after"]
        trace["fine"][cycle] = controller.fine
        trace["lock"][cycle] = controller.lock
        trace["lol"][cycle] = controller.lol
        trace["gear"][cycle] = controller.gear
        trace["inj_en"][cycle] = controller.inj_en
    injected = np.nonzero(trace["inj_en"])[0]
    if injected.size == 0:
        raise ValueError("the manual start never raised INJ_EN")
    trace["first_injection"] = int(injected[0])
    return trace


# MANUAL STARTS OVER THE RING PERIOD
# The ring starts at each phase of an even grid over one period of the locked code, and runs at the reset
# codes through the register writes, so the grid reaches INJ_EN shifted but still even.
def manual_starts(params, ratio=16, offsets=(-4, 4), phases=32, cycles=1200, seed=1):
    """Manual starts from presets offset from the locked code: {(offset, index): (first held lock or None,
    lock time in seconds or None, phase against the null at the first injection)}."""
    coarse, fine = locked_codes(params, ratio)
    period = params.period(coarse, fine)
    starts = {}
    for offset in offsets:
        for index in range(phases):
            trace = manual_run(params, ratio, coarse, fine + offset, (index / phases - 0.5) * period, cycles,
                               seed=seed + index)
            first = trace["first_injection"]
            settled = lock_time(trace["phase"], first)
            at_injection = float(trace["phase"][first - 1] - params.null) if first else float("nan")
            starts[(offset, index)] = (held_lock(trace), None if settled is None else settled * params.t_ref,
                                       at_injection)
    return starts


# PHASE-STEP RESPONSE
def step_response(params, ratio=16, step_s=20e-12, hold_cycles=50, after_cycles=130, noise=False):
    """Phase error a cycle after a reference phase step (ring late positive), from lock.

    The reference moves later by step_s, so the ring is step_s early just after the step.
    """
    coarse, fine = locked_codes(params, ratio)
    settle = _settle(params, ratio, coarse, fine)
    start = settle + hold_cycles
    trace = track(params, ratio, coarse, fine, start + after_cycles, reference_step=(start, step_s),
                  noise=noise)
    before = trace["phase"][start - hold_cycles:start].mean()
    return trace["phase"][start:] - before


def _settle(params, ratio, coarse, fine, limit=4000):
    trace = track(params, ratio, coarse, fine, limit, noise=False)
    locked = first_lock(trace)
    if locked is None:
        raise ValueError(f"no lock at N = {ratio} from codes {coarse}, {fine} within {limit} cycles")
    return locked


# SUPPLY RIPPLE
class RingSlip(ValueError):
    """The ring slipped a whole cycle, so a peak-to-peak phase error has no meaning."""


def ripple_phase(params, ratio=16, ripple_pp=5e-3, frequency=20e6, cycles=600, noise=False):
    """Peak-to-peak of the ring's phase before injection, once a reference cycle, under a sinusoidal supply
    ripple with tracking frozen in lock. It leaves out the drift within the cycle and clkbuf's delay, so it
    is not the supply row's figure, which the supply bench reads from every output edge."""
    coarse, fine = locked_codes(params, ratio)
    settle = _settle(params, ratio, coarse, fine)
    freeze = [None] * settle + [Bus(True, True, control.ADDR_CONTROL, control.CONTROL_ENABLE
                                    | control.CONTROL_MANUAL | control.CONTROL_FREEZE | control.GEAR_TOP << 4)]
    start = settle + 8

    def ripple(time):
        return ripple_pp / 2 * math.sin(2 * math.pi * frequency * (time - start / params.f_ref)) \
            if time >= start / params.f_ref else 0.0

    trace = track(params, ratio, coarse, fine, start + cycles, writes=freeze, supply=ripple, noise=noise)
    window = trace["phase"][start + cycles // 4:]
    if np.any(trace["slip"][start:]):
        raise RingSlip("the ring slipped a cycle under the ripple")
    return float(np.ptp(window))


# TRACKING BANDWIDTH
def tracking_bandwidth(params, ratio=16, frequencies=None, seed=1):
    """Frequency at which the tracking loop follows a sinusoidal drift of one fine LSB to -3 dB.

    The loop runs in lock at the top gear with the corner's noise. The drift a cycle is
    A sin(2 pi f t) with A the drift of one fine LSB (N times the bit-0 weight). The loop's own
    correction is N times the change of the free period that the fine code makes, and its
    amplitude at f against A is the tracking transfer. A bang-bang loop's bandwidth depends on
    the disturbance, so the figure holds for a one-LSB drift.
    """
    if frequencies is None:
        frequencies = np.logspace(math.log10(5e4), math.log10(2e7), 14)
    coarse, fine = locked_codes(params, ratio)
    settle = _settle(params, ratio, coarse, fine) + 64
    amplitude = ratio * abs(params.bit_weights(params.period(coarse, fine))[0])

    gains = []
    for frequency in frequencies:
        cycles_per_period = params.f_ref / frequency
        run = int(max(8 * cycles_per_period, 3000))
        cycles = settle + run

        def drift(cycle, frequency=frequency):
            return amplitude * math.sin(2 * math.pi * frequency * cycle / params.f_ref) if cycle >= settle else 0.0

        trace = track(params, ratio, coarse, fine, cycles, drift=drift, seed=seed)
        periods = np.array([params.period(coarse, int(code)) for code in trace["fine"][settle:]])
        correction = ratio * (periods - periods.mean())
        time = np.arange(settle, cycles) / params.f_ref
        phasor = np.exp(-2j * math.pi * frequency * time)
        tone = 2 * np.mean((np.sin(2 * math.pi * frequency * time)) * phasor)
        gains.append(abs(2 * np.mean(correction * phasor) / tone) / amplitude if abs(tone) else 0.0)

    gains = np.array(gains)
    below = np.nonzero(gains < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the tracking transfer does not cross -3 dB inside the sweep")
    upper = below[0]
    lower = upper - 1
    x = np.log10([frequencies[lower], frequencies[upper]])
    y = [gains[lower], gains[upper]]
    return float(10 ** np.interp(1 / math.sqrt(2), y[::-1], x[::-1])), frequencies, gains


# COLD START
def cold_start(params, ratio, ring_phase=0.0, divider_state=1, limit_us=20.0, seed=1, noise=True,
               period_scale=1.0, period_shift=0.0, writes=None):
    """Reset to the lock flag with the calibration of the plan, in seconds (None without lock)."""
    plant = Plant(params, ratio=ratio, ring_phase=ring_phase * params.period(32, 512),
                  divider_state=divider_state, seed=seed, ring_noise=noise, reference_noise=noise,
                  detector_noise=noise, period_scale=period_scale, period_shift=period_shift)
    controller = Controller()
    writes = automatic_start(ratio) if writes is None else writes
    pins = [False, False]
    rises = []
    log = {"cal_fail": None, "inj_en": None, "coarse": None, "fine_end": None}
    cycles = int(limit_us * 1e-6 * params.f_ref)
    edges = params.t_ref * np.arange(cycles + 1)
    for cycle in range(cycles):
        counts = control.divided_counts(rises, edges, cycle)
        controller.tick(pins[0], counts, writes[cycle] if cycle < len(writes) else None)
        if controller.cal_fail and log["cal_fail"] is None:
            log["cal_fail"] = cycle
        if controller.inj_en and log["inj_en"] is None:
            log["inj_en"], log["coarse"], log["fine_end"] = cycle, controller.coarse, controller.fine
        if controller.lock:
            log["lock"] = cycle
            return cycle * params.t_ref, log
        result = plant.step(controller.coarse, controller.fine, controller.ratio, controller.inj_en,
                            controller.div_sync)
        for rise in result["divided"]:
            bisect.insort(rises, edges[cycle + 1] + rise)
        pins = [pins[1], result["early"]]
    return None, log


def worst(times):
    """Largest time and its key; a missing lock (None) is the worst of all."""
    if not times:
        raise ValueError("no cold-start times")
    failed = [key for key, value in times.items() if value is None]
    if failed:
        return None, failed[0]
    key = max(times, key=lambda name: times[name])
    return times[key], key


def cold_start_worst(params, ratios=RATIOS, phases=(0.0, 0.25, -0.25, 0.5), seed=1):
    times = {}
    for ratio in ratios:
        for number, phase in enumerate(phases):
            times[(ratio, phase)] = cold_start(params, ratio, ring_phase=phase, divider_state=1 + number,
                                               seed=seed + number)[0]
    return worst(times), times
