import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from phorvel import blocks, ring_bench, spice

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "band_op.sp"

BANDS = range(16)
SEEDS = range(1, 21)  # the same 20 fixed samples as the DAC bench, drawn under xpll as in the loop
LOOP_SEED = 41  # the loop bench's sample whose band 7 to 8 step was twice the nominal, printed beside the rows
MAP_BANDS = (0, 5, 10, 15)  # ring transients for frequency against band current, nominal devices
CODE_ENDS = (0, 511)
OUTPUTS = ("vband", "vcopy")
# An op can converge on a false solution, with an internal node of a cut-off switch near a megavolt and amperes
# in the sources, or with nanoamperes in both outputs (seen at ff and -40 C, and at ss and 125 C). The bank's
# always-on branches mirror 0.77 (band) and 0.38 (copy) times iunit from its 376-fin diode, and all its band fins
# 3.3 times, so a current outside a tenth to ten times iunit is refused, and that band's op is solved again with
# the next shunt from every node to ground.
FALSE_CURRENT_UNITS = (0.1, 10)
SHUNTS = (1e9, 1e12, 1e7)
SHUNT_TEXT = "rshunt=1e9"
PRINTED = re.compile(r"^\s*i\((vband|vcopy)\)\s*=\s*(\S+)\s*$", re.I | re.M)


# DECKS

def output_voltages(corner):
    """Voltage on iband and icopy at each band, from the ring bench's nominal operating point of the ring's
    band path and the DAC."""
    lines = ring_bench.line_voltages(corner, list(BANDS), extra=("iband",))
    return {band: (lines[band]["iband"], lines[band]["icopy"]) for band in BANDS}


def op_control(corner, voltages):
    control = []
    for band in BANDS:
        control += [f"alter vb{bit} dc = {level}" for bit, level in enumerate(ring_bench.bit_levels(band, 4, corner))]
        control += [f"alter vband dc = {voltages[band][0]:.6f}", f"alter vcopy dc = {voltages[band][1]:.6f}"]
        control += ["op", "print i(vband) i(vcopy)"]
    return control


def band_currents(corner, voltages, seed=None):
    """Band current and DAC reference current at each band, in amperes, for one mismatch sample (nominal
    devices without SEED). A band whose operating point is a false solution (a current that is not finite, flows
    out of the bank or exceeds FALSE_CURRENT_UNITS times iunit) is solved again with the next of SHUNTS."""
    name = "band_op_nominal" if seed is None else f"band_op_seed{seed}"
    limit = tuple(units * ring_bench.iunit_amps(corner) for units in FALSE_CURRENT_UNITS)
    band = copy = None
    for attempt, shunt in enumerate(SHUNTS):
        log = spice.run(op_deck(corner, voltages, seed, shunt), corner.folder,
                        name if attempt == 0 else f"{name}_shunt{shunt:.0e}")
        found_band, found_copy = parse_currents(log)
        if band is None:
            band, copy = found_band, found_copy
        else:
            redo = false_bands(band, copy, limit)
            band[redo], copy[redo] = found_band[redo], found_copy[redo]
        redo = false_bands(band, copy, limit)
        if redo.size == 0:
            return check_currents(band, copy)
        print(f"{name}: band {', '.join(str(item) for item in redo)} converged on a false operating point with "
              f"{shunt:g} Ohm shunts")
    raise ValueError(f"{name}: band {', '.join(str(item) for item in redo)} found no true operating point with "
                     f"shunts of {', '.join(f'{shunt:g}' for shunt in SHUNTS)} Ohm")


def op_deck(corner, voltages, seed, shunt):
    text = blocks.fill(TEMPLATE, corner, seed=seed)
    for marker in ("* POINTS", SHUNT_TEXT):
        if text.count(marker) != 1:
            raise spice.SimulationError(f"{TEMPLATE.name}: no single '{marker}'")
    text = text.replace(SHUNT_TEXT, f"rshunt={shunt:g}")
    return text.replace("* POINTS", "\n".join(op_control(corner, voltages)))


