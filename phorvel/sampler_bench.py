"""Sampler bench: where bb decides evenly over 20 mismatch seeds, and the signs of bb and psign over +-T."""

import sys
from concurrent.futures import ThreadPoolExecutor

from phorvel import spice

SEEDS = range(1, 21)
PROCESSES = 3  # ngspice runs at once
PERIOD_PS = 400.0  # offset search cycle; the decision does not depend on it
EDGE_PS = 20.0
LEAD_PS = 1000.0
SET_PS = 30.0  # offset of the cycle that sets bb before each trial
FIRST_SPAN_PS = 12.0
FIRST_POINTS = 5
FINE_POINTS = 3
ROUNDS = 3  # narrowing rounds once a bracket holds the change
SHIFTS = 3  # bracket moves allowed when no change of bb lies inside it
MAX_STEP = "2p"

T_PS = 4000.0  # reference period
SWEEP_NS = [-3.95, -3.9, -3.75, -3.5, -3.0, -2.5, -2.1, -2.05, -1.95, -1.9, -1.5, -1.0, -0.5, -0.05,
            0.05, 0.5, 1.0, 1.5, 1.9, 1.95, 2.05, 2.1, 2.5, 3.0, 3.5, 3.75, 3.9, 3.95]
SWEEP_GAP_PS = 1000.0  # en low between sweep points
EN_SETUP_PS = 200.0
SWEEP_CYCLES = 2
SWEEP_STEP = "2p"  # at 5 ps, trap stalls on the stimulus inverters at ff
SETTLE_PS = 1500.0  # bb must hold its decision this long after the later rising edge

# PFD timing, read at two sweep points: ref first by 1 ns, and fb first by 1 ns
DELAY_POINTS_NS = (1.0, -1.0)

BLOCK_LINES = [
    "Xpfd ref fb en up upb dn dnb vdd vss phorvel_pfd",
    "Xsampler ref fb up dn bb psign vdd vss phorvel_sampler",
]

# The pump's switch gates. S2 and S3 join M5's drain to the output or to the dump node, all near the
# output's rest voltage, so their channels are held there.
PUMP_GATES = [
    "Vpump_out pump_out 0 {0.48*vdd}",
    "Nload_s2np pump_out up pump_out vss nmos_lvt l=20n nfin=4 nf=6",
    "Nload_s3p pump_out up pump_out vdd pmos_lvt l=20n nfin=4 nf=12",
    "Nload_s2p pump_out upb pump_out vdd pmos_lvt l=20n nfin=4 nf=12",
    "Nload_s3np pump_out upb pump_out vss nmos_lvt l=20n nfin=4 nf=6",
    "Nload_s2n pump_out dn pump_out vss nmos_lvt l=20n nfin=4 nf=12",
    "Nload_s3pn pump_out dn pump_out vdd pmos_lvt l=20n nfin=4 nf=6",
    "Nload_s2pn pump_out dnb pump_out vdd pmos_lvt l=20n nfin=4 nf=6",
    "Nload_s3n pump_out dnb pump_out vss nmos_lvt l=20n nfin=4 nf=12",
]


class SearchError(RuntimeError):
    pass


def pwl(points):
    return " ".join(f"{time:.3f}p {value}" for time, value in points)


def pulses(edges, high_ps):
    """PWL points of rising edges at EDGES, each high for HIGH_PS."""
    points = [(0.0, "0")]
    for edge in edges:
        points += [(edge, "0"), (edge + EDGE_PS, "{vdd}"), (edge + high_ps, "{vdd}"),
                   (edge + high_ps + EDGE_PS, "0")]
    return points


_parsed = {}


def inverter(name, a, y, fins):
    # Stimulus drivers are plain devices: kit cells driven straight from a source stall trap at ff.
    return [f"N{name}_p {y} {a} vdd vdd pmos_rvt l=20n nfin={fins}",
            f"N{name}_n {y} {a} vss vss nmos_rvt l=20n nfin={fins}"]


def blocks_for(corner, seed):
    """Block instances, with per-device mismatch copies when SEED is set."""
    if seed is None:
        return "", BLOCK_LINES
    if corner.netlist not in _parsed:
        _parsed[corner.netlist] = spice.Netlist(corner.netlist.read_text())
    return _parsed[corner.netlist].with_mismatch(BLOCK_LINES, seed, prefix="xpll")


