import json
import math
from pathlib import Path

import pytest

from phorvel import harness, model

CASES = Path(__file__).parent / "cases"
PS = 1e-12
WIDTHS = [30e-12, 50e-12, 100e-12, 200e-12, 500e-12]


@pytest.fixture(scope="module")
def blocks():
    """The plan's figures typed in: 0.23 GHz band steps, DAC span 25 %, 40 uA into 5 kOhm and 200 fF."""
    bands = [(1.4e9 + 0.23e9 * band, (1.4e9 + 0.23e9 * band) * 1.25) for band in range(16)]
    return model.Blocks(
        corner="tt", vdd=0.7, f_ref=250e6, band_hz=bands,
        lsb_hz=[(2e9, 2e9 * 0.25 / 511 / 1.125), (4e9, 4e9 * 0.25 / 511 / 1.125)],
        kp_hz_per_v=[(2e9, 2e9 * 0.7), (4e9, 4e9 * 0.7)], r_p=5e3, c_p=200e-15, v_rest=0.335,
        charge_widths_s=WIDTHS, charge_up_c=[40e-6 * width for width in WIDTHS],
        charge_dn_c=[40e-6 * width for width in WIDTHS], pfd_reset_s=40e-12, pfd_skew_s=0.0,
        sampler_offset_s=0.0, divider_delay_s=50e-12, sampler_jitter_s=1e-12, lock_offsets_s=[0.0],
        lock_charge_c=[0.0]).check()


# SETTLE TIME

def test_settle_time_counts_cycles_to_the_settled_stretch():
    errors = [300 * PS] * 10 + [-25 * PS, 19 * PS, -19 * PS] + [5 * PS] * 200
    assert harness.settle_time(errors) == pytest.approx(11 * 4e-9)


def test_settle_time_takes_magnitude_of_either_sign():
    late = [30 * PS] * 7 + [1 * PS] * 200
    early = [-30 * PS] * 7 + [-1 * PS] * 200
    assert harness.settle_time(late) == harness.settle_time(early) == pytest.approx(7 * 4e-9)


def test_settle_time_restarts_after_a_late_excursion():
    errors = [1 * PS] * 50 + [40 * PS] + [1 * PS] * 150
    assert harness.settle_time(errors) == pytest.approx(51 * 4e-9)


def test_missing_comparison_counts_as_unsettled():
    errors = [1 * PS] * 20 + [None] + [1 * PS] * 120
    assert harness.settle_time(errors) == pytest.approx(21 * 4e-9)


def test_settled_stretch_too_short_is_not_settled():
    assert harness.settle_time([50 * PS] * 100 + [1 * PS] * 99) is None
    assert harness.settle_time([50 * PS] * 100 + [1 * PS] * 100) == pytest.approx(100 * 4e-9)


@pytest.mark.parametrize("errors", [[], [1 * PS, math.nan], [1 * PS, "2e-12"], [math.inf]])
def test_settle_time_refuses_garbled_errors(errors):
    with pytest.raises(ValueError):
        harness.settle_time(errors)


# WORST

@pytest.mark.parametrize("values, expected", [([3.0, -5.0], -5.0), ([-5.0, 3.0], -5.0), ([5.0, -3.0], 5.0),
                                              ([-3.0, 5.0], 5.0)])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert harness.worst(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [None, 1.0]])
def test_worst_refuses_garbled_values(values):
    with pytest.raises(ValueError):
        harness.worst(values)


# GEAR HAND-OVER

def edge(pfd_en, phase, shift, acc):
    return {"pfd_en": pfd_en, "phase": phase, "shift": shift, "acc": acc}


def start_up_records():
    """A sweep with the loop open, acquisition, gears 2^-2 to 2^-8 and tracking, the accumulator in LSB."""
    records = [edge(0, harness.TRACK, 10, 0.0)] * 3 + [edge(0, harness.GEAR, 4, 256.0)]
    records += [edge(1, harness.ACQUIRE, 0, 200.0 - cycle) for cycle in range(5)]
    for shift, acc in ((2, 190.5), (4, 201.25), (6, 199.875), (8, 200.0625)):
        records += [edge(1, harness.GEAR, shift, acc)] * 4
    records += [edge(1, harness.TRACK, 10, 199.9921875)] * 8
    return records


