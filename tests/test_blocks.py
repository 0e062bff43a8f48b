import threading
import time
from pathlib import Path

import numpy as np
import pytest

from phorvel import blocks, spice
from phorvel.model import ModelError

CASES = Path(__file__).parent / "cases"
BENCHES = Path(__file__).parent.parent / "benches"


def corner_in(folder):
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text((CASES / "model_cells.sp").read_text())
    return spice.Corner("tt", 0.7, 25.0, 1.0, 1.0, 1.0, header, netlist, folder)


# DECK TEMPLATES

@pytest.mark.parametrize("name", ["model_rcnode.sp", "model_pfd.sp"])
def test_templates_use_the_shared_transient_options(name):
    assert spice.TRANSIENT_OPTIONS in (BENCHES / name).read_text().splitlines()


def test_fill_sets_includes_and_params(tmp_path):
    corner = corner_in(tmp_path)
    text = blocks.fill(BENCHES / "model_rcnode.sp", corner, dict(level_b=0.6, hold=2e-9))
    assert f".include {corner.header}" in text and f".include {corner.netlist}" in text
    assert "header.spice\n" not in text.replace(str(corner.header), "")
    assert ".param level_a=0.20 level_b=6.000000e-01 level_c=0.35" in text
    assert ".param hold=2.000000e-09 edge=20p" in text


def test_fill_draws_mismatch_on_the_blocks(tmp_path):
    corner = corner_in(tmp_path)
    text = blocks.fill(BENCHES / "model_pfd.sp", corner, seed=3)
    assert "Xpfd ref fb en up upb dn dnb vdd vss phorvel_pfd__mm1" in text
    assert "Xsampler ref fb up dn bb psign vdd vss phorvel_sampler__mm2" in text
    assert text.count("delvtrand=") == 3
    assert text.index(".subckt phorvel_pfd__mm1") > text.index(f".include {corner.netlist}")
    # loads outside '* BLOCKS' keep their nominal threshold
    assert not any(line.startswith("Nload") and "delvtrand" in line for line in text.splitlines())
    assert blocks.fill(BENCHES / "model_pfd.sp", corner, seed=3) == text
    assert blocks.fill(BENCHES / "model_pfd.sp", corner, seed=4) != text


@pytest.mark.parametrize("params", [dict(level_d=0.3), dict(edge=1e-12, period=1e-9)])
def test_fill_unknown_param_fails(tmp_path, params):
    with pytest.raises(blocks.MeasurementError):
        blocks.fill(BENCHES / "model_rcnode.sp", corner_in(tmp_path), params)


def test_fill_template_without_includes_fails(tmp_path):
    template = tmp_path / "broken.sp"
    template.write_text("* broken\n.include header.spice\n.param a=1\n")
    with pytest.raises(blocks.MeasurementError):
        blocks.fill(template, corner_in(tmp_path))


# RC NODE

