import shutil
import subprocess

import numpy as np
import pytest

from phorvel import dac, loop_split as split, measure, rawfile, spice

T_REF = 4e-9
BAND = 7
KP = 2.8e9
V_REST = 0.35


def lock_curve(code):
    return 3.90e9 + 2.0e6 * (code - 230) + 0.3e6 * np.sin(code)


def sweeps():
    search = [(band, 256, 2.5e9 + 0.2e9 * band) for band in range(10)]
    coarse = [(BAND, code, 3.44e9 + 2.0e6 * code) for code in (0, 128, 256, 384, 511)]
    fine = [(BAND, code, lock_curve(code)) for code in range(230, 241)]
    return search, coarse, fine


# RING FIT

def test_ring_fit_follows_the_swept_points():
    fit = split.fit_ring(*sweeps(), BAND, KP, V_REST)
    assert fit.codes == [0, 128] + list(range(230, 241)) + [256, 384, 511]
    assert fit.frequency(BAND, 235, V_REST) == pytest.approx(lock_curve(235), abs=1.0)
    assert fit.frequency(BAND, 235.5, V_REST) == pytest.approx((lock_curve(235) + lock_curve(236)) / 2, abs=1.0)
    assert fit.frequency(BAND, 320, V_REST) == pytest.approx(3.44e9 + 2.0e6 * 320, abs=1.0)


def test_ring_fit_adds_band_step_and_proportional_gain():
    fit = split.fit_ring(*sweeps(), BAND, KP, V_REST)
    base = fit.frequency(BAND, 235, V_REST)
    assert fit.frequency(BAND + 1, 235, V_REST) - base == pytest.approx(0.2e9, abs=1.0)
    assert fit.frequency(BAND - 2, 235, V_REST) - base == pytest.approx(-0.4e9, abs=1.0)
    assert fit.frequency(BAND, 235, V_REST + 0.01) - base == pytest.approx(28e6, abs=1.0)
    assert fit.frequency(BAND, 235, V_REST - 0.02) - base == pytest.approx(-56e6, abs=1.0)


def test_ring_fit_takes_the_single_code_sweep_over_the_coarse_one():
    search, coarse, _ = sweeps()
    fine = [(BAND, code, 3.44e9 + 2.0e6 * code + 5e6) for code in range(250, 261)]
    fit = split.fit_ring(search, coarse, fine, BAND, KP, V_REST)
    assert fit.codes.count(256) == 1
    assert fit.frequency(BAND, 256, V_REST) == pytest.approx(3.44e9 + 2.0e6 * 256 + 5e6, abs=1.0)


def test_ring_fit_carries_its_lines_past_the_ends():
    fit = split.fit_ring(*sweeps(), BAND, KP, V_REST)
    assert fit.frequency(BAND, 520, V_REST) == pytest.approx(3.44e9 + 2.0e6 * 520, abs=1.0)
    assert fit.frequency(12, 235, V_REST) - fit.frequency(BAND, 235, V_REST) == pytest.approx(1.0e9, abs=1.0)


@pytest.mark.parametrize("change", ["fine_band", "search_missing", "nan", "twice", "kp", "search_code"])
def test_ring_fit_garbled_input_fails(change):
    search, coarse, fine = sweeps()
    kp = KP
    if change == "fine_band":
        fine[3] = (BAND + 1, fine[3][1], fine[3][2])
    elif change == "search_missing":
        search = [point for point in search if point[0] != BAND]
    elif change == "nan":
        fine[2] = (BAND, fine[2][1], float("nan"))
    elif change == "twice":
        fine.append(fine[4])
    elif change == "kp":
        kp = -KP
    elif change == "search_code":
        search[2] = (2, 128, search[2][2])
    with pytest.raises(ValueError):
        split.fit_ring(search, coarse, fine, BAND, kp, V_REST)


