"""ngspice runs for the bench commands: corner, netlist, mismatch and log checks."""

import fcntl
import functools
import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SIGMA_ONE_FIN = 0.015  # V, threshold mismatch of one fin

# Transients. KLU is over 80 times faster than Sparse 1.3 on the whole PLL. Decks that hold a filtered line or a
# nA-level current keep ngspice's default abstol and vntol: at abstol = 1 nA a gate line behind 2 MOhm drifted
# by about 1 mV a microsecond, a ring error of about 11 LSB in 0.5 us.
TRANSIENT_OPTIONS = ".options method=trap klu"

# Pump, sampler and divider benches, which hold neither: the looser tolerances save about a tenth of the
# Newton iterations there.
SWITCHING_OPTIONS = ".options method=trap klu abstol=1e-9 vntol=1e-5"


LOOP_PRIORITY_GAP = 10  # niceness of the other long benches against the loop bench


def below_loop():
    """Lower this process and its simulations below the loop bench, whose run is the longest in sign-off and has
    a time-out, while every other bench shares the machine with it."""
    os.nice(LOOP_PRIORITY_GAP)


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    res_scale: float
    cap_scale: float
    wire_scale: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_env():
    """The corner that signoff hands a command bench."""
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
               if not os.environ.get(key)]
    if missing:
        raise SystemExit("not run by signoff: " + ", ".join(missing) + " unset")
    env = os.environ
    return Corner(env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]),
                  float(env.get("SIGNOFF_RES_SCALE", 1)), float(env.get("SIGNOFF_CAP_SCALE", 1)),
                  float(env.get("SIGNOFF_WIRE_SCALE", 1)),
                  Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_DIR"]))


# LOG CHECKS

_FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small"
                    r"|no such command|unable to open|undefined parameter|could not find|singular matrix"
                    r"|aborted|doanalyses:", re.I | re.M)
_MEAS_FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\S*\s+\w+\s+(\S+).*failed)", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def check_log(text, may_fail=()):
    """Raise on any ngspice error, abort or failed measure. ASAP7 aborts can exit 0, so the log decides."""
    for match in _MEAS_FAILED.finditer(text):
        name = (match.group(1) or match.group(2) or "").lower()
        if name not in may_fail:
            raise SimulationError(f"measure {name} failed")
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if _FATAL.search(line) and not _MEAS_FAILED.search(line) and not _recovered(lines, index):
            raise SimulationError(line.strip())


_SINGULAR = re.compile(r"^\s*warning: singular matrix", re.I)
_STEPPING = re.compile(r"^\s*note: (?:\S+ )?(?:gmin|source) stepping (completed)|^\s*warning: .*stepping failed", re.I)


def _recovered(lines, index):
    """A singular matrix met while ngspice looks for the operating point is no fault if one of its steppings
    then completes: a failed gmin stepping hands over to the next method, and only the last word counts."""
    if not _SINGULAR.search(lines[index]):
        return False
    for line in lines[index + 1:]:
        if _SINGULAR.search(line) or not line.strip():
            continue
        found = _STEPPING.search(line)
        if found:
            if found.group(1):
                return True
            continue
        if not line.lstrip().lower().startswith("note:"):
            return False
    return False