def test_gear_starts_give_each_gear_and_tracking_with_its_accumulator():
    starts = harness.gear_starts(start_up_records())
    assert starts == [(0, 2, 190.5), (2, 4, 201.25), (4, 6, 199.875), (6, 8, 200.0625), (8, 10, 199.9921875)]


def test_gear_starts_skip_changes_with_the_loop_open():
    assert harness.gear_starts(start_up_records()[:5]) == []


@pytest.mark.parametrize("name, value", [("acc", None), ("shift", None), ("acc", math.nan), ("phase", "2")])
def test_gear_starts_refuse_an_unknown_field(name, value):
    records = start_up_records()
    records[12] = dict(records[12], **{name: value})
    with pytest.raises(ValueError):
        harness.gear_starts(records)


def test_gear_starts_refuse_a_missing_field():
    records = start_up_records()
    records[12] = {key: value for key, value in records[12].items() if key != "acc"}
    with pytest.raises(ValueError):
        harness.gear_starts(records)
    with pytest.raises(ValueError):
        harness.gear_starts(records[:1])


def test_settled_code_is_the_last_mean_and_its_rise():
    records = [edge(1, harness.TRACK, 10, value) for value in [100.25, 100.75] * 4 + [101.0, 102.0] * 4]
    settled, drift = harness.settled_code(records, 8)
    assert settled == pytest.approx(101.5)
    assert drift == pytest.approx(1.0)
    settled, drift = harness.settled_code(records[::-1], 8)
    assert settled == pytest.approx(100.5)
    assert drift == pytest.approx(-1.0)


def test_settled_code_needs_tracking_and_enough_records():
    records = [edge(1, harness.TRACK, 10, 100.0)] * 16
    with pytest.raises(ValueError):
        harness.settled_code(records[:15], 8)
    records[3] = edge(1, harness.GEAR, 8, 100.0)
    with pytest.raises(ValueError):
        harness.settled_code(records, 8)
    records[3] = edge(1, harness.TRACK, 10, None)
    with pytest.raises(ValueError):
        harness.settled_code(records, 8)


def test_limit_cycle_peak_and_bound():
    # 2^-8 LSB a cycle for 1/0.25 + 2 cycles
    assert harness.limit_cycle_lsb(0.25, 8) == pytest.approx(6 / 256)
    assert harness.handover_bound(0.25, 8) == pytest.approx(3 / 256)
    assert harness.handover_bound(0.125, 6) == pytest.approx(5 / 64)


@pytest.mark.parametrize("g", [0.0, -0.1, 1.5, None, math.nan])
def test_limit_cycle_refuses_a_gain_out_of_range(g):
    with pytest.raises(ValueError):
        harness.limit_cycle_lsb(g, 8)


@pytest.mark.parametrize("rows", [[(9, 0.014, 0.028), (10, -0.012, 0.015)], [(10, -0.012, 0.015), (9, 0.014, 0.028)]])
def test_worst_share_picks_the_largest_share_in_either_order(rows):
    # The larger error is not the larger share: 0.014 of 0.028 against 0.012 of 0.015.
    assert harness.worst_share(rows) == (10, -0.012, 0.015)


@pytest.mark.parametrize("rows", [[], [(9, None, 0.02)], [(9, 0.01, 0.0)], [(9, math.inf, 0.02)]])
def test_worst_share_refuses_garbled_rows(rows):
    with pytest.raises(ValueError):
        harness.worst_share(rows)


# RUNS AROUND THE MODEL

def test_cold_start_at_n16_settles_within_the_plan(blocks, tmp_path):
    seconds = harness.cold_start(blocks, 16, tmp_path)
    assert 2e-6 < seconds < 6.4e-6


def test_relock_from_a_stored_step(blocks, tmp_path):
    seconds = harness.relock(blocks, 15, 16, tmp_path)
    assert 0 < seconds < 1.6e-6


def test_phase_step_starts_at_the_step_and_decays(blocks, tmp_path):
    band = 9
    low, high = blocks.band_hz[band]
    code = round((4.0e9 - low) / (high - low) * 511)
    errors = harness.phase_step(blocks, 16, band, code, 60 * PS, 40, tmp_path)
    assert len(errors) == 40
    assert -70 * PS < errors[0] < -50 * PS
    assert abs(errors[-1]) < 20 * PS