def pin_sources(band, code, modulus, vdd, enable_s):
    coarse, fine = dac.split(code)
    levels = dac.lines(coarse, fine)
    lines = [f"V{pin} {pin} 0 {vdd * level:.4f}" for pin, level in levels.items()]
    lines += [f"Vb{bit} b{bit} 0 {vdd * ((band >> bit) & 1):.4f}" for bit in range(4)]
    lines += [f"Vn{bit} n{bit} 0 {vdd * ((modulus >> bit) & 1):.4f}" for bit in range(5)]
    lines.append(f"Vdiv_en div_en 0 PWL(0 0 {enable_s * 1e9:.4f}n 0 {enable_s * 1e9 + 0.02:.4f}n {vdd})")
    return lines


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_behavioural_divider_counts_the_fitted_ring(tmp_path):
    vdd, delay, enable = 0.7, 40e-12, 1.0e-9
    fit = split.fit_ring(*sweeps(), BAND, KP, V_REST)
    ties = split.settling_ties(fit, vdd, delay)
    behaviour = ties[:ties.index("* LOADS OF THE DROPPED BLOCKS")]
    deck = ["behavioural ring and divider", "Vvss vss 0 0", f"Vvprop vprop 0 {V_REST + 0.01}",
            *pin_sources(BAND, 235, 16, vdd, enable), *behaviour, "Cfb fb 0 1f",
            ".options method=trap", ".control", "tran 1p 30n 0 2p", "write divider.raw", ".endc", ".end"]
    (tmp_path / "divider.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "divider.sp"], cwd=tmp_path, capture_output=True, check=True)
    data = rawfile.read(tmp_path / "divider.raw")
    frequency = fit.frequency(BAND, 235, V_REST + 0.01)
    assert data["v(freq)"][-1] * 1e9 == pytest.approx(frequency, rel=1e-6)
    edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    period = 16 / frequency
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, period), abs=0.2e-12)
    assert edges[0] - (enable + 10e-12) == pytest.approx(period * (1 + delay / T_REF), abs=2e-12)
    ring = split.divider_edges(data["time"], data["v(divphase)"], 16)
    assert np.diff(ring) == pytest.approx(np.full(len(ring) - 1, 1 / frequency), abs=0.1e-12)


# RING EDGES FROM THE DIVIDER'S PHASE

def test_ring_edges_of_a_steady_ring():
    time = np.arange(0, 30e-9, 7e-12)
    restart = 10e-9
    phase = np.clip((time - restart) / T_REF, 0, None)
    edges = split.divider_edges(time, phase, 16)
    assert len(edges) == 79
    assert edges[:3] == pytest.approx(restart + np.array([1, 2, 3]) * T_REF / 16, abs=1e-15)


def test_ring_edges_of_a_modulated_ring():
    time = np.arange(0, 20e-9, 1e-12)
    depth = 0.02

    def cycles(moment):
        return np.where(moment > 0, moment / 250e-12 + depth * np.sin(2 * np.pi * moment / T_REF), 0.0)

    edges = split.divider_edges(time, cycles(time) / 16, 16)
    fine = np.arange(0, 20e-9, 0.01e-12)
    expected = np.interp(np.arange(1, len(edges) + 1), cycles(fine), fine)
    assert edges == pytest.approx(expected, abs=0.01e-12)
    shift = edges - np.arange(1, len(edges) + 1) * 250e-12
    assert np.ptp(shift) == pytest.approx(2 * depth * 250e-12, rel=0.02)


@pytest.mark.parametrize("change", ["falls", "length", "modulus"])
def test_ring_edges_garbled_input_fails(change):
    time = np.arange(0, 10e-9, 10e-12)
    phase = np.clip((time - 1e-9) / T_REF, 0, None)
    n = 16
    if change == "falls":
        phase[500] = phase[498]
    elif change == "length":
        phase = phase[:-1]
    else:
        n = 0
    with pytest.raises(ValueError):
        split.divider_edges(time, phase, n)


# COUNT OVER TEN CYCLES

def ten_cycle_edges(lead=30e-12, extra=(), dropped=()):
    ref = 0.5e-9 + np.arange(13) * T_REF
    out = ref[0] - 1e-9 + np.arange(0, 13 * 16 + 4) * 250e-12 - lead
    out = np.delete(out, list(dropped))
    return ref, np.sort(np.concatenate([out, extra]))


def test_ten_cycle_count_in_lock():
    ref, out = ten_cycle_edges()
    error, margin = split.ten_cycle_count(out, ref, 16)
    assert error == 0
    assert margin == pytest.approx(30e-12, abs=1e-15)


def test_ten_cycle_count_sees_an_extra_and_a_missing_edge():
    ref, out = ten_cycle_edges(extra=[0.5e-9 + 5.5 * T_REF])
    assert split.ten_cycle_count(out, ref, 16)[0] == 1
    ref, out = ten_cycle_edges(dropped=[100])
    assert split.ten_cycle_count(out, ref, 16)[0] == -1
    ref, out = ten_cycle_edges()
    assert split.ten_cycle_count(out, ref, 8)[0] == 80


