# ============================================================================
# test_plots.py  parsing and measures behind the datasheet plots
# ============================================================================
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import plots  # noqa: E402

CASES = ROOT / "tests/cases"
ROOT2 = math.sqrt(2)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------
def test_known_waveform():
    waves = plots.read_wrdata(CASES / "plots_read.dat", plots.WAVES)
    assert waves["scale"] == pytest.approx([0, 80e-9, 85e-9])
    assert waves["v(rbl15)"] == pytest.approx([0.8, 0.799, 0.31])
    assert waves["v(q15)"][-1] == pytest.approx(0.02)
    assert waves["v(sae)"] == pytest.approx([0, 0, 0.75])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_wrdata(tmp_path / "read_001.dat", plots.WAVES)


def test_garbled_number_fails():
    with pytest.raises(plots.PlotError, match="not numeric"):
        plots.read_wrdata(CASES / "plots_read_garbled.dat", plots.WAVES)


def test_short_row_fails(tmp_path):
    lines = (CASES / "plots_read.dat").read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-1])
    (tmp_path / "short.dat").write_text("\n".join(lines))
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_wrdata(tmp_path / "short.dat", plots.WAVES)


def test_other_columns_fail():
    swapped = [plots.WAVES[1], plots.WAVES[0]] + plots.WAVES[2:]
    with pytest.raises(plots.PlotError):
        plots.read_wrdata(CASES / "plots_read.dat", swapped)


def test_header_alone_fails(tmp_path):
    (tmp_path / "empty.dat").write_text((CASES / "plots_read.dat").read_text().splitlines()[0])
    with pytest.raises(plots.PlotError):
        plots.read_wrdata(tmp_path / "empty.dat", plots.WAVES)


# ----------------------------------------------------------------------------
# signoff run folders
# ----------------------------------------------------------------------------
def run_folder(out, bench, text, log="run.log", name="tt_temp_27_vdd_0.8"):
    folder = out / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / log).write_text(text)
    return folder


DELAYS = "".join(f"delay_c{code}_ns = {1.5 + 3 * code}\n" for code in range(8))


def test_known_delays(tmp_path):
    folder = run_folder(tmp_path, "sedelay", "Circuit: dabram sedelay\n" + DELAYS)
    found, values = plots.run_values(tmp_path, "sedelay")
    assert found == folder
    assert plots.sae_delays(values) == pytest.approx([1.5, 4.5, 7.5, 10.5, 13.5, 16.5, 19.5, 22.5])


def test_command_bench_log(tmp_path):
    run_folder(tmp_path, "trim", "kept_code = 1\ntrim_pass = 1\n", log="command.log")
    assert plots.run_values(tmp_path, "trim")[1]["kept_code"] == 1


def test_missing_delay_fails(tmp_path):
    run_folder(tmp_path, "sedelay", DELAYS.replace("delay_c5_ns", "delay_c5"))
    with pytest.raises(plots.PlotError, match="delay_c5_ns"):
        plots.sae_delays(plots.run_values(tmp_path, "sedelay")[1])


def test_garbled_value_fails(tmp_path):
    run_folder(tmp_path, "sedelay", DELAYS.replace("= 7.5", "= 7.5.1"))
    with pytest.raises(plots.MeasureError):
        plots.run_values(tmp_path, "sedelay")


def test_stopped_run_fails(tmp_path):
    run_folder(tmp_path, "sedelay", DELAYS + "doAnalyses: TRAN:  Timestep too small; time = 5e-08\n")
    with pytest.raises(plots.PlotError, match="stopped"):
        plots.run_values(tmp_path, "sedelay")


def test_run_folder_missing_or_doubled_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.run_values(tmp_path, "sedelay")
    run_folder(tmp_path, "sedelay", DELAYS)
    run_folder(tmp_path, "sedelay", DELAYS, name="tt_temp_70_vdd_0.8")
    with pytest.raises(plots.PlotError, match="2 runs"):
        plots.run_values(tmp_path, "sedelay")


def test_run_without_log_fails(tmp_path):
    (tmp_path / "spec/sedelay/tt").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="log"):
        plots.run_values(tmp_path, "sedelay")


# ----------------------------------------------------------------------------
# all-code reads
# ----------------------------------------------------------------------------
def tagged_read(code, **changes):
    base = {"t_clk": 80e-9, "t_sae": 85e-9 + code * 1e-9, "t_trip": 83e-9, "t_q_zero": 87e-9 + code * 1e-9,
            "t_q_one": 86e-9 + code * 1e-9, "t_preb": 81e-9, "t_rwl": 81.5e-9, "q_zero": 0.01, "q_one": 0.79, "half": 0.4}
    return {f"{name}_{code:03b}": value for name, value in (base | changes).items()}