def run(deck, folder, name, may_fail=(), watch=None, poll_s=5.0, memo=False):
    """Write DECK as FOLDER/NAME.sp, run ngspice in batch mode, return the log text. WATCH, if given, is
    called every POLL_S seconds while ngspice runs; a string it returns stops the run with that reason.
    With MEMO, and the memo switched on (memo_folder), a deck that an earlier run of the same memo already
    simulated with the same inputs is not simulated again: its outputs and log are copied in."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    store = memo_folder() if memo else None
    key = memo_key(deck, folder, name) if store else None
    if key is None:
        return _simulate(deck, folder, name, may_fail, watch, poll_s)
    (store / "locks").mkdir(parents=True, exist_ok=True)
    with open(store / "locks" / key, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)  # the same deck run at once elsewhere waits for the first, then reuses it
        entry = store / key[:2] / key
        if entry.is_dir():
            return _recall(entry, deck, folder, name, may_fail)
        before = _snapshot(folder)
        text = _simulate(deck, folder, name, may_fail, watch, poll_s)
        _keep(store, entry, folder, name, before, text)
        return text


def _simulate(deck, folder, name, may_fail, watch, poll_s):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        while True:
            try:
                returncode = process.wait(timeout=poll_s if watch else None)
                break
            except subprocess.TimeoutExpired:
                reason = watch()
                if reason:
                    process.kill()
                    process.wait()
                    raise SimulationError(reason)
    text = log.read_text(errors="replace")
    if returncode != 0:
        raise SimulationError(f"ngspice exit {returncode} in {log}")
    check_log(text, may_fail)
    return text


# SIMULATION MEMO
# Several benches measure the same blocks at the same corner: the model and logic benches both measure the
# ring's bands and gain at the typical corner, and a planted fault re-runs a bench whose decks mostly do not
# reach the fault. `make check` switches the memo on for one sign-off run, with an empty folder, so that a deck
# is simulated once a run. A deck's key holds everything that ngspice reads for it: the deck with each .include
# replaced by the file's text, the subcircuits that its instances reach (and nothing else of the cells), the
# start-up file with each loaded model library's bytes, and the ngspice program. A deck that reads any other
# file (a relative include, a PWL or d_cosim input) is never memoized.

MEMO_ENV = "PHORVEL_SPICE_MEMO"
MEMO_NOTE = "Note: outputs and log of an identical earlier run in the simulation memo"
_FILE_INPUT = re.compile(r"\bfile\s*=|\bd_cosim\b|^\s*\.lib\b|\bpwl\s*\(?\s*file\b|^\s*(?:source|load)\s", re.I | re.M)
_INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)\s*$", re.I)
_OSDI = re.compile(r"^\s*osdi\s+(\S+)\s*$", re.I)
_SOURCEPATH = re.compile(r"^\s*setcs\s+sourcepath\b", re.I)


def memo_folder():
    """The memo's folder, or None when the memo is off (PHORVEL_SPICE_MEMO unset or empty)."""
    value = os.environ.get(MEMO_ENV, "")
    return Path(value) if value else None


@functools.lru_cache(maxsize=None)
def _file_digest(path, size, mtime_ns):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _digest(path):
    stat = Path(path).stat()
    return _file_digest(str(Path(path).resolve()), stat.st_size, stat.st_mtime_ns)


@functools.lru_cache(maxsize=None)
def _ngspice_identity():
    program = shutil.which("ngspice")
    if program is None:
        raise SimulationError("ngspice is not on PATH")
    program = Path(program).resolve()
    parts = [str(program), _digest(program)]
    spinit = program.parent.parent / "share" / "ngspice" / "scripts" / "spinit"
    if spinit.is_file():
        parts.append(_digest(spinit))
        for line in spinit.read_text(errors="replace").splitlines():
            words = line.split()
            if len(words) == 2 and words[0].lower() in ("codemodel", "osdi") and Path(words[1]).is_file():
                parts.append(_digest(words[1]))
    return " ".join(parts)


def _expanded(text, seen=()):
    """TEXT with every .include line replaced by its file's text, recursively. None if an include is relative
    or missing, or if TEXT reads any other file."""
    if _FILE_INPUT.search(text):
        return None
    lines = []
    for line in text.splitlines():
        found = _INCLUDE.match(line)
        if not found:
            lines.append(line)
            continue
        path = Path(found.group(1).strip("'\""))
        if not path.is_absolute() or not path.is_file() or path.resolve() in seen:
            return None
        inner = _expanded(path.read_text(errors="replace"), seen + (path.resolve(),))
        if inner is None:
            return None
        lines.append(inner)
    return "\n".join(lines)


def reached_only(text):
    """TEXT with the subcircuits that no instance reaches, comment lines and blank lines left out; every other
    line stays as it is, in its order."""
    lines = [line for line in _logical_lines(text) if line.strip() and not line.lstrip().startswith("*")]
    blocks, outside, current = {}, [], None
    for line in lines:
        words = _code(line).split()
        key = words[0].lower() if words else ""
        if key == ".subckt" and len(words) > 1:
            current = words[1].lower()
            blocks[current] = [line]
        elif current is not None:
            blocks[current].append(line)
            if key == ".ends":
                current = None
        else:
            outside.append(line)

    def masters(body):
        for line in body:
            words = _code(line).split()
            if words and words[0][0] in "Xx":
                master = Netlist.instance_master(words)
                if master:
                    yield master.lower()

    reached, queue = set(), list(masters(outside))
    while queue:
        name = queue.pop()
        if name in reached or name not in blocks:
            continue
        reached.add(name)
        queue.extend(masters(blocks[name][1:]))
    kept, current = [], None
    for line in lines:
        words = _code(line).split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            current = words[1].lower()
            keep = current in reached
        if current is None or keep:
            kept.append(line)
        if words and words[0].lower() == ".ends":
            current = None
    return "\n".join(kept)


