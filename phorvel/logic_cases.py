import copy
import heapq
import json
import math
import os
import random
import subprocess
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, Timer

from phorvel import bringup as firmware
from phorvel import dac, harness, model

PERIOD_PS = 4000
HALF_PS = PERIOD_PS // 2
PS = 1e-12

CTRL, NDIV, STATUS, GAIN, UNREACHABLE, BAND, CODE = range(7)
ENABLE, CALIBRATE, HOLD, OVERRIDE = 1, 2, 4, 8
LOCKED, LOST_LOCK, CAL_DONE, BUSY, N_REFUSED, N_UNREACHABLE = (1 << bit for bit in range(6))

ACQUIRE, GEAR, TRACK = range(3)

DRIFT_LSB = 0.04                        # code movement a cycle in the drift cases
MAX_FB_EDGES = 8                        # fb up to 2 GHz, twice the fastest ring over 8

OUTPUTS = ("prdata", "band", "fine_n", "coarse_n", "n", "pfd_en", "div_en", "buf_en", "bias_en", "byp")


class CaseFailure(AssertionError):
    pass


def job():
    with open(os.environ["PHORVEL_LOGIC_JOB"]) as file:
        return json.load(file)


def job_blocks():
    return model.Blocks.from_json(job()["blocks"])


def record_result(name, passed, message, figures=None):
    path = Path(job()["results"])
    results = json.loads(path.read_text()) if path.exists() else {}
    results[name] = {"passed": passed, "message": message, "figures": figures or {}}
    path.write_text(json.dumps(results, indent=1))


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


# BENCH

class Bench:
    """Drives ref, fb, bb, psign and the bus of phorvel_ctrl, one reference cycle a step."""

    latest = None

    def __init__(self, dut, loop=None):
        Bench.latest = self
        self.dut = dut
        self.loop = loop
        self.source = self.model_cycle
        self.edge = 0
        self.start_ps = 0
        self.now_ps = 0
        self.events = []
        self.order = 0
        self.ref_shift_ps = 0
        self.bus = []
        self.bus_state = 0
        self.read_value = None
        self.records = []
        self.cycle_hooks = []
        self.coarse_mismatch = None     # (coarse count it is measured from, error of a step up in LSB)
        self.fb_level = 0

    # Time

    async def advance(self, time_ps):
        if time_ps > self.now_ps:
            await Timer(time_ps - self.now_ps, unit="ps")
            self.now_ps = time_ps

    def schedule(self, time_ps, action, value=None):
        time_ps = max(time_ps, self.now_ps + 1)
        heapq.heappush(self.events, (time_ps, self.order, action, value))
        self.order += 1

    async def run_events(self, until_ps):
        while self.events and self.events[0][0] <= until_ps:
            time_ps = self.events[0][0]
            await self.advance(time_ps)
            while self.events and self.events[0][0] == time_ps:
                _, _, action, value = heapq.heappop(self.events)
                self.apply(action, value)
        await self.advance(until_ps)

    def apply(self, action, value):
        if action == "fb":
            self.dut.fb.value = value
        elif action == "bb":
            self.dut.bb.value = value
        elif action == "psign":
            self.dut.psign.value = value
        elif action == "rst_n":
            self.dut.rst_n.value = value
        elif action == "ref_fall":
            self.dut.ref_clk.value = 0
            self.bus_step()
        elif action == "registers":
            for name, level in value.items():
                getattr(self.dut.integ, name).value = level

    # Bus

    def bus_step(self):
        """Bus signals change just after ref's falling edge, as the firmware's bus master does."""
        dut = self.dut
        if not self.bus:
            return
        write, address, data = self.bus[0]
        if self.bus_state == 0:
            dut.psel.value = 1
            dut.pwrite.value = int(write)
            dut.paddr.value = address
            dut.pwdata.value = data & 0xFFFF
            self.bus_state = 1
        elif self.bus_state == 1:
            dut.penable.value = 1
            self.bus_state = 2
        else:
            if not write:
                self.read_value = resolved(dut.prdata.value)
            dut.psel.value = 0
            dut.penable.value = 0
            dut.pwrite.value = 0
            self.bus.pop(0)
            self.bus_state = 0

    async def write(self, address, data):
        self.bus.append((True, address, data))
        while self.bus:
            await self.step()

    async def read(self, address):
        self.bus.append((False, address, 0))
        while self.bus:
            await self.step()
        return self.read_value

    # Reset

    async def reset(self, cycles=4):
        dut = self.dut
        await Timer(1, unit="ps")
        for name in ("ref_clk", "fb", "bb", "psign", "psel", "penable", "pwrite"):
            getattr(dut, name).value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.rst_n.value = 0
        await Timer(1, unit="ps")
        self.now_ps = int(get_sim_time("ps"))
        self.start_ps = self.now_ps + HALF_PS
        self.edge = 0
        for _ in range(cycles):
            await self.step()
        self.schedule(self.start_ps + (self.edge - 1) * PERIOD_PS + HALF_PS, "rst_n", 1)

    # One reference cycle

    async def step(self):
        edge_ps = self.start_ps + self.edge * PERIOD_PS + self.ref_shift_ps
        await self.run_events(edge_ps)
        self.dut.ref_clk.value = 1
        await ReadOnly()
        outputs = self.outputs()
        self.schedule(edge_ps + HALF_PS, "ref_fall")
        cycle = self.source(outputs, edge_ps)
        self.records.append(self.monitor(outputs, cycle))
        self.edge += 1
        for hook in self.cycle_hooks:
            hook(self)

    def outputs(self):
        outputs = {name: resolved(getattr(self.dut, name).value) for name in OUTPUTS}
        outputs["dac"], outputs["coarse"] = dac_code(outputs["fine_n"], outputs["coarse_n"])
        return outputs

    def monitor(self, outputs, cycle):
        dut = self.dut
        record = dict(outputs)
        record.update(edge=self.edge, locked=resolved(dut.locked.value), lock_lost=resolved(dut.lock_lost.value),
                      phase=resolved(dut.integ.phase.value), shift=resolved(dut.integ.shift.value),
                      code=resolved(dut.code.value),
                      error_s=None, f_out_hz=None)
        if cycle is not None:
            record["error_s"] = finite(cycle.error_s) if outputs["pfd_en"] else None
            record["f_out_hz"] = cycle.f_out_hz
        return record

    def model_cycle(self, outputs, edge_ps):
        if self.loop is None or None in (outputs["band"], outputs["dac"], outputs["n"], outputs["pfd_en"]):
            return None
        code = outputs["dac"]
        if self.coarse_mismatch is not None:
            reference, error = self.coarse_mismatch
            code = min(max(harness.coarse_error_code(code, outputs["coarse"], reference, error), 0), dac.CODES - 1)
        cycle = self.loop.cycle(outputs["band"], code, outputs["pfd_en"], outputs["n"],
                                self.ref_shift_ps * PS, divider_en=bool(outputs["div_en"]), byp=outputs["byp"])
        check(len(cycle.fb_rise_s) <= MAX_FB_EDGES, f"the model gave {len(cycle.fb_rise_s)} fb edges in one cycle")
        if outputs["div_en"]:
            high_ps = max(1, round(outputs["n"] / cycle.f_out_hz / PS / 2))
            for rise in cycle.fb_rise_s:
                rise_ps = edge_ps + round(rise / PS)
                self.schedule(rise_ps, "fb", 1)
                self.schedule(max(rise_ps, self.now_ps + 1) + high_ps, "fb", 0)

        # The sampler decides just after fb's rising edge.
        error = finite(cycle.error_s)
        decide_ps = edge_ps + 1 if error is None else edge_ps + max(1, round(error / PS) + 1)
        self.schedule(decide_ps, "bb", int(cycle.bb))
        self.schedule(decide_ps, "psign", int(cycle.psign))
        return cycle

    def write_trace(self, name):
        columns = ("edge", "band", "dac", "coarse", "code", "n", "pfd_en", "div_en", "buf_en", "byp", "phase", "locked",
                   "error_s")
        path = Path(job()["results"]).parent / f"trace_{name}.txt"
        with open(path, "w") as file:
            file.write("# " + " ".join(columns) + "\n")
            for record in self.records:
                error = record["error_s"]
                values = [record[column] for column in columns[:-1]]
                values.append("-" if error is None else f"{error / PS:.2f}")
                file.write(" ".join(str(value) for value in values) + "\n")

    async def run(self, cycles, until=None):
        for _ in range(cycles):
            await self.step()
            if until is not None and until(self):
                return True
        return False


