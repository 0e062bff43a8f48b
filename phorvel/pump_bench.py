import math
import re
import sys
from pathlib import Path

import numpy as np

from phorvel import spice

# 120 samples, so that the worst one stands near 3 sigma of the UP/DN spread rather than near 2
SEEDS = list(range(1, 121))
V_LOW, V_HIGH, V_STEP = 0.17, 0.50, 0.005
V_REST = 0.335

# One die at ff and -40 C whose offsets gave 5.76 % UP/DN mismatch on the 4000-fin mirrors; it is kept as each
# device's offset in units of its own sigma, as a seed keeps it, so a device with more fins gets a smaller one.
DIE = Path(__file__).resolve().parent.parent / "tests" / "cases" / "pump_die_ff_cold.txt"

# Devices whose offsets move the UP/DN ratio, grouped for the mismatch table; the rest are listed as 'other'
GROUPS = [
    ("icp_dn copy Npnf/Npdn", ("xbias.npnf", "xbias.npdn")),
    ("icp_up copy Nnref/Nnup", ("xbias.nnref", "xbias.nnup")),
    ("DN mirror M2n/M4n", ("xpump.nm2n", "xpump.nm4n")),
    ("UP mirror M2p/M4p", ("xpump.nm2p", "xpump.nm4p")),
    ("cascodes M1, diodes M3", ("xpump.nm1n", "xpump.nm3n", "xpump.nm1p", "xpump.nm3p")),
    ("cascode bias Nb1-Nb4", ("xbias.nb1n", "xbias.nb3n", "xbias.nb4n", "xbias.nb1p", "xbias.nb3p", "xbias.nb4p")),
    ("cascode bias copies", ("xbias.npcb", "xbias.npck", "xbias.nncb", "xbias.nnck")),
    ("aux sources Na1/Na2", ("xpump.na1n", "xpump.na2n", "xpump.na1p", "xpump.na2p")),
    ("aux copies and diodes", ("xbias.npau", "xbias.nnad", "xbias.nadn", "xbias.naup")),
    ("drain regulation Nr1-Nr4", ("xbias.nr1", "xbias.nr2", "xbias.nr3", "xbias.nr4")),
]
LISTED_PCT = 0.01  # devices under this share a sigma are summed into one line of the table

# Rest operating point at tt, the starting guess of the nominal run, because from zero the DC solution of the
# many weak-inversion devices passes through singular matrices. Nodes below are referred to vss, then to vdd.
# The nominal run's switched states start from its own rest solution, and each mismatch sample starts from the
# nominal run's full solution in the same state.
NODESET_FROM_VSS = {
    "xbias.vbn": 0.321, "xbias.ot": 0.139, "xbias.st": 0.000, "vbn_casc": 0.357, "iaux_up": 0.358,
    "icp_dn": 0.268, "xpump.gmn": 0.243, "xpump.x2n": 0.121, "xpump.x4n": 0.039, "xbias.gbn": 0.272,
    "xbias.xbn": 0.109, "xbias.or": 0.138, "xbias.vt2": 0.321, "xbias.na": 0.21, "xbias.sb": 0.056,
}
NODESET_FROM_VDD = {
    "xbias.vbp": 0.310, "xbias.oa": 0.223, "vbp_casc": 0.348, "iaux_dn": 0.360, "icp_up": 0.274,
    "xpump.gmp": 0.231, "xpump.x2p": 0.123, "xpump.x4p": 0.039, "xbias.gbp": 0.261, "xbias.xbp": 0.110,
    "xbias.ob": 0.222, "xbias.vbu": 0.310,
}

# Off BSIM-CMG devices leave nodes with no DC conductance, and gmin stepping then meets singular
# matrices. A 100 GOhm shunt on every node (7 pA) removes most of them.
SHUNT = 1e11

TOP = [
    "Xbias en icp_up icp_dn_bias iaux_up iaux_dn iunit vbn_casc vbp_casc vddb vss phorvel_bias",
    "Xpump up upb dn dnb out icp_up icp_dn iaux_up iaux_dn vbn_casc vbp_casc vddp vss phorvel_pump",
    "Nload iunit_load iunit_load vss vss nmos_lvt l=20n nfin=4 nf=10",
]

# The bench around the blocks: separate supplies so each block's power can be read, ammeters on icp_dn
# and iunit, the band bank's NMOS diode as the iunit load, and static switch levels.
FIXTURE = """Vss vss 0 0
Vddb vddb 0 {vdd}
Vddp vddp 0 {vdd}
Ven en 0 {vdd}
Vicp icp_dn_bias icp_dn 0
Vunit iunit iunit_load 0
Vup up 0 %(up)g
Vupb upb 0 %(upb)g
Vdn dn 0 %(dn)g
Vdnb dnb 0 %(dnb)g
Vout out 0 %(rest)g
"""
DRIVEN = {"vss", "vddb", "vddp", "en", "up", "upb", "dn", "dnb", "out"}