def test_ten_cycle_count_margin_is_the_nearer_end():
    ref, out = ten_cycle_edges(lead=-12e-12)
    assert split.ten_cycle_count(out, ref, 16) == (0, pytest.approx(12e-12, abs=1e-15))


@pytest.mark.parametrize("change", ["few_ref", "short_out", "unsorted"])
def test_ten_cycle_count_garbled_input_fails(change):
    ref, out = ten_cycle_edges()
    if change == "few_ref":
        ref = ref[:11]
    elif change == "short_out":
        out = out[out < ref[9]]
    else:
        out[[10, 11]] = out[[11, 10]]
    with pytest.raises(ValueError):
        split.ten_cycle_count(out, ref, 16)


# CHARGE A CYCLE AND bb

def rc_node(pulses, r_p=4.56e3, c_p=143.4e-15, v_rest=0.35, stop=16e-9, step=0.1e-12):
    """Exact response of the RC node to rectangular current pulses (start, width, current)."""
    time = np.arange(0, stop, step)
    current = np.zeros_like(time)
    for begin, width, amount in pulses:
        current[(time >= begin) & (time < begin + width)] = amount
    node = np.empty_like(time)
    node[0] = v_rest
    decay = np.exp(-step / (r_p * c_p))
    for index in range(1, time.size):
        target = v_rest + r_p * current[index - 1]
        node[index] = target + (node[index - 1] - target) * decay
    return time, node


def test_charges_of_known_pulses_both_signs():
    pulses = [(1e-9, 30e-12, 40e-6), (5e-9, 50e-12, -40e-6), (13e-9, 20e-12, 40e-6), (13.02e-9, 40e-12, -40e-6)]
    time, node = rc_node(pulses)
    charges = split.cycle_charges(time, node, [0.0, 4e-9, 8e-9, 12e-9, 15.9e-9], 4.56e3, 143.4e-15, 0.35)
    assert charges == pytest.approx([1.2e-15, -2.0e-15, 0.0, -0.8e-15], abs=0.01e-15)


def test_charges_need_the_right_resistance():
    time, node = rc_node([(1e-9, 30e-12, 40e-6)])
    charge = split.cycle_charges(time, node, [0.0, 4e-9], 2 * 4.56e3, 143.4e-15, 0.35)
    assert charge[0] == pytest.approx(0.6e-15, abs=0.01e-15)


@pytest.mark.parametrize("change", ["nan", "outside", "resistance"])
def test_charges_garbled_input_fails(change):
    time, node = rc_node([(1e-9, 30e-12, 40e-6)])
    starts, r_p = [0.0, 4e-9], 4.56e3
    if change == "nan":
        node[100] = np.nan
    elif change == "outside":
        starts = [0.0, 20e-9]
    else:
        r_p = 0.0
    with pytest.raises(ValueError):
        split.cycle_charges(time, node, starts, r_p, 143.4e-15, 0.35)


def test_bb_decisions_read_both_levels():
    time = np.array([0.0, 1e-9, 1.02e-9, 5e-9, 5.02e-9, 9e-9, 9.02e-9, 12e-9])
    bb = np.array([0.0, 0.0, 0.7, 0.7, 0.0, 0.0, 0.7, 0.7])
    assert list(split.decisions(time, bb, [2e-9, 6e-9, 10e-9], 0.7)) == [1, 0, 1]


@pytest.mark.parametrize("moments", [[1.01e-9], [13e-9]])
def test_bb_undecided_or_unread_fails(moments):
    time = np.array([0.0, 1e-9, 1.02e-9, 12e-9])
    bb = np.array([0.0, 0.0, 0.7, 0.7])
    with pytest.raises(ValueError):
        split.decisions(time, bb, moments, 0.7)


# SIGN OF THE CORRECTION

OFFSETS = [0, 0, 0, 0, 10e-12, 10e-12, 10e-12, -10e-12, -10e-12, -10e-12]
ERRORS = np.array([1, -1, 0.5, -0.5, -9, -7, -5, 14, 12, 10]) * 1e-12
CHARGES = np.array([0.1, -0.1, 0.05, -0.05, -0.5, -0.4, -0.3, 0.6, 0.5, 0.4]) * 1e-15
BB = [1, 0, 1, 0, 0, 0, 0, 1, 1, 1]


