# ============================================================================
# test_cap_corner_record.py  drawn-leaf rows at the scaled capacitance corners
# ============================================================================
import shutil
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import cap_corner_record as record  # noqa: E402
import scale_caps  # noqa: E402

CASES = ROOT / "tests" / "cases"
LEAVES = ("dabram_bitcell", "dabram_sense", "dabram_wdrv")
WCS = ROOT / "records/cap_corner_wcs.toml"

RUNS = {
    "trim": {"ss_temp_0_vdd_0.8": "read_access_ns = 15.9102\nsense_margin_ns = 6.9011\n",
             "ss_temp_70_vdd_0.8": "read_access_ns = 15.1377\nsense_margin_ns = 6.2465\n"},
    "column": {f"ss_temp_0_vdd_0.8_sample_{sample}": "decide_ns = 3.51\n" for sample in (1, 2, 3)},
    "write": {f"ss_temp_{temp}_vdd_0.8_sample_{sample}": "write_time_ns = 1.02\n" for temp in (0, 70) for sample in (1, 2)},
    "sense": {"ss": "sae_to_q_ns = 2.18434\n"},
    "wdrv": {"ss": "edge_ns = 8.6567190000e-01\n"},
}
LOG = {"trim": "command.log", "column": "run.log", "write": "post.log", "sense": "run.log", "wdrv": "run.log"}


def lay(folder, factor="1.1", values=None, runs=None):
    """A run folder as `signoff sim` leaves it, from the known values file."""
    (folder / "spec").mkdir(parents=True)
    (folder / "spec/values.csv").write_text(values if values is not None else (CASES / "cap_corner_values.csv").read_text())
    for bench, points in (runs or RUNS).items():
        for point, text in points.items():
            (folder / "spec" / bench / point).mkdir(parents=True)
            (folder / "spec" / bench / point / LOG[bench]).write_text(text)
    magic = (CASES / "scale_caps_leaf.spice").read_text()
    used, _ = scale_caps.scale(magic, Decimal(factor), "* dabram leaf, extracted by the project")
    for leaf in LEAVES:
        (folder / "cells" / leaf).mkdir(parents=True)
        (folder / "cells" / leaf / "flat.spice").write_text(magic)
        (folder / "netlists").mkdir(exist_ok=True)
        (folder / "netlists" / f"{leaf}.spice").write_text(used)
    return folder


def results(folder, factor=1.1):
    found, factors = record.corner_results(folder, "ss", factor, WCS)
    return {row["name"]: result for row, result in found}, factors


# ----------------------------------------------------------------------------
# known run
# ----------------------------------------------------------------------------
def test_known_run_gives_worst_figures_and_verdicts(tmp_path):
    found, factors = results(lay(tmp_path))
    assert all(value == pytest.approx(1.1) for value in factors.values())
    assert found["read_access"]["figure"] == 15.9102 and found["read_access"]["result"] == "pass"
    assert found["sense_margin"]["figure"] == 6.2465 and found["sense_margin"]["where"] == "ss temp=70 vdd=0.8"
    assert found["write_time"]["figure"] == 1.1876
    assert found["column_spread"]["result"] == "pass"
    assert found["sae_to_q"]["figure"] == 2.18434 and found["sae_to_q"]["result"] == "missed"
    assert found["wdrv_edge"]["result"] == "pass"


def test_page_lists_every_row_of_both_corners(tmp_path):
    lay(tmp_path / "ss")
    found = []
    for corner, capacitance, factor, config in record.CORNERS:
        rows, factors = record.corner_results(tmp_path / corner, corner, factor, ROOT / config)
        found.append((corner, capacitance, factor, factors, rows))
    text = record.page(found, "abc1234")
    assert "on commit abc1234" in text
    assert "5 of 12 rows pass." in text
    assert "   * - sae_to_q\n     - ss\n     - 2.184\n     - at most 2\n     - ns\n     - ss\n     - missed" in text
    assert "   * - wdrv_edge\n     - ff\n     - failed\n" in text
    assert "   * - ss\n     - cap_wcs\n     - 1.1\n     - 1.1000" in text
    assert "   * - ff\n     - cap_bcs\n     - 0.9\n     - none" in text
    assert "- read_access at ff: signoff gave no figure." in text


def test_main_writes_the_page(tmp_path, monkeypatch):
    lay(tmp_path / "runs" / "ss")
    monkeypatch.setattr(sys, "argv", ["cap_corner_record.py", str(tmp_path / "runs"), "abc1234", str(tmp_path / "page.rst")])
    assert record.main() == 0
    assert "Drawn leaves at the capacitance corners" in (tmp_path / "page.rst").read_text()


