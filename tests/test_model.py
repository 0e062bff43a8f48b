import json
import math
from dataclasses import replace

import numpy as np
import pytest

from phorvel import model, model_bench

F_REF = 250e6
T_REF = 1 / F_REF
WIDTHS = [30e-12, 50e-12, 100e-12, 200e-12, 500e-12]


def plan_blocks(tau=1e-9, kp_share=0.7, up_amps=40e-6, dn_amps=40e-6, offset=0.0, skew=0.0, delay=50e-12,
                jitter=None, kp_table=None):
    """Blocks with the plan's figures: bands of 0.23 GHz steps, DAC span 25 %, I_CP R_p = 0.2 V."""
    bands = [(1.4e9 + 0.23e9 * band, (1.4e9 + 0.23e9 * band) * 1.25) for band in range(16)]
    blocks = model.Blocks(
        corner="tt", vdd=0.7, f_ref=F_REF, band_hz=bands,
        lsb_hz=[(2e9, 2e9 * 0.25 / 511 / 1.125), (4e9, 4e9 * 0.25 / 511 / 1.125)],
        kp_hz_per_v=kp_table or [(2e9, 2e9 * kp_share), (4e9, 4e9 * kp_share)],
        r_p=5e3, c_p=tau / 5e3, v_rest=0.335, charge_widths_s=WIDTHS,
        charge_up_c=[up_amps * width for width in WIDTHS], charge_dn_c=[dn_amps * width for width in WIDTHS],
        pfd_reset_s=40e-12, pfd_skew_s=skew, sampler_offset_s=offset, divider_delay_s=delay,
        sampler_jitter_s=jitter)
    # the lock-charge run as the tables give it, so that no overlap charge is added
    blocks.lock_offsets_s = [-4e-12, 0.0, 4e-12]
    blocks.lock_charge_c = [blocks.table_net_charge(offset) for offset in blocks.lock_offsets_s]
    return blocks


def code_for(blocks, band, f_out):
    low, high = blocks.band_hz[band]
    return (f_out - low) / (high - low) * model.CODE_MAX


def run_loop(blocks, n=16, band=11, cycles=80, step_at=40, step_s=10e-12, code=None):
    code = code_for(blocks, band, n * F_REF) if code is None else code
    loop = model.Loop(blocks, n, jitter_s=0)
    return [loop.cycle(band, code, 1, n, step_s if k >= step_at else 0.0) for k in range(cycles)]


# BAND TABLE AND PARAMETERS

def test_frequency_is_straight_between_code_ends():
    blocks = plan_blocks()
    low, high = blocks.band_hz[5]
    assert blocks.frequency(5, 0) == low
    assert blocks.frequency(5, 511) == high
    assert blocks.frequency(5, 255.5) == pytest.approx((low + high) / 2)
    assert blocks.frequency(5, 100) == pytest.approx(low + (high - low) * 100 / 511)


@pytest.mark.parametrize("band, code", [(16, 0), (-1, 0), (2.5, 0), (3, -1), (3, 512)])
def test_frequency_outside_table_fails(band, code):
    with pytest.raises(model.ModelError):
        plan_blocks().frequency(band, code)


def test_kp_and_lsb_scale_with_frequency_beyond_table():
    blocks = plan_blocks(kp_table=[(2e9, 2e9 * 0.6), (4e9, 4e9 * 0.8)])
    assert blocks.kp(3e9) == pytest.approx(3e9 * 0.7)
    assert blocks.kp(5e9) == pytest.approx(5e9 * 0.8)
    assert blocks.kp(1e9) == pytest.approx(1e9 * 0.6)


def test_charge_table_interpolation_and_extrapolation():
    blocks = plan_blocks()
    assert blocks.charge_up(100e-12) == pytest.approx(4e-15)
    assert blocks.charge_up(15e-12) == pytest.approx(0.6e-15)
    assert blocks.charge_up(1e-9) == pytest.approx(40e-15)
    assert blocks.charge_up(0.0) == 0.0