REST = """op
let pump_supply = -i(vddp)
let bias_supply = -i(vddb)
let icp_dn_supply = i(vicp)
let iunit_supply = i(vunit)
print pump_supply bias_supply icp_dn_supply iunit_supply
print all
"""

SWEEP = """op
print all
dc Vout %(low)g %(high)g %(step)g
wrdata %(stem)s.dat i(vout)
"""

STATES = ("rest", "up", "dn")


def table_nodeset(vdd):
    guesses = {node: volts for node, volts in NODESET_FROM_VSS.items()}
    guesses.update({node: vdd - volts for node, volts in NODESET_FROM_VDD.items()})
    guesses.update({f"xbias.{node}": vdd / 2 for node in ("vr", "nrd", "vhalf")})
    return guesses


def deck(corner, definitions, top, stem, state, guesses, analysis=None):
    """One state of the bench: rest (both sides off), up or dn (that side on, the output swept) or both (both sides
    on, the output at rest, with ANALYSIS as its control block)."""
    on, off = corner.vdd, 0.0
    levels = dict(up=off, upb=on, dn=off, dnb=on, rest=V_REST)
    if state in ("up", "both"):
        levels.update(up=on, upb=off)
    if state in ("dn", "both"):
        levels.update(dn=on, dnb=off)
    if state == "rest":
        analysis = REST
    elif state != "both":
        analysis = SWEEP % dict(low=V_LOW, high=V_HIGH + V_STEP / 2, step=V_STEP, stem=f"{stem}_{state}")
    return "\n".join([
        f"* pump bench {corner.name} {stem} {state}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        definitions,
        *top,
        FIXTURE % levels,
        nodeset_line(guesses),
        f".options rshunt={guesses.get('shunt', SHUNT):g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        analysis + ".endc",
        ".end",
        "",
    ])


_NUMBER = r"([-+0-9.eE]+)"
_PRINTED = re.compile(r"^(\w+_supply)\s*=\s*" + _NUMBER, re.M)


def read_sweep(path):
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"no sweep written: {path}")
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    data = np.array([[float(word) for word in row[:2]] for row in rows])
    expected = int(round((V_HIGH - V_LOW) / V_STEP)) + 1
    if data.shape != (expected, 2):
        raise spice.SimulationError(f"{path}: {data.shape[0]} points, {expected} expected")
    return data[:, 0], np.abs(data[:, 1])


def figures(volts, up, down):
    """Nominal, worst current error and worst UP/DN mismatch (percent) of one run."""
    nominal = 0.5 * (np.interp(V_REST, volts, up) + np.interp(V_REST, volts, down))
    if not nominal > 0:
        raise spice.SimulationError("pump delivers no current at rest voltage")
    error = 100 * max(np.max(np.abs(up - nominal)), np.max(np.abs(down - nominal))) / nominal
    mismatch = 100 * np.max(np.abs(up - down)) / nominal
    return nominal, error, mismatch


def worst(samples, key):
    """The sample whose KEY is largest; the first of equals."""
    if not samples:
        raise ValueError("no samples")
    return max(samples, key=lambda sample: sample[key])


_NODE = re.compile(r"^([a-z][\w.]*)\s*=\s*" + _NUMBER, re.M)


def solution(log):
    """Node voltages printed by 'print all', as a starting guess for a neighbouring run."""
    return {name: float(number) for name, number in _NODE.findall(log)
            if name not in DRIVEN and not name.endswith("_supply")}


def solve(corner, definitions, top, stem, state, candidates):
    """Run one state from the first starting guess whose log is clean; raise the last failure."""
    for index, guess in enumerate(candidates):
        try:
            return spice.run(deck(corner, definitions, top, stem, state, guess), corner.folder,
                             f"pump_{stem}_{state}")
        except spice.SimulationError:
            if index == len(candidates) - 1:
                raise


def run_one(corner, stem, definitions, top, guesses):
    """Rest, UP and DN states of one circuit (nominal, a seed or the die), with both sweeps and its figures."""
    result = dict(stem=stem, printed={}, solutions={}, definitions=definitions, top=top)
    for state in STATES:
        log = solve(corner, definitions, top, stem, state, guesses.get(state, [result["solutions"].get("rest")]))
        result["solutions"][state] = solution(log)
        result["printed"].update({name.lower(): float(number) for name, number in _PRINTED.findall(log)})
    result["volts"], result["up"] = read_sweep(corner.folder / f"{stem}_up.dat")
    _, result["down"] = read_sweep(corner.folder / f"{stem}_dn.dat")
    result["nominal"], result["error"], result["mismatch"] = figures(result["volts"], result["up"], result["down"])
    at_rest = np.interp(V_REST, result["volts"], result["up"] - result["down"])
    result["rest_mismatch"] = 100 * at_rest / result["nominal"]
    return result


# FIXED DIE

