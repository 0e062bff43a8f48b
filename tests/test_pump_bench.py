from pathlib import Path

import numpy as np
import pytest

from phorvel import pump_bench, spice

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"
I_CP = 40e-6
STANDING = -12e-12  # leakage of the off pump at the output


def pulse_current(time, start, width, amplitude, edge=20e-12):
    """Trapezoid of AMPLITUDE whose 50 % width is WIDTH, and so whose area is AMPLITUDE * WIDTH."""
    rise = np.clip((time - (start - edge / 2)) / edge, 0.0, 1.0)
    fall = np.clip((time - (start + width - edge / 2)) / edge, 0.0, 1.0)
    return amplitude * (rise - fall)


def waveform(widths, up_amplitude=I_CP, down_amplitude=-I_CP, step=1e-12):
    starts = pump_bench.pulse_starts(widths)
    stop = pump_bench.QUIET_S + 2 * len(widths) * pump_bench.SLOT_S
    time = np.arange(0.0, stop + step / 2, step)
    current = np.full_like(time, STANDING)
    for width, side, start in starts:
        current += pulse_current(time, start, width, up_amplitude if side == "up" else down_amplitude)
    return time, current, starts


def write_dat(path, time, current):
    rows = [" time i(vsense)"] + [f" {moment:.9e} {value:.9e}" for moment, value in zip(time, current)]
    path.write_text("\n".join(rows) + "\n")


# CHARGE EXTRACTION

def test_known_pulses():
    widths = [30e-12, 100e-12, 500e-12]
    time, current, starts = waveform(widths)
    charges = pump_bench.pulse_charges(time, current, starts)
    assert charges == pytest.approx([I_CP * width for width in widths for _ in "ud"], rel=1e-4)


def test_factor_of_two_is_seen():
    widths = [50e-12]
    time, current, starts = waveform(widths, up_amplitude=2 * I_CP, down_amplitude=-I_CP)
    up, down = pump_bench.pulse_charges(time, current, starts)
    assert up == pytest.approx(2 * I_CP * 50e-12, rel=1e-4)
    assert down == pytest.approx(I_CP * 50e-12, rel=1e-4)


def test_unequal_sides_keep_their_order():
    widths = [70e-12]
    time, current, starts = waveform(widths, up_amplitude=30e-6, down_amplitude=-50e-6)
    up, down = pump_bench.pulse_charges(time, current, starts)
    assert (up, down) == pytest.approx((30e-6 * 70e-12, 50e-6 * 70e-12), rel=1e-4)


def test_charge_sharing_spike_counts():
    widths = [100e-12]
    time, current, starts = waveform(widths)
    _, _, start = starts[0]
    current += 3e-15 / 5e-12 * ((time >= start) & (time < start + 5e-12))
    up, _ = pump_bench.pulse_charges(time, current, starts)
    assert up == pytest.approx(I_CP * 100e-12 + 3e-15, rel=2e-3)


@pytest.mark.parametrize("up_amplitude, down_amplitude", [(-I_CP, -I_CP), (I_CP, I_CP), (-I_CP, I_CP)])
def test_swapped_sign_fails(up_amplitude, down_amplitude):
    time, current, starts = waveform([100e-12], up_amplitude, down_amplitude)
    with pytest.raises(spice.SimulationError, match="wrong sign"):
        pump_bench.pulse_charges(time, current, starts)


def test_unsettled_tail_fails():
    time, current, starts = waveform([100e-12])
    current[time > starts[0][2] + 1e-9] += 1e-6
    with pytest.raises(spice.SimulationError, match="not settled"):
        pump_bench.pulse_charges(time, current, starts)


def test_cut_short_fails():
    time, current, starts = waveform([30e-12, 100e-12])
    keep = time < starts[-1][2]
    with pytest.raises(ValueError, match="need"):
        pump_bench.pulse_charges(time[keep], current[keep], starts)


@pytest.mark.parametrize("change", ["nan", "length", "order", "empty"])
def test_bad_arrays_fail(change):
    time, current, starts = waveform([30e-12])
    if change == "nan":
        current[100] = np.nan
    elif change == "length":
        current = current[:-1]
    elif change == "order":
        time[[10, 11]] = time[[11, 10]]
    else:
        time, current = time[:0], current[:0]
    with pytest.raises(ValueError):
        pump_bench.pulse_charges(time, current, starts)


