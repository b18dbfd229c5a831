import math

import numpy as np

from .noise import ring_jitter_per_cycle


class Plant:
    """Ring, divider and detector at the reference rate, with the divided edges as times.

    Time zero of a cycle is its reference edge. A ring edge of the injected kind belongs to the cycle
    whose injection window (null minus half a ring period onwards) it falls in, and its time from
    the reference edge is the ring's phase error in the frame of the correction curve.
    """

    def __init__(self, params, ratio=16, ring_phase=0.0, divider_state=1, supply=None, seed=1,
                 ring_noise=True, reference_noise=True, detector_noise=True, period_scale=1.0,
                 period_shift=0.0, fixed_coarse=None):
        self.params = params
        self.period_scale = period_scale        # stretches the whole ring, for cases of a slow ring
        self.period_shift = period_shift        # moves the whole ring, for start-error sweeps
        self.fixed_coarse = fixed_coarse        # a coarse bank with no effect, so frames start where set
        self.supply = supply
        self.rng = np.random.default_rng(seed)
        self.ring_sigma = ring_jitter_per_cycle(params) if ring_noise else 0.0
        self.reference_sigma = params.reference_noise if reference_noise else 0.0
        self.detector_sigma = params.detector_noise if detector_noise else 0.0
        self.released = [0.0] * params.bank_linger.size   # fine weight switched off, this cycle first
        self.fine = None

        self.cycle = 0
        self.countdown = max(1, min(int(divider_state), ratio))
        self.next_edge = params.null + ring_phase     # seconds after the current reference edge
        self.last_rise = -math.inf                    # seconds after the current reference edge
        self.kick = 0.0                               # one-off phase step, for slip cases

    def code_period(self, coarse, fine):
        if self.fixed_coarse is not None:
            coarse = self.fixed_coarse
        return self.params.period(coarse, fine) * self.period_scale + self.period_shift

    # ONE REFERENCE CYCLE
    # Returns the divided edges of the cycle (seconds after its reference edge) and the detector's
    # decision, which the logic registers on the next reference edge.
    def step(self, coarse, fine, ratio, inj_en, div_sync):
        params = self.params
        released = 0.0 if self.fine is None else params.switched_off(coarse, self.fine, fine)
        self.fine = fine
        self.released = [released] + self.released[:-1]
        period = self.code_period(coarse, fine) + float(np.dot(params.bank_linger, self.released))
        if self.supply is not None:
            period *= 1.0 - params.supply_sensitivity * self.supply(self.cycle * params.t_ref)

        # reference jitter moves this cycle's pulse and detector clock together
        reference = self.reference_sigma * self.rng.standard_normal()
        window_start = params.null - period / 2 + reference
        window_stop = window_start + params.t_ref

        edges = []
        edge = self.next_edge + self.ring_sigma * self.rng.standard_normal() + self.kick
        self.kick = 0.0
        while edge < window_start:
            edges.append(edge)
            edge += period
        before = edge - reference
        if inj_en:
            edge -= params.injection(before)
        after = edge - reference

        # divider reload on the injected edge
        # The arming latch keeps DIVCLK low through the reload edge, so the first divided edge
        # comes N ring edges after it.
        divided = []
        for early_edge in edges:
            divided += self._count(early_edge, ratio)
        if div_sync:
            self.countdown = ratio + 1
        while edge < window_stop:
            divided += self._count(edge, ratio)
            edge += period

        # detector samples DIVCLK at its balance point
        instant = params.null + params.detector_offset + reference + params.divider_delay \
            + self.detector_sigma * self.rng.standard_normal()
        rises = [self.last_rise] + [time for time in divided if time <= instant]
        rise = max(rises)
        early = instant - rise < ratio * period / 2

        # next cycle
        self.cycle += 1
        self.next_edge = edge - params.t_ref
        self.last_rise = (divided[-1] if divided else self.last_rise) - params.t_ref
        return {"divided": divided, "early": bool(early), "phase_before": before, "phase_after": after,
                "period": period}

    def _count(self, edge, ratio):
        self.countdown -= 1
        if self.countdown > 0:
            return []
        self.countdown = ratio
        return [edge + self.params.divider_delay]