def read_die(path):
    """Offsets of the fixed die: {device path: (fins at the draw, offset in volts)}."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"no die file: {path}")
    die = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            name, fins, millivolts = words
            fins, millivolts = float(fins), float(millivolts)
        except ValueError:
            raise spice.SimulationError(f"{path}:{number}: expected 'device fins offset_mv': {line.strip()}") from None
        if not fins > 0 or not math.isfinite(millivolts) or "." not in name:
            raise spice.SimulationError(f"{path}:{number}: bad entry: {line.strip()}")
        if name.lower() in die:
            raise spice.SimulationError(f"{path}:{number}: {name} given twice")
        die[name.lower()] = (fins, 1e-3 * millivolts)
    if not die:
        raise spice.SimulationError(f"{path}: no offsets")
    return die


def die_circuit(netlist_text, top, die):
    """TOP with the die's offsets, each scaled by sqrt(fins at the draw / present fins), so that a device keeps
    its offset in units of its own sigma. A device outside the die is nominal; a die device that the circuit
    lacks is an error."""
    used = set()

    def offset(path, fins):
        if path not in die:
            return 0.0
        used.add(path)
        drawn_fins, volts = die[path]
        return volts * math.sqrt(drawn_fins / fins)

    definitions, rewritten = spice.Netlist(netlist_text).with_offsets(top, offset)
    missing = sorted(set(die) - used)
    if missing:
        raise spice.SimulationError("the die names devices that the circuit lacks: " + ", ".join(missing))
    return definitions, rewritten


# MISMATCH TABLE

def devices(netlist_text, top):
    """(path, fins) of every device inside the instances of TOP, paths as xbias.nnref."""
    netlist = spice.Netlist(netlist_text)
    found = []

    def walk(lines, path):
        for line in lines:
            words = line.split()
            here = f"{path}.{words[0].lower()}" if path else words[0].lower()
            if words[0][0] in "Nn" and path:
                found.append((here, spice.device_fins(line)))
            elif words[0][0] in "Xx":
                master = spice.Netlist.instance_master(words)
                if master not in netlist.subckts:
                    raise spice.SimulationError(f"no subcircuit {master} in the netlist")
                walk(netlist.subckts[master]["body"], here)

    walk(top, "")
    if not found:
        raise spice.SimulationError("no devices under the bench's instances")
    return found


def sensitivity_analysis(paths_sigmas):
    """Control block: the output current with both sides on, then once with each device moved by its sigma."""
    lines = ["op", "print i(vout)"]
    for path, sigma in paths_sigmas:
        lines += [f"alter @n.{path}[delvtrand] = {sigma:.6e}", "op", "print i(vout)", f"alter @n.{path}[delvtrand] = 0"]
    return "\n".join(lines) + "\n"


_OUTPUT = re.compile(r"^i\(vout\)\s*=\s*" + _NUMBER, re.M)


def read_sensitivities(log, count, nominal):
    """Shares of NOMINAL (percent) that each of COUNT one-sigma moves adds to I_UP - I_DN, from the printed output
    currents; the first printed current is the unmoved circuit's."""
    try:
        currents = [float(number) for number in _OUTPUT.findall(log)]
    except ValueError:
        raise spice.SimulationError("an output current is unreadable") from None
    if len(currents) != count + 1:
        raise spice.SimulationError(f"{len(currents)} output currents printed, {count + 1} expected")
    if not nominal > 0:
        raise spice.SimulationError("the nominal pump current must be positive")
    return [100 * (current - currents[0]) / nominal for current in currents[1:]]


def sensitivities(corner, netlist_text, nominal_run):
    """Share of I_CP (percent) that a one-sigma threshold offset of each device adds to I_UP - I_DN, with both
    sides on and the output at rest, from the nominal rest solution: [(path, fins, share)]."""
    found = devices(netlist_text, TOP)
    sigmas = [(path, spice.SIGMA_ONE_FIN / math.sqrt(fins)) for path, fins in found]
    log = spice.run(deck(corner, "", TOP, "sensitivity", "both", nominal_run["solutions"]["rest"],
                         sensitivity_analysis(sigmas)), corner.folder, "pump_sensitivity")
    shares = read_sensitivities(log, len(found), nominal_run["nominal"])
    return [(path, fins, share) for (path, fins), share in zip(found, shares)]


def offsets(run):
    """delvtrand of every device in a run, keyed by instance path (xbias.nnref), whatever the draw's prefix."""
    found = {}
    copies = {}
    for line in run["top"]:
        words = line.split()
        if words and words[0][0] in "Xx":
            copies[words[-1]] = words[0].lower()
    current = None
    for line in run["definitions"].splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = copies.get(words[1])
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current and words[0][0] in "Nn":
            match = re.search(r"delvtrand=([-+0-9.eE]+)", line)
            found[f"{current}.{words[0].lower()}"] = float(match.group(1))
    return found


def group_sigmas(table):
    """RSS sigma (percent) of each group of GROUPS and of the devices outside them, then of all."""
    shares = {path: share for path, _, share in table}
    grouped = set()
    rows = []
    for label, members in GROUPS:
        rows.append((label, math.sqrt(sum(shares.get(path, 0.0) ** 2 for path in members))))
        grouped.update(members)
    rows.append(("other", math.sqrt(sum(share ** 2 for path, share in shares.items() if path not in grouped))))
    rows.append(("all", math.sqrt(sum(share ** 2 for share in shares.values()))))
    return rows


