import numpy as np

FIN_AREA_UM2 = 0.027 * 0.054 * 3  # estimate without layout: fin pitch by gate pitch, x3 for breaks, contacts, wells
CAP_DENSITY_F_PER_UM2 = 2e-15  # estimate without layout: stacked metal capacitor
RES_DENSITY_OHM_PER_UM2 = 2000.0  # estimate without layout: resistor ohms per um2


# INPUT CHECKS

def _array(name, data):
    try:
        array = np.asarray(data, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or inf")
    return array


def _times(name, data, minimum=1):
    array = _array(name, data)
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} points, got {array.size}")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is NaN or inf")
    return number


def _positive(name, value):
    number = _scalar(name, value)
    if number <= 0:
        raise ValueError(f"{name} must be positive")
    return number


def _same_length(first_name, first, second_name, second):
    if first.size != second.size:
        raise ValueError(f"{first_name} and {second_name} differ in length ({first.size} and {second.size})")


def _span(start, stop):
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if stop <= start:
        raise ValueError("stop must be after start")
    return start, stop


# EDGES AND PHASE

def crossings(time, value, level, edge="rise"):
    """Times where VALUE crosses LEVEL going up ('rise') or down ('fall'), interpolated linearly."""
    time = _times("time", time, minimum=2)
    value = _array("value", value)
    _same_length("time", time, "value", value)
    level = _scalar("level", level)
    if edge == "rise":
        hits = np.flatnonzero((value[:-1] < level) & (value[1:] >= level))
    elif edge == "fall":
        hits = np.flatnonzero((value[:-1] > level) & (value[1:] <= level))
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    share = (level - value[hits]) / (value[hits + 1] - value[hits])
    return time[hits] + share * (time[hits + 1] - time[hits])


def phase_errors(ref_edges, fb_edges, period):
    """Pair each reference edge with the nearest feedback edge within +/- period/2 and return
    (ref_times, errors) for the paired ones, e = t_fb - t_ref, so a late feedback edge is positive."""
    ref = _times("ref_edges", ref_edges)
    fb = _times("fb_edges", fb_edges)
    period = _positive("period", period)

    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    late = fb[after] - ref
    early = fb[before] - ref
    errors = np.where(np.abs(early) < np.abs(late), early, late)

    paired = np.abs(errors) <= period / 2
    if 2 * np.count_nonzero(paired) < ref.size:
        raise ValueError(f"only {np.count_nonzero(paired)} of {ref.size} reference edges have a feedback edge "
                         "within half a period")
    return ref[paired], errors[paired]


def window(times, values, start, stop):
    """The values whose time lies in the half-open window [start, stop). The window must begin inside
    the data and hold at least one value. It may end after the last time (the end of a run)."""
    times = _times("times", times)
    values = _array("values", values)
    _same_length("times", times, "values", values)
    start, stop = _span(start, stop)
    if start < times[0]:
        raise ValueError(f"window starts at {start:g}, before the data at {times[0]:g}")
    inside = (times >= start) & (times < stop)
    if not np.any(inside):
        raise ValueError(f"no value in the window [{start:g}, {stop:g})")
    return values[inside]


def hold_phase(errors):
    """Largest |e|."""
    return float(np.max(np.abs(_array("errors", errors))))


def static_phase(errors):
    """|mean e|."""
    return float(abs(np.mean(_array("errors", errors))))


def count_error(out_edges, ref_edges, n):
    """Output rising edges counted over [first, last) reference edge, less n for each reference cycle
    between them."""
    out = _times("out_edges", out_edges)
    ref = _times("ref_edges", ref_edges, minimum=2)
    modulus = _scalar("n", n)
    if modulus < 1 or modulus != int(modulus):
        raise ValueError(f"n must be a positive integer, not {n!r}")
    counted = np.count_nonzero((out >= ref[0]) & (out < ref[-1]))
    return int(counted - int(modulus) * (ref.size - 1))


# SPUR

def spur_dbc(out_edges, ref_period, start, stop):
    """Reference spur of the output, in dBc, from its edge times in [start, stop).

    The edges are taken over the whole reference cycles from start. A straight line fitted to edge time
    against edge index gives the mean period, and the residuals, as phase 2*pi*residual/mean_period,
    are averaged by the edge's position within the reference cycle. The amplitude of that pattern's
    fundamental at f_ref is phi_peak, and narrowband PM puts a sideband of phi_peak/2 on each side of
    the carrier, so spur_dbc = 20*log10(phi_peak/2)."""
    edges = _times("out_edges", out_edges, minimum=2)
    ref_period = _positive("ref_period", ref_period)
    start, stop = _span(start, stop)
    cycles = int(np.floor((stop - start) / ref_period + 1e-9))
    if cycles < 10:
        raise ValueError(f"spur needs at least 10 whole reference cycles, the window holds {cycles}")
    end = start + cycles * ref_period

    # Reject a window the edges do not cover at both ends, as from a run that stopped early
    gap = 1.5 * np.median(np.diff(edges))
    used = edges[(edges >= start) & (edges < end)]
    if used.size < 2 or used[0] - start > gap or end - used[-1] > gap:
        raise ValueError(f"the edges do not cover the window [{start:g}, {end:g})")

    index = np.arange(used.size)
    slope, offset = np.polyfit(index, used, 1)
    phase = 2 * np.pi * (used - (offset + slope * index)) / slope

    # Fold onto one reference cycle
    bins = int(round(ref_period / slope))
    if bins < 2:
        raise ValueError("the output must have at least two edges a reference cycle")
    position = np.mod((used - start) / ref_period, 1.0)
    shift = np.angle(np.mean(np.exp(2j * np.pi * position * bins))) / (2 * np.pi)
    slot = np.mod(np.floor(position * bins - shift + 0.5), bins).astype(int)
    counts = np.bincount(slot, minlength=bins)
    if np.any(counts == 0):
        raise ValueError("the edges do not reach every position of the reference cycle")
    pattern = np.bincount(slot, weights=phase, minlength=bins) / counts
    centre = (np.arange(bins) + shift) / bins

    phi_peak = 2 * abs(np.mean(pattern * np.exp(-2j * np.pi * centre)))
    # A clean clock reads -300 dBc rather than -inf
    return float(20 * np.log10(max(phi_peak / 2, 1e-15)))