def _start_up(folder):
    """The start-up file that ngspice reads in FOLDER, with each osdi library's digest and without the source
    path (a key is only made for decks whose includes are absolute)."""
    for place in (Path(folder), Path(os.environ.get("SPICE_USERINIT_DIR", "") or folder), Path.home()):
        init = place / ".spiceinit"
        if init.is_file():
            break
    else:
        return ""
    lines = []
    for line in init.read_text(errors="replace").splitlines():
        if _SOURCEPATH.match(line):
            continue
        found = _OSDI.match(line)
        if found:
            library = Path(found.group(1).strip("'\""))
            if not library.is_absolute() or not library.is_file():
                return None
            line = f"osdi {_digest(library)}"
        lines.append(line)
    return "\n".join(lines)


def memo_key(deck, folder, name):
    """The memo key of DECK run as FOLDER/NAME.sp, or None when the deck cannot be memoized."""
    expanded = _expanded(deck)
    start = _start_up(folder)
    if expanded is None or start is None:
        return None
    whole = "\0".join((_ngspice_identity(), start, name, reached_only(expanded)))
    return hashlib.sha256(whole.encode()).hexdigest()


def _snapshot(folder):
    return {entry.name: (entry.stat().st_size, entry.stat().st_mtime_ns) for entry in Path(folder).iterdir()
            if entry.is_file()}


def _keep(store, entry, folder, name, before, text):
    """Store the files that the run wrote in FOLDER, and its log, under ENTRY."""
    skip = {f"{name}.sp", f"{name}.log", ".spiceinit"}
    written = [file for file, state in _snapshot(folder).items() if file not in skip and before.get(file) != state]
    entry.parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix="new-", dir=store))
    try:
        for file in written:
            shutil.copy2(Path(folder) / file, staging / file)
        (staging / "log").write_text(text)
        (staging / "files.json").write_text(json.dumps(sorted(written)))
        os.rename(staging, entry)
    except OSError:
        shutil.rmtree(staging, ignore_errors=True)
        raise


def _recall(entry, deck, folder, name, may_fail):
    files = json.loads((entry / "files.json").read_text())
    for file in files:
        shutil.copy2(entry / file, Path(folder) / file)
    (Path(folder) / f"{name}.sp").write_text(deck)
    text = (entry / "log").read_text(errors="replace")
    (Path(folder) / f"{name}.log").write_text(text + f"\n{MEMO_NOTE} ({entry.name[:16]})\n")
    check_log(text, may_fail)
    MEMO_RECALLS.append(name)
    return text


MEMO_RECALLS = []  # names of the runs of this process that the memo supplied


_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.M)


def values(text):
    """Every 'name = number' line of a log, last one winning."""
    return {name.lower(): float(number) for name, number in _VALUE.findall(text)}


# MISMATCH

def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _code(line):
    return line.split("$", 1)[0].rstrip()


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)


