import heapq
import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

# The simulator's Python path holds only the test folder.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import control, load  # noqa: E402
from model.control import Bus, Controller  # noqa: E402
from model.loop import RATIOS, locked_codes  # noqa: E402
from model.plant import Plant  # noqa: E402

RESULTS = Path(os.environ["LOGIC_RESULTS"])
PARAMS = json.loads(os.environ["LOGIC_PARAMS"])
CORNERS = {corner: load(path) for corner, path in PARAMS.items()}

T_REF_PS = 4000
COLD_START_CYCLES = 2000          # the 8 us row
CAL_CYCLES = 2000                 # coarse search and the longest frame schedule, with margin


def record(name, passed, detail):
    with RESULTS.open("a") as stream:
        stream.write(json.dumps({"case": name, "passed": bool(passed), "detail": detail}) + "\n")
    cocotb.log.info("%s %s: %s", "PASS" if passed else "FAIL", name, detail)


# HARNESS
# The plant steps once a cycle at the falling edge of clk_ref, from the outputs that the rising edge
# set, and drives div_clk and early for the next cycle at their own times.
class Harness:
    def __init__(self, dut):
        self.dut = dut
        self.plant = None
        self.events = []
        self.cycle = 0
        self.history = []
        self.port = None
        self.mismatches = []
        cocotb.start_soon(Clock(dut.clk_ref, T_REF_PS, unit="ps").start())
        cocotb.start_soon(self._run())
        cocotb.start_soon(self._mirror())

    def outputs(self):
        dut = self.dut
        return {name: int(getattr(dut, name).value) for name in
                ("coarse", "fine", "ratio", "inj_en", "div_sync", "lock", "lol", "cal_fail")}

    async def start(self, params, ratio=16, ring_phase=0.0, divider_state=1, seed=1, port=False, **plant):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.rst_n.value = 0
        for name in ("sel", "write", "addr", "wdata", "early", "div_clk"):
            getattr(dut, name).value = 0
        self.plant = None
        self.events = []
        self.history = []
        self.mismatches = []
        self.port = None
        await FallingEdge(dut.clk_ref)
        await FallingEdge(dut.clk_ref)
        dut.rst_n.value = 1
        self.port = Controller() if port else None
        self.params = params
        self.cycle = 0
        period = params.period(32, 512)
        self.plant = Plant(params, ratio=ratio, ring_phase=ring_phase * period, divider_state=divider_state,
                           seed=seed, **plant)

    async def _run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk_ref)
            now = get_sim_time(unit="ps")
            if self.plant is not None:
                state = self.outputs()
                result = self.plant.step(state["coarse"], state["fine"], state["ratio"], state["inj_en"],
                                         state["div_sync"])
                state.update(phase=result["phase_after"], period=result["period"])
                self.history.append(state)
                self.cycle += 1
                edge = now + T_REF_PS // 2
                half = round(state["ratio"] * result["period"] * 1e12 / 2)
                for rise in result["divided"]:
                    time = edge + round(rise * 1e12)
                    heapq.heappush(self.events, (time, 1, "div_clk"))
                    heapq.heappush(self.events, (time + half, 0, "div_clk"))
                heapq.heappush(self.events, (edge + 1000, int(result["early"]), "early"))

            while self.events and self.events[0][0] < now + T_REF_PS:
                time, value, name = heapq.heappop(self.events)
                wait = time - get_sim_time(unit="ps")
                if wait > 0:
                    await Timer(wait, unit="ps")
                getattr(dut, name).value = value

    async def _mirror(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_ref)
            port = self.port
            if port is None or not dut.rst_n.value:
                continue
            bus = Bus(bool(dut.sel.value), bool(dut.write.value), int(dut.addr.value), int(dut.wdata.value))
            counts = (int(dut.count_now.value), int(dut.divided_count.value))
            port.tick(bool(dut.early.value), counts, bus)
            await FallingEdge(dut.clk_ref)
            if self.port is not port:
                continue
            state = self.outputs()
            state["rdata"] = int(dut.rdata.value)
            for name, value in state.items():
                mirrored = int(getattr(port, name))
                if mirrored != value and len(self.mismatches) < 5:
                    self.mismatches.append(f"cycle {self.cycle} {name}: rtl {value}, port {mirrored}")

    async def write(self, addr, data):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.sel.value, dut.write.value, dut.addr.value, dut.wdata.value = 1, 1, addr, data
        await FallingEdge(dut.clk_ref)
        dut.sel.value, dut.write.value = 0, 0

    async def read(self, addr):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.sel.value, dut.write.value, dut.addr.value = 1, 0, addr
        await FallingEdge(dut.clk_ref)
        dut.sel.value = 0
        return int(dut.rdata.value)

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk_ref)

    async def until(self, name, limit, value=1):
        for _ in range(limit):
            await FallingEdge(self.dut.clk_ref)
            if self.history and self.history[-1][name] == value:
                return self.cycle
        return None

    async def calibrated(self, limit):
        """Cycle at which INJ_EN or cal_fail rises, whichever comes first."""
        for _ in range(limit):
            await FallingEdge(self.dut.clk_ref)
            if self.history and (self.history[-1]["inj_en"] or self.history[-1]["cal_fail"]):
                return self.cycle
        return None

    async def manual_lock(self, coarse, fine, ratio):
        await self.write(control.ADDR_COARSE_PRESET, coarse)
        await self.write(control.ADDR_FINE_PRESET, fine)
        await self.write(control.ADDR_RATIO, ratio)
        await self.write(control.ADDR_CONTROL, control.CONTROL_ENABLE | control.CONTROL_START
                         | control.CONTROL_MANUAL | control.GEAR_TOP << 4)
        return await self.until("lock", 600)

    async def automatic_start(self, ratio):
        await self.write(control.ADDR_RATIO, ratio)
        await self.write(control.ADDR_CONTROL, control.CONTROL_ENABLE | control.CONTROL_START
                         | control.GEAR_TOP << 4)

    def drift(self, last=64):
        """Mean drift a reference cycle over the last cycles, N times the ring period minus T_ref."""
        rows = self.history[-last:]
        return sum(row["ratio"] * row["period"] for row in rows) / len(rows) - self.params.t_ref


