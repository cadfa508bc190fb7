# ============================================================================
# test_pin_timing_record.py  table of setup, hold and cycle at the pins
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pin_timing_record as record  # noqa: E402

TEMPS = {"tt": 27, "ss": 0, "ff": 70}


def run(folder, name, **changes):
    figures = {"setup_a_ns": 0.44, "hold_a_ns": -0.12, "setup_d_ns": -0.3, "hold_d_ns": 0.9,
               "setup_ren_ns": 0.6, "hold_ren_ns": -0.2, "setup_wen_ns": 0.5, "hold_wen_ns": 0.1,
               "min_cycle_ns": 14, "write_recovery_ns": 29.1} | changes
    (folder / name).mkdir()
    text = "A0 setup, capturing 1: 0.442 ns at the pins, 11 runs\n"
    text += "".join(f"{name} = {value}\n" for name, value in figures.items() if value is not None)
    (folder / name / "command.log").write_text(text)


def rows(text):
    """{first cell: [cells]} of the rows of every list-table."""
    found, current = {}, None
    for line in text.split("\n"):
        if line.startswith("   * - "):
            current = found.setdefault(line[7:], [])
        elif line.startswith("     -") and current is not None:
            current.append(line[7:])
    return found


@pytest.mark.parametrize("ss_hold, ff_hold", [(-0.4, 0.35), (0.35, -0.4)])
def test_worst_corner_in_either_order(tmp_path, ss_hold, ff_hold):
    run(tmp_path, "ss_vdd_0.8", hold_d_ns=ss_hold, min_cycle_ns=21)
    run(tmp_path, "ff_vdd_0.8", hold_d_ns=ff_hold, min_cycle_ns=9)
    text = record.table(record.runs(tmp_path), TEMPS, "abc1234")
    table = rows(text)
    assert table["ss"][:1] == ["0"] and table["ff"][:1] == ["70"]
    assert table["worst"][4] == "0.350"
    assert table["worst"][-2:] == ["21", "29.10"]
    assert "on commit abc1234" in text and text.startswith("Pin timing at 0.8 V\n===================\n")


def test_negative_hold_kept_as_is(tmp_path):
    run(tmp_path, "tt_vdd_0.8", hold_a_ns=-0.123)
    assert rows(record.table(record.runs(tmp_path), TEMPS, "abc1234"))["tt"][2] == "-0.123"


def test_run_that_stopped_fails(tmp_path):
    run(tmp_path, "tt_vdd_0.8", min_cycle_ns=None)
    with pytest.raises(record.MeasureError):
        record.runs(tmp_path)


def test_garbled_run_fails(tmp_path):
    run(tmp_path, "tt_vdd_0.8", setup_d_ns="-nan")
    with pytest.raises(record.MeasureError):
        record.runs(tmp_path)


def test_unknown_folder_and_empty_run_fail(tmp_path):
    with pytest.raises(record.MeasureError):
        record.runs(tmp_path)
    run(tmp_path, "nokit_temp_x", setup_a_ns=0.4)
    with pytest.raises(record.MeasureError):
        record.runs(tmp_path)


def test_corner_without_temperature_fails(tmp_path):
    run(tmp_path, "sf_vdd_0.8")
    with pytest.raises(record.MeasureError):
        record.table(record.runs(tmp_path), TEMPS, "abc1234")


def test_corner_temperatures_from_the_limits():
    assert record.temperatures() == {"tt": 27, "ss": 0, "ff": 70, "sf": 0, "fs": 70}