def predicted(table, offsets_by_path):
    """Linear I_UP - I_DN share (percent) that each device's offset gives: offset/sigma times its share a sigma."""
    return {path: share * offsets_by_path.get(path, 0.0) / (spice.SIGMA_ONE_FIN / math.sqrt(fins))
            for path, fins, share in table}


def mismatch_table(corner, table, worst_run, die_run):
    """Lines of the mismatch table: each device's share a sigma, and what the worst sample's and the die's offsets
    give through it, the groups' sigmas, and the linear sums against the simulated mismatch at rest."""
    worst_parts = predicted(table, offsets(worst_run))
    die_parts = predicted(table, offsets(die_run))
    lines = [f"mismatch table at {corner.name} and {corner.temp:g} C, both sides on, output at {V_REST:g} V, "
             f"sigma 15 mV/sqrt(fins) a device; share of I_CP in I_UP - I_DN:",
             f"  {'device':14s} {'fins':>7s} {'sigma mV':>8s} {'% a sigma':>9s} {'worst %':>8s} {'die %':>8s}"]
    small = []
    for path, fins, share in sorted(table, key=lambda row: -abs(row[2])):
        if abs(share) < LISTED_PCT:
            small.append(share)
            continue
        lines.append(f"  {path:14s} {fins:7.0f} {1e3 * spice.SIGMA_ONE_FIN / math.sqrt(fins):8.3f} {share:+9.3f}"
                     f" {worst_parts[path]:+8.3f} {die_parts[path]:+8.3f}")
    if small:
        lines.append(f"  {len(small)} devices under {LISTED_PCT:g} % a sigma, {math.sqrt(sum(s * s for s in small)):.3f} %"
                     " together")
    lines.append("  group sigmas:")
    for label, sigma in group_sigmas(table):
        lines.append(f"    {label:26s} {sigma:6.3f} %")
    for name, run, parts in (("worst sample", worst_run, worst_parts), ("die", die_run, die_parts)):
        lines.append(f"  {name} ({run['stem']}): linear sum {sum(parts.values()):+.2f} %, simulated at rest "
                     f"{run['rest_mismatch']:+.2f} %, worst over the range {run['mismatch']:.2f} %")
    return lines


# CHARGE PER PULSE

CHARGE_WIDTHS_S = [30e-12, 40e-12, 50e-12, 70e-12, 100e-12, 150e-12, 200e-12, 300e-12, 500e-12]
SHORT_PULSES_S = (30e-12, 100e-12)  # range of charge_error_pct
EDGE_S = 20e-12
DRIVE_OHMS = 1000
HOLD_FARADS = 100e-12  # holds the output within 0.1 mV of rest for the largest pulse
QUIET_S = 3e-9  # first slot, no pulse; gives the output's standing current
SLOT_S = 3e-9
LEAD_S = 0.2e-9  # a slot's window opens this long before its pulse
TAIL_S = 0.5e-9  # the last part of each window, checked against the standing current
CHARGE_STEP_S = 5e-12
SETTLED_A = 20e-9  # mean current left in a window's tail; 20 nA over 1 ns is 0.02 fC

CHARGE_TOP = [
    "Xbias en icp_up icp_dn iaux_up iaux_dn iunit vbn_casc vbp_casc vddb vss phorvel_bias",
    "Xpump up upb dn dnb out icp_up icp_dn iaux_up iaux_dn vbn_casc vbp_casc vddp vss phorvel_pump",
    "Nload iunit iunit vss vss nmos_lvt l=20n nfin=4 nf=10",
]

PUMP_WIRES = """Cw_up up vss {0.5f*wire_scale}
Cw_upb upb vss {0.5f*wire_scale}
Cw_dn dn vss {0.5f*wire_scale}
Cw_dnb dnb vss {0.5f*wire_scale}
Cw_icp_up icp_up vss {1f*wire_scale}
Cw_icp_dn icp_dn vss {1f*wire_scale}
Cw_iaux_up iaux_up vss {1f*wire_scale}
Cw_iaux_dn iaux_dn vss {1f*wire_scale}
Cw_vbn_casc vbn_casc vss {1f*wire_scale}
Cw_vbp_casc vbp_casc vss {1f*wire_scale}
"""

# Wire loads as in the PLL, and the RC node replaced by a large capacitor behind an ammeter. The capacitor's
# DC path is the RC node's own Thevenin resistance to its rest voltage.
CHARGE_FIXTURE = """Vss vss 0 0
Vddb vddb 0 {vdd}
Vddp vddp 0 {vdd}
Ven en 0 {vdd}
Vsense out hold 0
Chold hold vss %(hold)g
Rhold hold rest {%(thevenin)g*res_scale}
Vrest rest 0 %(rest)g
Cw_out out vss {0.5f*wire_scale}
""" + PUMP_WIRES


RC_CELL = Path(__file__).resolve().parent.parent / "cells" / "phorvel_rcnode.sp"


