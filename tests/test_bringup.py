import subprocess
from pathlib import Path

import pytest

from phorvel import bringup

CASES = Path(__file__).parent / "cases"
RTL_TEXT = bringup.RTL.read_text()
HEADER_TEXT = bringup.HEADER.read_text()
LINE_LIMIT = 100_000                    # lines of one program run against the fake


# REGISTER MAP

def test_header_matches_the_python_map():
    assert bringup.header_constants(HEADER_TEXT) == {**bringup.REGISTERS, **bringup.FIELDS, **bringup.CONSTANTS}


def test_rtl_matches_the_python_map():
    registers, fields, constants = bringup.rtl_register_map(RTL_TEXT)
    assert registers == bringup.REGISTERS
    assert fields == bringup.FIELDS
    assert constants == bringup.CONSTANTS


def test_rtl_status_bits_in_known_places():
    status = bringup.rtl_read_fields(RTL_TEXT)["STATUS"]
    assert status == {"locked": 0x01, "lost_lock": 0x02, "cal_done": 0x04, "busy": 0x08, "n_refused": 0x10,
                      "n_unreachable": 0x20}


def test_swapped_status_bits_in_the_rtl_are_seen():
    swapped = RTL_TEXT.replace("busy, cal_done, lost_lock", "cal_done, busy, lost_lock")
    assert swapped != RTL_TEXT
    _, fields, _ = bringup.rtl_register_map(swapped)
    assert fields["STATUS_BUSY"] == 0x04 and fields["STATUS_CAL_DONE"] == 0x08
    assert fields != bringup.FIELDS


def test_moved_register_index_and_reset_are_seen():
    moved = RTL_TEXT.replace("GAIN        = 4'h3", "GAIN        = 4'h7").replace("track_shift   <= 4'd10",
                                                                                    "track_shift   <= 4'd5")
    registers, _, constants = bringup.rtl_register_map(moved)
    assert registers["GAIN"] == 7
    assert constants["GAIN_RESET"] == 0x0050


def test_rtl_widths_cover_comma_lists():
    widths = bringup.rtl_widths("    logic [8:0] a, b;\n    input  logic        c,   // note\n")
    assert widths == {"a": 9, "b": 9, "c": 1}


@pytest.mark.parametrize("text", [
    "",
    RTL_TEXT.replace("n_refused, busy", "n_refused, idle, busy"),
    RTL_TEXT.replace("{10'd0, n_unreachable", "{9'd0, n_unreachable"),
    RTL_TEXT.replace("CTRL:        prdata", "CTLR:        prdata"),
])
def test_garbled_rtl_fails(text):
    with pytest.raises(bringup.BringupError):
        bringup.rtl_register_map(text)


@pytest.mark.parametrize("text", ["", "constexpr unsigned CTRL = 0x0;\nconstexpr unsigned CTRL = 0x1;\n"])
def test_garbled_header_fails(text):
    with pytest.raises(bringup.BringupError):
        bringup.header_constants(text)


def test_unreachable_bit_follows_n():
    assert bringup.unreachable_bit(8) == 0x001
    assert bringup.unreachable_bit(16) == 0x100
    with pytest.raises(bringup.BringupError):
        bringup.unreachable_bit(17)


# PROGRAM OUTPUT

def test_bus_and_report_lines():
    assert bringup.parse_line("W 0x1 0x000f") == ("W", 1, 15)
    assert bringup.parse_line("R 0x2\n") == ("R", 2)
    assert bringup.parse_line("step from=16 n=15 polls=87 band=8 code=321 status=0x0005") == (
        "step", {"from": 16, "n": 15, "polls": 87, "band": 8, "code": 321, "status": 5})
    assert bringup.parse_line("error timeout: no lock at N = 12 within 1250 polls") == (
        "error", "timeout: no lock at N = 12 within 1250 polls")


@pytest.mark.parametrize("line", [
    "W 0x1 0xf", "W 1 0x000f", "R 2", "R 0x2 0x0000", "", "lock n=16",
    "step from=16 n=15 polls=87 band=8 code=321",
    "step from=16 n=15 polls=87 band=8 code=321 status=0x0005 extra=1",
    "step n=15 from=16 polls=87 band=8 code=321 status=0x0005",
    "step from=16 n=15 polls=8x7 band=8 code=321 status=0x0005",
    "step from=16 n=15 polls=-87 band=8 code=321 status=0x0005",
    "start n=16 polls=360R 0x1",
])
def test_garbled_line_fails(line):
    with pytest.raises(bringup.BringupError):
        bringup.parse_line(line)


