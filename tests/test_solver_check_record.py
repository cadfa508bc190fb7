# ============================================================================
# test_solver_check_record.py  function bench under four solver settings
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import solver_check_record as record  # noqa: E402

GOOD = "read cycle 4 address 0 expect 21845 word 21845 lost 0\nread cycle 5 address 5 expect 43690 word 43690 lost 0\nbits_ok = 1.28e+02\ncells_flipped = 0\n"


def lay(folder, text=GOOD, changes=None):
    for setting in record.SETTINGS:
        for corner in record.CORNERS:
            place = folder / f"solver_{setting}" / corner
            place.mkdir(parents=True)
            (place / "run.log").write_text((changes or {}).get((corner, setting), text))


def test_all_runs_agree(tmp_path):
    lay(tmp_path)
    found = record.runs(tmp_path)
    assert found[("ss", "gear_1e4")]["reads"] == [(0, 21845, 21845), (5, 43690, 43690)]
    text = record.table(found, "abc1234")
    assert "All 20 runs read the same 128 bits" in text and "   * - ff\n     - 128, 0" in text


def test_a_flipped_bit_and_a_flipped_cell_are_listed(tmp_path):
    bad = GOOD.replace("word 43690", "word 43688").replace("bits_ok = 1.28e+02", "bits_ok = 127").replace("cells_flipped = 0", "cells_flipped = 3")
    lay(tmp_path, changes={("ff", "trap_5e4"): bad})
    lines = record.differences(record.runs(tmp_path))
    assert "ff, trap_5e4: 3 cells flipped" in lines
    assert "ff, read 2 of row 5, expected AAAA: trap_5e4 AAA8, trap_1e4 AAAA, gear_5e4 AAAA, gear_1e4 AAAA" in lines
    assert len(lines) == 2


def test_the_same_wrong_word_in_every_setting_is_listed(tmp_path):
    wrong = GOOD.replace("word 21845", "word 21844")
    lay(tmp_path, changes={("sf", setting): wrong for setting in record.SETTINGS})
    assert any(line.startswith("sf, read 1 of row 0, expected 5555") for line in record.differences(record.runs(tmp_path)))


def test_a_stopped_or_garbled_run_is_written_down(tmp_path):
    stopped = "read cycle 4 address 0 expect 21845 word 21845 lost 0\ntimestep too small\n"
    garbled = GOOD.replace("cells_flipped = 0", "cells_flipped = failed")
    lay(tmp_path, changes={("tt", "gear_5e4"): stopped, ("fs", "trap_1e4"): garbled})
    found = record.runs(tmp_path)
    lines = record.differences(found)
    assert "tt, gear_5e4: the run stopped after 1 reads" in lines and "fs, trap_1e4: the run stopped after 2 reads" in lines
    assert "stopped" in record.table(found, "abc1234")


def test_a_missing_run_fails(tmp_path):
    lay(tmp_path)
    (tmp_path / "solver_trap_5e4" / "ss" / "run.log").unlink()
    with pytest.raises(record.MeasureError):
        record.runs(tmp_path)


def test_an_unknown_folder_fails(tmp_path):
    lay(tmp_path)
    (tmp_path / "solver_trap_2e4" / "tt").mkdir(parents=True)
    (tmp_path / "solver_trap_2e4" / "tt" / "run.log").write_text(GOOD)
    with pytest.raises(record.MeasureError):
        record.runs(tmp_path)


def test_figures_printed_after_an_aborted_transient_are_not_taken(tmp_path):
    aborted = ("doAnalyses: TRAN:  Timestep too small; time = 3.31023e-07, timestep = 1.25e-22: trouble with node \"wen\"\n"
               "tran simulation(s) aborted\n"
               "read cycle 4 address 0 expect 21845 word 0 lost 16\nbits_ok = 32\ncells_flipped = 256\n")
    lay(tmp_path, changes={("ff", "gear_5e4"): aborted})
    found = record.runs(tmp_path)
    assert found[("ff", "gear_5e4")]["bits_ok"] is None and found[("ff", "gear_5e4")]["reads"] == []
    lines = record.differences(found)
    assert lines == ["ff, gear_5e4: the transient stopped at 331.02 ns"]
    assert "stopped" in record.table(found, "abc1234")
