import dataclasses
import heapq
import re
import shutil
import threading
import time as clock
from concurrent.futures import Future
from pathlib import Path

import numpy as np

from . import divider_bench, pump_bench, ring_bench, sampler_bench, spice
from .model import PARTS, Blocks

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

F_REF = 250e6
MODULI = (8, 10, 12, 14, 16)  # where K_p and the LSB are measured
GAIN_CODES = (224, 288)
GAIN_MID_CODE = 256
GAIN_CYCLES = 20
# 20 ps, because the PFD's reset at ff is near 30 ps, and below the first width the model's slope runs
# straight from zero, which cut g at ff by about 7 %
CHARGE_WIDTHS_S = (20e-12, 30e-12, 40e-12, 50e-12, 70e-12, 100e-12, 150e-12, 200e-12, 300e-12, 500e-12)
LOCK_OFFSETS_S = (-4e-12, 0.0, 4e-12)  # about the sampler's offset, where the loop settles
DIVIDER_GHZ = 4.0
DRIVE_OHMS = 1e3  # the bench's own source resistance, not scaled with the corner
RC_HOLD_S = 2.5e-9
RC_FIT_START_S = 60e-12  # after the drive's edge
RC_FIT_FLOOR = 0.01  # of the step


class MeasurementError(RuntimeError):
    pass


# DECK TEMPLATES

def fill(template, corner, params=None, seed=None, prefix="xpll"):
    """A deck from one of the templates in benches/: the corner's header and cells in place of header.spice
    and cells.spice, .param values replaced, and with a seed the instances under '* BLOCKS' given their
    mismatch draw."""
    text = Path(template).read_text()
    for name, path in (("header.spice", corner.header), ("cells.spice", corner.netlist)):
        pattern = re.compile(rf"^\.include {re.escape(name)}$", re.M)
        text, count = pattern.subn(f".include {path}", text)
        if count != 1:
            raise MeasurementError(f"{template}: '.include {name}' found {count} times")

    for name, value in (params or {}).items():
        pattern = re.compile(rf"^(\.param\b.*?\b{re.escape(name)}=)\S+", re.M)
        text, count = pattern.subn(lambda match: match.group(1) + f"{value:.6e}", text)
        if count != 1:
            raise MeasurementError(f"{template}: .param {name} found {count} times")

    if seed is not None:
        lines = text.splitlines()
        try:
            start = lines.index("* BLOCKS") + 1
        except ValueError:
            raise MeasurementError(f"{template}: no '* BLOCKS' section") from None
        stop = start
        while stop < len(lines) and lines[stop].strip():
            stop += 1
        definitions, top = spice.Netlist(corner.netlist.read_text()).with_mismatch(lines[start:stop], seed, prefix)
        include = next(index for index, line in enumerate(lines) if line == f".include {corner.netlist}")
        lines = lines[:include + 1] + [definitions] + lines[include + 1:start] + top + lines[stop:]
        text = "\n".join(lines) + "\n"
    return text


# RUN FOLDERS AND SCHEDULING

def subfolder(corner, folder, name):
    """A corner whose run folder is FOLDER/NAME, with the corner's .spiceinit, so that each ngspice process
    has its own folder."""
    path = Path(folder) / name
    path.mkdir(parents=True, exist_ok=True)
    init = Path(corner.folder) / ".spiceinit"
    if init.exists() and init.resolve() != (path / ".spiceinit").resolve():
        shutil.copyfile(init, path / ".spiceinit")
    return dataclasses.replace(corner, folder=path)


class Pool:
    """Up to JOBS tasks at once, the lowest priority number first. Each task runs one ngspice process at a
    time. The seconds each task ran are summed by its label."""

    def __init__(self, jobs):
        if jobs < 1:
            raise ValueError("jobs must be at least 1")
        self.seconds = {}
        self.queue = []
        self.count = 0
        self.lock = threading.Condition()
        self.closed = False
        self.workers = [threading.Thread(target=self._work, daemon=True) for _ in range(jobs)]
        for worker in self.workers:
            worker.start()

    def submit(self, priority, function, *args, label=None):
        future = Future()
        with self.lock:
            heapq.heappush(self.queue, (priority, self.count, future, (function, label or function.__name__), args))
            self.count += 1
            self.lock.notify()
        return future

    def _work(self):
        while True:
            with self.lock:
                while not self.queue and not self.closed:
                    self.lock.wait()
                if not self.queue:
                    return
                _, _, future, (function, label), args = heapq.heappop(self.queue)
            if not future.set_running_or_notify_cancel():
                continue
            started = clock.monotonic()
            try:
                future.set_result(function(*args))
            except BaseException as error:
                future.set_exception(error)
            with self.lock:
                self.seconds[label] = self.seconds.get(label, 0.0) + clock.monotonic() - started

    def close(self, cancel=False):
        with self.lock:
            if cancel:
                for _, _, future, _, _ in self.queue:
                    future.cancel()
                self.queue = []
            self.closed = True
            self.lock.notify_all()
        for worker in self.workers:
            worker.join()


