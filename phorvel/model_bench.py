import importlib
import math
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import blocks as block_benches
from . import model, spice

JOBS = 3
MODULI = range(8, 17)
JITTER_N = 16
JITTER_BAND_HZ = (100e3, 125e6)
TRANSFER_CHANGE = 0.04  # above this change of |H|^2 the jitter pass is repeated; below it the rms moves under 2 %
SETTLE_LIMITS_S = {"relock": 2e-6, "cold_start": 10e-6}  # the specification's relock and cold-start limits


def transfer_change(blocks, n, jitter_s):
    """Largest relative change of |H|^2, reference and ring side, over the jitter band when the integral path
    at JITTER_S is added to the loop. Every source of the estimate is shaped by one of the two, so the
    estimate's variance moves by no more than this."""
    freqs = np.geomspace(*JITTER_BAND_HZ, 400)
    without = model.transfer(blocks, n, freqs, jitter_s=math.inf)
    with_integral = model.transfer(blocks, n, freqs, jitter_s=jitter_s)
    return max(float(np.max(np.abs(np.abs(new) ** 2 / np.abs(old) ** 2 - 1)))
               for new, old in zip(with_integral, without))


def optional(name):
    """A module of the package that may not be written yet; None when it is missing."""
    try:
        return importlib.import_module(f"phorvel.{name}")
    except ModuleNotFoundError as error:
        if error.name != f"phorvel.{name}":
            raise
        return None


def report_jitter(index, result):
    print(f"jitter pass {index}: {result['total']:.3f} ps rms, "
          + ", ".join(f"{name} {value:.3f}" for name, value in result.items() if name not in ("total", "details")),
          flush=True)


def print_blocks(blocks):
    print(f"corner {blocks.corner}, {blocks.vdd:.3f} V")
    print("band   code 0 GHz   code 511 GHz")
    for band, (low, high) in enumerate(blocks.band_hz):
        print(f"{band:4d}   {low / 1e9:10.4f}   {high / 1e9:12.4f}")
    print("K_p: " + ", ".join(f"{f / 1e9:.3f} GHz {kp / f:.4f} /V" for f, kp in blocks.kp_hz_per_v))
    print("LSB: " + ", ".join(f"{f / 1e9:.3f} GHz {lsb / 1e6:.4f} MHz ({lsb / f * 100:.4f} %)"
                              for f, lsb in blocks.lsb_hz))
    print(f"RC node: R_p {blocks.r_p:.1f} Ohm, C_p {blocks.c_p * 1e15:.2f} fF, tau {blocks.tau * 1e9:.4f} ns, "
          f"rest {blocks.v_rest:.4f} V")
    print("pump charge (fC), width ps: UP DN")
    for width, up, dn in zip(blocks.charge_widths_s, blocks.charge_up_c, blocks.charge_dn_c):
        print(f"  {width * 1e12:6.1f}: {up * 1e15:7.3f} {dn * 1e15:7.3f}")
    print("net charge a cycle with the PFD driving the pump (fC), fb late ps: measured, from the tables")
    for offset, charge in zip(blocks.lock_offsets_s, blocks.lock_charge_c):
        print(f"  {offset * 1e12:+6.1f}: {charge * 1e15:7.3f} {blocks.table_net_charge(offset) * 1e15:7.3f}")
    print(f"overlap charge {blocks.overlap_charge * 1e15:+.3f} fC a cycle")
    print(f"PFD reset {blocks.pfd_reset_s * 1e12:.2f} ps, UP less DN skew {blocks.pfd_skew_s * 1e12:+.2f} ps")
    print(f"sampler offset {blocks.sampler_offset_s * 1e12:+.3f} ps (fb late positive)")
    print(f"divider delay {blocks.divider_delay_s * 1e12:.2f} ps")


def gain_figures(blocks):
    """Proportional gain a cycle at every N, from the measured blocks alone (no sampler jitter needed)."""
    gains = {n: model.gains(blocks, n, jitter_s=math.inf)["g"] for n in MODULI}
    low, high = min(gains.values()), max(gains.values())
    if not low > 0:
        raise model.ModelError(f"proportional gain a cycle not positive ({low:.4g})")
    print("proportional gain a cycle g: " + ", ".join(f"N {n} {g:.4f}" for n, g in gains.items()))
    print(f"g from {low:.4f} to {high:.4f} over N, {(high - low) / (high + low) * 100:.1f} % about its middle")
    return {"g_min": low, "g_max": high}


