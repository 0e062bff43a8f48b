"""The simulation memo: what its key holds and leaves out, and a reused run's outputs."""

import shutil
from pathlib import Path

import pytest

from phorvel import spice

CELLS = """* The cells of bench {bench}
.subckt stage a b vss
R1 a b {r}
.ends stage
.subckt pair a b vss
X1 a m vss stage
X2 m b vss stage
.ends pair
.subckt other a vss
Rother a vss {other}
.ends other
"""

DECK = """* memo case
.include {header}
.include {cells}
V1 in 0 1
Xdut in out 0 pair
Rload out 0 1k
.control
tran 1n 10n
wrdata result.txt v(out)
.endc
.end
"""


def files(tmp_path, name, bench="model", r="1k", other="5k", temp=25):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "header.spice").write_text(f"* tt temp={temp}\n.temp {temp}\n")
    (folder / "cells.spice").write_text(CELLS.format(bench=bench, r=r, other=other))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{folder}' )\n")
    return folder, DECK.format(header=folder / "header.spice", cells=folder / "cells.spice")


def test_key_leaves_out_paths_comments_and_unreached_cells(tmp_path):
    one, deck_one = files(tmp_path, "one", bench="model", other="5k")
    two, deck_two = files(tmp_path, "two", bench="logic", other="500")
    assert spice.memo_key(deck_one, one, "ring") == spice.memo_key(deck_two, two, "ring")


@pytest.mark.parametrize("change", [dict(r="2k"), dict(temp=125)])
def test_key_holds_reached_cells_and_header(tmp_path, change):
    one, deck_one = files(tmp_path, "one")
    two, deck_two = files(tmp_path, "two", **change)
    assert spice.memo_key(deck_one, one, "ring") != spice.memo_key(deck_two, two, "ring")


def test_key_holds_deck_name_and_deck_lines(tmp_path):
    folder, deck = files(tmp_path, "one")
    key = spice.memo_key(deck, folder, "ring")
    assert key != spice.memo_key(deck, folder, "ring2")
    assert key != spice.memo_key(deck.replace("tran 1n 10n", "tran 1n 20n"), folder, "ring")
    # a control line's $ is kept, not read as a comment
    assert key != spice.memo_key(deck.replace("wrdata result.txt v(out)", "wrdata result.txt v(out) $ a"),
                                 folder, "ring")


def test_key_holds_start_up_file_and_model_library(tmp_path):
    folder, deck = files(tmp_path, "one")
    library = tmp_path / "model.osdi"
    library.write_bytes(b"first")
    init = folder / ".spiceinit"
    init.write_text(f"set num_threads=1\nosdi {library}\n")
    key = spice.memo_key(deck, folder, "ring")
    library.write_bytes(b"second")
    assert spice.memo_key(deck, folder, "ring") != key
    init.write_text(f"set num_threads=2\nosdi {library}\n")
    assert spice.memo_key(deck, folder, "ring") not in (key, None)


@pytest.mark.parametrize("line", [".include cells.spice", "Ain [in] [out] adc file=\"x.txt\"",
                                  "Vpwl in2 0 pwl file=\"wave.txt\"", ".include /no/such/file.spice",
                                  "adut [a] [b] null dut\n.model dut d_cosim simulation=\"logic.vvp\""])
def test_decks_that_read_other_files_have_no_key(tmp_path, line):
    folder, deck = files(tmp_path, "one")
    assert spice.memo_key(deck.replace("Rload out 0 1k", line), folder, "ring") is None


def test_reached_only_keeps_nested_cells_in_order():
    text = CELLS.format(bench="x", r="1k", other="5k") + "Xtop a b 0 pair\n"
    kept = spice.reached_only(text)
    assert ".subckt other" not in kept and "Rother" not in kept
    assert kept.index(".subckt stage") < kept.index(".subckt pair") < kept.index("Xtop")
    assert "* The cells" not in kept


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_second_identical_run_is_recalled(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.MEMO_ENV, str(tmp_path / "memo"))
    monkeypatch.setattr(spice, "MEMO_RECALLS", [])
    one, deck_one = files(tmp_path, "one")
    two, deck_two = files(tmp_path, "two", bench="logic")
    first = spice.run(deck_one, one, "ring", memo=True)
    assert spice.MEMO_RECALLS == []
    second = spice.run(deck_two, two, "ring", memo=True)
    assert spice.MEMO_RECALLS == ["ring"]
    assert second == first
    assert (two / "result.txt").read_text() == (one / "result.txt").read_text()
    assert spice.MEMO_NOTE in (two / "ring.log").read_text()
    assert (two / "ring.sp").read_text() == deck_two
    # a reached cell changed: simulated again
    three, deck_three = files(tmp_path, "three", r="2k")
    spice.run(deck_three, three, "ring", memo=True)
    assert spice.MEMO_RECALLS == ["ring"]
    assert (three / "result.txt").read_text() != (one / "result.txt").read_text()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_memo_off_and_failed_runs_store_nothing(tmp_path, monkeypatch):
    memo = tmp_path / "memo"
    monkeypatch.delenv(spice.MEMO_ENV, raising=False)
    one, deck = files(tmp_path, "one")
    spice.run(deck, one, "ring", memo=True)
    assert not memo.exists()
    monkeypatch.setenv(spice.MEMO_ENV, str(memo))
    bad = deck.replace("Rload out 0 1k", "Rload out 0 1k\nXbad out 0 nosuchcell")
    with pytest.raises(spice.SimulationError):
        spice.run(bad, one, "bad", memo=True)
    assert not [entry for entry in memo.rglob("files.json")]
