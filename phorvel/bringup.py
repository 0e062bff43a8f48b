import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = ROOT / "bringup" / "phorvel_regs.h"
RTL = ROOT / "rtl" / "phorvel_regs.sv"
PROGRAM = ROOT / "build" / "phorvel_bringup"

# REGISTER MAP

REGISTERS = {"CTRL": 0x0, "NDIV": 0x1, "STATUS": 0x2, "GAIN": 0x3, "UNREACHABLE": 0x4, "BAND": 0x5, "CODE": 0x6}

FIELDS = {
    "CTRL_ENABLE": 0x0001, "CTRL_CALIBRATE": 0x0002, "CTRL_HOLD": 0x0004, "CTRL_OVERRIDE": 0x0008,
    "NDIV_MASK": 0x001f,
    "STATUS_LOCKED": 0x0001, "STATUS_LOST_LOCK": 0x0002, "STATUS_CAL_DONE": 0x0004, "STATUS_BUSY": 0x0008,
    "STATUS_N_REFUSED": 0x0010, "STATUS_N_UNREACHABLE": 0x0020,
    "GAIN_ACQUIRE_SHIFT": 0x000f, "GAIN_TRACK_SHIFT": 0x00f0,
    "UNREACHABLE_MASK": 0x01ff, "BAND_MASK": 0x000f, "CODE_MASK": 0x01ff,
}

CONSTANTS = {"NDIV_MIN": 8, "NDIV_MAX": 16, "NDIV_RESET": 16, "GAIN_RESET": 0x00a0}

CTRL, NDIV, STATUS = REGISTERS["CTRL"], REGISTERS["NDIV"], REGISTERS["STATUS"]
ENABLE = FIELDS["CTRL_ENABLE"]
LOCKED, CAL_DONE, BUSY = FIELDS["STATUS_LOCKED"], FIELDS["STATUS_CAL_DONE"], FIELDS["STATUS_BUSY"]
STATUS_ERRORS = FIELDS["STATUS_LOST_LOCK"] | FIELDS["STATUS_N_REFUSED"] | FIELDS["STATUS_N_UNREACHABLE"]

START_N = CONSTANTS["NDIV_RESET"]
STEP_SEQUENCE = list(range(15, 7, -1)) + list(range(9, 17))


class BringupError(ValueError):
    pass


def unreachable_bit(n):
    if not CONSTANTS["NDIV_MIN"] <= n <= CONSTANTS["NDIV_MAX"]:
        raise BringupError(f"N = {n} outside {CONSTANTS['NDIV_MIN']} to {CONSTANTS['NDIV_MAX']}")
    return 1 << (n - CONSTANTS["NDIV_MIN"])


# HEADER

HEADER_LINE = re.compile(r"^\s*constexpr\s+(?:unsigned|uint16_t)\s+(\w+)\s*=\s*(0x[0-9a-fA-F]+|\d+)\s*;")


def header_constants(text):
    """name -> value of every plain constexpr constant of the header."""
    constants = {}
    for line in text.splitlines():
        match = HEADER_LINE.match(line)
        if match is None:
            continue
        name, value = match.groups()
        if name in constants:
            raise BringupError(f"{name} defined twice in the header")
        constants[name] = int(value, 0)
    if not constants:
        raise BringupError("no constants in the header")
    return constants


# RTL

LOCALPARAM = re.compile(r"localparam\s+logic\s*\[(\d+):0\]\s+(\w+)\s*=\s*(\d+)'([dhb])([0-9a-fA-F_]+)\s*;")
DECLARATION = re.compile(r"^\s*(?:(?:input|output)\s+)?logic\s*(?:\[(\d+):0\])?\s*([\w\s,]+?)\s*[,;)]?\s*$")
READ_ARM = re.compile(r"^\s*(\w+)\s*:\s*prdata\s*=\s*\{([^}]*)\}\s*;", re.M)
ZERO_PAD = re.compile(r"^(\d+)'d0$")
RESET_ASSIGN = re.compile(r"^\s*(\w+)\s*<=\s*([^;]+);", re.M)


def _literal(width, base, digits):
    value = int(digits.replace("_", ""), {"d": 10, "h": 16, "b": 2}[base])
    if value >= 1 << width:
        raise BringupError(f"{width}'{base}{digits} does not fit its width")
    return value


def rtl_localparams(text):
    return {name: _literal(int(msb) + 1, base, digits) for msb, name, _, base, digits in LOCALPARAM.findall(text)}