def why(h):
    """What a run that did not lock shows: cal_fail, lol, or the drift where the frames ended."""
    rows = h.history
    injected = next((row for row in rows if row["inj_en"]), None)
    if any(row["cal_fail"] for row in rows):
        return "cal_fail"
    if injected is None:
        return "no INJ_EN"
    drift = injected["ratio"] * h.plant.code_period(injected["coarse"], injected["fine"]) - h.params.t_ref
    lol = next((number for number, row in enumerate(rows) if row["lol"]), None)
    return f"frames ended at {ps(drift)} drift, lol at cycle {lol}"


def fine_reach(params, coarse, ratio):
    target = params.t_ref / ratio
    low, high = params.period(coarse, control.RAIL_MARGIN), params.period(coarse, 1023 - control.RAIL_MARGIN)
    return min(low, high) <= target <= max(low, high)


def ps(value):
    return f"{value * 1e12:.2f} ps"


def harness(dut):
    # cocotb ends every task of a test with the test, so each test starts its own clock and plant.
    return Harness(dut)


# TRACKING AGAINST THE PORT
# Eight start phases over the ring period from a preset 4 LSB off, and one start 60 LSB off whose sweeps end
# without a reversal, so that the mirror also sees the retreats.
@cocotb.test()
async def tracking_port(dut):
    h = harness(dut)
    params = CORNERS["tt"]
    coarse, fine = locked_codes(params, 16)
    problems, retreats = [], 0
    for index, offset in enumerate([4] * 8 + [60]):
        await h.start(params, 16, ring_phase=index / 8, seed=1 + index, port=True)
        locked = await h.manual_lock(coarse, fine + offset, 16)
        if index == 0:
            for address in range(8):
                await h.read(address)
        await h.cycles(200)
        lol = any(row["lol"] for row in h.history)
        retreats += sum(row["div_sync"] for row in h.history) - 1
        if locked is None or lol or h.mismatches or not h.history[-1]["lock"]:
            problems.append(f"preset {offset:+d} LSB, phase {index % 8} of 8: lock at cycle {locked}, lol {lol}, "
                            f"mismatches {h.mismatches or 'none'}")
    record("tracking_port", not problems and retreats > 0,
           f"{retreats} retreats over 9 starts; {problems or 'every start locked and matched the port'}")