def test_correction_of_the_right_sign():
    assert split.correction_signs(OFFSETS, ERRORS, CHARGES, BB) == {"cycles": 6, "phase": 0, "charge": 0, "bb": 0}


def test_correction_of_the_wrong_sign_is_counted():
    inverted = np.concatenate([CHARGES[:4], -CHARGES[4:]])
    assert split.correction_signs(OFFSETS, ERRORS, inverted, BB)["charge"] == 6
    flipped = BB[:4] + [1 - decision for decision in BB[4:]]
    assert split.correction_signs(OFFSETS, ERRORS, CHARGES, flipped)["bb"] == 6
    late_only = np.concatenate([CHARGES[:7], -CHARGES[7:]])
    assert split.correction_signs(OFFSETS, ERRORS, late_only, BB)["charge"] == 3
    assert split.correction_signs(OFFSETS, -ERRORS, CHARGES, BB)["phase"] == 6


def test_correction_is_judged_against_the_lock_cycles():
    shifted = CHARGES + 0.35e-15
    assert split.correction_signs(OFFSETS, ERRORS, shifted, BB)["charge"] == 0
    offset = ERRORS - 6e-12
    assert split.correction_signs(OFFSETS, offset, CHARGES, BB)["phase"] == 0


@pytest.mark.parametrize("change", ["length", "lock_moved", "none_moved", "bb_level", "nan"])
def test_correction_garbled_input_fails(change):
    offsets, errors, charges, bb = list(OFFSETS), ERRORS.copy(), CHARGES.copy(), list(BB)
    if change == "length":
        bb = bb[:-1]
    elif change == "lock_moved":
        offsets[1] = 5e-12
    elif change == "none_moved":
        offsets = [0] * len(offsets)
    elif change == "bb_level":
        bb[5] = 0.5
    else:
        errors[6] = np.nan
    with pytest.raises(ValueError):
        split.correction_signs(offsets, errors, charges, bb)


# REPLAY AND STIMULUS

def test_replay_codes_from_the_trace():
    trace = np.array([(edge, 2, 8, 230 + edge % 3, 0) for edge in range(20)])
    initial, codes = split.replay_codes(trace, 19, 5)
    assert initial == 230 + 14 % 3
    assert codes == [230 + edge % 3 for edge in range(15, 20)]
    with pytest.raises(spice.SimulationError):
        split.replay_codes(trace, 22, 5)


def test_reference_points_cross_half_way_at_the_edges():
    edges = 0.7e-9 + np.arange(4) * T_REF + np.array([0, 0, 10e-12, -10e-12])
    points = split.reference_points(list(edges))
    time, level = np.array(points).T
    assert measure.crossings(time, level, 0.5, "rise") == pytest.approx(edges, abs=1e-16)
    assert measure.crossings(time, level, 0.5, "fall") == pytest.approx(edges + T_REF / 2, abs=1e-16)
    with pytest.raises(ValueError):
        split.reference_points([1e-9, 0.5e-9])


def test_pin_steps_switch_only_on_a_change():
    points = split.step_points([1e-9, 2e-9, 3e-9], [1, 1, 0], 0)
    assert points == [(0.0, 0), (1e-9, 0), (1e-9 + 20e-12, 1), (3e-9, 1), (3e-9 + 20e-12, 0)]


def test_ten_cycle_pins_hold_the_settled_coarse_count():
    pins = split.ten_cycle_pins(9, 7, 230, [231, 230], [1e-9, 5e-9], 0.5e-9, 0.8e-9)
    coarse = [pins[pin] for pin in dac.COARSE_PINS]
    assert coarse == [0] * 7 + [1] * 8
    assert pins["fn5"] == 0 and pins["fn7"] == 1
    assert pins["fn6"] == [(0.0, 1), (1e-9, 1), (1e-9 + 20e-12, 0), (5e-9, 0), (5e-9 + 20e-12, 1)]
    assert [pins[f"b{bit}"] for bit in range(4)] == [1, 0, 0, 1]
    assert [pins[f"n{bit}"] for bit in range(5)] == [0, 0, 0, 0, 1]
    assert pins["pfd_en"][-1] == (0.8e-9 + 20e-12, 1) and pins["byp"][-1] == (0.5e-9 + 20e-12, 0)
    assert split.ten_cycle_pins(9, 7, 230, [], [], 0.5e-9, None)["pfd_en"] == 0