# RING, BAND BANK AND DAC

def ring_points(corner, points, seed, name, cycles=14):
    """Frequency of each (band, code, vprop) point, through the ring bench's deck."""
    try:
        results = ring_bench.measure(corner, points, name, seed, "xpll" if seed is not None else "", memo=True,
                                     cycles=cycles)
    except SystemExit as error:
        raise MeasurementError(f"{name}: {error}") from None
    return [frequency for frequency, _ in results]


def split(points, parts):
    return [points[start::parts] for start in range(parts)]


def gain_points(band_hz, rest, step):
    """For each modulus, the band that holds n*f_ref nearest its middle, and the points that give K_p and the
    LSB there."""
    points = []
    for modulus in MODULI:
        target = modulus * F_REF
        inside = [band for band, (low, high) in enumerate(band_hz) if low <= target <= high]
        if not inside:
            raise MeasurementError(f"no band reaches {target / 1e9:.2f} GHz for N = {modulus}")
        band = min(inside, key=lambda one: abs(sum(band_hz[one]) / 2 - target))
        points += [(band, GAIN_CODES[0], rest), (band, GAIN_CODES[1], rest),
                   (band, GAIN_MID_CODE, rest + step), (band, GAIN_MID_CODE, rest - step)]
    return points


def gain_tables(points, frequencies, step):
    """(f, K_p) and (f, Hz per LSB) from the gain points, four a modulus, in rising order of f."""
    if len(points) != len(frequencies) or len(points) % 4:
        raise MeasurementError("gain points and frequencies do not pair up in fours")
    kp, lsb = {}, {}
    for index in range(0, len(points), 4):
        low, high, faster, slower = frequencies[index:index + 4]
        if not (high > low and faster > slower):
            raise MeasurementError(f"band {points[index][0]}: frequency does not rise with code and vprop")
        kp[(faster + slower) / 2] = (faster - slower) / (2 * step)
        lsb[(low + high) / 2] = (high - low) / (GAIN_CODES[1] - GAIN_CODES[0])
    return sorted(kp.items()), sorted(lsb.items())


def band_table(points, frequencies):
    """(f at code 0, f at code 511) of every band from the band points."""
    found = dict(zip(((band, code) for band, code, _ in points), frequencies))
    table = []
    for band in range(16):
        try:
            table.append((found[(band, 0)], found[(band, 511)]))
        except KeyError:
            raise MeasurementError(f"band {band} not measured at both code ends") from None
    return table


# RC NODE

def ring_vprop(corner, measured):
    """The ring's vprop for its points: the RC node's rest from the divider in the corner's netlist, which
    MEASURED (the fit of measure_rc) matches to within a microvolt. The divider's value does not move with the
    node's resistance or the fit's rounding, so the ring decks of benches and planted faults that leave the
    divider's ratio alone are alike, and the simulation memo serves them (spice.run)."""
    text = Path(corner.netlist).read_text()
    if ".subckt phorvel_rcnode" not in text.lower():
        return measured
    rest, _ = pump_bench.rc_rest(text, corner.vdd)
    if measured is not None and abs(rest - measured) > 1e-4:
        raise MeasurementError(f"RC node rest {measured:.6f} V measured against {rest:.6f} V from its divider")
    return rest