# CALIBRATION AGAINST THE PORT
@cocotb.test()
async def calibration_port(dut):
    h = harness(dut)
    notes = []
    for corner, ratio in (("tt", 16), ("ss", 13), ("ff", 18)):
        await h.start(CORNERS[corner], ratio, ring_phase=0.3, seed=ratio, port=True)
        await h.automatic_start(ratio)
        locked = await h.until("lock", COLD_START_CYCLES)
        await h.cycles(100)
        notes.append(f"{corner} N = {ratio}: lock {locked}, mismatches {h.mismatches or 'none'}")
        if h.mismatches:
            break
    record("calibration_port", not h.mismatches, "; ".join(notes))


# DR5: MANUAL STARTS OFF CODE AND PHASE
@cocotb.test()
async def dr5_starts(dut):
    # Lock within 150 cycles of INJ_EN (130 of tracking after the 16-cycle delay to DIV_SYNC and the
    # hold), and no lol in the 300 cycles after lock.
    h = harness(dut)
    params = CORNERS["tt"]
    coarse, fine = locked_codes(params, 16)
    problems = []
    for offset in (-4, 4):
        for phase in (-60e-12, 60e-12):
            await h.start(params, 16, ring_phase=phase / params.period(32, 512))
            locked = await h.manual_lock(coarse, fine + offset, 16)
            start = next(number for number, row in enumerate(h.history) if row["inj_en"])
            await h.cycles(300)
            lost = any(row["lol"] for row in h.history)
            if locked is None or locked - start > 150 or lost or not h.history[-1]["lock"]:
                problems.append(f"{offset:+d} LSB, {phase * 1e12:+.0f} ps: lock {locked}, lol {lost}")
    record("dr5_starts", not problems, problems or "all four lock within 150 cycles of INJ_EN, no lol")


# COLD START
async def cold_start_case(h, corner, ratios=RATIOS, name=None):
    params = CORNERS[corner]
    missed, times = [], []
    for number, ratio in enumerate(ratios):
        await h.start(params, ratio, ring_phase=0.37 * number, divider_state=1 + number % ratio, seed=ratio)
        await h.automatic_start(ratio)
        locked = await h.until("lock", COLD_START_CYCLES)
        if locked is None or h.history[-1]["ratio"] != ratio:
            missed.append(f"{ratio} ({why(h)})")
            continue
        await h.cycles(100)
        drift = h.drift()
        if not h.history[-1]["lock"] or abs(drift) > params.lock_range:
            missed.append(f"{ratio} (lock not held, drift {ps(drift)})")
        times.append(locked * 4e-3)
    worst = f"{max(times):.2f} us" if times else "none"
    record(name or f"cold_start_{corner}", not missed,
           f"no lock within {COLD_START_CYCLES * 4e-3:.0f} us at N = {missed or 'none'}; slowest lock {worst}")


@cocotb.test()
async def cold_start_tt(dut):
    await cold_start_case(harness(dut), "tt")


@cocotb.test()
async def cold_start_ss(dut):
    await cold_start_case(harness(dut), "ss")


@cocotb.test()
async def cold_start_ff(dut):
    await cold_start_case(harness(dut), "ff")


# UNREACHABLE TARGETS
async def cal_fail_case(h, name, params, ratio, scale):
    await h.start(params, ratio, period_scale=scale)
    await h.automatic_start(ratio)
    failed = await h.until("cal_fail", 2 * COLD_START_CYCLES)
    await h.cycles(200)
    locked = next((number for number, row in enumerate(h.history) if row["lock"]), None)
    lost = next((number for number, row in enumerate(h.history) if row["lol"]), None)
    injected = h.history[-1]["inj_en"]
    record(name, failed is not None and locked is None and not injected,
           f"cal_fail at cycle {failed}, lock at cycle {locked}, lol at cycle {lost}, INJ_EN at the end {injected}")