def rc_rest(netlist_text, vdd):
    """Rest voltage and Thevenin resistance (at res_scale 1) of the RC node."""
    netlist = spice.Netlist(netlist_text)
    if "phorvel_rcnode" not in netlist.subckts:
        raise spice.SimulationError("no phorvel_rcnode in the netlist")
    body = netlist.subckts["phorvel_rcnode"]["body"]
    ports = netlist.subckts["phorvel_rcnode"]["head"].split()[2:]
    node, supply, ground = ports[:3]
    up = down = None
    for line in body:
        words = line.split()
        if words[0][0] in "Rr":
            if set(words[1:3]) == {node, supply}:
                up = spice.element_value(words[3])
            elif set(words[1:3]) == {node, ground}:
                down = spice.element_value(words[3])
    if up is None or down is None:
        raise spice.SimulationError("the RC node has no divider to both rails")
    return vdd * down / (up + down), up * down / (up + down)


def pulse_starts(widths_s):
    """Start of each (width, side) pulse: UP then DN for each width, one slot each after the quiet slot."""
    starts = []
    for index, width in enumerate(widths_s):
        for side_index, side in enumerate(("up", "dn")):
            starts.append((width, side, QUIET_S + (2 * index + side_index) * SLOT_S + LEAD_S))
    return starts


def drive(name, pulses, vdd, inverted):
    """PWL driver and its 1 kOhm source resistance, 50 % width equal to the pulse width."""
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, low)]
    for start, width in pulses:
        points += [(start - EDGE_S / 2, low), (start + EDGE_S / 2, high),
                   (start + width - EDGE_S / 2, high), (start + width + EDGE_S / 2, low)]
    body = " ".join(f"{moment * 1e12:.3f}p {level:.4f}" for moment, level in points)
    return [f"V{name}_drive {name}_drive 0 PWL({body})", f"R{name}_drive {name}_drive {name} {DRIVE_OHMS}"]


def charge_deck(corner, definitions, top, widths_s, rest, thevenin, guesses):
    starts = pulse_starts(widths_s)
    drivers = []
    for side in ("up", "dn"):
        pulses = [(start, width) for width, name, start in starts if name == side]
        drivers += drive(side, pulses, corner.vdd, False) + drive(f"{side}b", pulses, corner.vdd, True)
    stop = QUIET_S + 2 * len(widths_s) * SLOT_S
    return "\n".join([
        f"* pump charge per pulse {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        definitions,
        *top,
        CHARGE_FIXTURE % dict(hold=HOLD_FARADS, thevenin=thevenin, rest=rest),
        *drivers,
        nodeset_line(guesses),
        f".options rshunt={guesses.get('shunt', SHUNT):g}",
        spice.SWITCHING_OPTIONS,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {CHARGE_STEP_S:.3e} {stop:.4e} 0 {CHARGE_STEP_S:.3e}",
        "wrdata charge.dat i(vsense)",
        ".endc",
        ".end",
        "",
    ])


def read_current(path):
    """Time and output current (into the RC node) of a wrdata file."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"no output current written: {path}")
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    try:
        data = np.array([[float(word) for word in row[:2]] for row in rows], dtype=float)
    except ValueError:
        raise spice.SimulationError(f"{path}: unreadable number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 2:
        raise spice.SimulationError(f"{path}: no time and current columns")
    return data[:, 0], data[:, 1]


def _integral(time, current, start, stop):
    inside = (time > start) & (time < stop)
    edge_times = np.concatenate([[start], time[inside], [stop]])
    edge_values = np.concatenate([[np.interp(start, time, current)], current[inside],
                                  [np.interp(stop, time, current)]])
    return float(np.sum(0.5 * (edge_values[1:] + edge_values[:-1]) * np.diff(edge_times)))


def _waveform(time, current):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("time or current holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, current


def pulse_charges(time, current, starts, slot_s=SLOT_S, quiet_s=QUIET_S):
    """Charge of each pulse into the node, positive for UP and for DN alike, from the output current (positive
    into the node). STARTS holds (width, side, start) as pulse_starts gives. Each window runs from LEAD_S before
    its pulse to the end of its slot, the standing current of the quiet slot's last half is taken off, and the
    tail of each window must have settled to it."""
    time, current = _waveform(time, current)
    if not starts:
        raise ValueError("no pulses")
    last = max(start for _, _, start in starts) - LEAD_S + slot_s
    if time[0] > 0.5 * quiet_s or time[-1] < last * (1 - 1e-9):
        raise ValueError(f"the current covers {time[0]:.3e} to {time[-1]:.3e} s, the pulses need to {last:.3e} s")
    standing = _integral(time, current, 0.5 * quiet_s, quiet_s) / (0.5 * quiet_s)

    charges = []
    for width, side, start in starts:
        if side not in ("up", "dn"):
            raise ValueError(f"unknown side {side}")
        opens = start - LEAD_S
        closes = opens + slot_s
        tail = _integral(time, current, closes - TAIL_S, closes) / TAIL_S - standing
        if abs(tail) > SETTLED_A:
            raise spice.SimulationError(f"{side} {width * 1e12:.0f} ps: the output current has not settled "
                                        f"({tail * 1e9:.1f} nA left at the end of its window)")
        charge = _integral(time, current, opens, closes) - standing * slot_s
        charge = charge if side == "up" else -charge
        if not charge > 0:
            raise spice.SimulationError(f"{side} {width * 1e12:.0f} ps: charge {charge:.3e} C has the wrong sign")
        charges.append(charge)
    return charges


def run_folder(corner, folder):
    """FOLDER, made, with the corner's .spiceinit beside the deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(corner.folder) / ".spiceinit"
    if folder.resolve() != Path(corner.folder).resolve() and init.exists():
        (folder / ".spiceinit").write_text(init.read_text())
    return folder


