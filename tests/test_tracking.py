import numpy as np
import pytest

from phorvel import loop, rawfile, spice, tracking

HEADER = "# edge state phase shift dac acc bb psign locked lock_lost lost_lock byp buf_en pfd_en"


def trace_text(rows):
    return HEADER + "\n" + "".join(" ".join(str(value) for value in row) + "\n" for row in rows)


def synthetic(edges=300, release=8, track_from=40, slope_lsb_per_us=0.0, start_code=236.25, late_every=2,
              locked_from=120, lost_at=None):
    """Trace rows: pfd_en from RELEASE, the tracking gear with the bypass open from TRACK_FROM, the code
    moving at SLOPE, bb late on every LATE_EVERY-th edge."""
    rows = []
    for edge in range(edges):
        running = edge >= release
        tracking_now = edge >= track_from
        code = start_code + slope_lsb_per_us * (edge * loop.T_REF * 1e6)
        acc = int(round(code * 2 ** tracking.ACC_FRACTION))
        rows.append([edge, 5 if running else 0, 2 if tracking_now else 1, 10 if tracking_now else 8, int(code), acc,
                     1 if edge % late_every == 0 else 0, 0, 1 if edge >= locked_from else 0,
                     1 if edge == lost_at else 0, 1 if lost_at is not None and edge > lost_at else 0,
                     0 if tracking_now else 1, 1 if edge >= locked_from + 1 else 0, 1 if running else 0])
    return rows


def write_trace(tmp_path, rows):
    path = tmp_path / "tracking_trace.txt"
    path.write_text(trace_text(rows))
    return tracking.read_trace(path)


# TRACE

def test_trace_garbled_line_fails(tmp_path):
    path = tmp_path / "tracking_trace.txt"
    path.write_text(HEADER + "\n1 2 3\n")
    with pytest.raises(spice.SimulationError):
        tracking.read_trace(path)


def test_trace_empty_fails(tmp_path):
    path = tmp_path / "tracking_trace.txt"
    path.write_text(HEADER + "\n")
    with pytest.raises(spice.SimulationError):
        tracking.read_trace(path)


def test_trace_missing_fails(tmp_path):
    with pytest.raises(OSError):
        tracking.read_trace(tmp_path / "none.txt")


def test_release_and_tracking_edges(tmp_path):
    trace = write_trace(tmp_path, synthetic(release=8, track_from=57))
    assert tracking.release_edge(trace) == 8
    assert tracking.tracking_edge(trace) == 57


def test_no_tracking_gear_reads_none(tmp_path):
    trace = write_trace(tmp_path, synthetic(track_from=10_000))
    assert tracking.tracking_edge(trace) is None
    assert tracking.opening_edge(trace) is None


def test_opening_comes_before_tracking(tmp_path):
    rows = synthetic(release=8, track_from=90)
    for row in rows[30:90]:
        row[11] = 0
    trace = write_trace(tmp_path, rows)
    assert tracking.opening_edge(trace) == 30
    assert tracking.tracking_edge(trace) == 90


# SLOPE AND STATIC PHASE

@pytest.mark.parametrize("slope", [0.5, -0.244])
def test_slope_known_answer(tmp_path, slope):
    trace = write_trace(tmp_path, synthetic(slope_lsb_per_us=slope))
    per_edge = {edge: 3e-12 for edge in range(300)}
    found, static = tracking.slope_and_static(trace, per_edge, 300)
    assert found == pytest.approx(slope, rel=0.02)
    assert static == pytest.approx(3.0)


def test_static_phase_takes_the_last_cycles_only(tmp_path):
    trace = write_trace(tmp_path, synthetic())
    per_edge = {edge: (-12e-12 if edge < 100 else 4e-12) for edge in range(300)}
    _, static = tracking.slope_and_static(trace, per_edge, 300)
    assert static == pytest.approx(4.0)


def test_slope_needs_its_cycles(tmp_path):
    trace = write_trace(tmp_path, synthetic(edges=150))
    with pytest.raises(spice.SimulationError):
        tracking.slope_and_static(trace, {edge: 0.0 for edge in range(150)}, 150)


