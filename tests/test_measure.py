# ============================================================================
# test_measure.py  write and standby figures from bench logs
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

BITS = 16


def write_values(**changes):
    values = {"t_wwl_rise": 33e-9, "t_wwl_fall": 47e-9, "run_end": 69e-9}
    values |= {f"t_cross_c{column}": 33.2e-9 for column in range(BITS)}
    values |= {f"held_c{column}": 1.0 for column in range(BITS)}
    return values | changes


# ----------------------------------------------------------------------------
# write
# ----------------------------------------------------------------------------
def test_known_write_time():
    assert measure.write_time(write_values()) == pytest.approx(0.2)


@pytest.mark.parametrize("slow, other", [(0, 15), (15, 0)])
def test_slowest_cell_in_either_order(slow, other):
    values = write_values(**{f"t_cross_c{slow}": 36e-9, f"t_cross_c{other}": 34e-9})
    assert measure.write_time(values) == pytest.approx(3.0)


def test_cell_that_lost_its_data_is_no_write():
    assert measure.write_time(write_values(held_c7=0.0)) is None


def test_cell_that_never_crossed_is_no_write():
    values = write_values()
    del values["t_cross_c3"]
    assert measure.write_time(values) is None


def test_wordline_still_high_at_the_end_is_no_write():
    values = write_values()
    del values["t_wwl_fall"]
    assert measure.write_time(values) is None


def test_write_log_without_cells_fails():
    values = write_values()
    del values["held_c9"]
    with pytest.raises(measure.MeasureError):
        measure.write_time(values)


# ----------------------------------------------------------------------------
# standby
# ----------------------------------------------------------------------------
def standby_values(ones, zeros):
    values = {}
    for polarity, total in (("p", ones), ("n", zeros)):
        for block in measure.BLOCKS:
            values[f"{polarity}_{block}_avg"] = -total / len(measure.BLOCKS) * 1e-9
            values[f"{polarity}_{block}_early"] = -total / len(measure.BLOCKS) * 1e-9
    return values


@pytest.mark.parametrize("ones, zeros", [(17.0, 21.0), (21.0, 17.0)])
def test_larger_polarity_in_either_order(ones, zeros):
    totals, worst = measure.standby(standby_values(ones, zeros))
    assert totals == {"p": pytest.approx(ones), "n": pytest.approx(zeros)}
    assert worst == pytest.approx(21.0)


def test_unsettled_standby_fails():
    values = standby_values(20.0, 20.0)
    values["n_array_early"] *= 3
    with pytest.raises(measure.MeasureError):
        measure.standby(values)


def test_missing_block_fails():
    values = standby_values(20.0, 20.0)
    del values["p_col_avg"]
    with pytest.raises(measure.MeasureError):
        measure.standby(values)


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------
def run(tmp_path, kind, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "bench/measure.py"), kind, str(log)], capture_output=True, text=True)


def test_standby_from_a_log(tmp_path):
    text = "".join(f"{name}               =  {value:e} from=  4e-06 to=  5e-06\n" for name, value in standby_values(18, 19).items())
    done = run(tmp_path, "standby", text)
    assert done.returncode == 0
    assert "standby_na = 19.0000" in done.stdout


def test_garbled_log_fails(tmp_path):
    done = run(tmp_path, "standby", "p_ctrl_avg = failed\n")
    assert done.returncode != 0


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "bench/measure.py"), "write", str(tmp_path / "none.log")],
                          capture_output=True, text=True)
    assert done.returncode != 0