def test_charge_gain_is_the_mean_slope_at_the_lock_widths():
    blocks = plan_blocks(up_amps=50e-6, dn_amps=30e-6)
    assert blocks.charge_gain() == pytest.approx(40e-6)
    widths = [30e-12, 40e-12, 60e-12, 500e-12]
    shared = replace(blocks, charge_widths_s=widths, charge_up_c=[3e-15, 3.5e-15, 4.5e-15, 26.5e-15],
                     charge_dn_c=[2e-15, 2.3e-15, 2.9e-15, 16.1e-15])
    # 40 ps lies at a breakpoint; a wider pulse takes the next segment, 50 uA on UP and 30 uA on DN
    assert shared.charge_gain() == pytest.approx(40e-6)
    assert shared.table_net_charge(0.0) == pytest.approx(1.2e-15)


def test_pulse_widths_follow_error_and_skew():
    blocks = plan_blocks(skew=5e-12)
    assert blocks.pulse_widths(20e-12) == pytest.approx((65e-12, 40e-12))
    assert blocks.pulse_widths(-20e-12) == pytest.approx((40e-12, 55e-12))


# CHECKS OF MISSING OR GARBLED PARAMETERS

@pytest.mark.parametrize("change", [
    dict(band_hz=[(1e9, 1.2e9)] * 15),
    dict(band_hz=[(1.2e9, 1e9)] * 16),
    dict(kp_hz_per_v=[(4e9, 2.8e9), (2e9, 1.4e9)]),
    dict(kp_hz_per_v=[(4e9, float("nan"))]),
    dict(lsb_hz=None),
    dict(charge_up_c=[1e-15, 2e-15]),
    dict(charge_dn_c=[1e-15, 3e-15, 2e-15, 4e-15, 5e-15]),
    dict(charge_widths_s=[30e-12, 30e-12, 100e-12, 200e-12, 500e-12]),
    dict(r_p=0.0),
    dict(c_p=None),
    dict(v_rest=0.9),
    dict(pfd_reset_s=-1e-12),
    dict(sampler_offset_s="late"),
    dict(divider_delay_s=5e-9),
    dict(lock_offsets_s=[0.0, -4e-12, 4e-12]),
    dict(lock_offsets_s=[-4e-12, 0.0, 1.5e-9]),
    dict(lock_charge_c=[0.0, 0.0]),
    dict(lock_charge_c=None),
])
def test_bad_parameters_fail(change):
    blocks = replace(plan_blocks(), **change)
    with pytest.raises(model.ModelError):
        blocks.check()
    with pytest.raises(model.ModelError):
        model.Loop(blocks)


def test_json_round_trip(tmp_path):
    blocks = plan_blocks(jitter=2e-12)
    blocks.to_json(tmp_path / "blocks.json")
    assert model.Blocks.from_json(tmp_path / "blocks.json") == blocks