def test_unknown_test_is_reported_as_not_run(blocks, tmp_path):
    results = harness.run(["reset_outputs", "no_such_case"], blocks, tmp_path)
    assert results["reset_outputs"]["figures"]["unknown_outputs"] == 0
    assert not results["no_such_case"]["passed"]


def job_settings(folder):
    return json.loads((folder / "job.json").read_text())["settings"]


def run_figures(folder):
    return next(iter(json.loads((folder / "results.json").read_text()).values()))["figures"]


def test_relock_takes_the_settling_table(blocks, tmp_path):
    lines = {"gp": model.LineSettling(0.0, 0.0, 2e-6), "gn": model.LineSettling(0.0, 0.0, 0.5e-6)}
    plain = harness.relock(blocks, 15, 16, tmp_path / "plain")
    held = harness.relock(blocks, 15, 16, tmp_path / "held", lines)
    assert "settling" not in job_settings(tmp_path / "plain")
    assert job_settings(tmp_path / "held")["settling"] == {"gp": [0.0, 0.0, 2e-6], "gn": [0.0, 0.0, 0.5e-6]}
    # lines that do not move leave the loop as it was, and the run holds on for three of gp's 2 us
    assert held == plain
    figures = run_figures(tmp_path / "held")
    assert figures["run_s"] - figures["opened_s"] == pytest.approx(6e-6)
    assert 0 < figures["opened_s"] < held


def test_cold_start_holds_three_time_constants_after_the_bypass_opens(blocks, tmp_path):
    lines = {"dac_line": model.LineSettling(0.0, 0.0, 4e-6)}
    plain = harness.cold_start(blocks, 16, tmp_path / "plain")
    held = harness.cold_start(blocks, 16, tmp_path / "held", lines)
    assert held == plain
    figures = run_figures(tmp_path / "held")
    assert figures["run_s"] - figures["opened_s"] == pytest.approx(12e-6)
    assert run_figures(tmp_path / "plain")["run_s"] < figures["run_s"] - 6e-6


def test_larger_line_move_settles_later(blocks, tmp_path):
    # gp's move over 2 us starts at 0.5 and 1 LSB a us, two and four times tracking gear 2^-10's slew
    plain, small, large = (harness.cold_start(blocks, 16, tmp_path / name, lines) for name, lines in (
        ("plain", None), ("small", {"gp": model.LineSettling(0.0, -1.0, 2e-6)}),
        ("large", {"gp": model.LineSettling(0.0, -2.0, 2e-6)})))
    assert small > plain + 1e-6
    assert large > small + 1e-6
    relocked = harness.relock(blocks, 15, 16, tmp_path / "relock", {"gp": model.LineSettling(0.0, -1.0, 2e-6)})
    assert relocked > harness.relock(blocks, 15, 16, tmp_path / "relock_plain") + 1e-6


# STARTING STATE

STEP_BAND = 9


def step_code(blocks):
    low, high = blocks.band_hz[STEP_BAND]
    return round((4.0e9 - low) / (high - low) * 511)


def start_state(**changes):
    state = {"acc_lsb": 0.0, "extreme_lsb": 0.0, "residue": 0, "phase": 1, "gear": 6, "dwell": 10, "apart": 0,
             "bb_last": 1, "bb_q": 1, "vprop_v": 0.0, "fb_error_s": 0.0}
    state.update(changes)
    return state


def step_from(blocks, folder, state, cycles=6):
    changes = harness.phase_step(blocks, 16, STEP_BAND, step_code(blocks), 60 * PS, cycles, folder, acquire_shift=2,
                                 track_shift=10, settle_cycles=400, state=state)
    return changes, run_figures(folder)


@pytest.mark.parametrize("fb_error", [8 * PS, -8 * PS])
def test_state_places_the_first_fb_edge(blocks, tmp_path, fb_error):
    changes, _ = step_from(blocks, tmp_path, start_state(fb_error_s=fb_error))
    assert changes[0] == pytest.approx(fb_error - 60 * PS, abs=1e-15)