@cocotb.test()
async def cal_fail_unreachable(dut):
    # The ring is slowed until its fastest code is 2.9 GHz, below the 3.0 GHz target at N = 12.
    params = CORNERS["tt"]
    scale = (1 / 2.9e9) / params.period(0, 0)
    await cal_fail_case(harness(dut), "cal_fail_unreachable", params, 12, scale)


@cocotb.test()
async def dr6_ring_below_target(dut):
    params = CORNERS["ss"]
    scale = (1 / 4.4e9) / params.period(0, 0)
    await cal_fail_case(harness(dut), "dr6_ring_below_target", params, 18, scale)


@cocotb.test()
async def dr6_corner_ends(dut):
    h = harness(dut)
    await cold_start_case(h, "ss", ratios=[18], name="dr6_ss_n18")
    await cold_start_case(h, "ff", ratios=[12], name="dr6_ff_n12")


# RATIO WRITES
@cocotb.test()
async def ratio_write_in_lock(dut):
    # Manual mode: the presets for the new ratio are written first, and the ratio write restarts.
    h = harness(dut)
    params = CORNERS["tt"]
    await h.start(params, 16)
    locked = await h.manual_lock(*locked_codes(params, 16), 16)
    coarse, fine = locked_codes(params, 13)
    await h.write(control.ADDR_COARSE_PRESET, coarse)
    await h.write(control.ADDR_FINE_PRESET, fine)
    await h.write(control.ADDR_RATIO, 13)
    fell = await h.until("lock", 8, value=0)
    relocked = await h.until("lock", 600)
    await h.cycles(64)
    drift = h.drift()
    passed = (locked is not None and fell is not None and relocked is not None and h.history[-1]["ratio"] == 13
              and abs(drift) < params.lock_range and h.history[-1]["lock"])
    record("ratio_write_in_lock", passed,
           f"lock {locked}, fell {fell}, back {relocked}, ratio {h.history[-1]['ratio']}, drift {ps(drift)}")


@cocotb.test()
async def dr7_ratio_17(dut):
    h = harness(dut)
    params = CORNERS["tt"]
    await h.start(params, 16)
    await h.automatic_start(16)
    locked = await h.until("lock", COLD_START_CYCLES)
    fell = relocked = None
    if locked is not None:
        await h.write(control.ADDR_RATIO, 17)
        fell = await h.until("lock", 8, value=0)
        relocked = await h.until("lock", COLD_START_CYCLES)
    frequency, drift = 0.0, math.inf
    if relocked is not None:
        await h.cycles(64)
        frequency = 1e-9 / (sum(row["period"] for row in h.history[-64:]) / 64)
        drift = h.drift()
    # Under injection the output is N times the reference while the free ring stays inside the lock range.
    passed = (relocked is not None and h.history[-1]["ratio"] == 17 and abs(drift) <= params.lock_range
              and h.history[-1]["lock"])
    record("dr7_ratio_17", passed, f"lock {locked}, fell {fell}, back {relocked}, "
           f"free ring {frequency:.4f} GHz, drift {ps(drift)}")


@cocotb.test()
async def refused_writes(dut):
    h = harness(dut)
    params = CORNERS["tt"]
    await h.start(params, 16)
    locked = await h.manual_lock(*locked_codes(params, 16), 16)
    problems = []
    for word in (11, 19, 0, 31, 16 | 1 << 5, 16 | 1 << 15):
        await h.write(control.ADDR_RATIO, word)
        status = await h.read(control.ADDR_STATUS)
        ratio = await h.read(control.ADDR_RATIO)
        if not status >> 4 & 1 or ratio != 16 or not h.history[-1]["lock"]:
            problems.append(f"{word:#x}: status {status:#x}, ratio {ratio}, lock {h.history[-1]['lock']}")
    record("refused_writes", locked is not None and not problems, f"lock {locked}, {problems or 'all refused'}")