def drawn(netlist_text, top, seed, prefix):
    """TOP with the mismatch draw of SEED under PREFIX, or as it is without a seed."""
    if seed is None:
        return "", top
    return spice.Netlist(netlist_text).with_mismatch(top, seed, prefix=prefix)


def nodeset_line(guesses):
    """The .nodeset line of GUESSES (node: volts, with 'shunt' left out), or a comment when there are none."""
    nodes = " ".join(f"v({node})={volts:.6f}" for node, volts in guesses.items() if node != "shunt")
    return f".nodeset {nodes}" if nodes else "* no node guesses: ngspice's own operating-point search"


def run_guessed(folder, name, rests, vdd, deck):
    """Runs DECK(guesses) from the bias's node guesses and RESTS; gmin stepping from a partial guess can pass
    through a singular matrix, so a failed run is tried once more with a stronger node shunt, and then with no
    guess at all. The last is for the lock deck at ff with the RC node a decade low, where both guessed starts
    stopped with 'timestep too small' at the first time point (xbias.enb); there the unguessed start gave
    cycle charges within 0.02 % of its own run with the 10 GOhm shunt."""
    table = dict(table_nodeset(vdd), **rests)
    tries = [table, dict(table, shunt=1e10), {}]
    for index, guesses in enumerate(tries):
        try:
            return spice.run(deck(guesses), folder, name)
        except spice.SimulationError:
            if index == len(tries) - 1:
                raise


def charge_table(corner, folder, widths_s, seed=None, prefix="xpll"):
    """Charge into the RC node's rest voltage for UP alone and DN alone, both as positive magnitudes, for
    pulses of each width. With a seed the pump and bias get the loop run's mismatch draw."""
    widths_s = [float(width) for width in widths_s]
    if not widths_s or min(widths_s) < EDGE_S:
        raise ValueError(f"pulse widths must be at least the {EDGE_S * 1e12:.0f} ps edge")
    folder = run_folder(corner, folder)
    netlist_text = corner.netlist.read_text()

    # The pump bench's netlist holds the bias and pump alone, so the RC node's divider is then read from its cell.
    if ".subckt phorvel_rcnode" in netlist_text.lower():
        rest, thevenin = rc_rest(netlist_text, corner.vdd)
    else:
        rest, thevenin = rc_rest(RC_CELL.read_text(), corner.vdd)
    definitions, top = drawn(netlist_text, CHARGE_TOP, seed, prefix)
    run_guessed(folder, "charge", {"out": rest}, corner.vdd,
                lambda guesses: charge_deck(corner, definitions, top, widths_s, rest, thevenin, guesses))
    time, current = read_current(folder / "charge.dat")
    starts = pulse_starts(widths_s)
    charges = pulse_charges(time, current, starts)
    q_up = [charge for (_, side, _), charge in zip(starts, charges) if side == "up"]
    q_dn = [charge for (_, side, _), charge in zip(starts, charges) if side == "dn"]
    return widths_s, q_up, q_dn


# NET CHARGE A CYCLE IN LOCK

# The PLL's PFD and sampler drive the pump into the RC node, with ref and fb at a fixed offset for a few cycles
# each. Both pulses come every cycle and overlap, which the single-pulse table above does not see.
LOCK_TOP = CHARGE_TOP + [
    "Xpfd ref fb pfd_en up upb dn dnb vddl vss phorvel_pfd",
    "Xsampler ref fb up dn bb psign vddl vss phorvel_sampler",
    "Xrc node vddr vss phorvel_rcnode",
]
LOCK_FIXTURE = """Vss vss 0 0
Vddb vddb 0 {vdd}
Vddp vddp 0 {vdd}
Vddr vddr 0 {vdd}
* The PFD's and sampler's latches have no operating point with their supply up, so it ramps from zero
Vddl vddl 0 PWL(0 0 100p {vdd})
Ven en 0 {vdd}
Vsense out node 0
Cw_ref ref vss {1f*wire_scale}
Cw_fb fb vss {0.5f*wire_scale}
Cw_pfd_en pfd_en vss {0.5f*wire_scale}
Cw_bb bb vss {0.5f*wire_scale}
Cw_psign psign vss {0.5f*wire_scale}
Cw_node node vss {0.5f*wire_scale}
""" + PUMP_WIRES
LOCK_PERIOD_S = 4e-9
LOCK_FIRST_S = 4.5e-9  # first reference edge; the PFD is enabled half a period before it
LOCK_CYCLES = 3  # cycles at each offset, the first of which is not counted: the RC node's tau is 1 ns
LOCK_STEP_S = 2e-12