# ----------------------------------------------------------------------------
# missing and failed figures
# ----------------------------------------------------------------------------
def test_missing_figure_is_failed(tmp_path):
    values = "".join(line for line in (CASES / "cap_corner_values.csv").open() if not line.startswith("wdrv_edge"))
    found, _ = results(lay(tmp_path, values=values))
    assert found["wdrv_edge"] == {"figure": None, "where": "", "result": "failed", "reason": "signoff gave no figure"}
    assert found["sae_to_q"]["result"] == "missed"


def test_run_without_its_figure_fails_the_row(tmp_path):
    runs = {bench: dict(points) for bench, points in RUNS.items()}
    runs["write"]["ss_temp_70_vdd_0.8_sample_2"] = "timestep too small\n"
    runs["column"]["ss_temp_0_vdd_0.8_sample_1"] = "decide_ns = failed\n"
    found, _ = results(lay(tmp_path, runs=runs))
    assert found["write_time"]["result"] == "failed"
    assert found["write_time"]["reason"] == "1 of 4 runs gave no write_time_ns, the first in ss_temp_70_vdd_0.8_sample_2"
    assert found["column_spread"]["result"] == "failed"
    assert found["read_access"]["result"] == "pass"


def test_point_without_figure_fails_the_row(tmp_path):
    values = "".join(line for line in (CASES / "cap_corner_values.csv").open() if not line.startswith("read_access,ss temp=70"))
    found, _ = results(lay(tmp_path, values=values))
    assert found["read_access"]["reason"] == "a figure at 1 of 2 points"


def test_missing_bench_folder_fails_the_row(tmp_path):
    runs = {bench: points for bench, points in RUNS.items() if bench != "sense"}
    found, _ = results(lay(tmp_path, runs=runs))
    assert found["sae_to_q"]["result"] == "failed"


def test_unscaled_or_other_netlists_fail(tmp_path):
    found, factors = results(lay(tmp_path / "once", factor="1.21"))
    assert factors["dabram_sense"] == pytest.approx(1.21)
    assert all(result["result"] == "failed" for result in found.values())
    assert "1.2100 times Magic's capacitance, not 1.1" in found["wdrv_edge"]["reason"]

    values = (CASES / "cap_corner_values.csv").read_text().replace("0.8656719,ns,configured", "0.8656719,ns,layout")
    found, _ = results(lay(tmp_path / "layout", values=values))
    assert found["wdrv_edge"]["reason"] == "simulated on the layout netlist, not the scaled one"

    shutil.rmtree(tmp_path / "once" / "netlists")
    found, _ = results(tmp_path / "once")
    assert found["sae_to_q"]["reason"] == "the simulated netlists are not in the run folder"


def test_no_run_folder_prints_every_row_failed(tmp_path):
    found, factors = results(tmp_path / "none")
    assert len(found) == 6 and all(result["result"] == "failed" for result in found.values())
    assert set(factors.values()) == {None}


# ----------------------------------------------------------------------------
# garbled input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("change", [
    ("2.18434,ns", "2.18x34,ns"),
    ("row,where,value,unit,netlist", "row,value"),
    ("sae_to_q,ss,2.18434,ns,configured", "sae_to_q,ss,2.18434"),
])
def test_garbled_values_file_fails(tmp_path, change):
    values = (CASES / "cap_corner_values.csv").read_text().replace(*change)
    with pytest.raises(record.MeasureError):
        results(lay(tmp_path, values=values))


def test_garbled_netlist_fails(tmp_path):
    lay(tmp_path)
    (tmp_path / "netlists" / "dabram_wdrv.spice").write_text("Cw0 A VSS 1.2q3\n")
    with pytest.raises(record.MeasureError):
        results(tmp_path)


# ----------------------------------------------------------------------------
# configurations
# ----------------------------------------------------------------------------
def signed_off_rows():
    rows = {}
    for name in ("dabram.limits", "dabram", "dabram_sense", "dabram_wdrv"):
        rows.update({row["name"]: row for row in tomllib.loads((ROOT / f"signoff/{name}.toml").read_text()).get("spec", [])})
    return rows


@pytest.mark.parametrize("corner, capacitance, factor, config", record.CORNERS)
def test_record_rows_keep_the_signed_off_limits(corner, capacitance, factor, config):
    signed_off = signed_off_rows()
    rows, leaves = record.configuration(ROOT / config)
    assert sorted(leaves) == sorted(LEAVES)
    assert {row["name"] for row in rows} == {"read_access", "sense_margin", "column_spread", "write_time", "sae_to_q", "wdrv_edge"}
    for row in rows:
        assert row["corners"] == [corner]
        for key in ("figure", "min", "max", "unit", "at", "samples", "statistic"):
            assert row.get(key) == signed_off[row["name"]].get(key), (row["name"], key)
    cells = tomllib.loads((ROOT / config).read_text())["cell"]
    assert {cell["extracted"] for cell in cells if "extracted" in cell} == \
        {f"build/cap-corner/{capacitance[4:]}/{leaf}.spice" for leaf in LEAVES}