@pytest.mark.parametrize("bb_q", [1, 0])
def test_state_registers_take_the_first_update(blocks, tmp_path, bb_q):
    # in gear 2^-6 within its dwell, the step's edge moves the accumulator by 1/64 LSB towards bb
    _, figures = step_from(blocks, tmp_path, start_state(acc_lsb=0.5, bb_q=bb_q, bb_last=bb_q))
    assert figures["shift_at_step"] == 6
    assert figures["acc_from_lock_lsb"][0] == pytest.approx(0.5 + (1 if bb_q else -1) / 64, abs=1e-3)


def test_state_ends_the_gear_at_a_second_reversal(blocks, tmp_path):
    # dwell over and the first reversal 8 cycles back: a reversal now hands 2^-8 the extremes' mean
    state = start_state(acc_lsb=0.25, extreme_lsb=-0.75, dwell=31, apart=8, bb_last=0, bb_q=1)
    _, figures = step_from(blocks, tmp_path, state)
    assert figures["shift_at_step"] == 8
    assert figures["acc_from_lock_lsb"][0] == pytest.approx(-0.25, abs=1e-3)


def test_state_code_offset_moves_the_next_edge(blocks, tmp_path):
    # three codes faster bring the next fb edge earlier by the cycle's share of 3 LSB, less the 50 ps divider
    # delay before the reference edge in which the old code still runs
    plain, _ = step_from(blocks, tmp_path / "plain", start_state())
    faster, _ = step_from(blocks, tmp_path / "faster", start_state(acc_lsb=3.0, extreme_lsb=3.0))
    low, high = blocks.band_hz[STEP_BAND]
    share = 3 * (high - low) / 511 / 4.0e9
    assert faster[0] == pytest.approx(plain[0], abs=1e-15)
    assert faster[1] - plain[1] == pytest.approx(-share * (4e-9 - 50 * PS), rel=0.03)


def test_state_node_offset_moves_the_next_edge(blocks, tmp_path):
    plain, _ = step_from(blocks, tmp_path / "plain", start_state())
    raised, _ = step_from(blocks, tmp_path / "raised", start_state(vprop_v=0.01))
    # 10 mV from the middle of the cycle, 1 ns node: what is left at the fb edge, about 2.05 ns later, runs
    # the ring at K_p = 0.7 f over the next cycle
    left = 0.01 * math.exp(-(2e-9 - 50 * PS) / 1e-9)
    assert raised[0] == pytest.approx(plain[0], abs=1e-15)
    assert raised[1] - plain[1] == pytest.approx(-0.7 * left * 1e-9 * (1 - math.exp(-4.0)), rel=0.01)


@pytest.mark.parametrize("changes", [{"gear": 6.5}, {"dwell": -1}, {"bb_q": None}, {"acc_lsb": math.nan},
                                     {"phase": True}, {"extra": 1}])
def test_garbled_state_fails_before_simulation(blocks, tmp_path, changes):
    state = start_state(**changes)
    with pytest.raises(harness.HarnessError):
        harness.phase_step(blocks, 16, STEP_BAND, step_code(blocks), 60 * PS, 6, tmp_path, state=state)
    with pytest.raises(harness.HarnessError):
        harness.phase_step(blocks, 16, STEP_BAND, step_code(blocks), 60 * PS, 6, tmp_path,
                           state={key: value for key, value in start_state().items() if key != "residue"})


def test_garbled_blocks_fail_before_simulation(blocks, tmp_path):
    with pytest.raises(harness.HarnessError):
        harness.cold_start(object(), 16, tmp_path)


def test_unsettled_run_reports_its_reach():
    result = {"passed": False, "message": "not settled within the run", "figures": {"seconds": None, "reach_s": 2.4e-6}}
    with pytest.raises(harness.NotSettled) as raised:
        harness.figure(result, "seconds")
    assert raised.value.reach_s == pytest.approx(2.4e-6)
    with pytest.raises(harness.HarnessError):
        harness.figure({"passed": False, "message": "crash", "figures": {}}, "seconds")


# LINE SETTLING

def test_settling_cycles_follow_the_slowest_line():
    lines = {"gn": model.LineSettling(-0.1, -0.2, 15.56e-6), "gp": model.LineSettling(0.05, -0.5, 7.79e-6)}
    assert harness.settling_cycles(lines) == 11670
    assert harness.settling_cycles({"gp": lines["gp"]}) == math.ceil(3 * 7.79e-6 / 4e-9)
    with pytest.raises(ValueError):
        harness.settling_cycles({})


