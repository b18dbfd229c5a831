from dataclasses import dataclass, field

# REGISTER MAP
ADDR_CONTROL = 0x0
ADDR_RATIO = 0x1
ADDR_COARSE_PRESET = 0x2
ADDR_FINE_PRESET = 0x3
ADDR_STATUS = 0x4
ADDR_FINE = 0x5
ADDR_COARSE = 0x6

CONTROL_ENABLE = 1 << 0
CONTROL_START = 1 << 1
CONTROL_MANUAL = 1 << 2
CONTROL_FREEZE = 1 << 3

# SEQUENCE TIMING
SYNC_DELAY = 16
HOLD_CYCLES = 3

# TRACKING LOOP
FRACTION_BITS = 5
GEAR_TOP = 5
GEAR0_MINIMUM = 16
GEAR0_MAXIMUM = 64
GEAR_DWELL = 8
LOCK_CYCLES = 64
LOCK_SPAN = 4
RAIL_MARGIN = 8
ONE_SIGN_LIMIT = 128
RATIO_MINIMUM = 12
RATIO_MAXIMUM = 18

ACCUMULATOR_TOP = (1 << (10 + FRACTION_BITS)) - 1
FRACTION_HALF = 1 << (FRACTION_BITS - 1)

# CALIBRATION
COARSE_BITS = 6
COARSE_WINDOW = 64
COARSE_SETTLE = 4
FRAMES = ((64, 8), (32, 16), (16, 32), (8, 64), (8, 128))
FIRST_FRAMES = 8
LATER_FRAMES = 4
FINE_START = 512
COUNT_WINDOW = 1024
COUNT_TOLERANCE = 1

IDLE, COARSE, FRAME, INJECT, SYNC, HOLD, TRACK, FAILED = range(8)


@dataclass
class Bus:
    sel: bool = False
    write: bool = False
    addr: int = 0
    wdata: int = 0