def test_report_of_a_whole_run():
    report = bringup.read_report((CASES / "bringup_output.txt").read_text().splitlines())
    assert bringup.check_report(report) == []
    assert report.start == {"n": 16, "polls": 360, "band": 9, "code": 312, "status": 5}
    assert [step["n"] for step in report.steps] == [15, 14, 13, 12, 11, 10, 9, 8, 9, 10, 11, 12, 13, 14, 15, 16]
    assert report.steps[10] == {"from": 10, "n": 11, "polls": 87, "band": 4, "code": 378, "status": 5}
    assert report.calibrated["polls"] == 352
    assert report.passed == 16
    assert report.accesses == 9


def test_garbled_report_fails():
    with pytest.raises(bringup.BringupError):
        bringup.read_report((CASES / "bringup_output_garbled.txt").read_text().splitlines())


def report_lines(replace=None, drop=None):
    lines = (CASES / "bringup_output.txt").read_text().splitlines()
    if drop is not None:
        lines = [line for line in lines if not line.startswith(drop)]
    if replace is not None:
        lines = [line.replace(*replace) for line in lines]
    return lines


def test_skipped_step_is_a_miss():
    misses = bringup.check_report(bringup.read_report(report_lines(drop="step from=12 n=11")))
    assert any("steps" in miss for miss in misses)


def test_lost_lock_in_a_status_is_a_miss():
    lines = report_lines(replace=("n=9 polls=87 band=3 code=156 status=0x0005", "n=9 polls=87 band=3 code=156 status=0x0007"))
    misses = bringup.check_report(bringup.read_report(lines))
    assert misses == ["STATUS 0x0007 at N = 9", "STATUS 0x0007 at N = 9"]


def test_program_error_and_missing_verdict_are_misses():
    lines = report_lines(drop="pass")
    assert bringup.check_report(bringup.read_report(lines)) == ["the program ended without a verdict"]
    stopped = lines[:lines.index("step from=11 n=10 polls=87 band=4 code=158 status=0x0005")]
    stopped.append("error timeout: no lock at N = 10 within 1250 polls")
    misses = bringup.check_report(bringup.read_report(stopped))
    assert misses == ["program: timeout: no lock at N = 10 within 1250 polls"]


def test_line_after_the_verdict_fails():
    with pytest.raises(bringup.BringupError):
        bringup.read_report(report_lines() + ["R 0x2"])


def test_start_before_calibration_fails():
    lines = [line for line in report_lines() if not line.startswith("calibrated")]
    with pytest.raises(bringup.BringupError):
        bringup.read_report(lines)


# TIMES ON THE BUS

LOCKED = lambda status: status & bringup.LOCKED
UNLOCKED = lambda status: not status & bringup.LOCKED


def test_lock_counts_from_the_write_past_a_stale_lock():
    accesses = [(100, "W", 1, 15), (103, "R", 2, 0x05), (106, "R", 2, 0x04), (109, "R", 2, 0x04), (112, "R", 2, 0x05)]
    assert bringup.cycles_to(accesses, 0, LOCKED, UNLOCKED) == 12
    assert bringup.cycles_to(accesses, 0, LOCKED) == 3


def test_reads_of_other_registers_do_not_count():
    accesses = [(10, "W", 0, 3), (13, "R", 2, 0x00), (16, "R", 1, 0x01), (19, "R", 2, 0x01)]
    assert bringup.cycles_to(accesses, 0, LOCKED, UNLOCKED) == 9


def test_no_lock_gives_none():
    accesses = [(10, "W", 1, 15), (13, "R", 2, 0x04), (16, "R", 2, 0x04)]
    assert bringup.cycles_to(accesses, 0, LOCKED, UNLOCKED) is None


@pytest.mark.parametrize("accesses, start", [
    ([(10, "W", 1, 15), (13, "R", 2, 0x05)], None),
    ([(10, "W", 1, 15), (13, "R", 2, 0x05)], 2),
    ([(10, "W", 1, 15), (9, "R", 2, 0x05)], 0),
    ([(10, "X", 1, 15), (13, "R", 2, 0x05)], 0),
    ([(10, "W", 1, 15), (13, "R", 2, None)], 0),
])
def test_garbled_accesses_fail(accesses, start):
    with pytest.raises(bringup.BringupError):
        bringup.cycles_to(accesses, start, LOCKED, UNLOCKED)


def test_last_write_takes_the_latest_with_the_bits():
    accesses = [(1, "W", 0, 0x0000), (4, "W", 0, 0x0003), (7, "R", 0, 0x0001), (10, "W", 0, 0x0000)]
    assert bringup.last_write(accesses, 0) == 3
    assert bringup.last_write(accesses, 0, 0x0001) == 1
    assert bringup.last_write(accesses, 1) is None


# PROGRAM AGAINST A FAKE REGISTER BLOCK