def loop_figures(blocks):
    """Bandwidth and peaking over N, from the reference-to-output transfer."""
    print(f"sampler input jitter {blocks.sampler_jitter_s * 1e12:.3f} ps rms")
    print("  N    g       beta         bandwidth MHz   peaking dB")
    rows = []
    for n in MODULI:
        terms = model.gains(blocks, n)
        bandwidth, peaking = model.bandwidth_and_peaking(blocks, n)
        rows.append((bandwidth, peaking))
        print(f"{n:3d}   {terms['g']:.4f}   {terms['beta']:.3e}   {bandwidth / 1e6:13.3f}   {peaking:10.3f}")
    return {"bandwidth_min_mhz": min(row[0] for row in rows) / 1e6,
            "bandwidth_max_mhz": max(row[0] for row in rows) / 1e6,
            "peaking_db": max(row[1] for row in rows)}


def harness_module():
    from . import harness
    return harness


def corner_settling(corner):
    """The corner's line settling table, printed with the conditions it was measured at."""
    lines = model.corner_settling(corner.name, corner.temp, corner.vdd)
    temp, vdd = model.SETTLING_AT[corner.name]
    print(f"line settling: the {corner.name} table of LINE_SETTLING (settling bench, schematic, band 9, code 230, "
          f"{temp:g} C, {vdd:g} V, wire_scale 1)")
    for name, line in lines.items():
        print(f"  {name}: kick {line.kick_lsb:+.3f} LSB, move {line.move_lsb:+.3f} LSB, tau {line.tau_s * 1e6:.2f} us")
    harness = harness_module()
    hold = harness.settling_cycles(lines)
    print(f"relock and cold start hold on {hold} cycles ({hold * harness.PERIOD_S * 1e6:.1f} us) after the bypass "
          "opens")
    return lines


def start_harness(harness, blocks, folder, jobs=JOBS, settling=None):
    """Every relock (each step of one in N, up and down) and cold start, through the logic in cocotb around
    the model, JOBS runs at once, with the lines settling after each bypass opening when SETTLING is given."""
    pool = block_benches.Pool(jobs)
    pairs = [(low, high) for low in MODULI for high in MODULI if abs(low - high) == 1]
    runs = {("cold_start", n): pool.submit(0, harness.cold_start, blocks, n, folder / f"cold_start_{n}", settling)
            for n in MODULI}
    runs.update({("relock", pair): pool.submit(1, harness.relock, blocks, *pair,
                                                folder / f"relock_{pair[0]}_{pair[1]}", settling) for pair in pairs})
    return pool, runs


def harness_figures(pool, runs):
    """Slowest relock and slowest cold start of the runs that start_harness began."""
    seconds, unsettled = {}, set()
    try:
        for key, future in runs.items():
            try:
                seconds[key] = future.result()
            except harness_module().NotSettled as error:
                # The run's reach is a lower bound of the settle time; it is printed as the figure only
                # when it lies beyond the row's limit, so a run too short to decide still fails.
                seconds[key] = error.reach_s
                unsettled.add(key)
    finally:
        pool.close(cancel=True)
    for (kind, which), value in sorted(seconds.items(), key=lambda item: (item[0][0], str(item[0][1]))):
        label = f"N {which[0]} to {which[1]}" if kind == "relock" else f"N {which}"
        if (kind, which) in unsettled:
            if value <= SETTLE_LIMITS_S[kind]:
                raise RuntimeError(f"{kind} {label}: not settled within a run of only {value * 1e6:.3f} us")
            print(f"{kind.replace('_', ' ')} {label}: not under 20 ps within the run, more than {value * 1e6:.3f} us")
        else:
            print(f"{kind.replace('_', ' ')} {label}: {value * 1e6:.3f} us")
    return {"relock_us": max(value for (kind, _), value in seconds.items() if kind == "relock") * 1e6,
            "cold_start_us": max(value for (kind, _), value in seconds.items() if kind == "cold_start") * 1e6}


