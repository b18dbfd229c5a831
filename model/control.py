import bisect
from dataclasses import dataclass

# REGISTER MAP
ADDR_CONTROL = 0x0
ADDR_RATIO = 0x1
ADDR_COARSE_PRESET = 0x2
ADDR_FINE_PRESET = 0x3
ADDR_STATUS = 0x4
ADDR_FINE = 0x5
ADDR_COARSE = 0x6
ADDR_COARSE_COUNT = 0x7

CONTROL_ENABLE = 1 << 0
CONTROL_START = 1 << 1
CONTROL_MANUAL = 1 << 2
CONTROL_FREEZE = 1 << 3

# SEQUENCE TIMING
SYNC_DELAY = 8
HOLD_CYCLES = 3

# TRACKING LOOP
FRACTION_BITS = 5
GEAR_TOP = 5
GEAR0_MINIMUM = 16
GEAR0_MAXIMUM = 24
SWEEP_MAXIMUM = 40
GEAR_DWELL = 6
LOCK_CYCLES = 64
LOCK_SPAN = 4
LOCK_TURNS = 2
RAIL_MARGIN = 8
RETREAT_RUN = 40
ONE_SIGN_LIMIT = 128
RATIO_MINIMUM = 12
RATIO_MAXIMUM = 18

ACCUMULATOR_TOP = (1 << (10 + FRACTION_BITS)) - 1
FRACTION_HALF = 1 << (FRACTION_BITS - 1)

# CALIBRATION
COARSE_BITS = 6
COARSE_WINDOW = 64
COARSE_SETTLE = 6
FRAMES = ((64, 8), (32, 16), (16, 32), (8, 64), (8, 128))
NEXT_STEPS = (32, 16, 8, 8, 4)
FIRST_FRAMES = 8
LATER_FRAMES = 4
FINE_START = 512
LOCK_COUNT = 1024
COUNT_TOLERANCE = 1
COUNT_MASK = (1 << 12) - 1

IDLE, COARSE, FRAME, INJECT, SYNC, HOLD, TRACK, FAILED = range(8)


@dataclass
class Bus:
    sel: bool = False
    write: bool = False
    addr: int = 0
    wdata: int = 0


