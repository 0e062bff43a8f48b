import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

BANDS = 16
CODE_MAX = 511
TRACK_SHIFT = 10
INTEGRAL_DELAY = 2  # cycles from a bb decision to the DAC code that carries it, as the logic registers it


class ModelError(ValueError):
    pass


# BLOCK PARAMETERS

PART_FIELDS = {
    "ring": ("band_hz", "lsb_hz", "kp_hz_per_v"),
    "pump": ("charge_widths_s", "charge_up_c", "charge_dn_c", "lock_offsets_s", "lock_charge_c"),
    "rc": ("r_p", "c_p", "v_rest"),
    "pfd": ("pfd_reset_s", "pfd_skew_s"),
    "sampler": ("sampler_offset_s",),
    "divider": ("divider_delay_s",),
}
PARTS = tuple(PART_FIELDS)


@dataclass
class Blocks:
    corner: str
    vdd: float
    f_ref: float
    band_hz: list = None            # (f at code 0, f at code 511) of each band, vprop at rest
    lsb_hz: list = None             # (f_out, Hz per LSB) about mid code
    kp_hz_per_v: list = None        # (f_out, K_p)
    r_p: float = None
    c_p: float = None
    v_rest: float = None
    charge_widths_s: list = None
    charge_up_c: list = None
    charge_dn_c: list = None
    lock_offsets_s: list = None     # fb-late offsets at which the PFD drove the pump for a few cycles each
    lock_charge_c: list = None      # net charge into the RC node a cycle at each of those offsets
    pfd_reset_s: float = None       # UP and DN width with ref and fb aligned, the shorter of the two
    pfd_skew_s: float = 0.0         # UP width less DN width with ref and fb aligned
    sampler_offset_s: float = None  # ref-to-fb timing at which bb decides evenly, fb late positive
    divider_delay_s: float = None   # ring rising edge to fb rising edge
    sampler_jitter_s: float = None  # rms jitter at the sampler's input, the model's estimate
    notes: dict = field(default_factory=dict)

    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not JSON ({error})") from None
        if not isinstance(data, dict):
            raise ModelError(f"{path}: not a table of block parameters")
        known = {item.name for item in fields(cls)}
        unknown = set(data) - known
        if unknown:
            raise ModelError(f"{path}: unknown fields {sorted(unknown)}")
        missing = {"corner", "vdd", "f_ref"} - set(data)
        if missing:
            raise ModelError(f"{path}: missing {sorted(missing)}")
        for name in ("band_hz", "lsb_hz", "kp_hz_per_v"):
            if isinstance(data.get(name), list):
                data[name] = [tuple(row) if isinstance(row, list) else row for row in data[name]]
        blocks = cls(**data)
        blocks.check([part for part in PARTS if all(data.get(name) is not None for name in PART_FIELDS[part])])
        return blocks

    @property
    def period(self):
        return 1.0 / self.f_ref

    # CHECKS

    def check(self, parts=PARTS):
        """Raise ModelError when a parameter of PARTS is missing or out of its physical range."""
        _positive("vdd", self.vdd)
        _positive("f_ref", self.f_ref)
        for part in parts:
            if part not in PART_FIELDS:
                raise ModelError(f"unknown part {part!r}")
            for name in PART_FIELDS[part]:
                if getattr(self, name) is None:
                    raise ModelError(f"{name} not measured ({part})")
            getattr(self, f"_check_{part}")()
        if self.sampler_jitter_s is not None:
            _positive("sampler_jitter_s", self.sampler_jitter_s)
        return self

    def _check_ring(self):
        bands = _table("band_hz", self.band_hz, 2)
        if bands.shape[0] != BANDS:
            raise ModelError(f"band_hz holds {bands.shape[0]} bands, {BANDS} expected")
        if np.any(bands <= 0) or np.any(bands[:, 1] <= bands[:, 0]):
            raise ModelError("band_hz: every band must rise from code 0 to code 511")
        for name in ("lsb_hz", "kp_hz_per_v"):
            table = _table(name, getattr(self, name), 2)
            if np.any(table <= 0):
                raise ModelError(f"{name} must be positive")
            if np.any(np.diff(table[:, 0]) <= 0):
                raise ModelError(f"{name} must be in rising order of frequency")

    def _check_pump(self):
        widths = _vector("charge_widths_s", self.charge_widths_s)
        if widths.size < 2 or widths[0] <= 0 or np.any(np.diff(widths) <= 0):
            raise ModelError("charge_widths_s must be positive and strictly rising, at least two")
        for name in ("charge_up_c", "charge_dn_c"):
            charge = _vector(name, getattr(self, name))
            if charge.size != widths.size:
                raise ModelError(f"{name} has {charge.size} values against {widths.size} widths")
            if np.any(charge <= 0) or np.any(np.diff(charge) <= 0):
                raise ModelError(f"{name} must be positive and rise with width")
        offsets = _vector("lock_offsets_s", self.lock_offsets_s)
        if offsets.size < 1 or np.any(np.diff(offsets) <= 0) or np.any(np.abs(offsets) >= self.period / 4):
            raise ModelError("lock_offsets_s must rise strictly and lie within a quarter of the reference period")
        charge = _vector("lock_charge_c", self.lock_charge_c)
        if charge.size != offsets.size:
            raise ModelError(f"lock_charge_c has {charge.size} values against {offsets.size} offsets")

    def _check_rc(self):
        _positive("r_p", self.r_p)
        _positive("c_p", self.c_p)
        if not 0 < _number("v_rest", self.v_rest) < self.vdd:
            raise ModelError("v_rest must lie between the rails")

    def _check_pfd(self):
        _positive("pfd_reset_s", self.pfd_reset_s)
        if abs(_number("pfd_skew_s", self.pfd_skew_s)) >= self.period / 2:
            raise ModelError("pfd_skew_s is beyond half a reference period")

    def _check_sampler(self):
        if abs(_number("sampler_offset_s", self.sampler_offset_s)) >= self.period / 2:
            raise ModelError("sampler_offset_s is beyond half a reference period")

    def _check_divider(self):
        delay = _number("divider_delay_s", self.divider_delay_s)
        if not 0 <= delay < self.period:
            raise ModelError("divider_delay_s must lie within one reference period")

    # RING

    def frequency(self, band, code):
        """Ring frequency with vprop at rest, straight between the band's ends."""
        if not 0 <= band < BANDS or int(band) != band:
            raise ModelError(f"band {band} outside 0 to {BANDS - 1}")
        if not 0 <= code <= CODE_MAX:
            raise ModelError(f"code {code} outside 0 to {CODE_MAX}")
        low, high = self.band_hz[int(band)]
        return low + (high - low) * code / CODE_MAX

    def kp(self, f_out):
        return _share(self.kp_hz_per_v, f_out)

    def lsb(self, f_out):
        return _share(self.lsb_hz, f_out)

    # PUMP AND PFD

    def charge_up(self, width):
        return _charge(self.charge_widths_s, self.charge_up_c, width)

    def charge_dn(self, width):
        return _charge(self.charge_widths_s, self.charge_dn_c, width)

    def pulse_widths(self, error):
        """UP and DN widths for a ref-to-fb error (fb late positive)."""
        late = error + self.pfd_skew_s
        return max(late, 0.0) + self.pfd_reset_s, max(-late, 0.0) + self.pfd_reset_s

    def table_net_charge(self, error):
        """Net charge a cycle from the single-pulse tables: UP less DN at the widths that ERROR gives."""
        up, dn = self.pulse_widths(error)
        return self.charge_up(up) - self.charge_dn(dn)

    @property
    def overlap_charge(self):
        """Charge a cycle that the pump adds when the PFD drives both pulses every cycle, beyond the single-pulse
        tables: the mean over the lock-charge offsets of the measured net charge less the tables' own."""
        return float(np.mean([charge - self.table_net_charge(offset)
                              for offset, charge in zip(self.lock_offsets_s, self.lock_charge_c)]))

    def net_charge(self, error):
        return self.table_net_charge(error) + self.overlap_charge

    def charge_gain(self, error=None):
        """dQ/de about ERROR (the sampler's offset, where the loop settles), the mean of both sides."""
        error = self.sampler_offset_s if error is None else error
        up, dn = self.pulse_widths(error)
        return 0.5 * (_slope(self.charge_widths_s, self.charge_up_c, up)
                      + _slope(self.charge_widths_s, self.charge_dn_c, dn))

    @property
    def tau(self):
        return self.r_p * self.c_p


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite")
    return number


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise ModelError(f"{name} must be positive")
    return number