# COUNT SLIP
@cocotb.test()
async def count_slip(dut):
    h = harness(dut)
    params = CORNERS["tt"]
    await h.start(params, 16)
    locked = await h.manual_lock(*locked_codes(params, 16), 16)
    # Move the ring by over half a period so that the next pulse takes the neighbouring edge.
    h.plant.kick = 0.6 * params.t_ref / 16
    lost = await h.until("lol", 1200)
    dropped = lost is not None and not h.history[-1]["lock"]
    record("count_slip", locked is not None and dropped, f"lock {locked}, lol at {lost}")


def _reach(plant, coarse, ratio):
    target = plant.params.t_ref / ratio
    low = plant.code_period(coarse, control.RAIL_MARGIN)
    high = plant.code_period(coarse, 1023 - control.RAIL_MARGIN)
    return min(low, high) <= target <= max(low, high)


# DR3: FRAMES FROM A SET START ERROR
@cocotb.test()
async def dr3_frames(dut):
    h = harness(dut)
    params = CORNERS["tt"]
    errors_mhz = (-150, -75, 0, 75, 150)
    runs = failures = unreached = missed_inside = 0
    first = None
    worst = 0.0
    for ratio in (12, 16, 18):
        coarse, _ = locked_codes(params, ratio)
        for error in errors_mhz:
            shift = 1 / (ratio * params.f_ref + error * 1e6) - params.period(coarse, 512)
            for phase in range(16):
                await h.start(params, ratio, ring_phase=phase / 16 - 0.5, seed=phase, fixed_coarse=coarse,
                              period_shift=shift)
                await h.automatic_start(ratio)
                reachable = _reach(h.plant, coarse, ratio)
                await h.calibrated(CAL_CYCLES)
                ended = h.cycle if h.history[-1]["inj_en"] else None
                runs += 1
                failed = any(row["cal_fail"] for row in h.history)
                drift = None
                if ended is not None:
                    drift = ratio * h.plant.code_period(coarse, h.history[-1]["fine"]) - params.t_ref
                    worst = max(worst, abs(drift)) if reachable else worst
                if reachable:
                    good = drift is not None and abs(drift) <= params.lock_range
                else:
                    unreached += 1
                    good = failed and ended is None
                if not good:
                    failures += 1
                    missed_inside += reachable
                    first = first or (f"N = {ratio}, {error:+d} MHz, phase {phase}, "
                                      f"{'inside' if reachable else 'outside'} the fine reach: "
                                      + (f"end drift {ps(drift)}" if drift is not None else
                                         "cal_fail" if failed else "no INJ_EN"))
    record("dr3_frames", failures == 0,
           f"{runs} runs, {unreached} with the target outside the fine reach (cal_fail expected); "
           f"{failures} missed, {missed_inside} of them inside the reach; worst end drift inside the reach "
           f"{ps(worst)} against {ps(params.lock_range)}; first miss {first or 'none'}")


# DR4: COARSE END POINTS
@cocotb.test()
async def dr4_coarse(dut):
    h = harness(dut)
    runs = 0
    first = None
    for corner, params in CORNERS.items():
        for ratio in RATIOS:
            for phase in range(4):
                await h.start(params, ratio, ring_phase=phase / 4 - 0.5, divider_state=1 + phase * 3, seed=phase)
                await h.automatic_start(ratio)
                ended = await h.calibrated(CAL_CYCLES)
                runs += 1
                coarse = h.history[-1]["coarse"]
                if ended is None or not fine_reach(params, coarse, ratio):
                    first = (f"{corner}, N = {ratio}, window phase {phase}: "
                             + ("calibration did not end" if ended is None else f"coarse {coarse} out of reach"))
                    break
            if first:
                break
        if first:
            break
    record("dr4_coarse", first is None, f"{runs} runs; first miss {first or 'none'}")