def element_value(text, scales=None):
    """A resistor's or capacitor's value at the given corner scales (1 where not given): '5k', '{200f*cap_scale}'."""
    scales = {"res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0, **(scales or {})}
    expression = text.strip().strip("{}'\"")
    for name, value in scales.items():
        expression = re.sub(rf"\b{name}\b", repr(value), expression, flags=re.I)
    expression = _NUMBER.sub(lambda match: repr(float(match[1]) * _SUFFIX.get((match[2] or "").lower(), 1.0)), expression)
    if not re.fullmatch(r"[0-9.e+\-*/() ]+", expression, re.I):
        raise ValueError(f"cannot read the value {text}")
    return float(eval(expression, {"__builtins__": {}}))


_SIZE = re.compile(r"\b(nfin|nf)\s*=\s*([0-9.]+)\b", re.I)


def device_fins(line):
    """Fins of one ASAP7 device line (nfin times nf); sizes must be literal numbers."""
    sizes = {key.lower(): float(value) for key, value in _SIZE.findall(_code(line))}
    if "nfin" not in sizes:
        raise ValueError(f"device without a literal nfin: {line.strip()}")
    return sizes["nfin"] * sizes.get("nf", 1.0)


class Netlist:
    """Subcircuits of a flat-file netlist, for drawing mismatch per instance."""

    def __init__(self, text):
        self.subckts = {}
        self.order = []
        current = None
        for line in _logical_lines(text):
            words = _code(line).split()
            if not words:
                continue
            key = words[0].lower()
            if key == ".subckt":
                current = words[1]
                self.subckts[current] = {"head": _code(line), "body": []}
                self.order.append(current)
            elif key == ".ends":
                current = None
            elif current:
                self.subckts[current]["body"].append(_code(line))

    @staticmethod
    def instance_master(words):
        names = [word for word in words[1:] if "=" not in word]
        return names[-1] if names else None

    def has_devices(self, name, seen=()):
        if name not in self.subckts or name in seen:
            return False
        for line in self.subckts[name]["body"]:
            words = line.split()
            if words[0][0] in "Nn":
                return True
            if words[0][0] in "Xx" and self.has_devices(self.instance_master(words), seen + (name,)):
                return True
        return False

    def with_mismatch(self, top_lines, seed, prefix="", sigma_one_fin=SIGMA_ONE_FIN):
        """Copies of every device-bearing subcircuit under TOP_LINES, one per instance, each device with
        delvtrand drawn from N(0, sigma_one_fin/sqrt(fins)). Each draw is seeded by SEED and the device's
        hierarchical path (PREFIX, then instance names, lower case), so one instance gets the same offsets
        in every deck that reaches it by the same path. Returns (definitions, rewritten top lines)."""
        def draw(path, fins):
            rng = np.random.default_rng([int(seed), zlib.crc32(path.encode())])
            return rng.normal(0.0, sigma_one_fin / np.sqrt(fins))

        return self.with_offsets(top_lines, draw, prefix)

    def with_offsets(self, top_lines, offset, prefix=""):
        """As with_mismatch, with each device's delvtrand given by OFFSET(path, fins) in volts."""
        definitions = []
        count = [0]
        bearing = {name: self.has_devices(name) for name in self.subckts}

        def rewrite(lines, path):
            out = []
            for line in lines:
                words = line.split()
                if not words:
                    continue
                here = f"{path}.{words[0].lower()}" if path else words[0].lower()
                if words[0][0] in "Nn":
                    out.append(f"{line} delvtrand={offset(here, device_fins(line)):.6e}")
                elif words[0][0] in "Xx" and bearing.get(self.instance_master(words)):
                    master = self.instance_master(words)
                    count[0] += 1
                    copy = f"{master}__mm{count[0]}"
                    head = self.subckts[master]["head"].split()
                    head[1] = copy
                    body = rewrite(self.subckts[master]["body"], here)
                    definitions.append("\n".join([" ".join(head), *body, f".ends {copy}"]))
                    position = len(words) - 1 - words[::-1].index(master)
                    words[position] = copy
                    out.append(" ".join(words))
                else:
                    out.append(line)
            return out

        top = rewrite(top_lines, prefix.lower())
        return "\n\n".join(definitions) + "\n", top


def _device_sum(netlist_text, top_lines, size):
    netlist = Netlist(netlist_text)

    def walk(lines, seen):
        total = 0.0
        for line in lines:
            words = line.split()
            if not words:
                continue
            if words[0][0] in "Nn":
                total += size(line)
            elif words[0][0] in "Xx":
                master = Netlist.instance_master(words)
                if master in netlist.subckts and master not in seen:
                    total += walk(netlist.subckts[master]["body"], seen + (master,))
        return total

    return walk([_code(line) for line in _logical_lines("\n".join(top_lines))], ())


def device_fins_total(netlist_text, top_lines):
    """Fins under TOP_LINES, counted through the hierarchy."""
    return _device_sum(netlist_text, top_lines, device_fins)


def device_count(netlist_text, top_lines):
    """Transistors under TOP_LINES, counted through the hierarchy."""
    return int(_device_sum(netlist_text, top_lines, lambda line: 1))


def passive_totals(netlist_text, master):
    """Capacitance and resistance at nominal scale under subcircuit MASTER, wire loads (Cw_) left out."""
    netlist = Netlist(netlist_text)
    if master not in netlist.subckts:
        raise ValueError(f"no subcircuit {master}")
    total = {"c": 0.0, "r": 0.0}

    def walk(name, seen):
        for line in netlist.subckts[name]["body"]:
            words = line.split()
            kind = words[0][0].lower()
            if kind in "cr" and not words[0].lower().startswith("cw_"):
                total[kind] += element_value(words[3])
            elif kind == "x":
                child = Netlist.instance_master(words)
                if child in netlist.subckts and child not in seen:
                    walk(child, seen + (child,))

    walk(master, (master,))
    return total["c"], total["r"]