def test_no_pulses_fail():
    time, current, _ = waveform([30e-12])
    with pytest.raises(ValueError):
        pump_bench.pulse_charges(time, current, [])


# FILES

def test_current_file_round_trip(tmp_path):
    time, current, starts = waveform([40e-12])
    write_dat(tmp_path / "charge.dat", time, current)
    read_time, read_current = pump_bench.read_current(tmp_path / "charge.dat")
    charges = pump_bench.pulse_charges(read_time, read_current, starts)
    assert charges == pytest.approx([I_CP * 40e-12] * 2, rel=1e-4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no output current"):
        pump_bench.read_current(tmp_path / "charge.dat")


def test_garbled_file_fails():
    with pytest.raises(spice.SimulationError, match="unreadable"):
        pump_bench.read_current(CASES / "pump_charge_garbled.dat")


def test_header_only_file_fails(tmp_path):
    (tmp_path / "charge.dat").write_text(" time i(vsense)\n")
    with pytest.raises(spice.SimulationError):
        pump_bench.read_current(tmp_path / "charge.dat")


# SHORT-PULSE ERROR

def test_error_picks_worst_in_both_orders():
    widths = [30e-12, 100e-12, 500e-12]
    ideal = [I_CP * width for width in widths]
    up = [1.1 * ideal[0], 1.3 * ideal[1], 3.0 * ideal[2]]
    down = [0.8 * ideal[0], 1.0 * ideal[1], 1.0 * ideal[2]]
    assert pump_bench.charge_error_pct(widths, up, down, I_CP) == pytest.approx(30.0)
    assert pump_bench.charge_error_pct(widths, down, up, I_CP) == pytest.approx(30.0)
    assert pump_bench.charge_error_pct(widths[::-1], up[::-1], down[::-1], I_CP) == pytest.approx(30.0)


def test_error_of_double_charge():
    widths = [30e-12, 100e-12]
    double = [2 * I_CP * width for width in widths]
    assert pump_bench.charge_error_pct(widths, double, double, I_CP) == pytest.approx(100.0)


@pytest.mark.parametrize("widths, up, down, current", [
    ([30e-12], [1.2e-15], [1.2e-15], 0.0),
    ([30e-12], [1.2e-15], [], I_CP),
    ([500e-12], [20e-15], [20e-15], I_CP),
    ([30e-12], [np.nan], [1.2e-15], I_CP),
])
def test_error_bad_input_fails(widths, up, down, current):
    with pytest.raises(ValueError):
        pump_bench.charge_error_pct(widths, up, down, current)


# RC NODE REST

def test_rc_rest_from_cell():
    rest, thevenin = pump_bench.rc_rest((CASES / "rcnode_5k.sp").read_text(), 0.7)
    assert rest == pytest.approx(0.335, abs=1e-3)
    assert thevenin == pytest.approx(5000, rel=1e-3)


def test_rc_rest_without_divider_fails():
    text = ".subckt phorvel_rcnode node vdd vss\nCp node vss 200f\n.ends phorvel_rcnode\n"
    with pytest.raises(spice.SimulationError):
        pump_bench.rc_rest(text, 0.7)


def test_pulses_in_order():
    starts = pump_bench.pulse_starts([30e-12, 50e-12])
    assert [(side, width) for width, side, _ in starts] == [("up", 30e-12), ("dn", 30e-12), ("up", 50e-12),
                                                            ("dn", 50e-12)]
    assert np.all(np.diff([start for _, _, start in starts]) == pytest.approx(pump_bench.SLOT_S))


def test_rc_rest_missing_cell_fails():
    with pytest.raises(spice.SimulationError):
        pump_bench.rc_rest(".subckt other a b\nR1 a b 1k\n.ends other\n", 0.7)


# NET CHARGE A CYCLE IN LOCK

def lock_waveform(offsets, per_cycle, step=1e-12, glitch=0.0):
    """Output current with the standing leakage, and in each reference cycle an UP pulse of 40 uA and a DN pulse
    of -40 uA whose widths differ so that the cycle's net charge is PER_CYCLE of its offset. GLITCH adds that
    much charge to the first (uncounted) cycle of each offset."""
    edges = pump_bench.lock_edges(offsets)
    stop = edges[-1][0] + pump_bench.LOCK_PERIOD_S / 2
    time = np.arange(0.0, stop + step / 2, step)
    current = np.full_like(time, STANDING)
    for index, (ref, fb) in enumerate(edges):
        group, cycle = divmod(index, pump_bench.LOCK_CYCLES)
        up = 40e-12 + per_cycle[group] / I_CP + (glitch / I_CP if cycle == 0 else 0.0)
        current += pulse_current(time, ref, up, I_CP) + pulse_current(time, ref + 5e-12, 40e-12, -I_CP)
    return time, current, edges


def test_lock_edges_hold_each_offset_for_its_cycles():
    edges = pump_bench.lock_edges([-3e-12, 5e-12], cycles=2, first=1e-9, period=4e-9)
    assert np.array(edges) == pytest.approx(np.array([(1e-9, 0.997e-9), (5e-9, 4.997e-9), (9e-9, 9.005e-9),
                                                     (13e-9, 13.005e-9)]))


def test_cycle_charges_known_answer_in_both_orders():
    for per_cycle in ([-0.4e-15, 0.2e-15], [0.2e-15, -0.4e-15]):
        time, current, edges = lock_waveform([-4e-12, 4e-12], per_cycle)
        assert pump_bench.cycle_charges(time, current, edges) == pytest.approx(per_cycle, abs=0.002e-15)


def test_cycle_charges_skip_the_first_cycle_of_each_offset():
    time, current, edges = lock_waveform([0.0], [0.1e-15], glitch=2e-15)
    assert pump_bench.cycle_charges(time, current, edges) == pytest.approx([0.1e-15], abs=0.002e-15)


def test_cycle_charges_see_a_doubled_current():
    time, current, edges = lock_waveform([0.0], [0.3e-15])
    doubled = 2 * current - STANDING
    assert pump_bench.cycle_charges(time, doubled, edges) == pytest.approx([0.6e-15], abs=0.004e-15)


@pytest.mark.parametrize("change", ["short", "nan", "order", "groups"])
def test_cycle_charges_bad_input_fails(change):
    time, current, edges = lock_waveform([0.0, 4e-12], [0.1e-15, 0.1e-15])
    if change == "short":
        time, current = time[: time.size // 2], current[: time.size // 2]
    elif change == "nan":
        current = current.copy()
        current[100] = np.nan
    elif change == "order":
        time = time[::-1].copy()
    else:
        edges = edges[:-1]
    with pytest.raises(ValueError):
        pump_bench.cycle_charges(time, current, edges)


def test_lock_charge_refuses_offsets_beyond_a_quarter_period(tmp_path):
    corner = spice.Corner("tt", 0.7, 25.0, 1.0, 1.0, 1.0, tmp_path / "h.sp", tmp_path / "c.sp", tmp_path)
    with pytest.raises(ValueError):
        pump_bench.lock_charge(corner, tmp_path, [0.0, 1.2e-9])


def test_lock_charge_needs_the_pfd_sampler_and_rc_node(tmp_path):
    header, netlist = tmp_path / "h.sp", tmp_path / "c.sp"
    header.write_text("* header\n")
    netlist.write_text((CELLS / "phorvel_pump.sp").read_text())
    corner = spice.Corner("tt", 0.7, 25.0, 1.0, 1.0, 1.0, header, netlist, tmp_path)
    with pytest.raises(spice.SimulationError, match="phorvel_pfd"):
        pump_bench.lock_charge(corner, tmp_path, [0.0])


# UP/DN MISMATCH FIGURES

def test_mismatch_of_known_currents():
    volts = np.linspace(pump_bench.V_LOW, pump_bench.V_HIGH, 67)
    up, down = np.full_like(volts, 40e-6), np.full_like(volts, 38e-6)
    nominal, error, mismatch = pump_bench.figures(volts, up, down)
    assert nominal == pytest.approx(39e-6)
    assert mismatch == pytest.approx(100 * 2 / 39)
    assert error == pytest.approx(100 * 1 / 39)
    assert pump_bench.figures(volts, down, up)[2] == pytest.approx(mismatch)


def test_mismatch_is_the_largest_over_the_range():
    volts = np.linspace(pump_bench.V_LOW, pump_bench.V_HIGH, 67)
    up = np.full_like(volts, 40e-6)
    down = 40e-6 * (1 + 0.06 * (volts - pump_bench.V_REST))
    _, _, mismatch = pump_bench.figures(volts, up, down)
    assert mismatch == pytest.approx(100 * 0.06 * (pump_bench.V_REST - pump_bench.V_LOW), rel=1e-6)


def test_no_current_fails():
    volts = np.linspace(pump_bench.V_LOW, pump_bench.V_HIGH, 67)
    with pytest.raises(spice.SimulationError):
        pump_bench.figures(volts, np.zeros_like(volts), np.zeros_like(volts))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_in_both_orders(order):
    samples = [dict(stem="a", mismatch=3.2), dict(stem="b", mismatch=5.7), dict(stem="c", mismatch=1.0)][::order]
    assert pump_bench.worst(samples, "mismatch")["stem"] == "b"


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        pump_bench.worst([], "mismatch")


# FIXED DIE

def test_die_case_reads():
    die = pump_bench.read_die(pump_bench.DIE)
    assert len(die) == 73
    assert die["xpump.nm4n"] == pytest.approx((4000, 0.47e-3))
    assert die["xbias.nsten"] == pytest.approx((1, -13.15e-3))


@pytest.mark.parametrize("text", ["xbias.nm1 4 +0.7 extra\n", "xbias.nm1 four +0.7\n", "xbias.nm1 0 +0.7\n",
                                  "nm1 4 +0.7\n", "xbias.nm1 4 nan\n", "xbias.nm1 4 +0.7\nxbias.NM1 4 -0.2\n",
                                  "# only a comment\n"])
def test_garbled_die_fails(tmp_path, text):
    path = tmp_path / "die.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        pump_bench.read_die(path)


def test_missing_die_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no die file"):
        pump_bench.read_die(tmp_path / "die.txt")


def offsets_of(definitions):
    return {line.split()[0].lower(): float(line.split("delvtrand=")[1])
            for line in definitions.splitlines() if "delvtrand=" in line}


def test_die_keeps_each_offset_in_sigmas():
    text = (CASES / "spice_two_levels.sp").read_text()
    die = {"xtop.xone.nn1": (1.0, 4e-3), "xtop.xtwo.nn2": (64.0, -1e-3)}
    definitions, top = pump_bench.die_circuit(text, ["Xtop a b 0 pair"], die)
    per_copy = [offsets_of(block) for block in definitions.split(".ends") if "delvtrand" in block]
    assert {"nn1": pytest.approx(2e-3), "nn2": 0.0} in per_copy  # four fins now: 4 mV x sqrt(1/4)
    assert {"nn1": 0.0, "nn2": pytest.approx(-2e-3)} in per_copy  # 16 fins now: -1 mV x sqrt(64/16)
    assert "pair__mm" in top[0]


def test_die_device_missing_from_the_circuit_fails():
    text = (CASES / "spice_two_levels.sp").read_text()
    with pytest.raises(spice.SimulationError, match="xtop.xone.nn9"):
        pump_bench.die_circuit(text, ["Xtop a b 0 pair"], {"xtop.xone.nn9": (4.0, 1e-3)})


# MISMATCH TABLE

def test_devices_under_the_instances():
    text = (CASES / "spice_two_levels.sp").read_text()
    found = pump_bench.devices(text, ["Xtop a b 0 pair", "Nload a a 0 0 nmos_lvt l=20n nfin=4"])
    assert found == [("xtop.xone.nn1", 4.0), ("xtop.xone.nn2", 16.0), ("xtop.xtwo.nn1", 4.0),
                     ("xtop.xtwo.nn2", 16.0)]


def test_devices_of_an_unknown_subcircuit_fail():
    with pytest.raises(spice.SimulationError, match="nothere"):
        pump_bench.devices((CASES / "spice_two_levels.sp").read_text(), ["Xtop a b 0 nothere"])


def test_sensitivities_known_answer_and_sign():
    log = "\n".join(["i(vout) = 1.0e-07", "i(vout) = 4.0e-07", "i(vout) = -2.0e-07", "i(vout) = 1.0e-07"])
    shares = pump_bench.read_sensitivities(log, 3, 30e-6)
    assert shares == pytest.approx([1.0, -1.0, 0.0])


@pytest.mark.parametrize("log", ["i(vout) = 1.0e-07\ni(vout) = 4.0e-07", "i(vout) = 1.0e-07\ni(vout) = x\n"
                                 "i(vout) = 1e-7\ni(vout) = 1e-7", ""])
def test_sensitivities_of_a_short_or_garbled_log_fail(log):
    with pytest.raises(spice.SimulationError):
        pump_bench.read_sensitivities(log, 3, 30e-6)


def test_sensitivity_analysis_restores_each_device():
    block = pump_bench.sensitivity_analysis([("xbias.npdn", 2e-4), ("xpump.nm2n", 1e-4)])
    lines = block.splitlines()
    assert lines[:2] == ["op", "print i(vout)"]
    assert lines[2:6] == ["alter @n.xbias.npdn[delvtrand] = 2.000000e-04", "op", "print i(vout)",
                          "alter @n.xbias.npdn[delvtrand] = 0"]
    assert lines.count("print i(vout)") == 3


def test_group_sigmas_add_in_squares():
    table = [("xbias.npnf", 1000, 0.3), ("xbias.npdn", 4000, -0.4), ("xpump.nm5n", 240, 1.2)]
    rows = dict(pump_bench.group_sigmas(table))
    assert rows["icp_dn copy Npnf/Npdn"] == pytest.approx(0.5)
    assert rows["UP mirror M2p/M4p"] == 0.0
    assert rows["other"] == pytest.approx(1.2)
    assert rows["all"] == pytest.approx(1.3)


def test_prediction_counts_offsets_in_sigmas():
    sigma = spice.SIGMA_ONE_FIN / np.sqrt(4000)
    table = [("xpump.nm2n", 4000, 0.5), ("xpump.nm4n", 4000, -0.5)]
    parts = pump_bench.predicted(table, {"xpump.nm2n": -2 * sigma, "xpump.nm4n": 2 * sigma})
    assert parts == pytest.approx({"xpump.nm2n": -1.0, "xpump.nm4n": -1.0})


def test_offsets_of_a_run_by_instance_path():
    run = dict(top=["Xbias a b phorvel_bias__mm1", "Xpump a b phorvel_pump__mm2"],
               definitions=".subckt phorvel_bias__mm1 a b\nNnref a b 0 0 nmos_rvt nfin=4 delvtrand=1.5e-04\n"
                           ".ends phorvel_bias__mm1\n.subckt phorvel_pump__mm2 a b\n"
                           "Nm2n a b 0 0 nmos_rvt nfin=4 delvtrand=-2e-04\n.ends phorvel_pump__mm2\n")
    assert pump_bench.offsets(run) == {"xbias.nnref": 1.5e-4, "xpump.nm2n": -2e-4}


def test_sensitivities_of_an_unreadable_number_fail():
    with pytest.raises(spice.SimulationError, match="unreadable"):
        pump_bench.read_sensitivities("i(vout) = 1e-7\ni(vout) = e\n", 1, 30e-6)


def test_nodeset_line_with_and_without_guesses():
    assert pump_bench.nodeset_line({"out": 0.3, "shunt": 1e10}) == ".nodeset v(out)=0.300000"
    assert pump_bench.nodeset_line({}).startswith("*")
    assert pump_bench.nodeset_line({"shunt": 1e10}).startswith("*")


def test_run_guessed_tries_the_stronger_shunt_then_no_guess(tmp_path, monkeypatch):
    tried = []

    def fake_run(deck, folder, name, **options):
        tried.append(deck)
        if len(tried) < 3:
            raise pump_bench.spice.SimulationError("timestep too small")
        return "log"

    monkeypatch.setattr(pump_bench.spice, "run", fake_run)
    assert pump_bench.run_guessed(tmp_path, "lock", {"out": 0.3}, 0.7, lambda guesses: dict(guesses)) == "log"
    assert tried[0]["out"] == 0.3 and "shunt" not in tried[0]
    assert tried[1]["shunt"] == 1e10 and tried[1]["out"] == 0.3
    assert tried[2] == {}


def test_run_guessed_fails_when_every_start_fails(tmp_path, monkeypatch):
    def fake_run(deck, folder, name, **options):
        raise pump_bench.spice.SimulationError("timestep too small")

    monkeypatch.setattr(pump_bench.spice, "run", fake_run)
    with pytest.raises(pump_bench.spice.SimulationError):
        pump_bench.run_guessed(tmp_path, "lock", {"out": 0.3}, 0.7, lambda guesses: guesses)