class FakeBlock:
    """Answers the program's reads. Time is counted in STATUS reads since the latest write to CTRL or NDIV:
    calibration ends at cal_polls and the start locks at start_polls after an enable, and a new N locks at
    lock_polls(n) after its NDIV write."""

    def __init__(self, cal_polls=5, start_polls=9, lock_polls=lambda n: n - 4, unreachable=0, lost_at=None,
                 garbled_at=None):
        self.cal_polls, self.start_polls, self.lock_polls = cal_polls, start_polls, lock_polls
        self.unreachable, self.lost_at, self.garbled_at = unreachable, lost_at, garbled_at
        self.ctrl, self.ndiv, self.gain = 0, 16, 0x00a0
        self.since, self.mode, self.calibrated = 0, "off", False

    def write(self, index, data):
        if index == bringup.CTRL:
            self.ctrl = data
            self.mode = "start" if data & bringup.ENABLE else "off"
            self.since = 0
        elif index == bringup.NDIV:
            self.ndiv = data
            self.mode = "off" if self.mode == "off" else "step"
            self.since = 0
        elif index == bringup.REGISTERS["GAIN"]:
            self.gain = data

    def status(self):
        self.since += 1
        if self.mode == "off":
            return bringup.CAL_DONE if self.calibrated else 0
        if self.mode == "start":
            self.calibrated = self.since >= self.cal_polls
            locked = self.since >= self.start_polls
        else:
            locked = self.since >= self.lock_polls(self.ndiv)
        lost = bringup.FIELDS["STATUS_LOST_LOCK"] if self.ndiv == self.lost_at else 0
        busy = 0 if self.calibrated else bringup.BUSY
        return (bringup.LOCKED if locked else 0) | (bringup.CAL_DONE if self.calibrated else 0) | busy | lost

    def read(self, index):
        if index == bringup.STATUS:
            value = self.status()
        else:
            value = {bringup.CTRL: self.ctrl, bringup.NDIV: self.ndiv, bringup.REGISTERS["GAIN"]: self.gain,
                     bringup.REGISTERS["UNREACHABLE"]: self.unreachable, bringup.REGISTERS["BAND"]: self.ndiv - 7,
                     bringup.REGISTERS["CODE"]: 10 * self.ndiv}[index]
        if self.mode == "step" and self.ndiv == self.garbled_at:
            return "0x00g5"
        return f"{value:#06x}"


def run_program(block, options=()):
    assert bringup.PROGRAM.is_file(), f"{bringup.PROGRAM} is not built (make bringup)"
    process = subprocess.Popen([str(bringup.PROGRAM), *options], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                               text=True, bufsize=1)
    lines = []
    try:
        for _ in range(LINE_LIMIT):
            line = process.stdout.readline()
            if not line:
                break
            lines.append(line.rstrip("\n"))
            kind, *rest = bringup.parse_line(line)
            if kind == "W":
                block.write(*rest)
            elif kind == "R":
                process.stdin.write(block.read(*rest) + "\n")
                process.stdin.flush()
        else:
            raise AssertionError(f"over {LINE_LIMIT} lines from the program")
    finally:
        if process.poll() is None:
            process.kill()
        code = process.wait()
    return code, lines


def test_program_steps_n_down_and_up_with_each_lock_time():
    code, lines = run_program(FakeBlock())
    assert code == 0
    report = bringup.read_report(lines)
    assert bringup.check_report(report) == []
    assert report.calibrated["polls"] == 5
    assert report.start["polls"] == 9
    assert [step["polls"] for step in report.steps] == [n - 4 for n in bringup.STEP_SEQUENCE]
    assert [step["band"] for step in report.steps] == [n - 7 for n in bringup.STEP_SEQUENCE]
    assert report.steps[-1]["code"] == 160


def test_program_times_out_by_count():
    code, lines = run_program(FakeBlock(lock_polls=lambda n: 8 if n == 12 else 3), ["--lock-polls", "6"])
    assert code == 2
    assert lines[-1] == "error timeout: no lock at N = 12 within 6 polls"
    report = bringup.read_report(lines)
    assert [step["n"] for step in report.steps] == [15, 14, 13]


def test_program_refuses_a_lost_lock():
    code, lines = run_program(FakeBlock(lost_at=10))
    assert code == 1
    assert lines[-1] == "error status: STATUS 0x0006 at N = 11"


def test_program_refuses_an_unreachable_n():
    code, lines = run_program(FakeBlock(unreachable=0x001))
    assert code == 1
    assert lines[-1] == "error status: N = 8 flagged unreachable (UNREACHABLE 0x001)"


def test_program_refuses_garbled_read_data():
    code, lines = run_program(FakeBlock(garbled_at=15))
    assert code == 3
    assert lines[-1].startswith("error transport: read data '0x00g5'")


def test_program_refuses_a_bad_option():
    process = subprocess.run([str(bringup.PROGRAM), "--lock-polls", "0"], capture_output=True, text=True, input="")
    assert process.returncode == 4
    assert process.stdout == ""