def finite(value):
    return None if value is None or math.isnan(value) else value


def dac_code(fine_n, coarse_n):
    """(nominal code, coarse count) of the DAC's lines, or (None, None) while any bit is unknown."""
    if fine_n is None or coarse_n is None:
        return None, None
    levels = {pin: (fine_n >> cell) & 1 for cell, pin in enumerate(dac.FINE_PINS)}
    levels.update({pin: (coarse_n >> cell) & 1 for cell, pin in enumerate(dac.COARSE_PINS)})
    try:
        coarse, fine = dac.counts(levels)
    except ValueError as error:
        raise CaseFailure(f"DAC lines: {error}") from None
    return dac.nominal(coarse, fine), coarse


def resolved(value):
    try:
        return int(value)
    except ValueError:
        return None


def count_unknown(value):
    return sum(1 for bit in str(value) if bit not in "01")


# FIRMWARE

async def start(bench, n, gain=None, ref_shift_ps=0):
    await bench.reset()
    bench.ref_shift_ps = ref_shift_ps
    if gain is not None:
        await bench.write(GAIN, gain)
    if n != 16:
        await bench.write(NDIV, n)
    await bench.write(CTRL, ENABLE)
    return bench.edge


async def run_to_lock(bench, limit, after=0, fresh=False):
    """Runs until locked, then `after` cycles more; returns the edge of lock or None.

    With fresh, a lock still standing from before must drop first, as after an NDIV or CTRL write.
    """
    if fresh:
        dropped = await bench.run(8, until=lambda b: b.records[-1]["locked"] == 0)
        if not dropped:
            return None
    locked = await bench.run(limit, until=lambda b: b.records[-1]["locked"] == 1)
    if not locked:
        return None
    edge = bench.edge
    await bench.run(after)
    return edge


def make_loop(blocks, n, seed=0, jitter_s=None, settling=None):
    return model.Loop(blocks, n=n, seed=seed, jitter_s=jitter_s, settling=settling)


def job_settling(settings):
    return model.settling_from_json(settings["settling"]) if "settling" in settings else None


async def hold_for_settling(bench, settling, from_edge):
    """With a line table, runs on until harness.settling_cycles have passed since the last bypass opening at or
    after from_edge, and returns that opening's edge (None without a table or an opening)."""
    if settling is None:
        return None
    opened = harness.last_opening(bench.records, from_edge)
    if opened is not None:
        await bench.run(max(opened + harness.settling_cycles(settling) - bench.edge, 0))
    return opened


def settle_result(name, bench, from_edge, seconds, settling, opened, figures):
    """Records a cold start or relock. With a line table the bypass must have opened, or the run saw no
    settling at all."""
    period = PERIOD_PS * PS
    figures.update(seconds=seconds, reach_s=reach_seconds(bench, from_edge), run_s=(bench.edge - from_edge) * period,
                   opened_s=None if opened is None else (opened - from_edge) * period)
    if settling is not None and opened is None:
        figures.pop("reach_s")
        record_result(name, False, "the bypass never opened, so the lines' settling was not applied", figures)
        return
    record_result(name, seconds is not None, "" if seconds is not None else "not settled within the run", figures)