def deck(corner, ref_edges, fb_edges, en_points, high_ps, stop_ps, step, measures, seed):
    """A deck of the PFD and the sampler driven through two inverters, mismatched when SEED is set."""
    definitions, blocks = blocks_for(corner, seed)
    return "\n".join([
        "* phorvel sampler bench",
        f".include {corner.header}",
        f".include {corner.netlist}",
        spice.SWITCHING_OPTIONS,
        definitions,
        "",
        "* SOURCES",
        "Vdd vdd 0 PWL(0 0 100p {vdd})",
        "Vss vss 0 0",
        f"Vref ref_src 0 PWL({pwl(pulses(ref_edges, high_ps))})",
        f"Vfb fb_src 0 PWL({pwl(pulses(fb_edges, high_ps))})",
        f"Ven en_src 0 PWL({pwl(en_points)})",
        *inverter("ref_a", "ref_src", "ref_b", 2),
        *inverter("ref_b", "ref_b", "ref", 4),
        *inverter("fb_a", "fb_src", "fb_b", 2),
        *inverter("fb_b", "fb_b", "fb", 4),
        *inverter("en_a", "en_src", "en_b", 2),
        *inverter("en_b", "en_b", "en", 2),
        "",
        "* BLOCKS",
        *blocks,
        "",
        "* LOADS",
        *PUMP_GATES,
        "Cref ref 0 {1f*wire_scale}",
        "Cfb fb 0 {1f*wire_scale}",
        "Cup up 0 {0.5f*wire_scale}",
        "Cupb upb 0 {0.5f*wire_scale}",
        "Cdn dn 0 {0.5f*wire_scale}",
        "Cdnb dnb 0 {0.5f*wire_scale}",
        "Cbb bb 0 {0.5f*wire_scale}",
        "Cpsign psign 0 {0.5f*wire_scale}",
        "",
        f".tran {step} {stop_ps:.0f}p",
        *measures,
        ".end",
        "",
    ])


# OFFSET SEARCH
# The capture latch may decide a little differently after a 0 than after a 1, so each trial is preceded by a
# cycle that sets bb, and the even point is taken midway between the thresholds after a 0 and after a 1.

def try_offsets(corner, trials, seed, name):
    """bb for each (previous bb, source offset) of TRIALS; returns the offsets measured at the inputs and bb."""
    offsets = []
    for previous, offset in trials:
        offsets += [SET_PS if previous else -SET_PS, offset]
    ref_edges = [LEAD_PS + k * PERIOD_PS for k in range(len(offsets))]
    fb_edges = [edge + offset for edge, offset in zip(ref_edges, offsets)]
    measures = []
    for k in range(len(ref_edges)):
        measures += [
            f".meas tran tref{k} when v(ref)={{vdd/2}} rise={k + 1}",
            f".meas tran tfb{k} when v(fb)={{vdd/2}} rise={k + 1}",
            f".meas tran bb{k} find v(bb) at={ref_edges[k] + 0.85 * PERIOD_PS:.3f}p",
        ]
    text = deck(corner, ref_edges, fb_edges, [(0.0, "0"), (LEAD_PS / 2, "0"), (LEAD_PS / 2 + EDGE_PS, "{vdd}")],
                PERIOD_PS / 2, ref_edges[-1] + PERIOD_PS, MAX_STEP, measures, seed)
    found = spice.values(spice.run(text, corner.folder, name))
    measured, decided = [], []
    for index, (previous, _) in enumerate(trials):
        setting, trial = 2 * index, 2 * index + 1
        try:
            if (found[f"bb{setting}"] > corner.vdd / 2) != bool(previous):
                raise SearchError(f"{name}: the setting cycle before trial {index} did not leave bb at {previous}")
            measured.append((found[f"tfb{trial}"] - found[f"tref{trial}"]) * 1e12)
            decided.append(found[f"bb{trial}"] > corner.vdd / 2)
        except KeyError as missing:
            raise SearchError(f"{name}: no value for {missing}") from None
    return measured, decided