@dataclass
class Controller:
    """Cycle model of ilcm_ctrl. The tracking path is exact. The calibration takes the RTL's coarse
    rule, frame limits and cal_fail rule, but each frame's sign from the detector, as the plan has it."""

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

    lock: bool = False
    lol: bool = False
    cal_fail: bool = False
    window_low: int = 0
    window_high: int = 0
    window_count: int = 0
    window_early: bool = False
    window_late: bool = False
    one_sign_count: int = 0

    # calibration state, not in the RTL of this revision
    search_bit: int = 0
    edge_count: int = 0
    frame_stage: int = 0
    frame_repeat: int = 0
    frame_sign: object = None
    lol_count: int = 0
    lol_edges: int = 0

    rdata: int = 0
    events: list = field(default_factory=list)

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
        self.lock = self.lol = self.cal_fail = False
        self.window_low = self.window_high = self.window_count = 0
        self.window_early = self.window_late = False
        self.one_sign_count = 0
        self.rdata = 0

    @property
    def fine(self):
        return self.accumulator >> FRACTION_BITS

    def status(self):
        return (self.gear << 8 | self.ratio_error << 4 | self.inj_en << 3 | self.cal_fail << 2
                | self.lol << 1 | self.lock)

    # ONE CLK_REF EDGE
    # Every right-hand side reads the state before the edge, as the flops do.

    def tick(self, early, div_edges=0, bus=None):
        bus = bus or Bus()
        old = dict(self.__dict__)
        o = _Old(old)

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
                ADDR_STATUS: _Status(o).value,
                ADDR_FINE: o.accumulator >> FRACTION_BITS,
                ADDR_COARSE: o.coarse,
            }.get(bus.addr, 0)

        # sequencer
        manual_start = o.start_request and o.enable and o.manual
        auto_start = o.start_request and o.enable and not o.manual
        fine_load = None
        if not o.enable or restart:
            self.state = IDLE
            self.inj_en = self.div_sync = False
        elif manual_start:
            self.state = INJECT
            self.sequence_count = 0
            self.inj_en, self.div_sync = True, False
            self.coarse = o.coarse_preset
            self.ratio = o.ratio_setting
            fine_load = o.fine_preset
        elif auto_start:
            self.state = COARSE
            self.sequence_count = 0
            self.inj_en = self.div_sync = False
            self.cal_fail = False
            self.search_bit = COARSE_BITS - 1
            self.coarse = 1 << self.search_bit
            self.ratio = o.ratio_setting
            self.edge_count = 0
            fine_load = FINE_START
        elif o.state == COARSE:
            fine_load = self._coarse_step(o, div_edges)
        elif o.state == FRAME:
            fine_load = self._frame_step(o, early_decision=o.early_decision)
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

        # detector sample
        self.early_decision = bool(early)

        # integral path
        advance = o.state == TRACK and o.enable and not restart and not o.freeze
        reversal = o.decision_seen and o.early_decision != o.early_last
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
        elif advance:
            self.accumulator = accumulator_next
            self.early_last = o.early_decision
            self.decision_seen = True
            if o.settled:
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
        same_sign = o.one_sign_count != 0 and o.early_decision == o.early_last

        if not o.enable or restart or manual_start or auto_start or not o.settled:
            self.lock = self.lol = False
            self.window_count = 0
            self.one_sign_count = 0
            self.lol_count = self.lol_edges = 0
        elif monitor:
            if o.window_count == 0 or window_break:
                self.window_low = self.window_high = fine
                self.window_early = o.early_decision
                self.window_late = not o.early_decision
                self.window_count = 1
            else:
                self.window_low, self.window_high = low_next, high_next
                self.window_early = o.window_early or o.early_decision
                self.window_late = o.window_late or not o.early_decision
                self.window_count = (o.window_count + 1) & 0x3F
                if (o.window_count == LOCK_CYCLES - 1 and (o.window_early or o.early_decision)
                        and (o.window_late or not o.early_decision) and not o.lol):
                    self.lock = True

            self.one_sign_count = (o.one_sign_count + 1) & 0xFF if same_sign else 1
            count_slip = self._count_step(o, div_edges)
            if near_rail or (same_sign and o.one_sign_count == ONE_SIGN_LIMIT - 1) or count_slip:
                self.lol = True
                self.lock = False

    # COARSE SEARCH
    # A window of 64 divided edges or more means a ring at or above the target, which needs more
    # capacitance, so the trial bit is kept.
    def _coarse_step(self, o, div_edges):
        self.sequence_count = o.sequence_count + 1
        if o.sequence_count >= COARSE_SETTLE:
            self.edge_count = o.edge_count + div_edges
        if o.sequence_count < COARSE_SETTLE + COARSE_WINDOW - 1:
            return None

        count = o.edge_count + div_edges
        mask = 1 << o.search_bit
        code = (o.coarse if count >= COARSE_WINDOW else o.coarse & ~mask) | mask >> 1
        self.coarse = code
        self.sequence_count = 0
        self.edge_count = 0
        self.search_bit = o.search_bit - 1
        if o.search_bit == 0:
            self.state = FRAME
            self.frame_stage = 0
            self.frame_repeat = 0
            self.frame_sign = None
            self.div_sync = True
        return None

    # FRAME CALIBRATION
    # div_sync set at count 0 reloads the divider on the next injection instant, so the decision
    # on the divided edge M cycles later is registered M + 2 edges after it. Each frame moves the
    # code by its own step; a reversal or the frame limit moves to the next step.
    def _frame_step(self, o, early_decision):
        self.div_sync = False
        self.sequence_count = o.sequence_count + 1
        step, length = FRAMES[o.frame_stage]
        if o.sequence_count < length + 2:
            return None

        fine = o.accumulator >> FRACTION_BITS
        sign = bool(early_decision)
        reversal = o.frame_sign is not None and sign != o.frame_sign
        limit = FIRST_FRAMES - 1 if o.frame_stage == 0 else LATER_FRAMES - 1
        last = o.frame_stage == len(FRAMES) - 1 and (reversal or o.frame_repeat == limit)
        code = min(fine + step, 1023) if sign else max(fine - step, 0)
        outward = code > 1023 - RAIL_MARGIN if sign else code < RAIL_MARGIN

        self.sequence_count = 0
        self.frame_sign = sign
        if not last:
            self.div_sync = True
            if reversal or o.frame_repeat == limit:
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

    # COUNT-BASED LOSS OF LOCK
    def _count_step(self, o, div_edges):
        self.lol_count = o.lol_count + 1
        self.lol_edges = o.lol_edges + div_edges
        if self.lol_count < COUNT_WINDOW:
            return False
        slip = abs(self.lol_edges - COUNT_WINDOW) > COUNT_TOLERANCE
        self.lol_count = self.lol_edges = 0
        return slip


class _Old:
    def __init__(self, table):
        self.__dict__.update(table)


class _Status:
    def __init__(self, o):
        self.value = (o.gear << 8 | o.ratio_error << 4 | o.inj_en << 3 | o.cal_fail << 2
                      | o.lol << 1 | o.lock)