def main():
    corner = spice.corner_from_env()
    spice.below_loop()
    folder = corner.folder
    started = clock.monotonic()
    figures, failed = {}, []

    # BLOCKS, with the jitter estimate's simulations started as soon as the band table is known: they need
    # nothing else of the blocks, and they are the longest part of the bench.
    part = clock.monotonic()
    jitter, harness = optional("jitter"), optional("harness")
    early = ThreadPoolExecutor(1)
    ring_runs = []

    def start_jitter(band_hz):
        if jitter is not None:
            ring_runs.append(early.submit(jitter.measure_ring, corner, folder / "jitter", None, band_hz))

    try:
        blocks = block_benches.measure(corner, folder / "blocks", jobs=JOBS, on_bands=start_jitter)
    except (block_benches.MeasurementError, spice.SimulationError, model.ModelError) as error:
        print(f"model bench: block measurement failed: {error}")
        early.shutdown(cancel_futures=True)
        return 1
    blocks.to_json(folder / "blocks.json")
    print_blocks(blocks)
    print(f"wall time, block measurements: {(clock.monotonic() - part) / 60:.2f} min")
    try:
        figures.update(gain_figures(blocks))
    except model.ModelError as error:
        failed.append(f"g_min and g_max: {error}")

    # JITTER, RELOCK AND COLD START
    # The first jitter pass leaves out the integral path and gives the sampler's input jitter. A second pass
    # is needed only when the integral path at that jitter moves the loop's transfer within the band.
    part = clock.monotonic()
    if harness is None:
        failed += ["relock_us: phorvel.harness is not there", "cold_start_us: phorvel.harness is not there"]
    else:
        try:
            settling = corner_settling(corner)
        except model.ModelError as error:
            failed += [f"relock_us: {error}", f"cold_start_us: {error}"]
            harness = None
    runs = None
    if jitter is None:
        failed.append("jitter_ps: phorvel.jitter is not there")
    else:
        try:
            for run in ring_runs:
                run.result()  # the estimate then finds these simulations done
            result = jitter.estimate(corner, folder / "jitter", blocks, n=JITTER_N)
            report_jitter(1, result)
            blocks.sampler_jitter_s = result["total"] * 1e-12
            change = transfer_change(blocks, JITTER_N, blocks.sampler_jitter_s)
            print(f"integral path at {result['total']:.3f} ps moves |H|^2 by at most {change * 100:.3f} % "
                  f"from {JITTER_BAND_HZ[0] / 1e3:g} kHz to {JITTER_BAND_HZ[1] / 1e6:g} MHz, so the rms by at most "
                  f"{(math.sqrt(1 + change) - 1) * 100:.2f} %")
            if change > TRANSFER_CHANGE:
                if harness is not None:
                    runs = start_harness(harness, blocks, folder, JOBS - 1, settling)
                result = jitter.estimate(corner, folder / "jitter", blocks, n=JITTER_N,
                                         timing=result["details"]["timing_s"])
                report_jitter(2, result)
            figures["jitter_ps"] = result["total"]
        except Exception as error:
            failed.append(f"jitter_ps: {type(error).__name__}: {error}")
        print(f"wall time after the block measurements, jitter estimate: {(clock.monotonic() - part) / 60:.2f} min",
              flush=True)

    # BANDWIDTH AND PEAKING
    if blocks.sampler_jitter_s is None:
        failed += [f"{name}: no estimate of the sampler's input jitter"
                   for name in ("bandwidth_min_mhz", "bandwidth_max_mhz", "peaking_db")]
    else:
        try:
            figures.update(loop_figures(blocks))
        except model.ModelError as error:
            failed.append(f"bandwidth and peaking: {error}")
        blocks.to_json(folder / "blocks.json")

    if harness is not None:
        if runs is None:
            runs = start_harness(harness, blocks, folder, settling=settling)
        try:
            found = harness_figures(*runs)
            if blocks.sampler_jitter_s is None:
                print("relock and cold start ran with a noiseless sampler, for want of a jitter estimate")
                failed += [f"{name}: no estimate of the sampler's input jitter" for name in found]
            else:
                figures.update(found)
        except Exception as error:
            failed.append(f"relock_us and cold_start_us: {type(error).__name__}: {error}")
        print(f"wall time, jitter, relock and cold start: {(clock.monotonic() - part) / 60:.2f} min")

    early.shutdown(cancel_futures=True)
    print(f"wall time, model bench: {(clock.monotonic() - started) / 60:.2f} min")
    for name, value in figures.items():
        if not math.isfinite(value):
            failed.append(f"{name}: not finite")
            continue
        print(f"{name} = {value:.6g}")
    for reason in failed:
        print(f"model bench: no figure for {reason}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