def _vector(name, data):
    try:
        array = np.asarray(data, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} must be a non-empty list of finite numbers")
    return array


def _table(name, data, columns):
    try:
        array = np.asarray(data, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not numeric") from None
    if array.ndim != 2 or array.shape[1] != columns or array.shape[0] == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} must be a list of {columns}-tuples of finite numbers")
    return array


def _share(table, f_out):
    """A quantity proportional to f by design (K_p, the LSB), interpolated as a share of f and held at the
    end values beyond the measured range."""
    table = np.asarray(table, dtype=float)
    return float(f_out * np.interp(f_out, table[:, 0], table[:, 1] / table[:, 0]))


def _charge(widths, charges, width):
    """Charge of one pulse: straight from zero to the first measured width, between the measured widths, and
    at the last segment's current beyond the table."""
    widths = np.asarray(widths, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if width <= 0:
        return 0.0
    if width <= widths[0]:
        return float(charges[0] * width / widths[0])
    if width >= widths[-1]:
        current = (charges[-1] - charges[-2]) / (widths[-1] - widths[-2])
        return float(charges[-1] + current * (width - widths[-1]))
    return float(np.interp(width, widths, charges))


def _slope(widths, charges, width):
    """dQ/dw on the segment that a slightly wider pulse falls in."""
    widths = np.concatenate(([0.0], np.asarray(widths, dtype=float)))
    charges = np.concatenate(([0.0], np.asarray(charges, dtype=float)))
    index = int(np.clip(np.searchsorted(widths, width, side="right") - 1, 0, widths.size - 2))
    return float((charges[index + 1] - charges[index]) / (widths[index + 1] - widths[index]))


# SAMPLED LOOP

# LINE SETTLING

@dataclass(frozen=True)
class LineSettling:
    kick_lsb: float     # the bypass switch's charge, at once
    move_lsb: float     # the whole move, kick included
    tau_s: float

    def shift_lsb(self, elapsed_s):
        if elapsed_s < 0:
            return 0.0
        return self.move_lsb - (self.move_lsb - self.kick_lsb) * math.exp(-elapsed_s / self.tau_s)


# The ring's move in LSB as each filtered line settles after the bypass opens, at band 9 and code 230 and the
# corner's own temperature, from the settling bench (schematic, ring stages held at vdd/2): ss and ff from
# `signoff sim signoff/phorvel.toml settle --corner X`, tt at 25 C from the bench's command run with the tt
# corner's SIGNOFF_* settings. The DAC line's 1.83 us at tt is the fit to a move of 0.03 LSB after its kick.
LINE_SETTLING = {
    "tt": {"gn": LineSettling(-0.192, -0.183, 11.01e-6), "gp": LineSettling(0.099, -0.301, 5.42e-6),
           "dac_line": LineSettling(-0.120, -0.088, 1.83e-6)},
    "ss": {"gn": LineSettling(-0.111, -0.196, 15.56e-6), "gp": LineSettling(0.055, -0.548, 7.79e-6),
           "dac_line": LineSettling(-0.079, 0.017, 9.83e-6)},
    "ff": {"gn": LineSettling(-0.381, -0.214, 6.94e-6), "gp": LineSettling(0.170, -0.152, 3.47e-6),
           "dac_line": LineSettling(-0.207, -0.132, 4.33e-6)},
}


SETTLING_LINES = ("gn", "gp", "dac_line")
SETTLING_AT = {"tt": (25.0, 0.70), "ss": (125.0, 0.665), "ff": (-40.0, 0.735)}  # temperature, vdd of each table


def settling_shift_lsb(lines, elapsed_s):
    return sum(line.shift_lsb(elapsed_s) for line in lines.values())


def corner_settling(corner, temp_c, vdd):
    """The LINE_SETTLING table measured at CORNER, which must also be the run's temperature and supply."""
    if corner not in LINE_SETTLING:
        raise ModelError(f"no line settling table for corner {corner!r}")
    table_temp, table_vdd = SETTLING_AT[corner]
    if abs(_number("temp_c", temp_c) - table_temp) > 0.5 or abs(_number("vdd", vdd) - table_vdd) > 1e-4:
        raise ModelError(f"the {corner} line settling table was measured at {table_temp:g} C and {table_vdd:g} V, "
                         f"not at {temp_c:g} C and {vdd:g} V")
    return LINE_SETTLING[corner]


def settling_to_json(lines):
    return {name: [line.kick_lsb, line.move_lsb, line.tau_s] for name, line in lines.items()}


def settling_from_json(data):
    """A line table from settling_to_json's form, every line known and each time constant positive."""
    if not isinstance(data, dict) or not data:
        raise ModelError(f"line settling is not a table of lines: {data!r}")
    lines = {}
    for name, values in data.items():
        if name not in SETTLING_LINES:
            raise ModelError(f"unknown line {name!r} in the line settling table")
        if not isinstance(values, (list, tuple)) or len(values) != 3:
            raise ModelError(f"line {name}: kick, move and time constant expected, not {values!r}")
        kick, move = (_number(f"line {name}", value) for value in values[:2])
        lines[name] = LineSettling(kick, move, _positive(f"line {name} time constant", values[2]))
    return lines


@dataclass
class Cycle:
    fb_rise_s: list     # fb rising edges, seconds after this reference edge (negative before it)
    bb: int             # 1 = fb late, as held at the middle of the cycle
    psign: int          # 1 = fb late, as held at the middle of the cycle
    error_s: float      # this reference edge to the nearest fb edge, fb late positive (nan with no fb edge)
    f_out_hz: float     # mean ring frequency over the cycle


class Loop:
    """The analog part of the loop, one reference cycle a call. The caller supplies what the logic drives
    (band, code, pfd_en, n) and gets back what the logic sees (fb edges, bb, psign)."""

    def __init__(self, blocks, n=16, seed=0, jitter_s=None, settling=None):
        blocks.check()
        self.blocks = blocks
        self.settling = settling        # LINE_SETTLING entry; byp then moves the ring as the lines settle
        self.opened_at = None
        self.imposed = None             # (node shift, fb error) for the middle of the next cycle
        self.period = blocks.period
        self.jitter = blocks.sampler_jitter_s if jitter_s is None else _number("jitter_s", jitter_s)
        self.jitter = self.jitter or 0.0
        self.random = np.random.default_rng(seed)
        self.n = _modulus(n)
        self.index = 0

        # ring and RC node, as (time, ring phase in ring cycles, node voltage) at the last event
        self.moment = 0.0
        self.theta = 0.0
        self.node = blocks.v_rest
        self.f_static = None
        self.k_p = None
        self.last_event = 0.0

        # divider: fb when the ring phase reaches target, then delayed
        self.target = float(self.n)
        self.divider_running = True
        self.fb_pending = []
        self.fb_last = None

        # PFD and sampler
        self.enabled = False
        self.up_start = None
        self.dn_start = None
        self.reset_at = None
        self.psign = 0
        self.bb = 0

    # RING AND NODE BETWEEN EVENTS

    def _state(self, moment):
        tau = self.blocks.tau
        lapse = moment - self.moment
        decay = math.exp(-lapse / tau)
        excess = self.node - self.blocks.v_rest
        theta = self.theta + self.f_static * lapse + self.k_p * excess * tau * (1.0 - decay)
        return theta, self.blocks.v_rest + excess * decay

    def _move(self, moment):
        self.theta, self.node = self._state(moment)
        self.moment = moment

    def _crossing(self, horizon):
        """Time at which the ring phase reaches the divider's target, or None if not before HORIZON."""
        rate_now = self.f_static + self.k_p * (self.node - self.blocks.v_rest)
        slowest = min(rate_now, self.f_static)
        if slowest <= 0:
            raise ModelError(f"ring frequency not positive ({rate_now:.4g} Hz)")
        need = self.target - self.theta
        if need <= 0:
            return self.moment
        # The ring's rate moves monotonically towards f_static, so the slower end bounds the crossing.
        latest = self.moment + need / slowest * (1 + 1e-9) + 1e-15
        high = min(latest, horizon)
        if self._state(high)[0] < self.target:
            return None
        low = self.moment
        moment = low + need / self.f_static
        if not low < moment < high:
            moment = 0.5 * (low + high)
        for _ in range(60):
            theta, node = self._state(moment)
            miss = theta - self.target
            if abs(miss) < 1e-12 or high - low < 1e-17:
                break
            if miss < 0:
                low = moment
            else:
                high = moment
            guess = moment - miss / (self.f_static + self.k_p * (node - self.blocks.v_rest))
            moment = guess if low < guess < high else 0.5 * (low + high)
        return moment

    # PFD

    def _inject(self, charge, centre):
        """Charge into the node at CENTRE, which may lie a little before the present moment."""
        if charge == 0:
            return
        tau = self.blocks.tau
        jump = charge / self.blocks.c_p
        decay = math.exp(-(self.moment - centre) / tau)
        self.theta += self.k_p * jump * tau * (1.0 - decay)
        self.node += jump * decay

    def _reset(self):
        blocks = self.blocks
        end = self.reset_at
        up_width = end - self.up_start
        dn_width = end - self.dn_start
        self._inject(blocks.charge_up(up_width), self.up_start + up_width / 2)
        self._inject(-blocks.charge_dn(dn_width), self.dn_start + dn_width / 2)
        self.up_start = self.dn_start = self.reset_at = None

    def _abort_pulses(self):
        """pfd_en low holds both flops in reset, which ends a pulse in progress."""
        blocks = self.blocks
        if self.up_start is not None:
            self._inject(blocks.charge_up(self.moment - self.up_start), 0.5 * (self.up_start + self.moment))
        if self.dn_start is not None:
            self._inject(-blocks.charge_dn(self.moment - self.dn_start), 0.5 * (self.dn_start + self.moment))
        self.up_start = self.dn_start = self.reset_at = None

    def _arm_reset(self):
        if self.up_start is not None and self.dn_start is not None and self.reset_at is None:
            self.reset_at = max(self.up_start, self.dn_start) + self.blocks.pfd_reset_s

    def _ref_edge(self, moment, ignore):
        if not self.enabled or ignore or self.reset_at is not None or self.up_start is not None:
            return
        self.up_start = moment
        self._arm_reset()

    def _fb_edge(self, moment):
        self.fb_last = moment
        if not self.enabled or self.reset_at is not None or self.dn_start is not None:
            return
        # DN starts later than UP by the PFD's own skew; psign samples UP as DN rises.
        self.dn_start = moment + self.blocks.pfd_skew_s
        self.psign = int(self.up_start is not None and self.up_start <= self.dn_start)
        self._arm_reset()

    # EVENT LOOP

    def _run(self, stop, edges, marks):
        """Advance to STOP, handling fb edges and PFD resets in time order. MARKS maps a time to a callback
        run once the state has reached it."""
        marks = sorted(marks.items())
        while True:
            candidates = [(stop, "stop")]
            if self.fb_pending:
                candidates.append((self.fb_pending[0], "fb"))
            if self.reset_at is not None:
                candidates.append((self.reset_at, "reset"))
            if marks:
                candidates.append((marks[0][0], "mark"))
            if self.divider_running:
                horizon = min(moment for moment, _ in candidates)
                crossing = self._crossing(horizon)
                if crossing is not None:
                    candidates.append((crossing, "cross"))
            moment, kind = min(candidates, key=lambda item: item[0])
            moment = max(moment, self.moment)
            self._move(moment)
            if kind == "stop":
                return
            if kind == "mark":
                marks.pop(0)[1]()
            elif kind == "cross":
                self.fb_pending.append(moment + self.blocks.divider_delay_s)
                self.fb_pending.sort()
                self.target += self.n
            elif kind == "fb":
                edge = self.fb_pending.pop(0)
                edges.append(edge)
                self._fb_edge(edge)
            else:
                self._reset()
            self.last_event = self.moment

    # STARTING STATE

    def impose(self, node_shift_v, fb_error_s):
        """At the middle of the next cycle, move the RC node by NODE_SHIFT_V and then the ring's phase so that the
        fb edge that follows comes FB_ERROR_S after the next reference edge's unshifted place."""
        self.imposed = (_number("node_shift_v", node_shift_v), _number("fb_error_s", fb_error_s))

    def _apply_imposed(self):
        node_shift, fb_error = self.imposed
        self.imposed = None
        if not self.divider_running or self.fb_pending or self.reset_at is not None:
            raise ModelError("a state can be imposed only with the divider running and no fb edge or PFD pulse due")
        self.node += node_shift
        crossing = (self.index + 1) * self.period + fb_error - self.blocks.divider_delay_s
        if crossing <= self.moment:
            raise ModelError(f"the imposed fb edge at {fb_error * 1e12:+.1f} ps falls before the cycle's middle")
        self.theta += self.target - self._state(crossing)[0]

    # ONE REFERENCE CYCLE

    def cycle(self, band, code, pfd_en, n, ref_shift_s=0.0, divider_en=True, byp=None):
        """Run from this reference edge, moved REF_SHIFT_S late from its place k*T, to the next one. The DAC
        code, band and n take effect at this edge. pfd_en rising restarts the divider on this edge, and the
        PFD ignores the edge itself. divider_en low holds the divider. With a settling table, byp low starts
        the lines' settling and byp high puts them back on their diodes."""
        blocks = self.blocks
        start = self.index * self.period + _number("ref_shift_s", ref_shift_s)
        stop = start + self.period
        edges = []

        # Reach this reference edge
        if start < self.moment:
            if start < self.last_event:
                raise ModelError("a reference edge moved earlier than an event already handled")
            self.theta, self.node = self._rewind(start)
            self.moment = start
        elif start > self.moment:
            self._run(start, edges, {})
        previous = self.fb_last

        # Settings from the logic
        self.n = _modulus(n)
        self.f_static = blocks.frequency(band, code)
        if self.settling is not None and byp is not None:
            if byp:
                self.opened_at = None
            elif self.opened_at is None:
                self.opened_at = start
            if self.opened_at is not None:
                shift = settling_shift_lsb(self.settling, start - self.opened_at)
                self.f_static += shift * blocks.lsb(self.f_static)
        self.k_p = blocks.kp(self.f_static)
        restart = bool(pfd_en) and not self.enabled
        if not pfd_en and self.enabled:
            self._abort_pulses()
        self.enabled = bool(pfd_en)
        if not divider_en:
            self.divider_running = False
            self.fb_pending = []
        elif restart or not self.divider_running:
            # The divider's count starts at the first ring rising edge after the restart, and its first fb
            # edge comes n ring edges later.
            self.divider_running = True
            self.fb_pending = []
            self.target = math.floor(self.theta) + self.n
        self._ref_edge(start, ignore=restart)
        self.last_event = start

        # Run the cycle, noting bb and psign at its middle
        held = {}
        theta_start = self.theta
        imposing = self.imposed is not None

        def middle():
            held.update(psign=self.psign)
            if imposing:
                self._apply_imposed()

        marks = {start + self.period / 2: middle}
        self._run(stop, edges, marks)

        # Sampler
        after = [edge for edge in edges if edge >= start]
        nearby = ([previous] if previous is not None else []) + after[:1]
        if nearby:
            error = min((edge - start for edge in nearby), key=abs)
            folded = (error + self.period / 2) % self.period - self.period / 2
            noise = self.random.normal(0.0, self.jitter) if self.jitter > 0 else 0.0
            self.bb = int(folded + noise > blocks.sampler_offset_s)
        else:
            error = float("nan")

        mean = (self.theta - theta_start) / self.period
        self.index += 1
        return Cycle([edge - start for edge in edges], self.bb, held.get("psign", self.psign), error, mean)

    def _rewind(self, moment):
        """State at MOMENT, before the present one but after the last event."""
        tau = self.blocks.tau
        lapse = self.moment - moment
        growth = math.exp(lapse / tau)
        excess = (self.node - self.blocks.v_rest) * growth
        theta = self.theta - self.f_static * lapse - self.k_p * excess * tau * (1.0 - 1.0 / growth)
        return theta, self.blocks.v_rest + excess


def _modulus(n):
    if int(n) != n or not 1 <= n <= 31:
        raise ModelError(f"divider modulus {n!r} outside 1 to 31")
    return int(n)


# LINEARISED LOOP

def gains(blocks, n, track_shift=TRACK_SHIFT, jitter_s=None):
    """Proportional gain g, integral gain beta a cycle and the residue terms at N, in lock."""
    blocks.check()
    f_out = n * blocks.f_ref
    period = blocks.period
    jitter = blocks.sampler_jitter_s if jitter_s is None else jitter_s
    g = blocks.kp(f_out) * blocks.r_p * blocks.charge_gain() / f_out
    q = blocks.lsb(f_out) / f_out * period
    bang_bang = 0.0 if jitter is None or math.isinf(jitter) else math.sqrt(2 / math.pi) / _positive("jitter_s", jitter)
    beta = q * 2.0 ** -track_shift * bang_bang
    up, _ = blocks.pulse_widths(blocks.sampler_offset_s)
    # The next divider crossing comes one divider delay before the next reference edge.
    in_cycle = period - blocks.divider_delay_s - up / 2
    return dict(g=g, beta=beta, q=q, residue=math.exp(-in_cycle / blocks.tau), decay=math.exp(-period / blocks.tau),
                delay_share=blocks.divider_delay_s / period)


def open_loop(blocks, n, freqs_hz, track_shift=TRACK_SHIFT, jitter_s=None, delay_cycles=INTEGRAL_DELAY):
    terms = gains(blocks, n, track_shift, jitter_s)
    z = np.exp(2j * np.pi * np.asarray(freqs_hz, dtype=float) * blocks.period)
    back = 1 / z
    residue, decay = terms["residue"], terms["decay"]
    proportional = terms["g"] * ((1 - residue) + residue * (1 - decay) * back / (1 - decay * back))
    hold = (1 - terms["delay_share"]) + terms["delay_share"] * back
    integral = terms["beta"] * hold * back ** delay_cycles / (1 - back)
    return (proportional + integral) / (z - 1)


def transfer(blocks, n, freqs_hz, track_shift=TRACK_SHIFT, jitter_s=None, delay_cycles=INTEGRAL_DELAY):
    """Closed loop at FREQS_HZ: reference timing to output timing (low-pass) and free-running ring phase to
    output phase (high-pass)."""
    loop = open_loop(blocks, n, freqs_hz, track_shift, jitter_s, delay_cycles)
    return loop / (1 + loop), 1 / (1 + loop)


def bandwidth_and_peaking(blocks, n, track_shift=TRACK_SHIFT, jitter_s=None, delay_cycles=INTEGRAL_DELAY,
                          points=4000):
    """-3 dB frequency and peaking (dB) of the reference-to-output transfer."""
    nyquist = blocks.f_ref / 2
    grid = np.geomspace(nyquist * 1e-5, nyquist, points)

    def gain(freqs):
        return np.abs(transfer(blocks, n, freqs, track_shift, jitter_s, delay_cycles)[0])

    magnitude = gain(grid)
    peak = float(20 * np.log10(max(magnitude.max(), 1.0)))
    below = np.flatnonzero(magnitude < 1 / math.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"no -3 dB point below {nyquist / 1e6:.0f} MHz at N = {n}")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if gain([middle])[0] < 1 / math.sqrt(2):
            high = middle
        else:
            low = middle
    return math.sqrt(low * high), peak


# LOCK POINT

def predicted_code(blocks, interpolated_code, n=16):
    """Code the loop settles to: the code that puts the ring on n*f_ref with vprop at rest, less the codes
    that the pump's net charge a cycle adds through the RC node, with the loop settled where bb decides
    evenly (the sampler's offset)."""
    code = _number("interpolated_code", interpolated_code)
    return code - frequency_shift(blocks, n) / blocks.lsb(n * blocks.f_ref)


def frequency_shift(blocks, n=16):
    """Shift of the ring's mean frequency in lock from the RC node's mean offset: the pump's net charge a cycle
    at the sampler's offset, through R_p and K_p."""
    blocks.check()
    charge = blocks.net_charge(blocks.sampler_offset_s)
    return blocks.kp(n * blocks.f_ref) * charge * blocks.r_p / blocks.period


def linear_step(blocks, n, step_s, cycles, track_shift=TRACK_SHIFT, jitter_s=None, delay_cycles=INTEGRAL_DELAY):
    """Timing error of the linearised loop over CYCLES after every reference edge moves STEP_S late, the
    first moved edge being cycle 0. The same difference equations as transfer()."""
    terms = gains(blocks, n, track_shift, jitter_s)
    g, beta, residue, decay, share = (terms[key] for key in ("g", "beta", "residue", "decay", "delay_share"))
    x = pending = 0.0
    codes = [0.0, 0.0]
    errors = []
    for k in range(cycles):
        error = x - step_s
        errors.append(error)
        late = errors[k - delay_cycles] if k >= delay_cycles else 0.0
        codes.append(codes[-1] + beta * late)
        x -= g * ((1 - residue) * error + residue * (1 - decay) * pending)
        x -= (1 - share) * codes[-1] + share * codes[-2]
        pending = decay * pending + error
    return np.array(errors)