@dataclass
class Controller:
    """Cycle model of ilcm_ctrl, register for register."""

    coarse_reset: int = 32
    fine_reset: int = 512
    ratio_reset: int = 16

    enable: bool = False
    manual: bool = False
    freeze: bool = False
    gear_limit: int = GEAR_TOP
    ratio_setting: int = 16
    ratio_error: bool = False
    coarse_preset: int = 32
    fine_preset: int = 512
    start_request: bool = False

    state: int = IDLE
    sequence_count: int = 0
    inj_en: bool = False
    div_sync: bool = False
    coarse: int = 32
    ratio: int = 16

    early_decision: bool = False
    early_last: bool = False
    decision_seen: bool = False
    accumulator: int = 0
    gear: int = 0
    gear_count: int = 0
    settled: bool = False
    sweeping: bool = False
    swept: bool = False
    anchor: int = 0

    lock: bool = False
    lol: bool = False
    cal_fail: bool = False
    window_low: int = 0
    window_high: int = 0
    window_count: int = 0
    window_turns: int = 0
    one_sign_count: int = 0

    # calibration state
    search_bit: int = 0
    frame_stage: int = 0
    frame_repeat: int = 0
    frame_sign: object = None
    count_mark: int = 0
    lock_cycle: int = 0
    lock_mark: int = 0
    lock_marked: bool = False
    automatic_run: bool = False
    coarse_count: int = 0

    rdata: int = 0

    def __post_init__(self):
        self.reset()

    def reset(self):
        self.enable = self.manual = self.freeze = False
        self.gear_limit = GEAR_TOP
        self.ratio_setting = self.ratio_reset
        self.ratio_error = False
        self.coarse_preset = self.coarse_reset
        self.fine_preset = self.fine_reset
        self.start_request = False
        self.state = IDLE
        self.sequence_count = 0
        self.inj_en = self.div_sync = False
        self.coarse = self.coarse_reset
        self.ratio = self.ratio_reset
        self.early_decision = self.early_last = self.decision_seen = False
        self.accumulator = (self.fine_reset << FRACTION_BITS) | FRACTION_HALF
        self.gear = self.gear_count = 0
        self.settled = False
        self.sweeping = self.swept = False
        self.anchor = self.accumulator
        self.lock = self.lol = self.cal_fail = False
        self.automatic_run = False
        self.coarse_count = 0
        self.window_low = self.window_high = self.window_count = 0
        self.window_turns = 0
        self.one_sign_count = 0
        self.rdata = 0

    @property
    def fine(self):
        return self.accumulator >> FRACTION_BITS

    def status(self):
        return _status(self)

    # ONE CLK_REF EDGE
    # Every right-hand side reads the state before the edge, as the flops do.

    def tick(self, early, counts=(0, 0), bus=None):
        """counts: count_now and divided_count before the edge, the divided-edge count at the
        reference edges two and three back (see divided_counts)."""
        bus = bus or Bus()
        old = dict(self.__dict__)
        o = _Old(old)
        count_now, divided_count = counts

        # bus decode
        control_write = bus.sel and bus.write and bus.addr == ADDR_CONTROL
        ratio_write = bus.sel and bus.write and bus.addr == ADDR_RATIO
        ratio_valid = RATIO_MINIMUM <= (bus.wdata & 0x1F) <= RATIO_MAXIMUM and bus.wdata >> 5 == 0
        ratio_accept = ratio_write and ratio_valid
        running = o.state != IDLE
        restart = ratio_accept and o.enable and running

        # register writes
        self.start_request = bool((control_write and bus.wdata >> 1 & 1) or restart)
        if control_write:
            self.enable = bool(bus.wdata & 1)
            self.manual = bool(bus.wdata >> 2 & 1)
            self.freeze = bool(bus.wdata >> 3 & 1)
            self.gear_limit = min(bus.wdata >> 4 & 7, GEAR_TOP)
        if ratio_write:
            if ratio_valid:
                self.ratio_setting = bus.wdata & 0x1F
            self.ratio_error = not ratio_valid
        if bus.sel and bus.write and bus.addr == ADDR_COARSE_PRESET:
            self.coarse_preset = bus.wdata & 0x3F
        if bus.sel and bus.write and bus.addr == ADDR_FINE_PRESET:
            self.fine_preset = bus.wdata & 0x3FF

        # register reads
        if bus.sel and not bus.write:
            self.rdata = {
                ADDR_CONTROL: o.gear_limit << 4 | o.freeze << 3 | o.manual << 2 | o.enable,
                ADDR_RATIO: o.ratio_setting,
                ADDR_COARSE_PRESET: o.coarse_preset,
                ADDR_FINE_PRESET: o.fine_preset,
                ADDR_STATUS: _status(o),
                ADDR_FINE: o.accumulator >> FRACTION_BITS,
                ADDR_COARSE: o.coarse,
                ADDR_COARSE_COUNT: o.coarse_count,
            }.get(bus.addr, 0)

        # retreat
        # Before lock, a run of one sign means that the code is far from the balance or that the ring has
        # slipped against the divider, so the sequence resynchronises the divider and tracking starts
        # again from gear 0. A converged loop at gear 5 holds one sign for at most 32 steps across an LSB
        # plus the decision latency, hence RETREAT_RUN of 40.
        advance = o.state == TRACK and o.enable and not restart and not o.freeze
        same_sign = o.one_sign_count != 0 and o.early_decision == o.early_last
        reversal = o.decision_seen and o.early_decision != o.early_last
        retreat = (advance and o.settled and not o.lock and not o.lol and o.gear != 0 and same_sign
                   and o.one_sign_count == RETREAT_RUN - 1)
        # sweep
        # Tracking opens with a sweep at gear 0, one LSB a cycle past the usual 24 cycles, which carries a ring
        # that lies outside the injection's reach round to the null. At its first reversal the code returns to
        # where the sweep began, so the offset that moved the phase does not strand the code past the balance.
        # A sweep that finds no reversal has usually caught the ring an edge away from the divider's count, so
        # it ends as a retreat to the same code. A second one in a row keeps its code, so a preset far from the
        # balance is still walked to it.
        sweep_reversal = o.sweeping and o.gear_count != 0 and reversal
        sweep_end = advance and o.sweeping and not sweep_reversal and o.gear_count == SWEEP_MAXIMUM - 1
        retreat = retreat or sweep_end

        # sequencer
        manual_start = o.start_request and o.enable and o.manual
        auto_start = o.start_request and o.enable and not o.manual
        fine_load = None
        if not o.enable or restart:
            self.state = IDLE
            self.inj_en = self.div_sync = False
            self.cal_fail = False
        elif manual_start:
            self.state = INJECT
            self.sequence_count = 0
            self.inj_en, self.div_sync = True, False
            self.coarse = o.coarse_preset
            self.ratio = o.ratio_setting
            self.cal_fail = False
            self.automatic_run = False
            fine_load = o.fine_preset
        elif auto_start:
            self.state = COARSE
            self.sequence_count = 0
            self.inj_en, self.div_sync = False, True
            self.cal_fail = False
            self.automatic_run = True
            self.search_bit = COARSE_BITS - 1
            self.coarse = 1 << self.search_bit
            self.ratio = o.ratio_setting
            fine_load = FINE_START
        elif o.state == COARSE:
            fine_load = self._coarse_step(o, divided_count)
        elif o.state == FRAME:
            fine_load = self._frame_step(o, count_now)
        elif o.state == INJECT:
            self.sequence_count = o.sequence_count + 1
            if o.sequence_count == SYNC_DELAY - 1:
                self.div_sync = True
                self.state = SYNC
        elif o.state == SYNC:
            self.div_sync = False
            self.sequence_count = 0
            self.state = HOLD
        elif o.state == HOLD:
            self.sequence_count = o.sequence_count + 1
            if o.sequence_count == HOLD_CYCLES - 2:
                self.state = TRACK
        elif retreat:
            self.div_sync = True
            self.state = SYNC

        # detector sample
        self.early_decision = bool(early)

        # integral path
        step = 1 << (FRACTION_BITS - o.gear)
        if o.early_decision:
            accumulator_next = min(o.accumulator + step, ACCUMULATOR_TOP)
        else:
            accumulator_next = 0 if o.accumulator < step else o.accumulator - step
        if o.gear == 0:
            leave_gear = (o.gear_count >= GEAR0_MINIMUM - 1 and reversal) or o.gear_count == GEAR0_MAXIMUM - 1
        else:
            leave_gear = o.gear_count == GEAR_DWELL - 1

        if fine_load is not None:
            self.accumulator = fine_load << FRACTION_BITS | FRACTION_HALF
            self.decision_seen = False
            self.gear = self.gear_count = 0
            self.settled = False
            self.sweeping = True
            self.swept = False
        elif advance:
            self.accumulator = accumulator_next
            self.early_last = o.early_decision
            self.decision_seen = True
            if o.sweeping and o.gear_count == 0:
                self.anchor = o.accumulator
            if retreat:
                if sweep_end and not o.swept:
                    self.accumulator = o.anchor
                self.swept = sweep_end
                self.gear = self.gear_count = 0
                self.settled = False
                self.sweeping = True
            elif o.sweeping:
                if sweep_reversal:
                    self.accumulator = o.anchor
                    self.sweeping = self.swept = False
                    self.gear_count = 0
                else:
                    self.gear_count = o.gear_count + 1
            elif o.settled:
                self.gear = o.gear_limit
            elif leave_gear:
                self.gear_count = 0
                if o.gear >= o.gear_limit:
                    self.settled = True
                else:
                    self.gear = o.gear + 1
                    if o.gear + 1 == o.gear_limit:
                        self.settled = True
            else:
                self.gear_count = o.gear_count + 1

        # lock and loss of lock
        fine = o.accumulator >> FRACTION_BITS
        monitor = advance and o.settled
        low_next = min(fine, o.window_low)
        high_next = max(fine, o.window_high)
        window_break = high_next - low_next > LOCK_SPAN
        near_rail = fine < RAIL_MARGIN or fine > 1023 - RAIL_MARGIN

        if not o.enable or restart or manual_start or auto_start or not o.settled:
            # A retreat clears settled, and lol raised on its edge must survive it. A sweep that ends at a
            # rail without a reversal is a drift beyond the fine range.
            if not o.enable or restart or manual_start or auto_start:
                self.lol = False
            elif sweep_end and near_rail:
                self.lol = True
            self.lock = False
            self.window_count = 0
            self.one_sign_count = 0
            self.lock_cycle = 0
            self.lock_marked = False
            return
        if monitor:
            if o.window_count == 0 or window_break:
                self.window_low = self.window_high = fine
                self.window_turns = 0
                self.window_count = 1
            else:
                self.window_low, self.window_high = low_next, high_next
                # Two reversals, not only both signs, because a ring that slips against the divider also gives
                # both signs: one run ending and the next beginning, each shorter than the retreat run.
                turns = min(o.window_turns + reversal, LOCK_TURNS)
                self.window_turns = turns
                # A full window short of its second reversal waits for it rather than starting again.
                if o.window_count == LOCK_CYCLES - 1 and turns < LOCK_TURNS:
                    self.window_count = o.window_count
                else:
                    self.window_count = (o.window_count + 1) & 0x3F
                if o.window_count == LOCK_CYCLES - 1 and turns == LOCK_TURNS and not o.lol and not retreat:
                    self.lock = True

            self.one_sign_count = (o.one_sign_count + 1) & 0xFF if same_sign else 1
            if near_rail or (o.lock and same_sign and o.one_sign_count == ONE_SIGN_LIMIT - 1):
                self.lol = True
                self.lock = False

        # divided clock count, after an automatic calibration only
        if o.automatic_run:
            self.lock_cycle = (o.lock_cycle + 1) % LOCK_COUNT
            if o.lock_cycle == 0:
                self.lock_mark = divided_count
                self.lock_marked = True
                window = (divided_count - o.lock_mark) & COUNT_MASK
                if o.lock_marked and abs(window - LOCK_COUNT) > COUNT_TOLERANCE:
                    self.lol = True
                    self.lock = False

    # COARSE SEARCH
    # A window of 64 divided edges or more means a ring at or above the target, which needs more
    # capacitance, so the trial bit is kept.
    def _coarse_step(self, o, divided_count):
        self.div_sync = False
        self.sequence_count = o.sequence_count + 1
        if o.sequence_count == COARSE_SETTLE - 1:
            self.count_mark = divided_count
        if o.sequence_count < COARSE_SETTLE - 1 + COARSE_WINDOW:
            return None

        count = (divided_count - o.count_mark) & COUNT_MASK
        self.coarse_count = count
        mask = 1 << o.search_bit
        code = (o.coarse if count >= COARSE_WINDOW else o.coarse & ~mask) | mask >> 1
        self.coarse = code
        self.sequence_count = 0
        self.search_bit = o.search_bit - 1
        if o.search_bit == 0:
            self.state = FRAME
            self.frame_stage = 0
            self.frame_repeat = 0
            self.frame_sign = None
            self.div_sync = True
        return None

    # FRAME CALIBRATION
    # div_sync set on edge S reloads the divider, and divided edge k falls due at reference edge
    # S + 1 + k. The count up to that edge is in count_now on edge S + 3 + k, so a frame of M cycles
    # closes on edge S + 3 + M, and M or more divided edges in it mean a fast ring. A reversal puts the
    # target between the last two codes, so its move already takes the next step. At the last stage
    # only a reversal between two of its own frames counts, and it ends the frames.
    def _frame_step(self, o, count_now):
        self.div_sync = False
        self.sequence_count = o.sequence_count + 1
        if o.sequence_count == 2:
            self.count_mark = count_now
        step, length = FRAMES[o.frame_stage]
        if o.sequence_count < length + 2:
            return None

        fine = o.accumulator >> FRACTION_BITS
        sign = ((count_now - o.count_mark) & COUNT_MASK) >= length
        final = o.frame_stage == len(FRAMES) - 1
        reversal = o.frame_sign is not None and sign != o.frame_sign
        turn = reversal and (not final or o.frame_repeat != 0)
        limit = FIRST_FRAMES - 1 if o.frame_stage == 0 else LATER_FRAMES - 1
        last = final and (turn or o.frame_repeat == limit)
        move = NEXT_STEPS[o.frame_stage] if turn else step
        code = min(fine + move, 1023) if sign else max(fine - move, 0)
        outward = code > 1023 - RAIL_MARGIN if sign else code < RAIL_MARGIN

        self.sequence_count = 0
        self.frame_sign = sign
        if not last:
            self.div_sync = True
            if turn or o.frame_repeat == limit:
                self.frame_stage = o.frame_stage + 1
                self.frame_repeat = 0
            else:
                self.frame_repeat = o.frame_repeat + 1
        elif outward:
            self.state = FAILED
            self.cal_fail = True
        else:
            self.state = INJECT
            self.inj_en = True
        return code

class _Old:
    def __init__(self, table):
        self.__dict__.update(table)


def _status(state):
    if state.state == COARSE:
        calibration = 1
    elif state.state == FRAME:
        calibration = 2
    elif state.state == FAILED:
        calibration = 4
    elif state.state in (INJECT, SYNC, HOLD, TRACK) and state.automatic_run:
        calibration = 3
    else:
        calibration = 0
    return (state.gear << 8 | calibration << 5 | state.ratio_error << 4 | state.inj_en << 3
            | state.cal_fail << 2 | state.lol << 1 | state.lock)


# DIVIDED-EDGE COUNT
# The logic counts DIVCLK in its own domain behind a two-flop reset synchroniser and samples the
# Gray count twice on clk_ref, so on reference edge j it sees the edges before edge j - 2
# (count_now) and before edge j - 3 (divided_count).
def divided_counts(rises, edge_times, cycle):
    """counts for tick at reference edge `cycle`: rises and edge_times are ascending absolute times."""
    def counter(index):
        if index < 0:
            return 0
        return max(0, bisect.bisect_left(rises, edge_times[index]) - 2) & COUNT_MASK

    return counter(cycle - 2), counter(cycle - 3)