def test_json_garbled_or_incomplete_fails(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text('{"corner": "tt", "vdd": 0.7')
    with pytest.raises(model.ModelError):
        model.Blocks.from_json(path)
    path.write_text('{"corner": "tt", "vdd": 0.7, "f_ref": 250e6, "band_hz": [[1, 2]], "lsb_hz": [[1, 1]], '
                    '"kp_hz_per_v": [[1, 1]]}')
    with pytest.raises(model.ModelError):
        model.Blocks.from_json(path)
    path.write_text('{"corner": "tt", "vdd": 0.7, "f_ref": 250e6, "gain": 3}')
    with pytest.raises(model.ModelError):
        model.Blocks.from_json(path)


# SAMPLED LOOP

def test_proportional_loop_decays_by_one_less_g():
    blocks = plan_blocks(tau=1e-13)
    g = model.gains(blocks, 16)["g"]
    assert g == pytest.approx(0.14)
    errors = np.array([cycle.error_s for cycle in run_loop(blocks)])
    ratios = errors[42:60] / errors[41:59]
    assert ratios == pytest.approx(np.full(18, 1 - g), rel=1e-6)


def test_late_fb_speeds_the_ring_and_early_fb_slows_it():
    blocks = plan_blocks()
    code = code_for(blocks, 11, 4e9)
    for shift, faster in ((-30e-12, True), (30e-12, False)):
        loop = model.Loop(blocks, 16, jitter_s=0)
        cycles = [loop.cycle(11, code, 1, 16, shift if k >= 20 else 0.0) for k in range(22)]
        # the first moved edge comes 30 ps early (fb late) or late (fb early)
        assert (cycles[20].error_s > 0) == faster
        assert cycles[20].bb == int(faster) and cycles[20].psign == int(faster)
        assert (cycles[20].f_out_hz > 4e9) == faster


def test_sampler_folds_modulo_t_and_psign_does_not():
    blocks = plan_blocks(tau=1e-13, delay=0.0)
    code = code_for(blocks, 11, 4e9)
    loop = model.Loop(blocks, 16, jitter_s=0)
    for k in range(10):
        loop.cycle(11, code, 1, 16)
    # the reference edge comes 0.6 T late, so fb is 0.6 T early: bb sees it 0.4 T late
    cycle = loop.cycle(11, code, 1, 16, 0.6 * T_REF)
    assert cycle.fb_rise_s[0] == pytest.approx(-0.6 * T_REF, abs=1e-15)
    assert cycle.bb == 1
    assert cycle.psign == 0


@pytest.mark.parametrize("offset, decision", [(-40e-12, 1), (-5e-12, 0), (40e-12, 0)])
def test_sampler_offset_moves_the_decision(offset, decision):
    blocks = plan_blocks(tau=1e-13, delay=0.0, offset=offset)
    code = code_for(blocks, 11, 4e9)
    loop = model.Loop(blocks, 16, jitter_s=0)
    cycles = [loop.cycle(11, code, 1, 16, 10e-12 if k >= 10 else 0.0) for k in range(11)]
    assert cycles[-1].error_s == pytest.approx(-10e-12, abs=1e-15)
    assert cycles[-1].bb == decision


def test_divider_restarts_on_pfd_enable():
    blocks = plan_blocks(delay=50e-12)
    code = code_for(blocks, 11, 4e9)
    loop = model.Loop(blocks, 16, jitter_s=0)
    first = loop.cycle(11, code, 1, 16)
    second = loop.cycle(11, code, 1, 16)
    assert first.fb_rise_s == []
    assert second.fb_rise_s == pytest.approx([50e-12], abs=1e-15)


def test_sweep_gives_several_fb_edges_a_cycle():
    blocks = plan_blocks()
    loop = model.Loop(blocks, 8, jitter_s=0)
    counts = [len(loop.cycle(15, 511, 0, 8).fb_rise_s) for _ in range(20)]
    # 6.0625 GHz into N = 8 gives 3.03 fb edges a reference cycle
    assert sum(counts[4:]) == pytest.approx(16 * 3.03125, abs=1)
    assert max(counts) == 4


def test_divider_modulus_changes_at_its_own_boundary():
    blocks = plan_blocks(tau=1e-13)
    loop = model.Loop(blocks, 16, jitter_s=0)
    code = code_for(blocks, 11, 4e9)
    for _ in range(5):
        loop.cycle(11, code, 0, 16)
    edges = [loop.cycle(11, code, 0, 15).fb_rise_s for _ in range(3)]
    # the count under way finishes at 16, the next one takes 15 ring cycles, 0.25 ns short
    assert edges[0] == pytest.approx([50e-12], abs=1e-15)
    assert edges[1] == pytest.approx([50e-12, 3.8e-9], abs=1e-15)
    assert edges[2] == pytest.approx([3.55e-9], abs=1e-15)


def test_ring_frequency_changes_at_the_reference_edge():
    blocks = plan_blocks()
    loop = model.Loop(blocks, 16, jitter_s=0)
    assert loop.cycle(3, 0, 0, 16).f_out_hz == pytest.approx(blocks.band_hz[3][0])
    assert loop.cycle(9, 511, 0, 16).f_out_hz == pytest.approx(blocks.band_hz[9][1])


def test_reference_edge_earlier_than_a_handled_event_fails():
    blocks = plan_blocks()
    loop = model.Loop(blocks, 16, jitter_s=0)
    code = code_for(blocks, 11, 4e9)
    for _ in range(5):
        loop.cycle(11, code, 1, 16)
    with pytest.raises(model.ModelError):
        loop.cycle(11, code, 1, 16, -3.9e-9)


def test_noisy_sampler_is_repeatable_with_a_seed():
    blocks = plan_blocks(jitter=3e-12)
    code = code_for(blocks, 11, 4e9)
    runs = []
    for _ in range(2):
        loop = model.Loop(blocks, 16, seed=7)
        runs.append([loop.cycle(11, code, 1, 16).bb for _ in range(200)])
    assert runs[0] == runs[1]
    assert 0 < sum(runs[0][100:]) < 100


# LINEARISED LOOP

def test_transfer_of_proportional_loop_has_its_known_corner():
    blocks = plan_blocks(tau=1e-13, delay=0.0)
    g = model.gains(blocks, 16)["g"]
    bandwidth, peaking = model.bandwidth_and_peaking(blocks, 16)
    # |g / (z - 1 + g)|^2 = 1/2 on the unit circle
    cosine = (1 + (1 - g) ** 2 - 2 * g ** 2) / (2 * (1 - g))
    assert bandwidth == pytest.approx(math.acos(cosine) * F_REF / (2 * math.pi), rel=1e-6)
    assert peaking == pytest.approx(0.0, abs=1e-9)


def test_transfer_ends():
    blocks = plan_blocks(jitter=2e-12)
    h_ref, h_vco = model.transfer(blocks, 16, [1e3, 124e6])
    assert abs(h_ref[0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(h_vco[0]) < 1e-3
    assert abs(h_ref + h_vco - 1) == pytest.approx([0.0, 0.0], abs=1e-12)


def test_integral_path_adds_peaking_as_sampler_jitter_falls():
    blocks = plan_blocks()
    peaks = [model.bandwidth_and_peaking(blocks, 16, jitter_s=jitter)[1] for jitter in (math.inf, 5e-12, 0.5e-12)]
    assert peaks[0] == pytest.approx(0.0, abs=1e-9)
    assert 0 < peaks[1] < peaks[2]


def test_linear_step_matches_the_sampled_loop():
    blocks = plan_blocks(tau=1e-9)
    cycles = run_loop(blocks, cycles=200, step_at=150, step_s=2e-12)
    base = cycles[149].error_s
    sampled = np.array([cycle.error_s - base for cycle in cycles[150:180]])
    linear = model.linear_step(blocks, 16, 2e-12, 30, jitter_s=math.inf)
    assert sampled == pytest.approx(linear, abs=0.01e-12)


def test_linear_step_of_proportional_loop():
    blocks = plan_blocks(tau=1e-13, delay=0.0)
    g = model.gains(blocks, 16)["g"]
    steps = model.linear_step(blocks, 16, 10e-12, 5, jitter_s=math.inf)
    assert steps == pytest.approx(-10e-12 * (1 - g) ** np.arange(5))


# LOCK POINT

def test_predicted_code_moves_against_the_net_charge():
    for up_amps, dn_amps, lower in ((44e-6, 40e-6, True), (40e-6, 44e-6, False)):
        blocks = plan_blocks(up_amps=up_amps, dn_amps=dn_amps)
        code = model.predicted_code(blocks, 300.0)
        charge = (up_amps - dn_amps) * 40e-12
        shift = blocks.kp(4e9) * charge * 5e3 / T_REF / blocks.lsb(4e9)
        assert code == pytest.approx(300.0 - shift)
        assert (code < 300.0) == lower


def test_overlap_charge_is_the_lock_run_less_the_tables():
    blocks = plan_blocks(up_amps=44e-6, dn_amps=40e-6)
    table = [blocks.table_net_charge(offset) for offset in blocks.lock_offsets_s]
    assert table == pytest.approx([4e-6 * 40e-12 - 40e-6 * 4e-12, 4e-6 * 40e-12, 4e-6 * 40e-12 + 44e-6 * 4e-12])
    measured = replace(blocks, lock_charge_c=[charge - 0.3e-15 + extra for charge, extra in
                                              zip(table, (0.05e-15, 0.0, -0.05e-15))])
    assert measured.overlap_charge == pytest.approx(-0.3e-15)
    assert measured.net_charge(10e-12) == pytest.approx(blocks.table_net_charge(10e-12) - 0.3e-15)


def test_predicted_code_moves_against_the_overlap_charge():
    blocks = plan_blocks()
    for extra in (-0.3e-15, 0.3e-15):
        shifted = replace(blocks, lock_charge_c=[charge + extra for charge in blocks.lock_charge_c])
        shift = blocks.kp(4e9) * extra * 5e3 / T_REF
        assert model.frequency_shift(shifted) == pytest.approx(shift)
        assert model.predicted_code(shifted, 300.0) == pytest.approx(300.0 - shift / blocks.lsb(4e9))
        assert (model.predicted_code(shifted, 300.0) > 300.0) == (extra < 0)


def test_predicted_code_follows_the_sampler_offset():
    late = model.predicted_code(plan_blocks(offset=5e-12), 300.0)
    early = model.predicted_code(plan_blocks(offset=-5e-12), 300.0)
    assert late < 300.0 < early
    assert 300.0 - late == pytest.approx(early - 300.0)


def test_predicted_code_is_where_the_sampled_loop_settles():
    blocks = plan_blocks(up_amps=44e-6, tau=1e-9)
    low, high = blocks.band_hz[11]
    blocks.lsb_hz = [(4e9, (high - low) / model.CODE_MAX)]
    predicted = model.predicted_code(blocks, code_for(blocks, 11, 4e9))
    cycles = run_loop(blocks, code=predicted, cycles=120, step_at=200)
    errors = np.array([cycle.error_s for cycle in cycles[-20:]])
    assert errors == pytest.approx(np.zeros(20), abs=0.01e-12)


# BENCH FIGURES

class FakeHarness:
    def __init__(self, relock, cold):
        self.relock_times, self.cold_times = relock, cold
        self.settling = []

    def relock(self, blocks, low, high, folder, settling=None):
        self.settling.append(settling)
        return self.relock_times(low, high)

    def cold_start(self, blocks, n, folder, settling=None):
        self.settling.append(settling)
        return self.cold_times(n)


@pytest.mark.parametrize("slow_up", [True, False])
def test_harness_figures_take_the_slowest(tmp_path, slow_up):
    harness = FakeHarness(lambda low, high: (1.5e-6 if (high > low) == slow_up else 1.0e-6) + low * 1e-9,
                          lambda n: 5e-6 + (n if slow_up else -n) * 1e-7)
    figures = model_bench.harness_figures(*model_bench.start_harness(harness, plan_blocks(), tmp_path))
    assert figures["relock_us"] == pytest.approx(1.5 + (15 if slow_up else 16) * 1e-3)
    assert figures["cold_start_us"] == pytest.approx(5 + (1.6 if slow_up else -0.8))


@pytest.mark.parametrize("rising", [True, False])
def test_loop_figures_take_the_extremes_over_n(rising):
    shares = (0.5, 0.9) if rising else (0.9, 0.5)
    blocks = plan_blocks(jitter=2e-12, kp_table=[(2e9, 2e9 * shares[0]), (4e9, 4e9 * shares[1])])
    figures = model_bench.loop_figures(blocks)
    ends = [model.bandwidth_and_peaking(blocks, n)[0] / 1e6 for n in (8, 16)]
    assert figures["bandwidth_min_mhz"] == pytest.approx(min(ends))
    assert figures["bandwidth_max_mhz"] == pytest.approx(max(ends))
    assert ends[1] > ends[0] if rising else ends[1] < ends[0]


@pytest.mark.parametrize("rising", [True, False])
def test_gain_figures_take_the_extremes_over_n(rising, capsys):
    # I_CP R_p = 0.2 V, so g = 0.2 K_p/f: 0.10 at N = 8 and 0.18 at N = 16, or the other way round
    shares = (0.5, 0.9) if rising else (0.9, 0.5)
    blocks = plan_blocks(kp_table=[(2e9, 2e9 * shares[0]), (4e9, 4e9 * shares[1])])
    figures = model_bench.gain_figures(blocks)
    assert figures == {"g_min": pytest.approx(0.10), "g_max": pytest.approx(0.18)}
    out = capsys.readouterr().out
    assert f"N 8 {0.2 * shares[0]:.4f}" in out and f"N 16 {0.2 * shares[1]:.4f}" in out


def test_gain_figures_follow_the_charge_slope():
    # a pump that gives half its charge a picosecond gives half the gain
    figures = model_bench.gain_figures(plan_blocks(up_amps=20e-6, dn_amps=20e-6))
    assert figures["g_min"] == pytest.approx(0.07)
    assert figures["g_max"] == pytest.approx(0.07)


def test_gain_figures_without_the_pump_fail():
    with pytest.raises(model.ModelError):
        model_bench.gain_figures(replace(plan_blocks(), charge_up_c=None))


def test_harness_failure_propagates(tmp_path):
    def broken(low, high):
        raise RuntimeError("no lock")
    with pytest.raises(RuntimeError):
        runs = model_bench.start_harness(FakeHarness(broken, lambda n: 1e-6), plan_blocks(), tmp_path)
        model_bench.harness_figures(*runs)


def test_transfer_change_of_the_integral_path():
    blocks = plan_blocks()
    assert model_bench.transfer_change(blocks, 16, math.inf) == 0.0
    small, large = (model_bench.transfer_change(blocks, 16, jitter) for jitter in (20e-12, 1e-12))
    assert 0 < small < large
    freqs = np.geomspace(100e3, 125e6, 400)
    ratio = np.abs(model.transfer(blocks, 16, freqs, jitter_s=1e-12)[1]) ** 2 / np.abs(
        model.transfer(blocks, 16, freqs, jitter_s=math.inf)[1]) ** 2
    assert large >= np.max(np.abs(ratio - 1))


class FakeJitter:
    def __init__(self, total):
        self.total, self.calls = total, []

    def estimate(self, corner, folder, blocks, n=16, timing=None):
        self.calls.append(blocks.sampler_jitter_s)
        return {"total": self.total, "ring": self.total, "details": {"timing_s": {}}}


def bench_main(monkeypatch, tmp_path, modules, name="tt", temp=25.0, vdd=0.7):
    corner = model_bench.spice.Corner(name, vdd, temp, 1.0, 1.0, 1.0, tmp_path / "h", tmp_path / "c", tmp_path)
    monkeypatch.setattr(model_bench.spice, "corner_from_env", lambda: corner)
    monkeypatch.setattr(model_bench.block_benches, "measure", lambda *args, **kwargs: plan_blocks())
    monkeypatch.setattr(model_bench, "optional", lambda name: modules.get(name))
    return model_bench.main()


def test_bench_without_jitter_or_harness_fails(monkeypatch, tmp_path, capsys):
    assert bench_main(monkeypatch, tmp_path, {}) == 1
    out = capsys.readouterr().out
    assert "no figure for jitter_ps" in out and "no figure for relock_us" in out
    assert "bandwidth_min_mhz =" not in out
    # g needs no jitter estimate, so it is printed all the same
    assert f"g_min = {0.14:.6g}" in out and f"g_max = {0.14:.6g}" in out


def test_bench_without_jitter_prints_no_harness_figure(monkeypatch, tmp_path, capsys):
    harness = FakeHarness(lambda low, high: 1e-7, lambda n: 3e-6)
    assert bench_main(monkeypatch, tmp_path, {"harness": harness}) == 1
    out = capsys.readouterr().out
    assert "relock_us =" not in out and "no figure for relock_us: no estimate" in out


@pytest.mark.parametrize("total, passes", [(20.0, 1), (0.5, 2)])
def test_bench_prints_every_figure(monkeypatch, tmp_path, capsys, total, passes):
    jitter = FakeJitter(total)
    harness = FakeHarness(lambda low, high: 1e-7 * low, lambda n: 3e-6)
    assert bench_main(monkeypatch, tmp_path, {"harness": harness, "jitter": jitter}) == 0
    out = capsys.readouterr().out
    for name in ("g_min", "g_max", "bandwidth_min_mhz", "bandwidth_max_mhz", "peaking_db", "relock_us", "cold_start_us",
                 "jitter_ps"):
        assert f"\n{name} = " in out
    assert f"relock_us = {1.6:.6g}" in out
    # a small sampler jitter makes the integral path matter, so the estimate is made again with it
    assert jitter.calls == [None, total * 1e-12][:passes]


# LINE SETTLING

def test_line_settling_kick_then_move():
    line = model.LineSettling(kick_lsb=-0.1, move_lsb=-0.6, tau_s=8e-6)
    assert line.shift_lsb(-1e-9) == 0.0
    assert line.shift_lsb(0.0) == pytest.approx(-0.1)
    assert line.shift_lsb(8e-6) == pytest.approx(-0.6 + 0.5 * math.exp(-1))
    assert line.shift_lsb(1.0) == pytest.approx(-0.6)


def test_loop_follows_the_lines_after_the_bypass_opens():
    blocks = plan_blocks()
    settling = {"gp": model.LineSettling(0.0, -2.0, 4e-6), "gn": model.LineSettling(0.5, 0.5, 1e-6)}
    loop = model.Loop(blocks, 16, jitter_s=0, settling=settling)
    f_static = blocks.frequency(11, 200)
    lsb = blocks.lsb(f_static)
    closed = [loop.cycle(11, 200, 0, 16, byp=1) for _ in range(3)]
    opened = [loop.cycle(11, 200, 0, 16, byp=0) for _ in range(1001)]
    again = loop.cycle(11, 200, 0, 16, byp=1)
    assert closed[-1].f_out_hz == pytest.approx(f_static, rel=1e-9)
    assert opened[0].f_out_hz == pytest.approx(f_static + 0.5 * lsb, rel=1e-9)
    expected = f_static + (0.5 - 2.0 * (1 - math.exp(-1000 * T_REF / 4e-6))) * lsb
    assert opened[-1].f_out_hz == pytest.approx(expected, rel=1e-9)
    assert again.f_out_hz == pytest.approx(f_static, rel=1e-9)


def test_loop_without_settling_ignores_the_bypass():
    blocks = plan_blocks()
    loop = model.Loop(blocks, 16, jitter_s=0)
    cycles = [loop.cycle(11, 200, 0, 16, byp=0) for _ in range(100)]
    assert cycles[-1].f_out_hz == pytest.approx(blocks.frequency(11, 200), rel=1e-9)


def test_corner_settling_takes_the_corner_table():
    assert model.corner_settling("ss", 125, 0.665) is model.LINE_SETTLING["ss"]
    assert model.corner_settling("ff", -40, 0.735) is model.LINE_SETTLING["ff"]
    assert model.corner_settling("tt", 25, 0.70)["gn"].tau_s == pytest.approx(11.01e-6)


@pytest.mark.parametrize("corner, temp, vdd", [("ss", -40, 0.665), ("ss", 125, 0.70), ("tt", 125, 0.70),
                                               ("nokit", 25, 0.70)])
def test_corner_settling_refuses_other_conditions(corner, temp, vdd):
    with pytest.raises(model.ModelError):
        model.corner_settling(corner, temp, vdd)


def test_settling_table_survives_the_job_file():
    lines = model.LINE_SETTLING["ss"]
    assert model.settling_from_json(json.loads(json.dumps(model.settling_to_json(lines)))) == lines


@pytest.mark.parametrize("data", [{}, [], None, {"gq": [0.0, -0.5, 1e-6]}, {"gp": [0.0, -0.5]},
                                  {"gp": [0.0, -0.5, 0.0]}, {"gp": [0.0, -0.5, -1e-6]}, {"gp": [0.0, "x", 1e-6]},
                                  {"gp": [math.nan, -0.5, 1e-6]}, {"gp": "0 -0.5 1e-6"}])
def test_garbled_settling_table_fails(data):
    with pytest.raises(model.ModelError):
        model.settling_from_json(data)


def test_bench_prints_the_settling_table_and_hands_it_on(monkeypatch, tmp_path, capsys):
    harness = FakeHarness(lambda low, high: 1e-7, lambda n: 3e-6)
    assert bench_main(monkeypatch, tmp_path, {"harness": harness, "jitter": FakeJitter(20.0)}, "ss", 125.0,
                      0.665) == 0
    out = capsys.readouterr().out
    assert "line settling: the ss table of LINE_SETTLING" in out
    assert "gp: kick +0.055 LSB, move -0.548 LSB, tau 7.79 us" in out
    # three of gn's 15.56 us
    assert "hold on 11670 cycles (46.7 us)" in out
    assert len(harness.settling) == 25 and all(lines is model.LINE_SETTLING["ss"] for lines in harness.settling)


def test_bench_without_a_settling_table_gives_no_relock(monkeypatch, tmp_path, capsys):
    harness = FakeHarness(lambda low, high: 1e-7, lambda n: 3e-6)
    assert bench_main(monkeypatch, tmp_path, {"harness": harness, "jitter": FakeJitter(20.0)}, "ss", -40.0,
                      0.665) == 1
    out = capsys.readouterr().out
    assert "no figure for relock_us: the ss line settling table was measured at 125 C" in out
    assert "no figure for cold_start_us" in out and "relock_us =" not in out
    assert harness.settling == []


# STARTING STATE

def locked_pair(cycles=200):
    blocks = plan_blocks()
    code = code_for(blocks, 11, 16 * F_REF)
    loops = [model.Loop(blocks, 16, jitter_s=0) for _ in range(2)]
    for loop in loops:
        for _ in range(cycles):
            loop.cycle(11, code, 1, 16)
    return blocks, code, loops


@pytest.mark.parametrize("wanted", [7e-12, -12e-12])
def test_imposed_fb_edge_comes_where_asked(wanted):
    blocks, code, (loop, _) = locked_pair()
    loop.impose(0.0, wanted)
    loop.cycle(11, code, 1, 16)
    assert loop.cycle(11, code, 1, 16).error_s == pytest.approx(wanted, abs=1e-16)


def test_imposed_node_shift_decays_from_the_middle():
    blocks, code, (loop, twin) = locked_pair()
    loop.impose(0.01, 0.0)
    twin.impose(0.0, 0.0)
    loop.cycle(11, code, 1, 16)
    twin.cycle(11, code, 1, 16)
    # imposed at the middle, so half a period (2 ns) of the 1 ns node decays by the next edge
    assert loop.node - twin.node == pytest.approx(0.01 * math.exp(-2.0), rel=1e-9)


def test_imposed_state_is_taken_once():
    blocks, code, (loop, twin) = locked_pair()
    loop.impose(0.01, 5e-12)
    errors = [loop.cycle(11, code, 1, 16).error_s for _ in range(3)]
    assert loop.imposed is None and errors[1] == pytest.approx(5e-12, abs=1e-16)
    assert errors[2] != pytest.approx(5e-12, abs=1e-15)


def test_imposing_with_the_divider_held_fails():
    blocks, code, (loop, _) = locked_pair(20)
    loop.impose(0.0, 0.0)
    with pytest.raises(model.ModelError):
        loop.cycle(11, code, 1, 16, divider_en=False)