def parse_currents(log):
    """(band currents, copy currents) as printed, one op a band, with the sign turned so that a current into
    the bank is positive; the count must match the bands."""
    found = {output: [] for output in OUTPUTS}
    for source, value in PRINTED.findall(log):
        found[source.lower()].append(float(value))
    for output in OUTPUTS:
        if len(found[output]) != len(BANDS):
            raise ValueError(f"{len(found[output])} printed currents of {output}, {len(BANDS)} expected")
    return -np.array(found["vband"]), -np.array(found["vcopy"])


def false_bands(band, copy, limits):
    """Bands whose band or copy current is not finite or lies outside LIMITS (least, most), in amperes."""
    least, most = limits
    band, copy = np.asarray(band, dtype=float), np.asarray(copy, dtype=float)
    bad = np.zeros(band.shape, dtype=bool)
    for current in (band, copy):
        bad |= ~np.isfinite(current) | (current < least) | (current > most)
    return np.flatnonzero(bad)


def check_currents(band, copy):
    if not (np.all(np.isfinite(band)) and np.all(np.isfinite(copy))) or np.any(band <= 0) or np.any(copy <= 0):
        raise ValueError("every band and copy current must be finite and flow into the bank")
    return band, copy


def read_currents(log):
    """(band currents, copy currents) from the printed source currents of one op a band. The bank sinks both
    currents, so each source's current is negative."""
    return check_currents(*parse_currents(log))


def ring_curves(corner):
    """Nominal ring frequency at code 0 and code 511 for each of MAP_BANDS, from the ring bench's transients."""
    rest = ring_bench.rest_volts(corner)
    points = [(band, code, rest) for band in MAP_BANDS for code in CODE_ENDS]
    results = ring_bench.measure(corner, points, "band_map", None, "")
    frequencies = np.array([frequency for frequency, _ in results]).reshape(len(MAP_BANDS), len(CODE_ENDS))
    return frequencies[:, 0], frequencies[:, 1]


# BAND EDGES

def band_edges(band, copy, nominal_band, nominal_copy, map_currents, map_low, map_high):
    """Frequency of each band at code 0 and code 511 for one sample. The ring's frequency at each code end is
    read off the nominal curve against band current (MAP_CURRENTS, MAP_LOW, MAP_HIGH), at the sample's band
    current. The DAC's span follows its reference, so each band's span is scaled by the sample's copy-to-band
    ratio over the nominal one."""
    arrays = [np.asarray(values, dtype=float) for values in (band, copy, nominal_band, nominal_copy)]
    band, copy, nominal_band, nominal_copy = arrays
    map_currents, map_low, map_high = (np.asarray(values, dtype=float) for values in (map_currents, map_low, map_high))
    if any(values.shape != (len(BANDS),) for values in arrays):
        raise ValueError(f"band and copy currents need {len(BANDS)} values each")
    if map_currents.ndim != 1 or map_currents.size < 2 or map_low.shape != map_currents.shape \
            or map_high.shape != map_currents.shape:
        raise ValueError("the frequency curves need at least two points, one frequency each at both code ends")
    everything = np.concatenate([*arrays, map_currents, map_low, map_high])
    if not np.all(np.isfinite(everything)) or np.any(everything <= 0):
        raise ValueError("currents and frequencies must be positive and finite")
    if np.any(np.diff(map_currents) <= 0) or np.any(np.diff(map_low) <= 0) or np.any(np.diff(map_high) <= 0):
        raise ValueError("the ring's frequency must rise with the band current")
    if np.any(map_high <= map_low):
        raise ValueError("code 511 must run faster than code 0")

    low_curve = PchipInterpolator(map_currents, map_low, extrapolate=True)
    high_curve = PchipInterpolator(map_currents, map_high, extrapolate=True)
    low = low_curve(band)
    span = (high_curve(band) - low) * (copy / band) / (nominal_copy / nominal_band)
    return low, low + span