def decision_offset(corner, seed, centre_ps, name, trial=try_offsets):
    """Offset at the inputs where bb decides evenly, fb late positive. Both thresholds are narrowed together
    by a bracket search of fixed length; a bracket holding no change of bb is moved a bounded number of times."""
    brackets = {previous: [centre_ps - FIRST_SPAN_PS / 2, centre_ps + FIRST_SPAN_PS / 2] for previous in (0, 1)}
    points = {previous: FIRST_POINTS for previous in (0, 1)}
    rounds = {previous: 0 for previous in (0, 1)}
    shifts = {previous: 0 for previous in (0, 1)}
    thresholds = {}
    for step in range(ROUNDS + SHIFTS):
        open_ = [previous for previous in (0, 1) if previous not in thresholds]
        if not open_:
            break
        grids = {previous: [brackets[previous][0] + (brackets[previous][1] - brackets[previous][0]) * k
                            / (points[previous] - 1) for k in range(points[previous])] for previous in open_}
        trials = [(previous, offset) for previous in open_ for offset in grids[previous]]
        measured, decided = trial(corner, trials, seed, f"{name}_{step}")
        for previous in open_:
            picked = [index for index, trial in enumerate(trials) if trial[0] == previous]
            signs = [decided[index] for index in picked]
            if not any(signs) or all(signs):
                if shifts[previous] == SHIFTS:
                    raise SearchError(f"{name}: bb never changes between {brackets[previous][0]:.1f} and "
                                      f"{brackets[previous][1]:.1f} ps after a {previous}")
                span = brackets[previous][1] - brackets[previous][0]
                move = span if not any(signs) else -span
                brackets[previous] = [brackets[previous][0] + move, brackets[previous][1] + move]
                shifts[previous] += 1
                continue
            first = signs.index(True)
            if first == 0:
                raise SearchError(f"{name}: bb is already 1 at the earliest trial after a {previous}")
            rounds[previous] += 1
            if rounds[previous] == ROUNDS:
                thresholds[previous] = (measured[picked[first - 1]] + measured[picked[first]]) / 2
            else:
                brackets[previous] = [grids[previous][first - 1], grids[previous][first]]
                points[previous] = FINE_POINTS
    if len(thresholds) < 2:
        raise SearchError(f"{name}: search not finished after {ROUNDS + SHIFTS} decks")
    return (thresholds[0] + thresholds[1]) / 2, thresholds[0], thresholds[1]


# SIGN SWEEP OVER +-T

def folded_ps(offset_ps, period_ps=T_PS):
    """The offset as a sampling flop sees it, folded into -T/2 to T/2."""
    return (offset_ps + period_ps / 2) % period_ps - period_ps / 2


def expected_signs(offset_ns, period_ps=T_PS):
    """(bb, psign) that a right decision gives: bb from the folded offset, psign from the offset itself."""
    offset = offset_ns * 1000.0
    folded = folded_ps(offset, period_ps)
    if offset == 0 or folded == 0 or abs(folded) == period_ps / 2 or abs(offset) >= period_ps:
        raise ValueError(f"no defined sign at {offset_ns:+.3f} ns")
    return folded > 0, offset > 0


def sign_errors(offsets_ns, bb, psign, period_ps=T_PS):
    """Wrong decisions over the sweep, as (output, offset in ns)."""
    if not len(offsets_ns) == len(bb) == len(psign):
        raise ValueError(f"{len(offsets_ns)} offsets against {len(bb)} bb and {len(psign)} psign values")
    wrong = []
    for offset, late, sign in zip(offsets_ns, bb, psign):
        want_bb, want_psign = expected_signs(offset, period_ps)
        if late != want_bb:
            wrong.append(("bb", offset))
        if sign != want_psign:
            wrong.append(("psign", offset))
    return wrong


def read_decisions(found, count, vdd):
    """bb and psign of each sweep point from the measured values."""
    bb, psign = [], []
    for index in range(count):
        try:
            bb.append(found[f"sbb{index}"] > vdd / 2)
            psign.append(found[f"sps{index}"] > vdd / 2)
        except KeyError as missing:
            raise SearchError(f"sign sweep: no value for {missing}") from None
    return bb, psign


def read_pfd_timing(found):
    """PFD delays and reset pulse in ps."""
    names = ("ref_to_up", "fb_to_dn", "reset_up", "reset_dn")
    missing = [name for name in names if name not in found]
    if missing:
        raise SearchError("sign sweep: no value for " + ", ".join(missing))
    timing = {name: found[name] * 1e12 for name in names}
    if not all(0 < value < 500 for value in timing.values()):
        raise SearchError("sign sweep: PFD timing out of range: "
                          + ", ".join(f"{name} {value:.1f} ps" for name, value in timing.items()))
    return timing


