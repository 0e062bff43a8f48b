from pathlib import Path

import numpy as np
import pytest

from phorvel import loop, loop_slice, spice

CASES = Path(__file__).parent / "cases"


def short_deck():
    return (CASES / "loop_deck_short.sp").read_text()


def window_trace(inside, outside):
    last = loop.RELEASE_EDGE + loop.RUN_CYCLES
    rows = [(edge, 1, 6, outside, outside << 10) for edge in range(last - loop.WINDOW_CYCLES)]
    rows += [(edge, 1, 6, inside[edge % len(inside)], inside[0] << 10) for edge in range(last - loop.WINDOW_CYCLES, last)]
    return np.array(rows)


def test_deck_parts_leave_out_the_logic():
    parts = loop_slice.deck_parts(short_deck())
    assert [line.split()[1] for line in parts["includes"]] == ["/build/tt/header.spice", "/build/tt/cells_pll.sp"]
    assert [line.split()[0] for line in parts["supplies"]] == ["Vs_bias", "Vs_ring"]
    assert parts["top"].startswith("Xpll ") and parts["stub"].startswith("Cstub ")
    assert parts["start"]["xpll.vprop"] == pytest.approx(0.335)
    assert parts["start"]["b3"] == pytest.approx(0.7) and len(parts["start"]) == 8


@pytest.mark.parametrize("change", [("Xpll ", "Xother "), (".ic v(b0)=0.70000", ".ic b0=0.70000"),
                                    (".include /build/tt/cells_pll.sp\n", "")])
def test_garbled_or_short_deck_fails(change):
    with pytest.raises(spice.SimulationError):
        loop_slice.deck_parts(short_deck().replace(*change))


def test_settled_pins_from_the_last_window():
    start = loop_slice.deck_parts(short_deck())["start"]
    assert loop_slice.settled_code(window_trace([241, 243], 200)) == 242
    band, code, levels = loop_slice.settled_pins(242, start, 0.7)
    assert (band, code) == (9, 242)
    assert levels["b0"] == 1 and levels["b1"] == 0 and levels["b3"] == 1
    assert levels["n4"] == 1 and levels["n0"] == 0
    assert levels["pfd_en"] == 1 and levels["div_en"] == 1 and levels["byp"] == 0
    assert loop.dac.counts({pin: levels[pin] for pin in loop.CODE_PINS}) == loop.dac.split(242)
    assert loop_slice.settled_code(window_trace([240, 241, 240, 240], 300)) == 240


def test_settled_code_short_trace_fails():
    with pytest.raises(spice.SimulationError):
        loop_slice.settled_code(window_trace([242], 242)[:100])


def test_final_state_takes_the_last_point_of_free_nodes():
    data = {"time": np.array([0.0, 1e-9]), "v(xpll.xring.ring1)": np.array([0.1, 0.62]),
            "v(ref)": np.array([0.7, 0.0]), "v(b0_drive)": np.array([0.7, 0.7]), "v(refsrc)": np.array([0.7, 0.0]),
            "v(vdd_ring)": np.array([0.7, 0.7]), "v(n.xpll.xring.nm1#di)": np.array([0.2, 0.3]),
            "i(vs_ring)": np.array([-1e-4, -2e-4])}
    assert loop_slice.final_state(data) == {"xpll.xring.ring1": 0.62, "ref": 0.0}


def test_final_state_without_nodes_fails():
    with pytest.raises(spice.SimulationError):
        loop_slice.final_state({"time": np.array([0.0]), "i(vs_ring)": np.array([1e-4])})


def test_reference_resumes_at_the_same_phase():
    moment = 40.25 * loop.T_REF
    points = loop_slice.reference_from(moment, 3 * loop.T_REF)
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level == 1.0 and before == 0.0]
    assert points[0] == (0.0, 0.0)
    assert np.allclose(np.array(rises) - loop.EDGE_PS * 1e-12, [0.25 * loop.T_REF, 1.25 * loop.T_REF,
                                                                2.25 * loop.T_REF])