def rc_fit(time, node, levels, hold, drive_ohms=DRIVE_OHMS):
    """Rest voltage, resistance and capacitance of the node from its response to drive LEVELS (volts), each
    held for HOLD seconds through DRIVE_OHMS."""
    time = np.asarray(time, dtype=float)
    node = np.asarray(node, dtype=float)
    if time.ndim != 1 or time.shape != node.shape or time.size < 10 or not np.all(np.isfinite(node)):
        raise MeasurementError("RC node waveform missing or garbled")
    if time[-1] < len(levels) * hold * 0.99:
        raise MeasurementError("RC node waveform ends before the last level has settled")

    # Settled voltage at the end of each level
    settled = []
    for index in range(len(levels)):
        window = (time > (index + 0.9) * hold) & (time < (index + 1) * hold * 0.999)
        if np.count_nonzero(window) < 3:
            raise MeasurementError(f"no samples at the end of level {index}")
        settled.append(float(np.mean(node[window])))
    share, offset = np.polyfit(levels, settled, 1)
    if not 0 < share < 1:
        raise MeasurementError(f"RC node divides the drive by {share:.3f}")
    r_p = drive_ohms * share / (1 - share)
    rest = offset / (1 - share)

    # Time constant of each step
    taus = []
    for index in range(1, len(levels)):
        begin = index * hold + RC_FIT_START_S
        final = settled[index]
        size = abs(settled[index] - settled[index - 1])
        window = (time > begin) & (time < (index + 1) * hold)
        distance = np.abs(node[window] - final)
        keep = distance > RC_FIT_FLOOR * size
        if np.count_nonzero(keep) < 5:
            raise MeasurementError(f"step {index} of the RC node has too few points to fit")
        slope, _ = np.polyfit(time[window][keep], np.log(distance[keep]), 1)
        if slope >= 0:
            raise MeasurementError(f"step {index} of the RC node does not settle")
        taus.append(-1 / slope)
    parallel = r_p * drive_ohms / (r_p + drive_ohms)
    return rest, r_p, float(np.mean(taus)) / parallel


def measure_rc(corner, seed):
    levels = (0.20, 0.50, 0.35)
    params = dict(level_a=levels[0], level_b=levels[1], level_c=levels[2], hold=RC_HOLD_S)
    text = fill(BENCHES / "model_rcnode.sp", corner, params, seed)
    spice.run(text, corner.folder, "rcnode")
    data = _columns(corner.folder / "rcnode.txt", 3)
    return rc_fit(data[:, 0], data[:, 1], [level * corner.vdd for level in levels], RC_HOLD_S)


def _columns(path, count):
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"no waveform written: {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise MeasurementError(f"{path}: unreadable numbers") from None
    if data.shape[1] < count or data.shape[0] < 2:
        raise MeasurementError(f"{path}: {data.shape[1]} columns, {count} expected")
    return data


# PFD

PFD_OFFSETS_S = (0.0, 30e-12, -30e-12, 0.0)


def pfd_fit(found, cycles=len(PFD_OFFSETS_S)):
    """Reset width and skew from the measured edges of each cycle: UP less DN width against the arrival
    difference fb less ref gives the skew, and the shorter width the reset pulse."""
    lates, widths = [], []
    for cycle in range(cycles):
        try:
            ref, fb = found[f"ref{cycle}"], found[f"fb{cycle}"]
            up = found[f"up_fall{cycle}"] - found[f"up_rise{cycle}"]
            dn = found[f"dn_fall{cycle}"] - found[f"dn_rise{cycle}"]
        except KeyError as missing:
            raise MeasurementError(f"PFD deck: no value for {missing}") from None
        if not (0 < up < 1e-9 and 0 < dn < 1e-9):
            raise MeasurementError(f"PFD deck, cycle {cycle}: widths {up * 1e12:.1f} and {dn * 1e12:.1f} ps")
        lates.append((up - dn) - (fb - ref))
        widths.append(min(up, dn))
    return float(np.mean(widths)), float(np.mean(lates))


def measure_pfd(corner, seed):
    params = {f"offset{index}": offset for index, offset in enumerate(PFD_OFFSETS_S)}
    text = fill(BENCHES / "model_pfd.sp", corner, params, seed)
    return pfd_fit(spice.values(spice.run(text, corner.folder, "pfd")))


# SAMPLER AND DIVIDER

def measure_sampler(corner, seed):
    try:
        offset, _, _ = sampler_bench.decision_offset(corner, seed, 0.0, "offset")
    except sampler_bench.SearchError as error:
        raise MeasurementError(str(error)) from None
    return offset * 1e-12


def measure_divider(corner, seed):
    # The divider bench has no mismatch draw. Its delay only moves the static phase, which the integral path
    # removes, so the nominal delay serves every seed.
    try:
        run = divider_bench.run_frequency(corner, DIVIDER_GHZ)
    except SystemExit as error:
        raise MeasurementError(f"divider: {error}") from None
    delays = [result["delay"] for result in run["results"]]
    if not delays or not all(0 < delay < 1e-9 for delay in delays):
        raise MeasurementError(f"divider delays out of range: {delays}")
    return float(np.mean(delays))


