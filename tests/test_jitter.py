import numpy as np
import pytest

from phorvel import jitter

PERIOD = 250e-12
CHARGE = 0.5e-15


def raw_bytes(names, columns, flags="real"):
    header = ["Title: test", "Date: none", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.column_stack(columns).astype("<f8").tobytes()
    return ("\n".join(header) + "\nBinary:\n").encode() + body


def kicked_record(isf, kicks=24, spacing=4, drift=0.0):
    """Edges of a ring with period PERIOD that takes a kick of CHARGE every SPACING cycles, each kick at a
    new phase, and whose phase follows ISF (rad/C) of the kick's phase."""
    shares = (np.arange(kicks) * 7 % kicks + 0.5) / kicks
    kick_times = (np.arange(kicks) * spacing + 3 + shares) * PERIOD
    count = kicks * spacing + 8
    edges = np.arange(count) * PERIOD + drift * (np.arange(count) / count) ** 2
    actual = []
    for moment in kick_times:
        share = (moment - edges[edges < moment][-1]) / PERIOD
        actual.append(share)
        edges[edges > moment] -= isf(share) * CHARGE * PERIOD / (2 * np.pi)
    return edges, kick_times, np.array(actual)


# ISF FROM KICKS

def test_isf_sine_record():
    amplitude, mean = 4e12, 1e12
    edges, kicks, shares = kicked_record(lambda x: amplitude * np.sin(2 * np.pi * x) + mean, drift=3e-13)
    period, steps, phases = jitter.kick_steps(edges, kicks)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert phases == pytest.approx(shares, abs=1e-4)
    sensitivity = jitter.isf_from_steps(steps, period, CHARGE)
    rms, average = jitter.isf_stats(phases, sensitivity)
    assert rms == pytest.approx(np.sqrt(mean ** 2 + amplitude ** 2 / 2), rel=0.01)
    assert average == pytest.approx(mean, rel=0.02)


def test_isf_sign_of_a_late_edge():
    edges, kicks, _ = kicked_record(lambda x: -2e12)
    period, steps, phases = jitter.kick_steps(edges, kicks)
    assert np.all(steps > 0)
    assert jitter.isf_stats(phases, jitter.isf_from_steps(steps, period, CHARGE))[1] == pytest.approx(-2e12, rel=1e-3)


def test_isf_stats_ignore_sample_order():
    phases = np.array([0.1, 0.35, 0.6, 0.9])
    values = np.array([1.0, 3.0, -2.0, 0.5])
    order = [2, 0, 3, 1]
    assert jitter.isf_stats(phases, values) == pytest.approx(jitter.isf_stats(phases[order], values[order]))


def test_unsettled_ring_fails():
    edges, kicks, _ = kicked_record(lambda x: 4e12 * np.sin(2 * np.pi * x))
    edges = edges - 20e-12 * np.exp(-np.arange(edges.size) / 15.0)
    with pytest.raises(ValueError, match="not settled"):
        jitter.kick_steps(edges, kicks)


def test_kicks_too_close_fail():
    edges = np.arange(40) * PERIOD
    with pytest.raises(ValueError, match="settled edge"):
        jitter.kick_steps(edges, np.array([10.2, 10.9]) * PERIOD)


def test_kick_outside_record_fails():
    edges = np.arange(40) * PERIOD
    with pytest.raises(ValueError, match="between"):
        jitter.kick_steps(edges, np.array([45.0]) * PERIOD)


# PHASE NOISE AND INTEGRATION

def test_flat_phase_noise_integrates_to_known_jitter():
    level = -100.0
    freqs = np.geomspace(1e4, 1e9, 50)
    psd = np.full(freqs.size, 2 * 10 ** (level / 10))
    sigma = jitter.jitter_rms(freqs, psd, 4e9)
    expected = np.sqrt(2 * 10 ** (level / 10) * (125e6 - 100e3)) / (2 * np.pi * 4e9)
    assert sigma == pytest.approx(expected, rel=1e-4)
    assert sigma == pytest.approx(6.2886e-12, rel=1e-4)
    assert jitter.ssb_dbc(psd[0]) == pytest.approx(level)


def test_spectrum_short_of_the_band_fails():
    freqs = np.geomspace(1e6, 1e9, 20)
    with pytest.raises(ValueError, match="band"):
        jitter.jitter_rms(freqs, np.ones(20), 4e9)


def test_white_current_noise_through_isf():
    freqs = np.array([1e6, 1e7])
    psd = jitter.ring_phase_psd(freqs, white=1e-24, flicker=0.0, isf_rms=1e13, isf_mean=0.0)
    assert psd[0] == pytest.approx(100 / (2 * np.pi * 1e6) ** 2)
    assert psd[0] / psd[1] == pytest.approx(100)


def test_flicker_uses_isf_mean():
    freqs = np.array([1e5, 1e6])
    psd = jitter.ring_phase_psd(freqs, white=0.0, flicker=1e-18, isf_rms=5e13, isf_mean=1e12)
    assert psd[0] == pytest.approx(1e-18 / 1e5 * 1e24 / (2 * np.pi * 1e5) ** 2)
    assert psd[0] / psd[1] == pytest.approx(1000)
    assert jitter.ring_phase_psd(freqs, 0.0, 1e-18, 5e13, 0.0) == pytest.approx([0, 0])


def test_white_and_flicker_fit():
    freqs = np.geomspace(1e3, 1e9, 31)
    white, flicker = jitter.white_and_flicker(freqs, 4e-24 + 2e-18 / freqs)
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(2e-18, rel=1e-6)


def test_ring_fom():
    assert jitter.ring_fom(-100.0, 1e6, 4e9, 1e-3) == pytest.approx(-100 - 20 * np.log10(4000))
    doubled = jitter.ring_fom(-100.0, 1e6, 4e9, 2e-3) - jitter.ring_fom(-100.0, 1e6, 4e9, 1e-3)
    assert doubled == pytest.approx(3.0103, abs=1e-4)


# LOOP SHAPING

def test_first_order_loop_on_white_frequency_noise():
    corner = 5e6
    freqs = np.geomspace(1e4, 1e9, 4000)
    free = jitter.frequency_to_phase(freqs, np.full(freqs.size, 1e4))
    h_vco = (1j * freqs / corner) / (1 + 1j * freqs / corner)
    sigma = jitter.jitter_rms(freqs, jitter.shaped(h_vco, free), 4e9)
    phase = 1e4 / corner * (np.arctan(125e6 / corner) - np.arctan(100e3 / corner))
    assert sigma == pytest.approx(np.sqrt(phase) / (2 * np.pi * 4e9), rel=1e-3)


def test_first_order_low_pass_on_reference_timing():
    corner = 5e6
    freqs = np.geomspace(1e4, 1e9, 4000)
    timing = np.full(freqs.size, 2 * 1e-24 / 250e6)
    h_ref = 1 / (1 + 1j * freqs / corner)
    sigma = jitter.jitter_rms(freqs, jitter.timing_to_phase(jitter.shaped(h_ref, timing), 4e9), 4e9)
    variance = 2e-24 / 250e6 * corner * (np.arctan(125e6 / corner) - np.arctan(100e3 / corner))
    assert sigma == pytest.approx(np.sqrt(variance), rel=1e-3)


def test_dither_at_low_offset():
    freqs = np.array([1e5])
    bang_bang, sigma_delta = jitter.dither_psds(freqs, lsb_hz=2e6, track_gain=2 ** -10)
    rate = 2 * np.pi * 1e5 / 250e6
    assert sigma_delta[0] == pytest.approx(4e12 / 12 * 2 / 250e6 * rate ** 2, rel=1e-3)
    assert bang_bang[0] == pytest.approx((2e6 / 1024) ** 2 * (1 - 2 / np.pi) * 2 / 250e6 / rate ** 2, rel=1e-3)


def test_sigma_delta_variance():
    freqs = np.linspace(1, 125e6, 200001)
    _, sigma_delta = jitter.dither_psds(freqs, lsb_hz=1.0, track_gain=0.0)
    hold = np.sinc(freqs / 250e6) ** 2
    assert np.trapezoid(sigma_delta / hold, freqs) == pytest.approx(1 / 6, rel=1e-3)


# NOISE TABLES

def test_noise_table_read(tmp_path):
    freqs = np.geomspace(1e3, 1e9, 7)
    path = tmp_path / "noise0.raw"
    path.write_bytes(raw_bytes(["frequency", "inoise_spectrum", "onoise_n.xring.nps1", "onoise_n.xring.nps1_id",
                                "onoise_spectrum"], [freqs, freqs * 0 + 2e-12, freqs * 0 + 3e-12, freqs * 0 + 1.0,
                                                     freqs * 0 + 4e-12]))
    got, output, referred, parts = jitter.read_noise(path, ["xring.nps1"])
    assert got == pytest.approx(freqs)
    assert output == pytest.approx(np.full(7, 16e-24))
    assert referred == pytest.approx(np.full(7, 4e-24))
    assert parts["xring.nps1"] == pytest.approx(np.full(7, 9e-24))


def test_noise_table_missing(tmp_path):
    with pytest.raises(jitter.NoiseTableError, match="missing"):
        jitter.read_noise(tmp_path / "noise0.raw")


def test_noise_table_garbled(tmp_path):
    path = tmp_path / "noise0.raw"
    good = raw_bytes(["frequency", "inoise_spectrum", "onoise_spectrum"], [np.geomspace(1e3, 1e9, 7)] * 3)
    path.write_bytes(good[:-20])
    with pytest.raises(jitter.NoiseTableError):
        jitter.read_noise(path)
    path.write_bytes(b"Title: test\nnothing here\n")
    with pytest.raises(jitter.NoiseTableError):
        jitter.read_noise(path)


def test_noise_table_without_a_source(tmp_path):
    freqs = np.geomspace(1e3, 1e9, 7)
    path = tmp_path / "noise0.raw"
    path.write_bytes(raw_bytes(["frequency", "inoise_spectrum", "onoise_spectrum"], [freqs, freqs, freqs]))
    with pytest.raises(jitter.NoiseTableError, match="xbias.npdn"):
        jitter.read_noise(path, ["xbias.npdn"])


# EDGES AND NETLISTS

def test_frozen_edge_timing():
    white, flicker = jitter.frozen_edge_timing(1e-22, 1e-16, tau=20e-12, current=50e-6)
    assert np.sqrt(white * 250e6 / 2) == pytest.approx(np.sqrt(1e-22 * 20e-12 / (2 * 50e-6 ** 2)))
    assert np.sqrt(white * 250e6 / 2) == pytest.approx(0.6325e-12, rel=1e-3)
    assert flicker == pytest.approx(1e-16 * (20e-12 / 50e-6) ** 2)


def test_kick_charge():
    words = jitter.kick_pwl([1e-9]).split()
    times = np.array([float(word[:-1]) * 1e-9 if word.endswith("n") else float(word) for word in words[0::2]])
    current = np.array([float(word) for word in words[1::2]])
    assert np.trapezoid(current, times) == pytest.approx(jitter.KICK_CHARGE_C, rel=1e-3)


RING = """.subckt phorvel_ring iband idac vprop out vdd vss
Nps1 src1 vbp vdd vdd pmos_lvt l=40n nfin=8
Npi1 ring2 ring1 src1 vdd pmos_lvt l=20n nfin=8
Nni1 ring2 ring1 snk1 vss nmos_lvt l=20n nfin=8
Nns1 snk1 idac vss vss nmos_lvt l=40n nfin=8
Npi2 ring3 ring2 src2 vdd pmos_lvt l=20n nfin=8
Nni2 ring3 ring2 snk2 vss nmos_lvt l=20n nfin=8
Npi3 ring1 ring3 src3 vdd pmos_lvt l=20n nfin=8
Nni3 ring1 ring3 snk3 vss nmos_lvt l=20n nfin=8
.ends phorvel_ring
"""


def test_probe_ring_keeps_devices():
    probe = jitter.probe_ring(RING).splitlines()
    assert probe[0].split()[:2] == [".subckt", "phorvel_ring_probe"]
    assert probe[0].split()[-9:] == list(jitter.PROBE_INTERNAL)
    assert probe[1:-1] == RING.splitlines()[1:-1]


def test_probe_ring_without_a_stage_node_fails():
    with pytest.raises(jitter.spice.SimulationError, match="snk3"):
        jitter.probe_ring(RING.replace("snk3", "tail3"))


def test_expose_lists_internal_nodes():
    text, ports, internal = jitter.expose(".subckt inv a y vdd vss\nNp y a x vdd pmos_lvt l=20n nfin=2\n"
                                          "Nn y a vss vss nmos_lvt l=20n nfin=2\nCw_x x vss 0.15f\n.ends inv\n", "inv")
    assert ports == ["a", "y", "vdd", "vss"]
    assert internal == ["x"]
    assert text.splitlines()[0] == ".subckt inv_exposed a y vdd vss x"


def test_ring_devices_fall_in_their_groups():
    assert jitter.group_of("xring.nns2") == "ring coarse sources and sinks"
    assert jitter.group_of("xring.rfp") == "ring filter"
    assert jitter.group_of("xring.nnpcopy") == "ring band path"
    assert jitter.group_of("xring.npf3") == "ring fine path"
    assert jitter.group_of("xring.nnrcopy") == "ring proportional stage"
    assert jitter.group_of("xdac.npc0") == "DAC"


def test_ring_device_outside_every_group_fails():
    with pytest.raises(jitter.NoiseTableError):
        jitter.group_of("xring.nni1")