def rtl_widths(text):
    """signal -> width of every port and logic declaration, one declaration a line."""
    widths = {}
    for line in text.splitlines():
        match = DECLARATION.match(line.split("//")[0])
        if match is None:
            continue
        msb, names = match.groups()
        for name in names.split(","):
            widths[name.strip()] = int(msb) + 1 if msb else 1
    return widths


def rtl_read_fields(text):
    """register -> {signal: mask} from the read multiplexer's concatenations, most significant part first."""
    widths = rtl_widths(text)
    registers = rtl_localparams(text)
    fields = {}
    for register, parts in READ_ARM.findall(text):
        if register not in registers:
            raise BringupError(f"read arm {register} is no register index")
        items = [item.strip() for item in parts.split(",")]
        layout = {}
        position = 0
        for item in reversed(items):
            pad = ZERO_PAD.match(item)
            if pad:
                position += int(pad.group(1))
                continue
            if item not in widths:
                raise BringupError(f"{register} reads {item!r}, which is not declared")
            layout[item] = ((1 << widths[item]) - 1) << position
            position += widths[item]
        if position != 16:
            raise BringupError(f"{register} reads {position} bits, not 16")
        fields[register] = layout
    if not fields:
        raise BringupError("no read multiplexer in the RTL")
    return fields


def rtl_resets(text):
    """signal -> value assigned in the register block's reset branch."""
    match = re.search(r"if\s*\(\s*!rst_n\s*\)\s*begin(.*?)\bend\b", text, re.S)
    if match is None:
        raise BringupError("no reset branch in the RTL")
    params = rtl_localparams(text)
    resets = {}
    for name, value in RESET_ASSIGN.findall(match.group(1)):
        value = value.strip()
        literal = re.fullmatch(r"(\d+)'([dhb])([0-9a-fA-F_]+)", value)
        if literal:
            resets[name] = _literal(int(literal.group(1)), literal.group(2), literal.group(3))
        elif value in params:
            resets[name] = params[value]
        else:
            raise BringupError(f"reset value {value!r} of {name} is not a literal or a parameter")
    return resets


def rtl_register_map(text):
    """REGISTERS, FIELDS and CONSTANTS as the RTL gives them, under the header's names: a register with one
    field names it REGISTER_MASK, and one with several REGISTER_SIGNAL."""
    params = rtl_localparams(text)
    registers = {name: params[name] for name in REGISTERS if name in params}
    fields = {}
    for register, layout in rtl_read_fields(text).items():
        if len(layout) == 1:
            fields[f"{register}_MASK"] = next(iter(layout.values()))
        else:
            fields.update({f"{register}_{signal.upper()}": mask for signal, mask in layout.items()})
    resets = rtl_resets(text)
    gain = rtl_read_fields(text)["GAIN"]
    gain_reset = 0
    for signal, mask in gain.items():
        shift = (mask & -mask).bit_length() - 1
        gain_reset |= resets[signal] << shift
    constants = {"NDIV_MIN": params["NDIV_MIN"], "NDIV_MAX": params["NDIV_MAX"], "NDIV_RESET": resets["ndiv"],
                 "GAIN_RESET": gain_reset}
    return registers, fields, constants


# PROGRAM OUTPUT

BUS_WRITE = re.compile(r"^W (0x[0-9a-f]) (0x[0-9a-f]{4})$")
BUS_READ = re.compile(r"^R (0x[0-9a-f])$")
REPORT_KEYS = {
    "reset": ("status", "ctrl", "ndiv", "gain"),
    "calibrated": ("polls", "status"),
    "unreachable": ("flags",),
    "start": ("n", "polls", "band", "code", "status"),
    "step": ("from", "n", "polls", "band", "code", "status"),
    "pass": ("steps",),
}


def _number(text, line):
    if not re.fullmatch(r"0x[0-9a-f]+|\d+", text):
        raise BringupError(f"{text!r} is not a number in {line!r}")
    return int(text, 0)