def measure_pump(corner, seed):
    try:
        table = pump_bench.charge_table
    except AttributeError:
        raise MeasurementError("pump_bench.charge_table is not there") from None
    widths, q_up, q_dn = table(corner, corner.folder, list(CHARGE_WIDTHS_S), seed=seed, prefix="xpll")
    lock = pump_bench.lock_charge(corner, corner.folder / "lock", list(LOCK_OFFSETS_S), seed=seed, prefix="xpll")
    return ([float(width) for width in widths], [float(charge) for charge in q_up], [float(charge) for charge in q_dn],
            [float(offset) for offset in LOCK_OFFSETS_S], [float(charge) for charge in lock])


# ALL BLOCKS

def measure(corner, folder, parts=PARTS, seed=None, jobs=3, log=print, on_bands=None):
    """Block parameters at CORNER (a spice.Corner), each part's decks in its own subfolder of FOLDER, up to
    JOBS ngspice processes at once. Parts not asked for stay None. ON_BANDS, if given, is called with the band
    table as soon as it is measured, so that a caller can start work that needs it alone."""
    unknown = set(parts) - set(PARTS)
    if unknown:
        raise ValueError(f"unknown parts {sorted(unknown)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    blocks = Blocks(corner=corner.name, vdd=corner.vdd, f_ref=F_REF)
    pool = Pool(jobs)
    try:
        # The RC node's rest voltage is the ring's vprop, so it comes first.
        rest = None
        if "rc" in parts or "ring" in parts:
            rest, blocks.r_p, blocks.c_p = pool.submit(0, measure_rc, subfolder(corner, folder, "rc"), seed,
                                                       label="rc").result()
            if "rc" in parts:
                blocks.v_rest = rest
            else:
                blocks.r_p = blocks.c_p = None
            log(f"rc: rest {rest:.4f} V, R_p {blocks.r_p or 0:.1f} Ohm, C_p {(blocks.c_p or 0) * 1e15:.1f} fF")

        pending = {}
        if "ring" in parts:
            rest = ring_vprop(corner, rest)
            points = [(band, code, rest) for band in range(16) for code in (0, 511)]
            chunks = split(points, jobs)
            pending["bands"] = [pool.submit(1, ring_points, subfolder(corner, folder, f"ring_bands_{index}"), chunk,
                                            seed, "ring_bands", label="ring bands")
                                for index, chunk in enumerate(chunks)]
        tasks = {"sampler": measure_sampler, "pump": measure_pump, "divider": measure_divider, "pfd": measure_pfd}
        for part, function in tasks.items():
            if part in parts:
                pending[part] = pool.submit(2, function, subfolder(corner, folder, part), seed, label=part)

        if "ring" in parts:
            frequencies = [future.result() for future in pending.pop("bands")]
            blocks.band_hz = band_table([point for chunk in chunks for point in chunk],
                                        [value for chunk in frequencies for value in chunk])
            if on_bands is not None:
                on_bands(blocks.band_hz)
            points = gain_points(blocks.band_hz, rest, ring_bench.KP_STEP_V)
            chunks = split(points, jobs)
            gains = [pool.submit(0, ring_points, subfolder(corner, folder, f"ring_gain_{index}"), chunk, seed,
                                 "ring_gain", GAIN_CYCLES, label="ring gain") for index, chunk in enumerate(chunks)]
            order = [point for chunk in chunks for point in chunk]
            values = dict(zip(order, [value for future in gains for value in future.result()]))
            blocks.kp_hz_per_v, blocks.lsb_hz = gain_tables(points, [values[point] for point in points],
                                                            ring_bench.KP_STEP_V)
            log("ring: bands " + ", ".join(f"{low / 1e9:.3f}-{high / 1e9:.3f}" for low, high in blocks.band_hz)
                + " GHz")

        if "pump" in parts:
            (blocks.charge_widths_s, blocks.charge_up_c, blocks.charge_dn_c, blocks.lock_offsets_s,
             blocks.lock_charge_c) = pending["pump"].result()
        if "pfd" in parts:
            blocks.pfd_reset_s, blocks.pfd_skew_s = pending["pfd"].result()
        if "sampler" in parts:
            blocks.sampler_offset_s = pending["sampler"].result()
        if "divider" in parts:
            blocks.divider_delay_s = pending["divider"].result()
    except spice.SimulationError as error:
        pool.close(cancel=True)
        raise MeasurementError(str(error)) from None
    except BaseException:
        pool.close(cancel=True)
        raise
    pool.close()
    log("process minutes by part: "
        + ", ".join(f"{label} {seconds / 60:.2f}" for label, seconds in pool.seconds.items()))
    if spice.memo_folder():
        log(f"simulation memo: {len(spice.MEMO_RECALLS)} ring decks of this bench taken from identical earlier runs")
    return blocks.check(parts)