def lock_edges(offsets_s, cycles=LOCK_CYCLES, first=LOCK_FIRST_S, period=LOCK_PERIOD_S):
    """(ref, fb) rising edge times: CYCLES reference cycles at each offset in turn, fb late by the offset."""
    edges = []
    for index, offset in enumerate(offsets_s):
        for cycle in range(cycles):
            ref = first + (index * cycles + cycle) * period
            edges.append((ref, ref + float(offset)))
    return edges


def square(points_s, vdd, period=LOCK_PERIOD_S):
    """PWL of a clock that rises at each of POINTS_S and falls half a period later, 20 ps edges."""
    points = [(0.0, 0.0)]
    for rise in points_s:
        points += [(rise - EDGE_S / 2, 0.0), (rise + EDGE_S / 2, vdd),
                   (rise + period / 2 - EDGE_S / 2, vdd), (rise + period / 2 + EDGE_S / 2, 0.0)]
    return " ".join(f"{moment * 1e12:.3f}p {level:.4f}" for moment, level in points)


def lock_deck(corner, definitions, top, offsets_s, guesses):
    edges = lock_edges(offsets_s)
    stop = edges[-1][0] + LOCK_PERIOD_S / 2
    enable = LOCK_FIRST_S - LOCK_PERIOD_S / 2
    return "\n".join([
        f"* net charge a cycle with the PFD driving the pump {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        definitions,
        *top,
        LOCK_FIXTURE,
        f"Vref ref_drive 0 PWL({square([ref for ref, _ in edges], corner.vdd)})",
        f"Rref ref_drive ref {DRIVE_OHMS}",
        f"Vfb fb_drive 0 PWL({square([fb for _, fb in edges], corner.vdd)})",
        f"Rfb fb_drive fb {DRIVE_OHMS}",
        f"Ven_pfd pfd_en_drive 0 PWL(0 0 {enable * 1e12:.3f}p 0 {(enable + EDGE_S) * 1e12:.3f}p {corner.vdd:.4f})",
        f"Ren_pfd pfd_en_drive pfd_en {DRIVE_OHMS}",
        nodeset_line(guesses),
        f".options rshunt={guesses.get('shunt', SHUNT):g}",
        spice.SWITCHING_OPTIONS,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {LOCK_STEP_S:.3e} {stop:.4e} 0 {LOCK_STEP_S:.3e}",
        "wrdata lock.dat i(vsense)",
        ".endc",
        ".end",
        "",
    ])