def reach_seconds(bench, from_edge):
    """The latest settle time that the record from from_edge could show, with its held stretch."""
    cycles = sum(1 for record in bench.records if record["edge"] >= from_edge)
    return max(cycles - harness.HOLD_CYCLES // 2, 0) * PERIOD_PS * PS


def settle_seconds(bench, from_edge, n=None):
    errors = [(record["edge"], record["error_s"] if (n is None or record["n"] == n) else None)
              for record in bench.records if record["edge"] >= from_edge]
    return harness.settle_time([error for _, error in errors], PERIOD_PS * PS)


# CASES

CASES = {}


def case(function):
    name = function.__name__

    async def wrapper(dut):
        try:
            figures = await function(dut)
        except CaseFailure as failure:
            record_result(name, False, str(failure))
            if Bench.latest is not None:
                Bench.latest.write_trace(name)
            raise
        except Exception as error:
            record_result(name, False, f"crashed: {type(error).__name__}: {error}")
            raise
        record_result(name, True, (figures or {}).pop("message", "met"), figures)

    wrapper.__name__ = name
    wrapper.__qualname__ = name
    CASES[name] = wrapper
    return cocotb.test()(wrapper)


@cocotb.test()
async def reset_outputs(dut):
    bench = Bench(dut)
    await bench.reset(cycles=4)
    await bench.run(2)
    unknown = sum(count_unknown(getattr(dut, name).value) for name in OUTPUTS)
    record_result("reset_outputs", unknown == 0, f"{unknown} unknown output bits", {"unknown_outputs": unknown})
    assert unknown == 0, f"{unknown} unknown output bits after reset"


@cocotb.test()
async def cold_start(dut):
    settings = job()["settings"]
    blocks = job_blocks()
    n = settings["n"]
    settling = job_settling(settings)
    bench = Bench(dut, make_loop(blocks, n, settling=settling))
    await start(bench, n)
    lock_edge = await run_to_lock(bench, harness.COLD_START_LIMIT, after=harness.HOLD_CYCLES)
    opened = await hold_for_settling(bench, settling, 0)
    seconds = settle_seconds(bench, 0, n)
    if seconds is None:
        # An unsettled run goes on to the limit, so that its reach decides the row.
        await bench.run(max(harness.COLD_START_LIMIT + harness.HOLD_CYCLES - bench.edge, 0))
        seconds = settle_seconds(bench, 0, n)
    bench.write_trace("cold_start")
    settle_result("cold_start", bench, 0, seconds, settling, opened, {"lock_edge": lock_edge})


@cocotb.test()
async def relock(dut):
    settings = job()["settings"]
    blocks = job_blocks()
    settling = job_settling(settings)
    bench = Bench(dut, make_loop(blocks, settings["n_from"], settling=settling))
    await start(bench, settings["n_from"])
    await run_to_lock(bench, harness.COLD_START_LIMIT, after=harness.HOLD_CYCLES)
    written = bench.edge
    await bench.write(NDIV, settings["n_to"])
    await run_to_lock(bench, harness.RELOCK_LIMIT, after=harness.HOLD_CYCLES, fresh=True)
    opened = await hold_for_settling(bench, settling, written)
    seconds = settle_seconds(bench, written, settings["n_to"])
    if seconds is None:
        await bench.run(max(harness.RELOCK_LIMIT + harness.HOLD_CYCLES - (bench.edge - written), 0))
        seconds = settle_seconds(bench, written, settings["n_to"])
    settle_result("relock", bench, written, seconds, settling, opened, {})


# STARTING STATE

STATE_LOCK_CYCLES = 64                  # the model's lock is its mean accumulator over these before the state


def note_accumulator(bench):
    acc = resolved(bench.dut.integ.acc.value)
    bench.records[-1]["acc"] = None if acc is None else acc / 2 ** model.TRACK_SHIFT


def start_registers(state, lock_lsb):
    """The integral path's registers for a starting state (harness.check_state) about a lock at LOCK_LSB."""
    scale = 2 ** model.TRACK_SHIFT
    registers = {"acc": round((lock_lsb + state["acc_lsb"]) * scale),
                 "extreme": round((lock_lsb + state["extreme_lsb"]) * scale)}
    for name in ("acc", "extreme"):
        check(0 <= registers[name] < 2 ** 19, f"the starting {name} lies outside the accumulator's range")
    registers.update({name: int(state[name]) for name in ("residue", "phase", "gear", "dwell", "apart", "bb_last",
                                                          "bb_q")})
    return registers


async def impose_state(bench, state, before_s):
    """Runs one cycle that takes the starting state: the model's RC node and next fb edge at its middle, and the
    integral path's registers just after ref falls, once bb has been captured, so the next edge's update reads
    them."""
    accumulators = [record.get("acc") for record in bench.records[-STATE_LOCK_CYCLES:]]
    check(len(accumulators) == STATE_LOCK_CYCLES and None not in accumulators,
          f"fewer than {STATE_LOCK_CYCLES} cycles of known accumulator before the step")
    lock = sum(accumulators) / len(accumulators)
    registers = start_registers(state, lock)
    bench.loop.impose(state["vprop_v"], before_s + state["fb_error_s"])
    edge_ps = bench.start_ps + bench.edge * PERIOD_PS + bench.ref_shift_ps
    bench.schedule(edge_ps + HALF_PS + 1, "registers", registers)
    await bench.run(1)
    return lock


@cocotb.test()
async def phase_step(dut):
    settings = job()["settings"]
    blocks = job_blocks()
    n = settings["n"]
    bench = Bench(dut, make_loop(blocks, n))
    await bench.reset()
    await bench.write(GAIN, settings["acquire_shift"] | settings.get("track_shift", 10) << 4)
    if n != 16:
        await bench.write(NDIV, n)
    await bench.write(CTRL, ENABLE | OVERRIDE | HOLD)
    await bench.write(BAND, settings["band"])
    await bench.write(CODE, settings["code"])
    await bench.write(CTRL, ENABLE | OVERRIDE)
    state = settings.get("state")
    settle = settings.get("settle_cycles", harness.STEP_SETTLE_CYCLES)
    if state is None:
        await bench.run(settle)
        before = [record["error_s"] for record in bench.records[-harness.STEP_BEFORE_CYCLES:]]
    else:
        bench.cycle_hooks.append(note_accumulator)
        await bench.run(settle - 1)
        before = [record["error_s"] for record in bench.records[-harness.STEP_BEFORE_CYCLES:]]
        check(None not in before, "a cycle without a phase comparison before the step")
        lock = await impose_state(bench, state, sum(before) / len(before))
    bench.ref_shift_ps = round(settings["step_s"] / PS)
    first = len(bench.records)
    await bench.run(settings["cycles"])
    errors = [record["error_s"] for record in bench.records[first:]]
    complete = None not in errors + before
    figures = {"errors_s": errors, "before_s": sum(before) / len(before) if complete else None,
               "shift_at_step": bench.records[first]["shift"]}
    if state is not None:
        figures["acc_from_lock_lsb"] = [record["acc"] - lock for record in bench.records[first:]]
    record_result("phase_step", complete, "" if complete else "a cycle without a phase comparison", figures)

# MODEL COPIES

def centre_hz(blocks, band):
    low, high = blocks.band_hz[band]
    return (low + high) / 2


def with_bands(blocks, bands):
    changed = copy.deepcopy(blocks)
    changed.band_hz = [list(pair) for pair in bands]
    return changed


def scaled(blocks, factor):
    """Every band's frequencies times factor, as a slower or faster ring."""
    return with_bands(blocks, [[low * factor, high * factor] for low, high in blocks.band_hz])


def spaced(blocks, about_band, factor):
    """Band steps times factor from about_band's centre, each band keeping its span as a share of f."""
    anchor = centre_hz(blocks, about_band)
    bands = []
    for band, (low, high) in enumerate(blocks.band_hz):
        centre = (low + high) / 2
        moved = anchor + factor * (centre - anchor)
        bands.append([low * moved / centre, high * moved / centre])
    return with_bands(blocks, bands)


def shifted(blocks, band, target_hz, offset):
    """The whole band table moved so that `band` is centred `offset` (a share) from target_hz."""
    return scaled(blocks, target_hz * (1 + offset) / centre_hz(blocks, band))


def nearest_bands(blocks, target_hz, tolerance=0.012):
    """Bands whose centre lies within `tolerance` (a share of the target) of the nearest one."""
    distances = [abs(centre_hz(blocks, band) - target_hz) for band in range(len(blocks.band_hz))]
    best = min(distances)
    return {band for band, distance in enumerate(distances) if distance <= best + tolerance * target_hz}


def target_hz(n):
    return n * 250e6


# CHECKS ON THE RECORDS

def first(records, test, start=0):
    for record in records[start:]:
        if test(record):
            return record
    return None


async def status(bench):
    return await bench.read(STATUS)


async def locked_start(bench, n, limit=harness.COLD_START_LIMIT):
    await start(bench, n)
    edge = await run_to_lock(bench, limit)
    check(edge is not None, f"no lock at N = {n} within {limit} cycles")
    return edge


def settle_or_fail(bench, from_edge, n, what):
    seconds = settle_seconds(bench, from_edge, n)
    check(seconds is not None, f"{what}: |error| never held under {harness.SETTLED_S / PS:.0f} ps")
    return seconds


def no_loss(bench, start=0):
    lost = first(bench.records, lambda record: record["lock_lost"] == 1, start)
    check(lost is None, f"lock lost at edge {lost['edge'] if lost else 0}")


# COLD START AT EVERY N

async def cold_start_case(dut, n):
    bench = Bench(dut, make_loop(job_blocks(), n))
    lock_edge = await locked_start(bench, n)
    await bench.run(harness.HOLD_CYCLES)
    seconds = settle_or_fail(bench, 0, n, "cold start")
    check(seconds <= 10e-6, f"settled after {seconds * 1e6:.2f} us, over 10 us")
    early = first(bench.records, lambda record: record["buf_en"] == 1)
    check(early is not None and early["edge"] >= lock_edge, f"buf_en rose before lock at {lock_edge}")
    check(bench.records[-1]["n"] == n, f"divider at {bench.records[-1]['n']}, not {n}")
    no_loss(bench)
    return {"message": f"settled {seconds * 1e6:.2f} us, locked at cycle {lock_edge}",
            "seconds": seconds, "lock_cycles": lock_edge}


def cold_start_for(n):
    async def run_case(dut):
        return await cold_start_case(dut, n)
    run_case.__name__ = f"cold_start_n{n}"
    return run_case


for _n in range(8, 17):
    globals()[f"cold_start_n{_n}"] = case(cold_start_for(_n))


# N OUT OF REACH

@case
async def unreachable_n(dut):
    # The top band at code 511 reaches 2 % under 4.0 GHz, so N = 16 cannot be reached and no other N is lost.
    blocks = job_blocks()
    blocks = scaled(blocks, 4.0e9 / 1.02 / blocks.band_hz[15][1])
    bench = Bench(dut, make_loop(blocks, 12))
    await locked_start(bench, 12)
    flags = await bench.read(UNREACHABLE)
    check(flags == 1 << 8, f"UNREACHABLE reads {flags:#05x}, not 0x100")
    before = dict(bench.records[-1])
    written = bench.edge
    await bench.write(NDIV, 16)
    state = await status(bench)
    check(state & N_REFUSED and state & N_UNREACHABLE, f"STATUS {state:#04x} does not flag the refused N")
    check(await bench.read(NDIV) == 12, "NDIV changed by a refused write")
    await bench.run(300)
    for record in bench.records[written:]:
        for name in ("n", "band", "pfd_en", "buf_en", "locked"):
            check(record[name] == before[name], f"{name} moved at edge {record['edge']} after the refused write")
    no_loss(bench)
    return {"message": "N = 16 flagged and refused, N = 12 held"}


# BANDS AROUND THE TARGET (R1)

@case
async def bands_near_target(dut):
    nominal = job_blocks()
    n = 12
    misses = []
    for offset in (-0.12, -0.06, 0.06, 0.12):
        blocks = shifted(nominal, 8, target_hz(n), offset)
        bench = Bench(dut, make_loop(blocks, n))
        await start(bench, n)
        await bench.run(harness.COLD_START_LIMIT, until=lambda b: b.records[-1]["pfd_en"] == 1)
        live = [record["edge"] for record in bench.records[:-1] if record["pfd_en"]]
        check(not live, f"pfd_en high at edge {live[0] if live else 0} during settle or sweep")
        band = bench.records[-1]["band"]
        if band not in nearest_bands(blocks, target_hz(n)):
            misses.append(f"{offset:+.0%}: band {band}, nearest {sorted(nearest_bands(blocks, target_hz(n)))}")
        edge = await run_to_lock(bench, harness.COLD_START_LIMIT)
        if edge is None:
            misses.append(f"{offset:+.0%}: no lock")

    # N = 16 1 % and 3 % beyond the top band: flagged, and the loop stays open
    for short in (0.01, 0.03):
        blocks = scaled(nominal, 4.0e9 / (1 + short) / nominal.band_hz[15][1])
        bench = Bench(dut, make_loop(blocks, 16))
        await start(bench, 16)
        await bench.run(harness.COLD_START_LIMIT, until=lambda b: b.records[-1]["locked"] == 1)
        flags = await bench.read(UNREACHABLE)
        if not flags & 1 << 8 or bench.records[-1]["locked"]:
            misses.append(f"N = 16 {short:.0%} out of reach: UNREACHABLE {flags:#05x}")
    check(not misses, "; ".join(misses))
    return {"message": "nearest band at -12, -6, +6, +12 %; N = 16 flagged 1 and 3 % out"}


# WINDOW PHASE (R6)

@case
async def window_phase(dut):
    nominal = job_blocks()
    n = 16
    blocks = shifted(nominal, 8, target_hz(n), 0.005)
    expected = nearest_bands(blocks, target_hz(n))
    misses = []
    for phase in range(8):
        bench = Bench(dut, make_loop(blocks, n, seed=phase))
        await start(bench, n, ref_shift_ps=phase * PERIOD_PS // 8)
        await bench.run(harness.COLD_START_LIMIT, until=lambda b: b.records[-1]["pfd_en"] == 1)
        band = bench.records[-1]["band"]
        if band not in expected:
            misses.append(f"phase {phase}/8: band {band}")
    check(not misses, f"expected band {sorted(expected)}: " + "; ".join(misses))
    return {"message": f"band {sorted(expected)} at 8 window phases"}


# DRIFT AND BAND HOP (R7)

async def drift_case(dut, factor):
    n = 12
    blocks = spaced(job_blocks(), 0, factor)
    bench = Bench(dut, make_loop(blocks, n))
    await locked_start(bench, n)
    # Tracking at 2^-3 lets the drift reach the hop in thousands of cycles rather than millions. The drift
    # moves the code 0.04 LSB a cycle, a third of that gear's slew, so bb stays mixed.
    await bench.write(GAIN, 0x30)
    band = bench.records[-1]["band"]
    code = bench.records[-1]["code"]
    low, high = blocks.band_hz[band]
    rate = DRIFT_LSB * (high - low) / ((low + high) / 2) / 511
    limit = round((480 - code + 40) / DRIFT_LSB)

    def drift(b):
        b.loop.blocks = scaled(blocks, 1 - rate * (b.edge - start_edge))

    start_edge = bench.edge
    bench.cycle_hooks.append(drift)
    hopped = await bench.run(limit, until=lambda b: b.records[-1]["band"] != band)
    check(hopped, f"no band hop while the code drifted from {code}")
    bench.cycle_hooks.clear()
    hop_edge = bench.edge
    check(bench.records[-1]["band"] == band + 1, f"band went {band} -> {bench.records[-1]['band']}")
    await bench.run(1)
    check(not bench.records[-1]["locked"], "locked stayed set through the hop")
    relocked = await run_to_lock(bench, harness.RELOCK_LIMIT * 2, after=harness.HOLD_CYCLES)
    check(relocked is not None, "no lock after the hop")
    errors = [record["error_s"] for record in bench.records[hop_edge:] if record["error_s"] is not None]
    peak = abs(harness.worst(errors))
    seconds = settle_or_fail(bench, hop_edge, n, "after the hop")
    no_loss(bench)
    return {"message": f"hop {band} -> {band + 1}, peak {peak / PS:.0f} ps, back under 20 ps in "
                       f"{seconds * 1e6:.2f} us", "peak_s": peak, "seconds": seconds}


@case
async def drift_step_0p6(dut):
    return await drift_case(dut, 0.6)


@case
async def drift_step_1p8(dut):
    return await drift_case(dut, 1.8)


# COARSE STEP IN LOCK

COARSE_DRIFT_LSB = 0.0004               # code movement a cycle, under half the tracking gear's slew
COARSE_PEAK_S = harness.SETTLED_S
COARSE_SWAP_LIMIT = 8192                # cycles from the first swap for the new count to hold

# Worst coarse error of the DAC bench over its 20 mismatch samples, schematic, at -40 C, in the DAC bench's sign
COARSE_WORST_LSB = (
    ("tt", -4.8882),                    # signoff sim signoff/phorvel.toml dac --corner tt --at temp=-40
    ("ss", -4.8635),                    # signoff sim signoff/phorvel.toml dac --corner ss --at temp=-40
    ("ff", -4.8975),                    # signoff sim signoff/phorvel.toml dac --corner ff --at temp=-40
)


async def coarse_swap_run(dut, blocks, n, error_lsb, upward):
    """Locks at n, drifts the ring until the fine count leaves its middle upward or downward, and checks the
    dithered coarse swap with error_lsb (the DAC bench's sign) on the step."""
    bench = Bench(dut, make_loop(blocks, n))
    lock_edge = await locked_start(bench, n)
    await bench.run(harness.HOLD_CYCLES)
    start = bench.records[-1]
    coarse = start["coarse"]
    fine = start["dac"] - dac.COARSE_STEP * coarse
    band = start["band"]
    bench.coarse_mismatch = (coarse, error_lsb)

    # A slower ring raises the code.
    low, high = blocks.band_hz[band]
    rate = COARSE_DRIFT_LSB * (high - low) / ((low + high) / 2) / 511 * (1 if upward else -1)
    limit = round(dac.FINE_CELLS / COARSE_DRIFT_LSB)
    start_edge = bench.edge

    def drift(b):
        b.loop.blocks = scaled(blocks, 1 - rate * (b.edge - start_edge))

    bench.cycle_hooks.append(drift)
    stepped = await bench.run(limit, until=lambda b: b.records[-1]["coarse"] != coarse)
    check(stepped, f"no coarse step while the code drifted from fine count {fine}")
    step_edge = bench.records[-1]["edge"]
    target = bench.records[-1]["coarse"]
    held = 0

    # The swap is dithered in, so the step is over only once the new count has held for a while.
    def settled(b):
        nonlocal held
        held = held + 1 if b.records[-1]["coarse"] == target else 0
        return held >= harness.HOLD_CYCLES * 2

    ended = await bench.run(COARSE_SWAP_LIMIT, until=settled)
    bench.cycle_hooks.clear()
    check(ended, f"the coarse count did not settle at {target} within {COARSE_SWAP_LIMIT} cycles")

    after = bench.records[step_edge:]
    try:
        first, end, moved_to = harness.coarse_swap([record["coarse"] for record in bench.records[step_edge - 1:]],
                                                   coarse)
    except ValueError as error:
        raise CaseFailure(str(error)) from None
    check(moved_to == coarse + (1 if upward else -1), f"coarse count went {coarse} -> {moved_to} against the drift")
    check(all(record["band"] == band for record in after), "the band hopped")
    check(all(record["locked"] == 1 for record in bench.records[lock_edge:]), "locked fell")
    no_loss(bench, lock_edge)
    state = await status(bench)
    check(not state & LOST_LOCK, "lost_lock set")
    errors = [(abs(record["error_s"]), record["edge"]) for record in after if record["error_s"] is not None]
    check(errors, "no phase error recorded after the coarse step")
    peak, peak_edge = max(errors)
    return {"from": coarse, "to": moved_to, "step_edge": step_edge, "swap_cycles": end - first,
            "peak_s": peak, "peak_after": peak_edge - step_edge}


@case
async def coarse_step(dut):
    n = 12
    blocks = job_blocks()
    runs = job()["settings"].get("coarse_runs")
    if runs is None:
        runs = [[corner, sign * abs(worst), upward] for corner, worst in COARSE_WORST_LSB for upward in (True, False)
                for sign in (-1, 1)]
    results = []
    peaks = []
    misses = []
    for corner, error, upward in runs:
        # A negative error drives the code past the old count's cells, where the old count clips. A positive one
        # moves it back towards the other threshold instead.
        side = "past the old cells" if harness.past_old_cells(error, upward) else "towards the other threshold"
        label = f"{corner} {error:+.2f} LSB {'up' if upward else 'down'}, {side}"
        try:
            run = await coarse_swap_run(dut, blocks, n, error, upward)
        except CaseFailure as failure:
            misses.append(f"{label}: {failure}")
            continue
        results.append(f"{label}: coarse {run['from']} -> {run['to']} at cycle {run['step_edge']}, dithered over "
                       f"{run['swap_cycles']} cycles, peak {run['peak_s'] / PS:.1f} ps {run['peak_after']} cycles "
                       "after the first swap")
        peaks.append(run["peak_s"])
        if run["peak_s"] >= COARSE_PEAK_S:
            misses.append(results[-1])
    check(not misses, "; ".join(misses))
    worst = max(range(len(peaks)), key=peaks.__getitem__)
    return {"message": f"worst {results[worst]}; " + "; ".join(results) + "; no loss", "peak_s": peaks[worst]}


# FB DITHER IN LOCK (R9)

@case
async def fb_dither(dut):
    n = 16
    bench = Bench(dut, make_loop(job_blocks(), n))
    await locked_start(bench, n)
    noise = random.Random(9)
    lock_edge = bench.edge

    # fb edges within 3 ps of ref's rising edge, each scheduled a cycle ahead so that early ones come early
    def dithered(outputs, edge_ps):
        offset = noise.randint(-3, 3)
        rise = edge_ps + PERIOD_PS + offset
        bench.schedule(rise, "fb", 1)
        bench.schedule(rise + HALF_PS, "fb", 0)
        late = int(offset > 0 or (offset == 0 and noise.random() < 0.5))
        bench.schedule(rise + 1, "bb", late)
        bench.schedule(rise + 1, "psign", late)
        return None

    bench.source = dithered
    await bench.run(200 * 64)
    dropped = first(bench.records, lambda record: not record["locked"], lock_edge)
    check(dropped is None, f"locked fell at edge {dropped['edge'] if dropped else 0}")
    state = await status(bench)
    check(not state & LOST_LOCK, "lost_lock set")
    return {"message": "200 windows, locked held, no loss"}


# BACK-TO-BACK NDIV (R12)

@case
async def ndiv_back_to_back(dut):
    bench = Bench(dut, make_loop(job_blocks(), 12))
    await locked_start(bench, 12)
    await bench.run(100)
    table = bench.dut.bandcal
    entry_13 = (resolved(table.table_band[5].value), resolved(table.table_code[5].value))
    locked_code = bench.records[-1]["code"]
    first_write = bench.edge
    await bench.write(NDIV, 13)
    await bench.run(60)
    await bench.write(NDIV, 14)
    check((bench.edge - first_write) * PERIOD_PS * PS <= 0.5e-6, "writes spread over 0.5 us")
    check(await run_to_lock(bench, harness.COLD_START_LIMIT, fresh=True) is not None, "no lock at N = 14")
    stored_12 = (resolved(table.table_band[4].value), resolved(table.table_code[4].value))
    now_13 = (resolved(table.table_band[5].value), resolved(table.table_code[5].value))
    check(now_13 == entry_13, f"N = 13 entry changed from {entry_13} to {now_13} while unlocked")
    check(abs(stored_12[1] - locked_code) <= 2, f"N = 12 stored code {stored_12[1]}, locked at {locked_code}")
    written = bench.edge
    await bench.write(NDIV, 13)
    check(await run_to_lock(bench, harness.COLD_START_LIMIT, after=harness.HOLD_CYCLES, fresh=True) is not None,
          "no lock back at N = 13")
    seconds = settle_or_fail(bench, written, 13, "return to N = 13")
    check(seconds <= 2e-6, f"return to N = 13 settled in {seconds * 1e6:.2f} us, over 2 us")
    return {"message": f"N = 13 entry kept, back in {seconds * 1e6:.2f} us", "seconds": seconds}


# BUFFER ENABLE (R13, S6)

@case
async def buffer_enable(dut):
    n = 16
    bench = Bench(dut, make_loop(job_blocks(), n))
    lock_edge = await locked_start(bench, n)
    await bench.run(100)
    early = first(bench.records, lambda record: record["buf_en"] == 1)
    check(early is not None, "buf_en never rose")
    check(early["edge"] >= lock_edge, f"buf_en rose at edge {early['edge']}, lock at {lock_edge}")
    recalibrated = bench.edge
    await bench.write(CTRL, ENABLE | CALIBRATE)
    relock = await run_to_lock(bench, harness.COLD_START_LIMIT, after=4, fresh=True)
    check(relock is not None, "no lock after the recalibration")
    sweep = [record for record in bench.records[recalibrated:] if record["n"] == 8 and not record["pfd_en"]]
    check(sweep, "no sweep after the calibrate write")
    driven = [record["edge"] for record in sweep if record["buf_en"]]
    check(not driven, f"buf_en high during the sweep at edge {driven[0] if driven else 0}")
    back = first(bench.records, lambda record: record["buf_en"] == 1, sweep[0]["edge"])
    check(back is not None and back["edge"] >= relock - 1, "buf_en back before lock")
    return {"message": "buf_en low until lock, and through the recalibration sweep"}


# FB LATE AT RELEASE (S3)

@case
async def late_release(dut):
    # fb comes 2 ns later than it should after the divider's restart, with the code the sweep found.
    n = 16
    blocks = copy.deepcopy(job_blocks())
    blocks.divider_delay_s += 2e-9
    bench = Bench(dut, make_loop(blocks, n))
    await start(bench, n)
    await bench.run(harness.COLD_START_LIMIT, until=lambda b: b.records[-1]["pfd_en"] == 1)
    release = bench.edge
    edge = await run_to_lock(bench, harness.COLD_START_LIMIT, after=harness.HOLD_CYCLES)
    check(edge is not None, "no lock with fb 2 ns late at release")
    seconds = settle_or_fail(bench, 0, n, "late release")
    check(seconds <= 10e-6, f"settled after {seconds * 1e6:.2f} us")
    phases = [record["phase"] for record in bench.records[release:edge]]
    return {"message": f"settled {seconds * 1e6:.2f} us from reset, {phases.count(ACQUIRE)} cycles in acquisition",
            "seconds": seconds}


# HEATED AFTER CALIBRATION (S4)

@case
async def heated_change(dut):
    cold = job_blocks()
    hot = scaled(cold, 0.8)
    bench = Bench(dut, make_loop(cold, 9))
    await locked_start(bench, 9)
    bench.loop.blocks = hot
    check(await run_to_lock(bench, harness.COLD_START_LIMIT) is not None, "no lock at N = 9 once heated")
    band_9 = bench.records[-1]["band"]
    written = bench.edge
    await bench.write(NDIV, 8)
    edge = await run_to_lock(bench, harness.COLD_START_LIMIT, after=harness.HOLD_CYCLES, fresh=True)
    check(edge is not None, "no lock at N = 8 once heated")
    seconds = settle_or_fail(bench, written, 8, "heated change to N = 8")
    state = await status(bench)
    check(not state & N_UNREACHABLE, "N = 8 flagged unreachable")
    return {"message": f"N = 9 band {band_9}, N = 8 band {bench.records[-1]['band']}, settled in "
                       f"{seconds * 1e6:.2f} us", "seconds": seconds}


# LONG NOISY LOCK (S5)

@case
async def long_lock(dut):
    n = 16
    blocks = job_blocks()
    bench = Bench(dut, make_loop(blocks, n, seed=5, jitter_s=harness.BUDGET_JITTER_S))
    lock_edge = await locked_start(bench, n)
    await bench.run(harness.LONG_LOCK_CYCLES)
    dropped = first(bench.records, lambda record: not record["locked"], lock_edge)
    check(dropped is None, f"locked fell at edge {dropped['edge'] if dropped else 0}")
    state = await status(bench)
    check(not state & LOST_LOCK, "lost_lock set")
    return {"message": f"{harness.LONG_LOCK_CYCLES} cycles at {harness.BUDGET_JITTER_S / PS:.1f} ps rms, "
                       "no loss"}


# FILTER BYPASS (Q3, Q10)

@case
async def bypass_settle(dut):
    n = 16
    bench = Bench(dut, make_loop(job_blocks(), n))
    lock_edge = await locked_start(bench, n)
    await bench.run(harness.HOLD_CYCLES)
    records = bench.records
    release = first(records, lambda record: record["pfd_en"] == 1)
    opened = first(records, lambda record: record["byp"] == 0)
    tracking = first(records, lambda record: record["phase"] == TRACK, release["edge"])
    check(all(record["byp"] == 1 for record in records[:release["edge"]]), "bypass open before the release")
    check(opened is not None and opened["edge"] < tracking["edge"], "bypass not opened before tracking")
    check(all(record["byp"] == 0 for record in records[opened["edge"]:]), "bypass closed again in lock")
    check(lock_edge > opened["edge"], "locked before the bypass opened")
    seconds = settle_or_fail(bench, opened["edge"], n, "after the bypass opened")
    return {"message": f"bypass opened at cycle {opened['edge']}, tracking at {tracking['edge']}, settled "
                       f"{seconds * 1e6:.2f} us after", "seconds": seconds}


# EVERY STEP OF ONE IN N (R10)

@case
async def relock_steps(dut):
    bench = Bench(dut, make_loop(job_blocks(), 8))
    await locked_start(bench, 8)
    await bench.run(harness.HOLD_CYCLES)
    times = {}
    misses = []
    for n_from, n_to in list(zip(range(8, 16), range(9, 17))) + list(zip(range(16, 8, -1), range(15, 7, -1))):
        written = bench.edge
        await bench.write(NDIV, n_to)
        edge = await run_to_lock(bench, harness.COLD_START_LIMIT, after=harness.HOLD_CYCLES, fresh=True)
        seconds = settle_seconds(bench, written, n_to)
        times[f"{n_from}-{n_to}"] = seconds
        if edge is None or seconds is None or seconds > 2e-6:
            misses.append(f"{n_from} -> {n_to}: " + ("no lock" if seconds is None else f"{seconds * 1e6:.2f} us"))
    no_loss(bench)
    check(not misses, "; ".join(misses))
    slowest = max(times, key=times.get)
    return {"message": f"16 steps, slowest {slowest} in {times[slowest] * 1e6:.2f} us", "seconds": times}


# GEAR HAND-OVER

HANDOVER_N = tuple(range(8, 17))
HANDOVER_TRACK_CYCLES = 3072            # tracking run on after the hand-over
SETTLED_CYCLES = 1024                   # the settled code is the accumulator's mean over the last of these


async def handover_records(dut, blocks, n):
    """Cold start without sampler jitter, then a long stretch of tracking, with the accumulator on each record."""
    bench = Bench(dut, make_loop(blocks, n, jitter_s=0.0))
    bench.cycle_hooks.append(note_accumulator)
    await start(bench, n)
    tracking = await bench.run(harness.COLD_START_LIMIT,
                               until=lambda b: b.records[-1]["pfd_en"] == 1 and b.records[-1]["phase"] == TRACK)
    check(tracking, f"N = {n}: no tracking within {harness.COLD_START_LIMIT} cycles")
    await bench.run(HANDOVER_TRACK_CYCLES)
    return bench.records


@case
async def gear_handover(dut):
    blocks = job_blocks()
    rows = []
    table = []
    for n in HANDOVER_N:
        records = await handover_records(dut, blocks, n)
        tail = records[-2 * SETTLED_CYCLES:]
        check(len(tail) == 2 * SETTLED_CYCLES and all(record.get("phase") == TRACK for record in tail),
              f"N = {n}: the integral path is not tracking over the last {2 * SETTLED_CYCLES} cycles")
        settled, drift = harness.settled_code(records, SETTLED_CYCLES)
        starts = harness.gear_starts(records)
        check(starts and starts[-1][1] == model.TRACK_SHIFT, f"N = {n}: no hand-over to tracking")
        last_gear, _, acc = starts[-1]
        bound = harness.handover_bound(model.gains(blocks, n)["g"], last_gear)
        check(abs(drift) < bound / 4, f"N = {n}: the settled code still moved {drift:+.4f} LSB")
        rows.append((n, acc - settled, bound))
        table.append(f"N={n} " + " ".join(f"{after}:{acc - settled:+.4f}" for _, after, acc in starts))
    n, error, bound = harness.worst_share(rows)
    summary = (f"error into tracking worst at N = {n}, {error:+.4f} LSB against {bound:.4f}; code error at "
               "each gear's start (shift:LSB) " + ", ".join(table))
    misses = [f"N = {row_n} {row_error:+.4f} LSB" for row_n, row_error, row_bound in rows if abs(row_error) > row_bound]
    check(not misses, "error into tracking beyond half the last gear's peak: " + "; ".join(misses) + "; " + summary)
    return {"message": summary, "worst_lsb": abs(error), "bound_lsb": bound}


# N CHANGE WITH THE LINES SETTLING (W1)

SETTLING_N = (16, 15)
SETTLING_TRACK_CYCLES = 7500            # 30 us
SETTLING_CORNER = "ss"                  # the largest move of the three


@case
async def settling_n_change(dut):
    blocks = job_blocks()
    settling = model.LINE_SETTLING[SETTLING_CORNER]
    n_from, n_to = SETTLING_N
    bench = Bench(dut, model.Loop(blocks, n=n_from, settling=settling))
    await locked_start(bench, n_from)
    await bench.run(harness.HOLD_CYCLES)
    written = bench.edge
    await bench.write(NDIV, n_to)
    lock_edge = await run_to_lock(bench, harness.COLD_START_LIMIT, fresh=True)
    check(lock_edge is not None, f"no lock at N = {n_to} within {harness.COLD_START_LIMIT} cycles")
    opened = first(bench.records, lambda record: record["byp"] == 0 and record["pfd_en"] == 1, written)
    check(opened is not None, "bypass not opened after the change")
    start = bench.edge
    await bench.run(SETTLING_TRACK_CYCLES)
    tracked = bench.records[start:]
    check(all(record["phase"] == TRACK for record in tracked), "the integral path left tracking")
    dropped = first(tracked, lambda record: not record["locked"])
    check(dropped is None, f"locked fell at edge {dropped['edge'] if dropped else 0}")
    no_loss(bench, written)
    state = await status(bench)
    check(not state & LOST_LOCK, "lost_lock set")
    shift = model.settling_shift_lsb(settling, (bench.edge - opened["edge"]) * PERIOD_PS * PS)
    move = tracked[-1]["code"] - tracked[0]["code"]
    return {"message": f"N = {n_from} to {n_to}, {SETTLING_CORNER} settling, bypass opened at cycle {opened['edge']}, "
                       f"{SETTLING_TRACK_CYCLES} cycles tracked in lock, lines moved the ring {shift:+.2f} LSB, "
                       f"code {move:+d} over the run", "shift_lsb": shift}


# BRING-UP PROGRAM

BRINGUP_ACCESS_LIMIT = 32768            # above the program's own poll limits over the whole sequence


async def carry_program(bench, process, output, accesses, times):
    """Carries each bus access of the program to the logic and each read's data back, and notes the reference
    cycles of every wait that a report line closes."""
    locked = lambda status: status & firmware.LOCKED
    unlocked = lambda status: not status & firmware.LOCKED
    while True:
        line = process.stdout.readline()
        if not line:
            return
        line = line.rstrip("\n")
        output.append(line)
        try:
            kind, *rest = firmware.parse_line(line)
        except firmware.BringupError as error:
            raise CaseFailure(f"program output: {error}") from None
        if kind in ("W", "R"):
            check(len(accesses) < BRINGUP_ACCESS_LIMIT, f"over {BRINGUP_ACCESS_LIMIT} bus accesses")
        if kind == "W":
            await bench.write(*rest)
            accesses.append((bench.edge, kind, rest[0], rest[1]))
        elif kind == "R":
            value = await bench.read(rest[0])
            check(value is not None, f"register {rest[0]} read with unknown bits")
            accesses.append((bench.edge, kind, rest[0], value))
            try:
                process.stdin.write(f"{value:#06x}\n")
                process.stdin.flush()
            except BrokenPipeError:
                raise CaseFailure("the program stopped before taking its read data") from None
        elif kind == "calibrated":
            enabled = firmware.last_write(accesses, firmware.CTRL, firmware.ENABLE)
            times["calibration"] = firmware.cycles_to(
                accesses, enabled, lambda status: status & firmware.CAL_DONE and not status & firmware.BUSY,
                lambda status: status & firmware.BUSY or not status & firmware.CAL_DONE)
        elif kind == "start":
            enabled = firmware.last_write(accesses, firmware.CTRL, firmware.ENABLE)
            times["start"] = firmware.cycles_to(accesses, enabled, locked, unlocked)
        elif kind == "step":
            written = firmware.last_write(accesses, firmware.NDIV)
            times[f"{rest[0]['from']}-{rest[0]['n']}"] = firmware.cycles_to(accesses, written, locked, unlocked)


async def bringup_run(bench, folder, label):
    """Runs the program once on the bench's bus; returns its report and the reference cycles of its waits."""
    output, accesses, times = [], [], {}
    with open(folder / f"bringup_{label}_stderr.txt", "w") as errors:
        process = subprocess.Popen([str(firmware.PROGRAM)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                   stderr=errors, text=True, bufsize=1)
        try:
            await carry_program(bench, process, output, accesses, times)
        finally:
            if process.poll() is None:
                process.kill()
            exit_code = process.wait()
            (folder / f"bringup_{label}_output.txt").write_text("".join(line + "\n" for line in output))

    try:
        report = firmware.read_report(output)
    except firmware.BringupError as error:
        raise CaseFailure(f"{label} run, program output: {error}") from None
    misses = firmware.check_report(report)
    if exit_code != 0:
        misses.append(f"the program exited with {exit_code}")
    missing = [name for name, cycles in times.items() if cycles is None]
    if missing:
        misses.append(f"no lock seen on the bus for {', '.join(missing)}")
    check(not misses, f"{label} run: " + "; ".join(misses))
    return report, times


@case
async def bringup(dut):
    # The program runs once after a reset of the logic and once more straight after, so the second run starts
    # from a locked loop and a kept table, which it must sweep again.
    check(firmware.PROGRAM.is_file(), f"{firmware.PROGRAM} is not built (make bringup)")
    bench = Bench(dut, make_loop(job_blocks(), firmware.START_N))
    await bench.reset()
    folder = Path(job()["results"]).parent
    report, times = await bringup_run(bench, folder, "reset")
    again, times_again = await bringup_run(bench, folder, "again")
    check(bench.records[-1]["n"] == firmware.STEP_SEQUENCE[-1], f"divider at {bench.records[-1]['n']} at the end")
    no_loss(bench)

    steps = {name: cycles for name, cycles in times.items() if "-" in name}
    slowest = max(steps, key=steps.get)
    us = PERIOD_PS * PS * 1e6
    return {"message": f"calibrated {times['calibration']} cycles and locked at N = {firmware.START_N} "
                       f"{times['start']} cycles ({times['start'] * us:.2f} us) after the enable write; "
                       f"{len(steps)} steps, slowest {slowest} locked {steps[slowest]} cycles "
                       f"({steps[slowest] * us:.2f} us) after the NDIV write; cycles to lock a step: "
                       + ", ".join(f"{name} {cycles}" for name, cycles in steps.items())
                       + f"; run again with the table kept: calibrated {times_again['calibration']}, locked "
                       f"{times_again['start']} cycles after the calibrate write, slowest step "
                       f"{max(value for name, value in times_again.items() if '-' in name)} cycles",
            "calibration_cycles": times["calibration"], "accesses": report.accesses,
            "start": dict(report.start, cycles=times["start"]),
            "steps": {f"{step['from']}-{step['n']}": dict(step, cycles=times[f"{step['from']}-{step['n']}"])
                      for step in report.steps},
            "again": {"calibration_cycles": times_again["calibration"], "start_cycles": times_again["start"],
                      "accesses": again.accesses}}

CASE_NAMES = [name for name in CASES]
assert CASE_NAMES == harness.CASE_NAMES, "the harness lists the cases in another order"