def sign_sweep(corner):
    """bb and psign at each offset of SWEEP_NS, each point starting from a PFD held in reset, and the PFD's
    delays. bb and psign are read SETTLE_PS after the last rising edge of the point."""
    ref_edges, fb_edges, en_points, measures = [], [], [(0.0, "0")], []
    start = LEAD_PS
    for index, offset_ns in enumerate(SWEEP_NS):
        offset = offset_ns * 1000.0
        en_points += [(start - EN_SETUP_PS, "0"), (start - EN_SETUP_PS + EDGE_PS, "{vdd}")]
        first_ref = start + max(0.0, -offset)
        refs = [first_ref + k * T_PS for k in range(SWEEP_CYCLES)]
        fbs = [edge + offset for edge in refs]
        ref_edges += refs
        fb_edges += fbs
        last = max(refs[-1], fbs[-1])
        measures += [
            f".meas tran sbb{index} find v(bb) at={last + SETTLE_PS:.3f}p",
            f".meas tran sps{index} find v(psign) at={last + SETTLE_PS:.3f}p",
        ]
        # PFD timing from the second cycle, which follows a full cycle of normal operation
        if offset_ns == DELAY_POINTS_NS[0]:
            measures += [
                f".meas tran ref_to_up trig v(ref) val={{vdd/2}} rise=1 td={refs[-1] - EDGE_PS:.3f}p "
                f"targ v(up) val={{vdd/2}} rise=1 td={refs[-1] - EDGE_PS:.3f}p",
                f".meas tran reset_dn trig v(dn) val={{vdd/2}} rise=1 td={fbs[-1] - EDGE_PS:.3f}p "
                f"targ v(dn) val={{vdd/2}} fall=1 td={fbs[-1] - EDGE_PS:.3f}p",
            ]
        if offset_ns == DELAY_POINTS_NS[1]:
            measures += [
                f".meas tran fb_to_dn trig v(fb) val={{vdd/2}} rise=1 td={fbs[-1] - EDGE_PS:.3f}p "
                f"targ v(dn) val={{vdd/2}} rise=1 td={fbs[-1] - EDGE_PS:.3f}p",
                f".meas tran reset_up trig v(up) val={{vdd/2}} rise=1 td={refs[-1] - EDGE_PS:.3f}p "
                f"targ v(up) val={{vdd/2}} fall=1 td={refs[-1] - EDGE_PS:.3f}p",
            ]
        stop = last + T_PS / 2 + 2 * EDGE_PS
        en_points += [(stop, "{vdd}"), (stop + EDGE_PS, "0")]
        start = stop + SWEEP_GAP_PS
    text = deck(corner, ref_edges, fb_edges, en_points, T_PS / 2, start, SWEEP_STEP, measures, None)
    found = spice.values(spice.run(text, corner.folder, "sign_sweep"))
    bb, psign = read_decisions(found, len(SWEEP_NS), corner.vdd)
    return bb, psign, read_pfd_timing(found)


def worst_offset(offsets):
    """Largest |offset| of a list that must not be empty."""
    if not offsets:
        raise SearchError("no offsets measured")
    return max(abs(offset) for offset in offsets)


def sign_changes(label, signs):
    lines = [f"{label} over +-T: " + " ".join(f"{offset:+.2f}ns:{int(sign)}" for offset, sign in zip(SWEEP_NS, signs))]
    for (left, one), (right, two) in zip(zip(SWEEP_NS, signs), zip(SWEEP_NS[1:], signs[1:])):
        if one != two:
            lines.append(f"{label} changes sign between {left:+.2f} ns and {right:+.2f} ns (fb late is positive)")
    return lines


def main():
    corner = spice.corner_from_env()
    spice.below_loop()
    pool = ThreadPoolExecutor(PROCESSES)
    try:
        sweep = pool.submit(sign_sweep, corner)
        nominal, after_low, after_high = decision_offset(corner, None, 0.0, "nominal")
        print(f"nominal: bb decides evenly at {nominal:+.2f} ps, fb late positive "
              f"(threshold {after_low:+.2f} ps after a 0, {after_high:+.2f} ps after a 1)", flush=True)
        searches = {seed: pool.submit(decision_offset, corner, seed, nominal, f"seed{seed}") for seed in SEEDS}
        offsets = []
        for seed, search in searches.items():
            offset, after_low, after_high = search.result()
            print(f"seed {seed}: bb decides evenly at {offset:+.2f} ps "
                  f"(threshold {after_low:+.2f} ps after a 0, {after_high:+.2f} ps after a 1)", flush=True)
            offsets.append(offset)
        worst = worst_offset(offsets)
        bb, psign, timing = sweep.result()
    except (spice.SimulationError, SearchError) as error:
        print(f"sampler bench failed: {error}")
        return 1
    finally:
        pool.shutdown(cancel_futures=True)
    for line in sign_changes("bb", bb) + sign_changes("psign", psign):
        print(line)
    wrong = sign_errors(SWEEP_NS, bb, psign)
    for output, offset in wrong:
        print(f"wrong {output} at {offset:+.2f} ns")
    print(f"pfd: ref to up {timing['ref_to_up']:.1f} ps, fb to dn {timing['fb_to_dn']:.1f} ps, reset pulse "
          f"{timing['reset_up']:.1f} ps on up and {timing['reset_dn']:.1f} ps on dn (the later side)")
    print(f"sign_errors = {len(wrong)}")
    print(f"offset_ps = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