def cycle_charges(time, current, edges, cycles=LOCK_CYCLES, period=LOCK_PERIOD_S, first=LOCK_FIRST_S):
    """Net charge into the node a reference cycle, for each offset: the mean over its counted cycles of the
    output current's integral from half a period before each reference edge to half a period after, less the
    standing current of the pump at rest (before the PFD is enabled), which the ring's sweep already holds."""
    time, current = _waveform(time, current)
    if not edges or len(edges) % cycles:
        raise ValueError(f"{len(edges)} edges are not whole groups of {cycles} cycles")
    quiet = (first - period, first - period / 2 - EDGE_S)
    if time[0] > quiet[0] or time[-1] < edges[-1][0] + period / 2 * (1 - 1e-9):
        raise ValueError(f"the current covers {time[0]:.3e} to {time[-1]:.3e} s, the cycles need "
                         f"{quiet[0]:.3e} to {edges[-1][0] + period / 2:.3e} s")
    standing = _integral(time, current, *quiet) / (quiet[1] - quiet[0])
    charges = []
    for group in range(len(edges) // cycles):
        counted = edges[group * cycles + 1:(group + 1) * cycles]
        charges.append(float(np.mean([_integral(time, current, ref - period / 2, ref + period / 2)
                                      - standing * period for ref, _ in counted])))
    return charges


def lock_charge(corner, folder, offsets_s, seed=None, prefix="xpll"):
    """Net charge into the RC node a reference cycle, with the PFD and sampler of the PLL driving the pump and fb
    late by each of OFFSETS_S. With a seed the bias, pump, PFD and sampler get the loop run's mismatch draw."""
    offsets_s = [float(offset) for offset in offsets_s]
    if not offsets_s or any(abs(offset) >= LOCK_PERIOD_S / 4 for offset in offsets_s):
        raise ValueError("the offsets must lie within a quarter of the reference period")
    netlist_text = corner.netlist.read_text()
    missing = [name for name in ("phorvel_pfd", "phorvel_sampler", "phorvel_rcnode")
               if name not in spice.Netlist(netlist_text).subckts]
    if missing:
        raise spice.SimulationError(f"the netlist has no {', '.join(missing)} for the lock charge")
    folder = run_folder(corner, folder)
    definitions, top = drawn(netlist_text, LOCK_TOP, seed, prefix)
    rest, _ = rc_rest(netlist_text, corner.vdd)
    run_guessed(folder, "lock", {"out": rest, "node": rest}, corner.vdd,
                lambda guesses: lock_deck(corner, definitions, top, offsets_s, guesses))
    time, current = read_current(folder / "lock.dat")
    return cycle_charges(time, current, lock_edges(offsets_s))


def charge_error_pct(widths_s, q_up, q_dn, current, shortest=SHORT_PULSES_S[0], longest=SHORT_PULSES_S[1]):
    """Largest |Q - I*t| / (I*t) in percent over UP and DN pulses from SHORTEST to LONGEST."""
    current = float(current)
    if not current > 0:
        raise ValueError("the pump current must be positive")
    if not len(widths_s) == len(q_up) == len(q_dn):
        raise ValueError("widths and charges differ in length")
    errors = [abs(charge - current * width) / (current * width)
              for width, up, down in zip(widths_s, q_up, q_dn) if shortest * 0.999 <= width <= longest * 1.001
              for charge in (up, down)]
    if not errors or not np.all(np.isfinite(errors)):
        raise ValueError("no usable pulse between the short-pulse limits")
    return 100 * max(errors)


def main():
    corner = spice.corner_from_env()
    spice.below_loop()
    netlist_text = corner.netlist.read_text()
    corner.folder.mkdir(parents=True, exist_ok=True)

    # Gmin stepping from a partial guess can pass through a singular matrix, which the log check rejects, so
    # the nominal rest point gets a second guess with a stronger node shunt.
    table = table_nodeset(corner.vdd)
    nominal_run = run_one(corner, "nominal", "", TOP, {"rest": [table, dict(table, shunt=1e10)]})
    nominal, error, mismatch_nominal = nominal_run["nominal"], nominal_run["error"], nominal_run["mismatch"]
    printed = nominal_run["printed"]
    pump_pin = corner.vdd * printed["pump_supply"]
    bias_pin = corner.vdd * printed["bias_supply"]
    icp_dn = printed["icp_dn_supply"]
    neighbours = {state: [nominal_run["solutions"][state]] for state in STATES}

    # MISMATCH SAMPLES
    netlist = spice.Netlist(netlist_text)
    samples = []
    for seed in SEEDS:
        run = run_one(corner, f"seed{seed:03d}", *netlist.with_mismatch(TOP, seed, prefix="xpll"), neighbours)
        print(f"seed {seed:3d}: current error {run['error']:.2f} %, UP/DN mismatch {run['mismatch']:.2f} %")
        samples.append(run)
    worst_error = max(error, worst(samples, "error")["error"])
    worst_run = worst(samples, "mismatch")

    die_run = run_one(corner, "die", *die_circuit(netlist_text, TOP, read_die(DIE)), neighbours)
    print(f"die: current error {die_run['error']:.2f} %, UP/DN mismatch {die_run['mismatch']:.2f} %")

    shares = sensitivities(corner, netlist_text, nominal_run)
    for line in mismatch_table(corner, shares, worst_run, die_run):
        print(line)
    sigma = group_sigmas(shares)[-1][1]

    # CHARGE PER PULSE
    widths, q_up, q_dn = charge_table(corner, corner.folder / "charge", CHARGE_WIDTHS_S)
    print(f"charge per pulse into the rest voltage, nominal devices, I_cp = {1e6 * nominal:.2f} uA:")
    print(f"  {'width ps':>8s} {'UP fC':>7s} {'DN fC':>7s} {'I_cp*t fC':>9s} {'UP err %':>8s} {'DN err %':>8s}")
    for width, up, down in zip(widths, q_up, q_dn):
        ideal = nominal * width
        print(f"  {width * 1e12:8.0f} {up * 1e15:7.3f} {down * 1e15:7.3f} {ideal * 1e15:9.3f}"
              f" {100 * (up - ideal) / ideal:+8.1f} {100 * (down - ideal) / ideal:+8.1f}")
    charge_error = charge_error_pct(widths, q_up, q_dn, nominal)

    # icp_dn is sourced from the bias supply but is the DN branch current of the pump, so it is booked there.
    print(f"icp_ua = {1e6 * nominal:.3f}")
    print(f"iunit_ua = {1e6 * printed['iunit_supply']:.3f}")
    print(f"current_error_pct = {worst_error:.3f}")
    print(f"mismatch_pct = {worst_run['mismatch']:.3f}")
    print(f"mismatch_nominal_pct = {mismatch_nominal:.3f}")
    print(f"mismatch_sigma_pct = {sigma:.3f}")
    print(f"mismatch_die_pct = {die_run['mismatch']:.3f}")
    print(f"charge_error_pct = {charge_error:.2f}")
    print(f"pump_power_uw = {1e6 * (pump_pin + corner.vdd * icp_dn):.2f}")
    print(f"bias_power_uw = {1e6 * (bias_pin - corner.vdd * icp_dn):.2f}")
    print(f"pump_pin_power_uw = {1e6 * pump_pin:.2f}")
    print(f"bias_pin_power_uw = {1e6 * bias_pin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