def byp_records(levels, start=0):
    return [{"edge": start + index, "byp": level} for index, level in enumerate(levels)]


@pytest.mark.parametrize("levels, from_edge, expected", [
    ([1, 1, 0, 0, 1, 1, 0, 0], 0, 6), ([1, 1, 0, 0, 0, 0, 0, 0], 0, 2), ([0, 0, 1, 1, 1], 0, 0),
    ([0, 0, 0, 1, 1], 2, 2), ([1, 0, 0, 1, 1], 3, None), ([1, 1, 1], 0, None)])
def test_last_opening(levels, from_edge, expected):
    assert harness.last_opening(byp_records(levels), from_edge) == expected


@pytest.mark.parametrize("level", [None, 2, "0"])
def test_last_opening_refuses_a_garbled_byp(level):
    with pytest.raises(ValueError):
        harness.last_opening(byp_records([1, 0, level, 0]))


# COARSE SWAP

def swap_counts(name):
    text = (CASES / name).read_text().split()
    return [int(word) if word.isdigit() else None for word in text]


def test_coarse_swap_spans_the_dither_upward():
    counts = swap_counts("coarse_swap_up.txt")
    assert harness.coarse_swap(counts, 6) == (5, 13, 7)


def test_coarse_swap_spans_the_dither_downward():
    counts = [13 - count for count in swap_counts("coarse_swap_up.txt")]
    assert harness.coarse_swap(counts, 7) == (5, 13, 6)


def test_coarse_swap_at_once_has_no_span():
    assert harness.coarse_swap([4, 4, 5, 5, 5], 4) == (2, 2, 5)
    assert harness.coarse_swap([4, 4, 4], 4) is None


@pytest.mark.parametrize("counts, before", [
    ([6, 6, 8, 8], 6),
    ([6, 7, 6, 5], 6),
    ([7, 6, 6], 6),
    ([], 6),
    ([6, True, 7], 6),
    ([6, 6.5, 7], 6),
])
def test_coarse_swap_refuses_a_bad_trace(counts, before):
    with pytest.raises(ValueError):
        harness.coarse_swap(counts, before)


def test_coarse_swap_refuses_a_garbled_file():
    counts = swap_counts("coarse_swap_garbled.txt")
    assert None in counts
    with pytest.raises(ValueError):
        harness.coarse_swap(counts, 6)


# COARSE ERROR AND ITS SIGN

@pytest.mark.parametrize("coarse, expected", [(7, 95.15), (5, 104.85), (6, 100.0), (8, 90.3)])
def test_coarse_error_follows_the_dac_bench_sign(coarse, expected):
    assert harness.coarse_error_code(100, coarse, 6, -4.85) == pytest.approx(expected)


def test_coarse_error_of_either_sign_moves_the_code_apart():
    up_less = harness.coarse_error_code(200, 7, 6, -2.0)
    up_more = harness.coarse_error_code(200, 7, 6, 3.0)
    assert (up_less, up_more) == pytest.approx((198.0, 203.0))


@pytest.mark.parametrize("code, coarse, reference, error", [
    (None, 7, 6, -4.85), (100, 7.0, 6, -4.85), (100, 7, None, -4.85), (100, 7, 6, math.nan), (100, True, 6, 1.0),
    ("100", 7, 6, 1.0),
])
def test_coarse_error_refuses_garbled_input(code, coarse, reference, error):
    with pytest.raises(ValueError):
        harness.coarse_error_code(code, coarse, reference, error)


@pytest.mark.parametrize("error, upward, expected", [
    (-4.85, True, True), (-4.85, False, True), (4.85, True, False), (4.85, False, False),
    (-0.5, True, True), (2.0, False, False),
])
def test_sign_that_drives_the_code_past_the_old_cells(error, upward, expected):
    assert harness.past_old_cells(error, upward) is expected


@pytest.mark.parametrize("error, upward", [(0.0, True), (None, True), (math.inf, False), (-4.85, 1), (-4.85, None)])
def test_past_old_cells_refuses_garbled_input(error, upward):
    with pytest.raises(ValueError):
        harness.past_old_cells(error, upward)