def least_overlap(low, high):
    """Least overlap of adjacent bands as a share of the lower band's span, in percent, and that band."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.shape != high.shape or low.ndim != 1 or low.size < 2 or np.any(high <= low):
        raise ValueError("each band needs a code-0 frequency below its code-511 frequency")
    overlaps = (high[:-1] - low[1:]) / (high[:-1] - low[:-1]) * 100
    worst = int(np.argmin(overlaps))
    return float(overlaps[worst]), worst


def worst_over_samples(edges):
    """Highest band 0 at code 0, lowest top band at code 511 and least overlap over the samples of EDGES, a map
    from seed to (low, high) arrays, each with the seed that sets it."""
    if not edges:
        raise ValueError("no sample")
    coverage_low = max((float(low[0]), seed) for seed, (low, _) in edges.items())
    coverage_high = min((float(high[-1]), seed) for seed, (_, high) in edges.items())
    overlap = min((least_overlap(low, high)[0], seed) for seed, (low, high) in edges.items())
    return coverage_low, coverage_high, overlap


# REPORT

def main():
    corner = spice.corner_from_env()
    spice.below_loop()
    try:
        voltages = output_voltages(corner)
        nominal_band, nominal_copy = band_currents(corner, voltages)
        map_low, map_high = ring_curves(corner)
        samples = {seed: band_currents(corner, voltages, seed) for seed in [*SEEDS, LOOP_SEED]}
    except (spice.SimulationError, blocks.MeasurementError, ValueError) as error:
        raise SystemExit(f"band bench: {error}")

    map_currents = nominal_band[list(MAP_BANDS)]
    edges = {seed: band_edges(*samples[seed], nominal_band, nominal_copy, map_currents, map_low, map_high)
             for seed in samples}
    loop_edges = edges.pop(LOOP_SEED)
    nominal = band_edges(nominal_band, nominal_copy, nominal_band, nominal_copy, map_currents, map_low, map_high)
    (coverage_low, low_seed), (coverage_high, high_seed), (overlap, overlap_seed) = worst_over_samples(edges)

    print(f"corner {corner.name}, {corner.vdd:.3f} V, {corner.temp:g} C, res_scale {corner.res_scale:g}, "
          f"iunit {ring_bench.iunit_amps(corner) * 1e6:.2f} uA, mismatch sigma "
          f"{spice.SIGMA_ONE_FIN * 1e3:g} mV / sqrt(fins), seeds {SEEDS.start} to {SEEDS.stop - 1}")
    print("ring at nominal devices, proportional node at rest")
    print("band   band uA   code 0 GHz   code 511 GHz")
    for index, band in enumerate(MAP_BANDS):
        print(f"{band:4d}   {map_currents[index] * 1e6:7.2f}   {map_low[index] / 1e9:10.4f}   {map_high[index] / 1e9:12.4f}")
    print("band   nominal uA   copy/band   code 0 GHz   code 511 GHz")
    for band in BANDS:
        print(f"{band:4d}   {nominal_band[band] * 1e6:10.2f}   {nominal_copy[band] / nominal_band[band]:9.4f}   "
              f"{nominal[0][band] / 1e9:10.4f}   {nominal[1][band] / 1e9:12.4f}")
    print("seed   band 0 at code 0 GHz   band 15 at code 511 GHz   least overlap %   at band")
    for seed, (low, high) in edges.items():
        least, where = least_overlap(low, high)
        print(f"{seed:4d}   {low[0] / 1e9:20.4f}   {high[-1] / 1e9:23.4f}   {least:15.2f}   {where:2d} to {where + 1}")
    least, where = least_overlap(*loop_edges)
    print(f"loop sample {LOOP_SEED}: band 0 from {loop_edges[0][0] / 1e9:.4f} GHz, band 15 to "
          f"{loop_edges[1][-1] / 1e9:.4f} GHz, least overlap {least:.2f} % from band {where} to {where + 1}")
    print(f"worst samples: band 0 seed {low_seed}, band 15 seed {high_seed}, overlap seed {overlap_seed}")
    print(f"coverage_low_ghz = {coverage_low / 1e9:.4f}")
    print(f"coverage_high_ghz = {coverage_high / 1e9:.4f}")
    print(f"overlap_worst_pct = {overlap:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