# POWER AND AREA

def mean_power(time, current, vdd, start, stop):
    """Mean of vdd*(-current) over [start, stop) by the trapezoid rule on the non-uniform time grid.
    The supply source's current is negative while it delivers power."""
    time = _times("time", time, minimum=2)
    current = _array("current", current)
    _same_length("time", time, "current", current)
    vdd = _scalar("vdd", vdd)
    start, stop = _span(start, stop)
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start:g}, {stop:g}) is outside the data [{time[0]:g}, {time[-1]:g}]")
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("the window holds fewer than 2 points")

    # Interpolate the two ends so the mean covers the window exactly
    grid = np.concatenate(([start], time[inside & (time > start)], [stop]))
    samples = np.interp(grid, time, current)
    charge = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return float(-vdd * charge / (stop - start))


def area_um2(fins, capacitance_f, resistance_ohm):
    """Estimated area of the devices, capacitors and resistors, with no layout."""
    parts = {"fins": fins, "capacitance_f": capacitance_f, "resistance_ohm": resistance_ohm}
    fins, capacitance_f, resistance_ohm = (_scalar(name, value) for name, value in parts.items())
    if min(fins, capacitance_f, resistance_ohm) < 0:
        raise ValueError("fins, capacitance and resistance must not be negative")
    return fins * FIN_AREA_UM2 + capacitance_f / CAP_DENSITY_F_PER_UM2 + resistance_ohm / RES_DENSITY_OHM_PER_UM2


# DAC CODE

def code_average(bits_high):
    """Mean code of (samples, 9) DAC bits, column 0 being d0."""
    try:
        bits = np.asarray(bits_high, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("bits_high is not numeric") from None
    if bits.ndim != 2 or bits.shape[1] != 9:
        raise ValueError(f"bits_high must have shape (samples, 9), not {bits.shape}")
    if bits.shape[0] == 0:
        raise ValueError("bits_high is empty")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits_high holds values other than 0 and 1")
    return float(np.mean(bits @ (2.0 ** np.arange(9))))


def interpolate_code(codes, frequencies, target):
    """Code at which a monotonic frequency curve reaches TARGET, interpolated between the two
    measured points around it."""
    codes = _array("codes", codes)
    frequencies = _array("frequencies", frequencies)
    _same_length("codes", codes, "frequencies", frequencies)
    target = _scalar("target", target)
    if codes.size < 2:
        raise ValueError("at least two measured points are needed")
    order = np.argsort(codes)
    codes = codes[order]
    frequencies = frequencies[order]
    if np.any(np.diff(codes) == 0):
        raise ValueError("codes repeat")
    steps = np.diff(frequencies)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("frequency is not monotonic in code")
    if not frequencies.min() <= target <= frequencies.max():
        raise ValueError(f"target {target:g} is outside the measured {frequencies.min():g} to "
                         f"{frequencies.max():g}")
    if steps[0] < 0:
        codes = codes[::-1]
        frequencies = frequencies[::-1]
    return float(np.interp(target, frequencies, codes))


# CODE DRIFT

def drift_per_us(edges, codes, period):
    """Slope of a least-squares line through CODES taken on reference EDGES (cycle numbers), in codes a
    microsecond at reference PERIOD."""
    edges = _array("edges", edges)
    codes = _array("codes", codes)
    _same_length("edges", edges, "codes", codes)
    period = _positive("period", period)
    if edges.size < 3:
        raise ValueError("at least three codes are needed for a drift")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges must rise")
    slope = np.polyfit(edges * period * 1e6, codes, 1)[0]
    return float(slope)


# MODEL COMPARISON

def step_disagreement_pct(transistor, model, step):
    """Largest |transistor - model| over a step response, each given as its change from the phase before
    the step, as a share of the step's size."""
    transistor = _array("transistor", transistor)
    model = _array("model", model)
    _same_length("transistor", transistor, "model", model)
    step = _scalar("step", step)
    if step == 0:
        raise ValueError("step must not be zero")
    return float(np.max(np.abs(transistor - model)) / abs(step) * 100)


def crossing_code(codes, frequencies, target, near):
    """Code at which the frequency rises through TARGET, interpolated between the two adjacent measured codes
    around it. A DAC with large steps at its carries need not be monotonic, and the loop settles where the
    frequency rises through the target, so of several such crossings the one nearest NEAR is taken."""
    codes = _array("codes", codes)
    frequencies = _array("frequencies", frequencies)
    _same_length("codes", codes, "frequencies", frequencies)
    target = _scalar("target", target)
    near = _scalar("near", near)
    if codes.size < 2:
        raise ValueError("at least two measured points are needed")
    order = np.argsort(codes)
    codes, frequencies = codes[order], frequencies[order]
    if np.any(np.diff(codes) == 0):
        raise ValueError("codes repeat")
    found = []
    for index in range(codes.size - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if low <= target <= high and high > low:
            share = (target - low) / (high - low)
            found.append(codes[index] + share * (codes[index + 1] - codes[index]))
    if not found:
        raise ValueError(f"the frequency does not rise through {target:g} between codes {codes[0]:g} and "
                         f"{codes[-1]:g}")
    return float(min(found, key=lambda code: abs(code - near)))
