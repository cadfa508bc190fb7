# ============================================================================
# test_model.py  model parameters, trim parsing and error
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bench  # noqa: E402
import blocks  # noqa: E402


def figures(**changes):
    base = {"t_clk_rwlen_ns": 1.5, "t_rwlen_rwl_ns": 0.6, "decide_ns": 2.0, "sae_to_q_ns": 1.3,
            "read0_ok": 1, "read1_ok": 1, "column_ok": 1,
            "e_read_control_pj": 0.4, "e_write_control_pj": 0.9, "i_idle_control_na": 8.0,
            "i_idle_control_early_na": 8.2, "e_read0_column_pj": 0.05, "e_read1_column_pj": 0.03,
            "e_write_column_pj": 0.01, "i_cells_column_na": 0.5}
    base |= {f"t_start_sae{code}_ns": 3.0 + 4.0 * code for code in range(8)}
    return base | changes


# ----------------------------------------------------------------------------
# parameters
# ----------------------------------------------------------------------------
def test_known_parameters():
    found = bench.parameters(figures())
    assert found["t_clk_rwlen"] == 1.5 and found["t_rwl_decide"] == 2.0
    assert found["t_start_sae0"] == 3.0 and found["t_start_sae7"] == 31.0
    assert found["e_read_pj"] == pytest.approx(0.4 + 16 * 0.02)
    assert found["e_write_pj"] == pytest.approx(0.9 + 16 * 0.01)
    assert found["i_standby_na"] == pytest.approx(8.0 + 16 * 0.5)


@pytest.mark.parametrize("name", ["decide_ns", "t_start_sae5_ns", "e_read1_column_pj", "read0_ok"])
def test_missing_block_figure_fails(name):
    given = figures()
    del given[name]
    with pytest.raises(bench.ModelError):
        bench.parameters(given)


@pytest.mark.parametrize("flag", ["read0_ok", "read1_ok", "column_ok"])
def test_wrong_block_read_fails(flag):
    with pytest.raises(bench.ModelError):
        bench.parameters(figures(**{flag: 0}))


@pytest.mark.parametrize("early, late", [(8.0, 9.0), (9.0, 8.0)])
def test_unsettled_idle_current_fails_either_way(early, late):
    with pytest.raises(bench.ModelError):
        bench.parameters(figures(i_idle_control_na=late, i_idle_control_early_na=early))


def test_negative_delay_fails():
    with pytest.raises(bench.ModelError):
        bench.parameters(figures(sae_to_q_ns=-1.3))


def test_parameter_file_lines():
    text = bench.parameter_file({"t_sae_q": 1.25, "e_read_pj": 0.5})
    assert text == "t_sae_q 1.25\ne_read_pj 0.5\n"


# ----------------------------------------------------------------------------
# error and the model's trim
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("model, transistor, error", [(11.0, 10.0, 10.0), (10.0, 11.0, -9.0909), (20.0, 10.0, 100.0)])
def test_error_sign_and_size(model, transistor, error):
    assert bench.error_pct(model, transistor) == pytest.approx(error, abs=1e-3)


@pytest.mark.parametrize("model, transistor", [(None, 10.0), (10.0, None), (10.0, 0.0)])
def test_error_without_access_fails(model, transistor):
    with pytest.raises(bench.ModelError):
        bench.error_pct(model, transistor)


def test_model_trim_log():
    log = "model_trim_pass = 1\nmodel_first_code = 1\nmodel_kept_code = 2\nmodel_access_ns = 11.3400\n"
    assert bench.model_trim(log) == {"first": 1, "kept": 2, "access_ns": 11.34}


def test_model_trim_that_keeps_no_code():
    assert bench.model_trim("model_trim_pass = 0\nmodel_first_code = 7\n")["kept"] is None


@pytest.mark.parametrize("log", ["", "model_first_code = 1\n", "model_trim_pass = 1\nmodel_kept_code = 2\n"])
def test_model_trim_missing_lines_fail(log):
    with pytest.raises(bench.ModelError):
        bench.model_trim(log)


def test_model_trim_garbled_value_fails():
    with pytest.raises(bench.MeasureError):
        bench.model_trim("model_trim_pass = 1\nmodel_first_code = one\n")


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------
def test_adapted_deck_takes_the_run_models(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include ../spice/dabram_sense.spice\n.param vdd=0.8\n.param tsae=28n\nXS a b dabram_sense\n")
    text = blocks.adapted(deck, "/run/header.spice", "/run/cells.spice")
    assert text.split("\n")[:3] == ["* title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert "../spice" not in text and ".param vdd" not in text and ".param tsae=28n" in text


def test_adapted_deck_without_project_cells_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nR1 a 0 1k\n")
    with pytest.raises(ValueError):
        blocks.adapted(deck, "h", "n")


def test_sense_deck_for_the_model_runs_no_lead_bisection():
    text = blocks.without_lead(blocks.adapted(Path(bench.ROOT) / "bench/sense.sp", "h", "n"))
    assert "repeat 0" in text and "repeat 8" not in text and 'echo "lead_ns' not in text
    assert 'echo "sae_to_q_ns = $&sae_to_q_ns"' in text and 'echo "read0_ok = $&read0_ok"' in text


def test_sense_deck_without_a_bisection_fails():
    with pytest.raises(ValueError):
        blocks.without_lead("* title\nrepeat 4\n")


def test_delay_line_reads_every_code_in_one_run():
    text = blocks.delay_line("h", "n")
    assert text.count("tran 0.05n") == 8 and "alterparam trim2 = 1" in text
    assert text.count("dabram_sense") == 16 and "t_start_sae7_ns" in text


# ----------------------------------------------------------------------------
# the model in Icarus
# ----------------------------------------------------------------------------
def run_model(tmp_path, lines):
    params = tmp_path / "dabram.params"
    params.write_text(lines)
    return bench.model_trim(bench.run_icarus(tmp_path, params))


def test_model_access_is_the_sum_of_its_blocks(tmp_path):
    delays = "".join(f"t_start_sae{code} {2.0 + 3.5 * code}\n" for code in range(8))
    lines = "t_clk_rwlen 1.0\nt_rwlen_rwl 0.5\nt_rwl_decide 2.0\nt_sae_q 1.5\n" + delays
    # code 0 fires at 2.0 ns, before 0.5 + 2.0, so code 1 is the first correct one
    assert run_model(tmp_path, lines) == {"first": 1, "kept": 2, "access_ns": pytest.approx(1.0 + 9.0 + 1.5)}


def test_model_keeps_no_code_when_every_code_is_too_fast(tmp_path):
    delays = "".join(f"t_start_sae{code} {0.1 * code}\n" for code in range(8))
    assert run_model(tmp_path, "t_rwlen_rwl 0.5\nt_rwl_decide 2.0\n" + delays)["kept"] is None


def test_model_rejects_a_garbled_parameter_file(tmp_path):
    with pytest.raises(bench.ModelError):
        run_model(tmp_path, "t_sae_q 1.0\nnokit_delay 3\n")
