# ============================================================================
# test_crossings.py  pass and fail of the crossing figures
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402


def test_bounds_both_sides():
    bounds = {"step_min_ns": (2.6, None), "step_max_ns": (None, 5.0)}
    assert crossings.judge({"step_min_ns": 2.7, "step_max_ns": 4.9}, bounds) == [
        ("step_min_ns", 2.7, True), ("step_max_ns", 4.9, True)]
    assert crossings.judge({"step_min_ns": 2.5, "step_max_ns": 5.1}, bounds) == [
        ("step_min_ns", 2.5, False), ("step_max_ns", 5.1, False)]


def test_exact_count_and_missing_figure_fail():
    bounds = {"decode_ok": (768, 768)}
    assert crossings.judge({"decode_ok": 768}, bounds)[0][2]
    assert not crossings.judge({"decode_ok": 767}, bounds)[0][2]
    assert crossings.judge({}, bounds) == [("decode_ok", None, False)]


def test_step_floor_only_at_the_read_supply():
    assert crossings.sedelay_bounds(0.8)["step_min_ns"] == (2.6, None)
    assert crossings.sedelay_bounds(1.32) == {"step_min_ns": (0.0, None)}


def test_stop_is_read_from_the_log():
    assert crossings.stopped("doAnalyses: TRAN:  Timestep too small; time = 5e-07\n")
    assert crossings.stopped("Error: measure  t_node  when(WHEN) : no such vector\n")
    assert not crossings.stopped("step_min_ns = 2.63\nNote: Simulation executed from .control section\n")
