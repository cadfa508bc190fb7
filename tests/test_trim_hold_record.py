# ============================================================================
# test_trim_hold_record.py  table of the held production code
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import trim_hold_record as record  # noqa: E402


def run(folder, name, text):
    (folder / name).mkdir()
    (folder / name / "command.log").write_text(text)


GOOD = "trim_pass = 1\nkept_code = 1\nheld_code_correct = 1\nsense_margin_ns = {margin}\nread_access_ns = 9.5\n"


def test_points_and_worst_margin_in_either_order(tmp_path):
    run(tmp_path, "ss_temp_0.0_trim_vdd_0.8_vdd_0.8", GOOD.format(margin=4.2))
    run(tmp_path, "ff_temp_70.0_trim_vdd_0.8_vdd_1.32", GOOD.format(margin=2.7))
    run(tmp_path, "tt_temp_0.0_trim_vdd_0.8_vdd_1.32", GOOD.format(margin=3.1))
    found = record.points(tmp_path)
    assert found[("ff", 1.32, 70.0)]["sense_margin_ns"] == 2.7
    text = record.table(found, "abc1234")
    assert "smallest sense margin at 0.8 V was 4.20 ns (ss, 0.8 V, 0 C)" in text
    assert "the smallest was 2.70 ns (ff, 1.32 V, 70 C)" in text
    assert "correctly at 3 of 3 points" in text


def test_a_wrong_read_is_counted(tmp_path):
    run(tmp_path, "fs_temp_70.0_trim_vdd_0.8_vdd_0.8", GOOD.format(margin=3.0).replace("held_code_correct = 1", "held_code_correct = 0"))
    run(tmp_path, "sf_temp_0.0_trim_vdd_0.8_vdd_0.8", GOOD.format(margin=3.5))
    assert "correctly at 1 of 2 points" in record.table(record.points(tmp_path), "abc1234")


def test_margin_order_does_not_matter(tmp_path):
    run(tmp_path, "ss_temp_0.0_trim_vdd_0.8_vdd_0.8", GOOD.format(margin=5.1))
    run(tmp_path, "tt_temp_70.0_trim_vdd_0.8_vdd_0.8", GOOD.format(margin=3.3))
    assert "at 0.8 V was 3.30 ns (tt, 0.8 V, 70 C)" in record.table(record.points(tmp_path), "abc1234")


def test_without_a_margin_at_the_low_supply_fails(tmp_path):
    run(tmp_path, "tt_temp_0.0_trim_vdd_0.8_vdd_1.32", GOOD.format(margin=2.0))
    with pytest.raises(record.MeasureError):
        record.table(record.points(tmp_path), "abc1234")


def test_run_without_verdict_fails(tmp_path):
    run(tmp_path, "tt_temp_0.0_trim_vdd_0.8_vdd_0.8", "kept_code = 1\n")
    with pytest.raises(record.MeasureError):
        record.points(tmp_path)


def test_unknown_folder_and_empty_run_fail(tmp_path):
    with pytest.raises(record.MeasureError):
        record.points(tmp_path)
    run(tmp_path, "nokit_temp_x", GOOD.format(margin=3.0))
    with pytest.raises(record.MeasureError):
        record.points(tmp_path)


def test_decision_margin_is_given_at_each_supply_in_either_order(tmp_path):
    run(tmp_path, "ff_temp_0.0_trim_vdd_0.8_vdd_1.32", GOOD.format(margin=1.77) + "decision_margin_ns = 1.31\n")
    run(tmp_path, "ss_temp_0.0_trim_vdd_0.8_vdd_0.8", GOOD.format(margin=6.6) + "decision_margin_ns = 5.5\n")
    run(tmp_path, "tt_temp_70.0_trim_vdd_0.8_vdd_0.8", GOOD.format(margin=4.1) + "decision_margin_ns = 3.9\n")
    text = record.table(record.points(tmp_path), "abc1234")
    assert "Its smallest value was 3.90 ns (tt, 0.8 V, 70 C) at 0.8 V and 1.31 ns (ff, 1.32 V, 0 C) above 0.8 V." in text
    assert "     - 1.31" in text