def test_known_code_reads():
    values = {}
    for code in range(8):
        values |= tagged_read(code, **({"q_zero": 0.79} if code == 0 else {}))
    reads = plots.code_reads(values, 0.42)
    assert not reads[0]["correct"] and reads[1]["correct"]
    assert reads[3]["margin_ns"] == pytest.approx(5.0)
    assert reads[3]["access_ns"] == pytest.approx(10.0)
    assert reads[7]["sae_ns"] == pytest.approx(12.0)


def test_code_missing_from_the_run_fails():
    values = {}
    for code in range(7):
        values |= tagged_read(code)
    with pytest.raises(plots.MeasureError):
        plots.code_reads(values, 0.42)


def test_waveforms_follow_each_transient():
    text = "* deck\n.control\ntran 0.05n 130n 0 1n uic\nalterparam trim0 = 1\nreset\ntran 0.05n 130n 0 1n uic\n.endc\n"
    lines = plots.with_waveforms(text, [0, 5]).split("\n")
    assert lines[lines.index(".control") + 1] == "set wr_singlescale"
    writes = [index for index, line in enumerate(lines) if line.startswith("wrdata")]
    assert [lines[index].split()[1] for index in writes] == ["read_000.dat", "read_101.dat"]
    assert all(lines[index - 1].startswith("tran ") for index in writes)


@pytest.mark.parametrize("codes", [[0], [0, 1, 2]])
def test_waveforms_need_one_transient_per_code(codes):
    text = ".control\ntran 0.05n 130n 0 1n uic\ntran 0.05n 130n 0 1n uic\n.endc\n"
    with pytest.raises(plots.PlotError):
        plots.with_waveforms(text, codes)


# ----------------------------------------------------------------------------
# butterfly squares
# ----------------------------------------------------------------------------
def butterfly(left, right):
    """Five points on the rotated axis; each lobe's widest diagonal has corners t apart in x and y."""
    sweep = [-0.2, -0.1, 0.0, 0.1, 0.2]
    q_a, qb_a = [0.05, 0.50, 0.30, 0.20, 0.10], [0.75, 0.70, 0.30, 0.10, 0.05]
    shifts = [0.1, left, 0.0, -0.1, -right]
    q_b = [x - shift for x, shift in zip(q_a, shifts)]
    qb_b = [y - shift for y, shift in zip(qb_a, shifts)]
    return sweep, q_a, qb_a, q_b, qb_b


@pytest.mark.parametrize("left, right, worst", [(0.4, 0.3, "right"), (0.3, 0.4, "left")])
def test_known_squares_and_the_smaller_lobe(left, right, worst):
    lobes = plots.butterfly_squares(*butterfly(left, right))
    assert lobes["left"][0] == pytest.approx(left)
    assert lobes["right"][0] == pytest.approx(right)
    assert lobes["left"][1] == pytest.approx((0.50, 0.70))
    assert lobes["left"][2] == pytest.approx((0.50 - left, 0.70 - left))
    assert plots.limiting_lobe(lobes) == worst


def test_square_side_is_the_gap_over_root_two():
    sweep, q_a, qb_a, q_b, qb_b = butterfly(0.4, 0.3)
    gap = (q_a[1] + qb_a[1] - q_b[1] - qb_b[1]) / ROOT2
    assert plots.butterfly_squares(sweep, q_a, qb_a, q_b, qb_b)["left"][0] == pytest.approx(gap / ROOT2)


def test_one_sided_sweep_fails():
    sweep, q_a, qb_a, q_b, qb_b = butterfly(0.4, 0.3)
    with pytest.raises(plots.PlotError, match="left"):
        plots.butterfly_squares([0.1, 0.2, 0.3, 0.4, 0.5], q_a, qb_a, q_b, qb_b)


# ----------------------------------------------------------------------------
# stopped transients
# ----------------------------------------------------------------------------
STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 1.46e-08\ntran simulation(s) aborted\n"
MISSED = "Error: measure  q_zero_100  find(AT) : out of interval\n"


def all_codes(without=()):
    values = {}
    for code in range(8):
        values |= tagged_read(code)
    for code in without:
        del values[f"q_zero_{code:03b}"], values[f"q_one_{code:03b}"]
    return values


def test_clean_run_finishes_every_code():
    assert plots.finished_codes(all_codes(), list(range(8)), "Note: done\n", 0) == list(range(8))


def test_stopped_code_alone_is_left():
    done = plots.finished_codes(all_codes(without=[4]), list(range(8)), STOPPED + MISSED, 0)
    assert done == [0, 1, 2, 3, 5, 6, 7]


def test_stop_with_no_code_missing_trusts_nothing():
    assert plots.finished_codes(all_codes(), list(range(8)), STOPPED, 0) == []


def test_more_stops_than_missing_codes_trusts_nothing():
    assert plots.finished_codes(all_codes(without=[4]), list(range(8)), STOPPED * 2, 0) == []


@pytest.mark.parametrize("log, status", [("Error: unknown subckt: dabram_sense\n", 0), ("Note: done\n", 1)])
def test_crash_or_other_error_trusts_nothing(log, status):
    assert plots.finished_codes(all_codes(), list(range(8)), log, status) == []