def rc_wave(rest, r_p, c_p, levels, hold, drive_ohms=1e3, step=1e-12):
    share = r_p / (r_p + drive_ohms)
    tau = r_p * drive_ohms / (r_p + drive_ohms) * c_p
    finals = [share * level + (1 - share) * rest for level in levels]
    time = np.arange(0, len(levels) * hold + step / 2, step)
    index = np.minimum((time // hold).astype(int), len(levels) - 1)
    start = np.where(index > 0, np.array(finals)[np.maximum(index - 1, 0)], finals[0])
    lapse = time - index * hold
    node = np.array(finals)[index] + (start - np.array(finals)[index]) * np.exp(-lapse / tau)
    return time, node


@pytest.mark.parametrize("rest, r_p, c_p", [(0.335, 5e3, 200e-15), (0.30, 6e3, 240e-15), (0.37, 4e3, 160e-15)])
def test_rc_fit_known_node(rest, r_p, c_p):
    levels = [0.14, 0.35, 0.245]
    time, node = rc_wave(rest, r_p, c_p, levels, 2.5e-9)
    fitted = blocks.rc_fit(time, node, levels, 2.5e-9)
    assert fitted == pytest.approx((rest, r_p, c_p), rel=1e-3)


def test_rc_fit_garbled_or_short_fails():
    levels = [0.14, 0.35, 0.245]
    time, node = rc_wave(0.335, 5e3, 200e-15, levels, 2.5e-9)
    with pytest.raises(blocks.MeasurementError):
        blocks.rc_fit(time[: time.size // 2], node[: time.size // 2], levels, 2.5e-9)
    broken = node.copy()
    broken[100] = np.nan
    with pytest.raises(blocks.MeasurementError):
        blocks.rc_fit(time, broken, levels, 2.5e-9)
    with pytest.raises(blocks.MeasurementError):
        blocks.rc_fit(time, np.full_like(node, 0.3), levels, 2.5e-9)


def test_rc_waveform_file_with_missing_columns_fails(tmp_path):
    path = tmp_path / "rcnode.txt"
    path.write_text("0 0.3\n1e-12 0.3\n")
    with pytest.raises(blocks.MeasurementError):
        blocks._columns(path, 3)
    with pytest.raises(blocks.MeasurementError):
        blocks._columns(tmp_path / "none.txt", 3)


# PFD

def pfd_edges(reset, skew, offsets=blocks.PFD_OFFSETS_S, first=1e-9, period=4e-9):
    found = {}
    for cycle, offset in enumerate(offsets):
        ref = first + cycle * period
        fb = ref + offset
        up_start, dn_start = ref + 20e-12, fb + 20e-12 + skew
        end = max(up_start, dn_start) + reset
        found.update({f"ref{cycle}": ref, f"fb{cycle}": fb, f"up_rise{cycle}": up_start, f"up_fall{cycle}": end,
                      f"dn_rise{cycle}": dn_start, f"dn_fall{cycle}": end})
    return found


@pytest.mark.parametrize("reset, skew", [(42e-12, 3e-12), (42e-12, -3e-12), (31e-12, 0.0)])
def test_pfd_fit_known_reset_and_skew(reset, skew):
    assert blocks.pfd_fit(pfd_edges(reset, skew)) == pytest.approx((reset, skew), abs=1e-16)


def test_pfd_fit_from_a_log_with_a_missing_measure_fails():
    found = spice.values((CASES / "model_pfd_cut.log").read_text())
    assert "ref0" in found
    with pytest.raises(blocks.MeasurementError):
        blocks.pfd_fit(found)


def test_pfd_fit_impossible_width_fails():
    found = pfd_edges(40e-12, 0.0)
    found["up_fall1"] = found["up_rise1"] - 5e-12
    with pytest.raises(blocks.MeasurementError):
        blocks.pfd_fit(found)


# RING TABLES

def plan_bands():
    return [(1.4e9 + 0.23e9 * band, (1.4e9 + 0.23e9 * band) * 1.25) for band in range(16)]


def test_band_table_pairs_code_ends():
    points = [(band, code, 0.335) for band in range(16) for code in (0, 511)]
    frequencies = [value for pair in plan_bands() for value in pair]
    assert blocks.band_table(points[::-1], frequencies[::-1]) == plan_bands()
    with pytest.raises(blocks.MeasurementError):
        blocks.band_table(points[:-1], frequencies[:-1])


def test_gain_points_pick_the_band_nearest_its_middle():
    points = blocks.gain_points(plan_bands(), 0.335, 0.02)
    assert len(points) == 4 * len(blocks.MODULI)
    chosen = [points[index][0] for index in range(0, len(points), 4)]
    # 2.0 GHz lies in bands 1 and 2, nearer band 2's middle (2.093 GHz) than band 1's (1.834 GHz)
    assert chosen == [2, 4, 6, 7, 9]
    assert [point[:2] for point in points[:4]] == [(2, 224), (2, 288), (2, 256), (2, 256)]
    assert [point[2] for point in points[:4]] == pytest.approx([0.335, 0.335, 0.355, 0.315])


def test_gain_points_out_of_reach_fails():
    bands = [(low * 0.5, high * 0.5) for low, high in plan_bands()]
    with pytest.raises(blocks.MeasurementError):
        blocks.gain_points(bands, 0.335, 0.02)


def test_gain_tables_known_slopes_in_rising_order():
    points = [(11, 224, 0.335), (11, 288, 0.335), (11, 256, 0.355), (11, 256, 0.315),
              (2, 224, 0.335), (2, 288, 0.335), (2, 256, 0.355), (2, 256, 0.315)]
    frequencies = [3.96e9, 4.04e9, 4.056e9, 3.944e9, 1.98e9, 2.02e9, 2.028e9, 1.972e9]
    kp, lsb = blocks.gain_tables(points, frequencies, 0.02)
    assert np.array(kp) == pytest.approx(np.array([(2.0e9, 1.4e9), (4.0e9, 2.8e9)]))
    assert np.array(lsb) == pytest.approx(np.array([(2.0e9, 0.625e6), (4.0e9, 1.25e6)]))


def test_gain_tables_falling_frequency_fails():
    points = [(11, 224, 0.335), (11, 288, 0.335), (11, 256, 0.355), (11, 256, 0.315)]
    with pytest.raises(blocks.MeasurementError):
        blocks.gain_tables(points, [4.04e9, 3.96e9, 4.056e9, 3.944e9], 0.02)
    with pytest.raises(blocks.MeasurementError):
        blocks.gain_tables(points, [3.96e9, 4.04e9, 3.944e9, 4.056e9], 0.02)
    with pytest.raises(blocks.MeasurementError):
        blocks.gain_tables(points, [3.96e9, 4.04e9, 4.056e9], 0.02)


# POOL

def test_pool_runs_the_lowest_priority_number_first():
    pool = blocks.Pool(1)
    gate = threading.Event()
    order = []
    pool.submit(0, gate.wait)
    futures = [pool.submit(priority, order.append, priority) for priority in (3, 1, 2)]
    gate.set()
    for future in futures:
        future.result()
    pool.close()
    assert order == [1, 2, 3]


def test_pool_holds_to_its_jobs_and_passes_errors():
    pool = blocks.Pool(2)
    running, most = [0], [0]
    lock = threading.Lock()

    def task():
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.02)
        with lock:
            running[0] -= 1

    futures = [pool.submit(1, task) for _ in range(6)]
    failing = pool.submit(1, blocks.band_table, [], [])
    for future in futures:
        future.result()
    with pytest.raises(blocks.MeasurementError):
        failing.result()
    pool.close()
    assert most[0] == 2
    with pytest.raises(ValueError):
        blocks.Pool(0)


# MEASURE

def test_measure_without_charge_table_fails(tmp_path, monkeypatch):
    monkeypatch.delattr(blocks.pump_bench, "charge_table")
    with pytest.raises(blocks.MeasurementError):
        blocks.measure_pump(corner_in(tmp_path), None)


def test_measure_unknown_part_fails(tmp_path):
    with pytest.raises(ValueError):
        blocks.measure(corner_in(tmp_path), tmp_path, parts=("ring", "loop"))


def test_measure_checks_what_it_returns(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "measure_pfd", lambda corner, seed: (-40e-12, 0.0))
    with pytest.raises(ModelError):
        blocks.measure(corner_in(tmp_path), tmp_path, parts=("pfd",), jobs=1)
    monkeypatch.setattr(blocks, "measure_pfd", lambda corner, seed: (40e-12, 1e-12))
    measured = blocks.measure(corner_in(tmp_path), tmp_path, parts=("pfd",), jobs=1)
    assert (measured.pfd_reset_s, measured.pfd_skew_s) == (40e-12, 1e-12)
    assert measured.band_hz is None and measured.sampler_offset_s is None


# RING VPROP FROM THE RC NODE'S DIVIDER

RC_CELLS = """.subckt phorvel_rcnode node vdd vss
Rup vdd node {{{up}*res_scale}}
Rdn node vss {{{down}*res_scale}}
Cp node vss {{175f*cap_scale}}
.ends phorvel_rcnode
"""


def rc_corner(tmp_path, up="13.101k", down="12.025k", vdd=0.7, name="cells.spice"):
    path = tmp_path / name
    path.write_text(RC_CELLS.format(up=up, down=down))
    return spice.Corner("tt", vdd, 25, 1, 1, 1, tmp_path / "header.spice", path, tmp_path)


def test_ring_vprop_is_the_dividers_rest(tmp_path):
    assert blocks.ring_vprop(rc_corner(tmp_path), 0.3350113) == pytest.approx(0.7 * 12.025 / 25.126, abs=1e-12)
    assert blocks.ring_vprop(rc_corner(tmp_path, vdd=0.665), None) == pytest.approx(0.665 * 12.025 / 25.126)


def test_ring_vprop_of_a_decade_low_divider_prints_the_same(tmp_path):
    one = blocks.ring_vprop(rc_corner(tmp_path), None)
    low = blocks.ring_vprop(rc_corner(tmp_path, "1.3101k", "1.2025k", name="low.spice"), None)
    assert f"{one:.6f}" == f"{low:.6f}" == "0.335012"
    swapped = blocks.ring_vprop(rc_corner(tmp_path, "12.025k", "13.101k", name="swapped.spice"), None)
    assert swapped == pytest.approx(0.7 * 13.101 / 25.126)


def test_ring_vprop_far_from_the_measured_rest_fails(tmp_path):
    with pytest.raises(blocks.MeasurementError, match="from its divider"):
        blocks.ring_vprop(rc_corner(tmp_path), 0.3348)


def test_ring_vprop_without_an_rc_node_is_the_measured_rest(tmp_path):
    path = tmp_path / "none.spice"
    path.write_text(".subckt other a vss\nR1 a vss 1k\n.ends other\n")
    corner = spice.Corner("tt", 0.7, 25, 1, 1, 1, tmp_path / "header.spice", path, tmp_path)
    assert blocks.ring_vprop(corner, 0.3351) == 0.3351
