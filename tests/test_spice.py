import re

import numpy as np
import pytest

from phorvel import spice

CASE = "tests/cases/spice_two_levels.sp"


def offsets(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def test_fins_through_hierarchy():
    text = open(CASE).read()
    assert spice.device_fins_total(text, ["Xtop a b 0 pair"]) == 2 * (4 + 16)


def test_devices_through_hierarchy():
    text = open(CASE).read()
    assert spice.device_count(text, ["Xtop a b 0 pair"]) == 4
    assert spice.device_count(text, ["Xtop a b 0 pair", "Xtwo a b 0 pair"]) == 8


def test_devices_of_an_unknown_top_are_none():
    assert spice.device_count(open(CASE).read(), ["Xtop a b 0 nopair"]) == 0


def test_mismatch_one_copy_per_instance():
    netlist = spice.Netlist(open(CASE).read())
    definitions, top = netlist.with_mismatch(["Xtop a b 0 pair"], seed=5)
    assert top[0].endswith("__mm1")
    assert len(re.findall(r"^\.subckt leaf__mm", definitions, re.M)) == 2
    values = offsets(definitions)
    assert len(values) == 4 and len(set(values)) == 4


def test_mismatch_follows_path_not_order():
    netlist = spice.Netlist(open(CASE).read())
    alone, _ = netlist.with_mismatch(["Xone a b 0 leaf"], seed=5, prefix="xtop")
    whole, _ = netlist.with_mismatch(["Xtop a b 0 pair"], seed=5)
    assert offsets(alone) == offsets(whole)[:2]
    other, _ = netlist.with_mismatch(["Xone a b 0 leaf"], seed=6, prefix="xtop")
    assert offsets(other) != offsets(alone)


def test_mismatch_sigma_scales_with_fins():
    lines = [f"X{index} a b 0 leaf" for index in range(400)]
    definitions, _ = spice.Netlist(open(CASE).read()).with_mismatch(lines, seed=1)
    values = np.array(offsets(definitions)).reshape(-1, 2)
    assert np.std(values[:, 0]) == pytest.approx(0.015 / 2, rel=0.12)
    assert np.std(values[:, 1]) == pytest.approx(0.015 / 4, rel=0.12)


def test_device_without_literal_fins_fails():
    with pytest.raises(ValueError):
        spice.device_fins("Nm1 d g s b nmos_lvt l=20n nfin={2*k}")


@pytest.mark.parametrize("text, value", [("5k", 5e3), ("{200f*cap_scale}", 200e-15), ("1meg", 1e6), ("2.5e3", 2.5e3)])
def test_element_value(text, value):
    assert spice.element_value(text) == pytest.approx(value)


def test_element_value_scaled_and_garbled():
    assert spice.element_value("{5k*res_scale}", {"res_scale": 1.2}) == pytest.approx(6e3)
    with pytest.raises(ValueError):
        spice.element_value("{import_os}")


@pytest.mark.parametrize("log", [
    "Error on line 12 or its substitute:",
    "doAnalyses: TRAN:  Timestep too small",
    "tran simulation(s) aborted",
    "meas tran tpd when v(a)=0.35 rise=1 failed!",
])
def test_log_errors_raise(log):
    with pytest.raises(spice.SimulationError):
        spice.check_log("Circuit: x\n" + log + "\n")


@pytest.mark.parametrize("log", [
    "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x.idac\n\n"
    "Note: Dynamic gmin stepping completed\n",
    "Note: Starting source stepping\nWarning: singular matrix:  check node x.idac\n"
    "Note: Source stepping completed\n",
    "Warning: singular matrix:  check node fb\nWarning: Dynamic gmin stepping failed\n"
    "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n",
    "Warning: singular matrix:  check node x.ring_out\nNote: Starting dynamic gmin stepping\n"
    "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
    "Note: Starting source stepping\nNote: Source stepping completed\n",
])
def test_singular_matrix_in_completed_stepping_passes(log):
    spice.check_log(log)


@pytest.mark.parametrize("log", [
    "Warning: singular matrix:  check node x.idac\n\nNote: Dynamic gmin stepping completed\n"
    "Warning: singular matrix:  check node fb\n",
    "Warning: singular matrix:  check node fb\ntime = 1e-9\nNote: Dynamic gmin stepping completed\n",
    "Warning: singular matrix:  check node fb\n",
    "Warning: singular matrix:  check node fb\nWarning: Dynamic gmin stepping failed\n"
    "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n",
])
def test_singular_matrix_otherwise_raises(log):
    with pytest.raises(spice.SimulationError):
        spice.check_log(log)


def test_log_allowed_measure_and_clean_log():
    spice.check_log("meas tran tpd when v(a)=0.35 rise=1 failed!\n", may_fail=("tpd",))
    spice.check_log("Circuit: x\ntpd = 1.2e-11\n")


def test_values_last_wins():
    assert spice.values("a = 1\nb = 2e-3\na = 3\n") == {"a": 3.0, "b": 2e-3}


def test_passive_totals_through_hierarchy_without_wire_loads():
    capacitance, resistance = spice.passive_totals(open(CASE).read(), "pair")
    assert capacitance == pytest.approx(200e-15)
    assert resistance == pytest.approx(2 * 5e3)
    assert spice.passive_totals(open(CASE).read(), "leaf") == (0.0, pytest.approx(5e3))


def test_passive_totals_unknown_master_fails():
    with pytest.raises(ValueError):
        spice.passive_totals(open(CASE).read(), "nokit_pair")