def parse_line(line):
    """("W", index, data), ("R", index), ("error", text) or (keyword, {key: value}) for a report line."""
    if not isinstance(line, str):
        raise BringupError(f"line {line!r} is not text")
    line = line.rstrip("\n")
    match = BUS_WRITE.match(line)
    if match:
        return "W", int(match.group(1), 16), int(match.group(2), 16)
    match = BUS_READ.match(line)
    if match:
        return "R", int(match.group(1), 16)
    if line.startswith("error "):
        return "error", line[len("error "):]
    words = line.split(" ")
    keys = REPORT_KEYS.get(words[0])
    if keys is None:
        raise BringupError(f"unknown line {line!r}")
    values = {}
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals or key not in keys or key in values:
            raise BringupError(f"bad field {word!r} in {line!r}")
        values[key] = _number(value, line)
    if tuple(values) != keys:
        raise BringupError(f"fields {tuple(values)} in {line!r}, expected {keys}")
    return words[0], values


@dataclass
class Report:
    reset: dict = None
    calibrated: dict = None
    unreachable: int = None
    start: dict = None
    steps: list = field(default_factory=list)
    passed: int = None
    error: str = None
    accesses: int = 0


def read_report(lines):
    """The program's report from every line of its output; a line out of its place fails."""
    report = Report()
    for line in lines:
        kind, *rest = parse_line(line)
        if report.passed is not None or report.error is not None:
            raise BringupError(f"{line!r} after the last line")
        if kind in ("W", "R"):
            report.accesses += 1
        elif kind == "error":
            report.error = rest[0]
        elif kind == "step":
            if report.start is None:
                raise BringupError(f"{line!r} before the start")
            report.steps.append(rest[0])
        elif kind == "pass":
            report.passed = rest[0]["steps"]
        else:
            order = ("reset", "calibrated", "unreachable", "start")
            place = order.index(kind)
            if any(getattr(report, name) is not None for name in order[place:]):
                raise BringupError(f"{line!r} out of order")
            if any(getattr(report, name) is None for name in order[:place]):
                raise BringupError(f"{line!r} before {order[place - 1]}")
            setattr(report, kind, rest[0]["flags"] if kind == "unreachable" else rest[0])
    return report


def check_report(report, sequence=STEP_SEQUENCE):
    """Misses of a report against a start at START_N and the steps of `sequence`; an empty list is a pass."""
    misses = []
    if report.error is not None:
        misses.append(f"program: {report.error}")
    if report.passed is None and report.error is None:
        misses.append("the program ended without a verdict")
    if report.start is None:
        misses.append("no start")
    elif report.start["n"] != START_N:
        misses.append(f"start at N = {report.start['n']}, not {START_N}")
    if report.unreachable is not None and report.unreachable & sum(unreachable_bit(n) for n in sequence + [START_N]):
        misses.append(f"UNREACHABLE {report.unreachable:#05x}")
    expected = list(zip([START_N] + sequence[:-1], sequence))
    done = [(step["from"], step["n"]) for step in report.steps]
    if done != expected[:len(done)]:
        misses.append(f"steps {done} against {expected}")
    elif report.error is None and len(done) != len(expected):
        misses.append(f"{len(done)} steps of {len(expected)}")
    for line in ([report.start] if report.start else []) + report.steps:
        if line["status"] != LOCKED | CAL_DONE:
            misses.append(f"STATUS {line['status']:#06x} at N = {line['n']}")
    if report.passed is not None and report.passed != len(sequence):
        misses.append(f"pass after {report.passed} steps, not {len(sequence)}")
    return misses


# TIMES ON THE BUS

def last_write(accesses, index, mask=0):
    """Position in `accesses` of the latest write to register `index` whose data has every bit of mask set."""
    for position in range(len(accesses) - 1, -1, -1):
        _, kind, address, data = accesses[position]
        if kind == "W" and address == index and data & mask == mask:
            return position
    return None


def cycles_to(accesses, start, done, ready=lambda status: True):
    """Reference cycles from access `start` to the first later STATUS read for which done(status) holds, once a
    STATUS read for which ready(status) holds has come (which may be the same read); None if none does.
    accesses holds (edge, "W" or "R", index, data) in the order they were made."""
    if start is None or not 0 <= start < len(accesses):
        raise BringupError(f"no access {start} to count from")
    last_edge = None
    for edge, kind, address, data in accesses:
        if kind not in ("W", "R") or not isinstance(edge, int) or not isinstance(data, int):
            raise BringupError(f"garbled access {(edge, kind, address, data)!r}")
        if last_edge is not None and edge < last_edge:
            raise BringupError(f"access at edge {edge} after one at {last_edge}")
        last_edge = edge
    armed = False
    for edge, kind, address, data in accesses[start + 1:]:
        if kind != "R" or address != STATUS:
            continue
        armed = armed or ready(data)
        if armed and done(data):
            return edge - accesses[start][0]
    return None