def test_slope_needs_every_phase_error(tmp_path):
    trace = write_trace(tmp_path, synthetic())
    per_edge = {edge: 0.0 for edge in range(300) if edge != 250}
    with pytest.raises(spice.SimulationError):
        tracking.slope_and_static(trace, per_edge, 300)


# BLOCKS

def test_blocks_known_answer(tmp_path):
    trace = write_trace(tmp_path, synthetic(edges=160, release=10, track_from=10, late_every=4))
    per_edge = {edge: (2e-12 if edge % 2 else -6e-12) for edge in range(160)}
    table = tracking.blocks(trace, per_edge, 10)
    assert [row["first"] for row in table] == [10, 60, 110]
    first = table[0]
    assert first["gears"] == [10]
    assert first["code"] == pytest.approx(236.25, abs=1e-3)
    assert first["mean_ps"] == pytest.approx(-2.0)
    assert first["largest_ps"] == pytest.approx(6.0)
    assert first["late_pct"] == pytest.approx(24.0)
    assert first["early_pct"] == pytest.approx(76.0)


def test_blocks_gears_listed_in_order(tmp_path):
    trace = write_trace(tmp_path, synthetic(edges=120, release=0, track_from=30))
    table = tracking.blocks(trace, {edge: 0.0 for edge in range(120)}, 0)
    assert table[0]["gears"] == [8, 10]
    assert table[1]["gears"] == [10]


# LOCK FLAGS

def test_lock_flags_clean(tmp_path):
    trace = write_trace(tmp_path, synthetic(locked_from=120))
    flags = tracking.lock_flags(trace, 8)
    assert flags["first_locked"] == 120
    assert flags["buf_en_from"] == 121
    assert flags["locked_at_end"] and not flags["lost_lock_at_end"]
    assert flags["lock_lost_pulses"] == 0
    assert flags["unlocked_after_lock"] == 0


def test_lock_flags_see_a_loss(tmp_path):
    rows = synthetic(locked_from=120, lost_at=200)
    for row in rows[200:]:
        row[8] = 0
    trace = write_trace(tmp_path, rows)
    flags = tracking.lock_flags(trace, 8)
    assert flags["lock_lost_pulses"] == 1
    assert flags["lost_lock_at_end"] and not flags["locked_at_end"]
    assert flags["unlocked_after_lock"] == 100


# RAW FILE WRITTEN AS THE RUN GOES

def raw_bytes(points, columns, counted):
    header = ("Title: test\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {columns}\nNo. Points: {counted}\nVariables:\n"
              + "".join(f"\t{index}\t{'time' if index == 0 else f'v(n{index})'}\tvoltage\n"
                        for index in range(columns)) + "Binary:\n")
    table = np.arange(points * columns, dtype="<f8").reshape(points, columns)
    return header.encode("latin-1") + table.tobytes(), table


def test_partial_raw_reads_whole_points(tmp_path):
    data, table = raw_bytes(5, 3, 0)
    path = tmp_path / "run.raw"
    path.write_bytes(data + b"\x00" * 12)
    read = rawfile.read(path, partial=True)
    assert list(read["time"]) == list(table[:, 0])
    assert list(read["v(n2)"]) == list(table[:, 2])


def test_unfinished_raw_fails_unless_partial(tmp_path):
    data, _ = raw_bytes(5, 3, 0)
    path = tmp_path / "run.raw"
    path.write_bytes(data)
    with pytest.raises(ValueError):
        rawfile.read(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(OSError):
        rawfile.read(tmp_path / "missing.raw", partial=True)


def test_partial_raw_with_one_point_fails(tmp_path):
    data, _ = raw_bytes(1, 3, 0)
    path = tmp_path / "run.raw"
    path.write_bytes(data)
    with pytest.raises(ValueError):
        rawfile.read(path, partial=True)


def test_finished_raw_is_read_as_counted(tmp_path):
    data, table = raw_bytes(4, 2, 4)
    path = tmp_path / "run.raw"
    path.write_bytes(data)
    assert list(rawfile.read(path, partial=True)["v(n1)"]) == list(table[:, 1])
