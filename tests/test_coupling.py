# ============================================================================
# test_coupling.py  flat core against leaf sum on small netlists
# ============================================================================
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "coupling.py"
CASES  = ROOT / "tests" / "cases"

SCHEMATIC  = CASES / "coupling_schematic.spice"
DRIVE      = CASES / "coupling_drive.spice"
LOAD       = CASES / "coupling_load.spice"
CORE       = CASES / "coupling_core.spice"
CORE_EDGE  = CASES / "coupling_core_edge.spice"

# sg13g2_moslv_parm.lib, cjorbot (F/m2) and cjorsti (F/m) at typical
NMOS_JUNCTION = (0.97636e-3, 2.5279e-11)
PMOS_JUNCTION = (0.86306e-3, 3.1915e-11)


# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------
def junction_ff(coefficients, area_um2, perimeter_um):
    return (area_um2 * 1e-12 * coefficients[0] + perimeter_um * 1e-6 * coefficients[1]) * 1e15


def run(core=CORE, leaves=(DRIVE, LOAD), schematic=SCHEMATIC, threshold=None):
    command = [sys.executable, str(SCRIPT), "--core", str(core), "--schematic", str(schematic)]
    for leaf in leaves:
        command += ["--leaf", str(leaf)]
    if threshold is not None:
        command += ["--threshold", str(threshold)]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(coupling_\w+) = (\S+)", line)
        if match:
            found[match[1]] = match[2]
    return found


def per_net(result):
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines()]
    return {row[0]: float(row[3]) for row in rows if len(row) == 4 and re.fullmatch(r"[+-][\d.]+", row[3])}


def rewritten(tmp_path, source, name, change):
    path = tmp_path / name
    path.write_text(change(source.read_text()))
    return path


def refused(result, words):
    assert result.returncode == 2
    assert words in result.stderr, result.stderr
    assert "coupling_over_pct" not in result.stdout


# ----------------------------------------------------------------------------
# results
# ----------------------------------------------------------------------------
def test_matching_core_shows_no_difference():
    found = figures(run())
    assert float(found["coupling_over_pct"]) == pytest.approx(0.0, abs=1e-6)
    assert float(found["coupling_under_pct"]) == pytest.approx(0.0, abs=1e-6)
    assert found["coupling_over_net"] == "none"
    assert found["coupling_under_net"] == "none"
    assert found["coupling_net_count"] == "5"


def test_excess_and_shortfall_have_size_sign_and_net():
    found = figures(run(core=CORE_EDGE))
    assert float(found["coupling_over_pct"]) == pytest.approx(20.0, abs=0.01)
    assert found["coupling_over_net"] == "mid"
    assert float(found["coupling_under_pct"]) == pytest.approx(25.0, abs=0.01)
    assert found["coupling_under_net"] == "OUT"


def test_every_net_above_threshold_is_listed():
    load_junction = junction_ff(PMOS_JUNCTION, 0.05, 0.9)
    differences = per_net(run(core=CORE_EDGE, threshold=1.0))
    assert differences == pytest.approx({
        "mid":  20.0,
        "xl_n": 100.0 * 0.5 / (3.0 + load_junction),
        "IN":   -5.0,
        "OUT":  -25.0,
    }, abs=0.01)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_is_picked_in_either_order(tmp_path, reverse):
    def order(text):
        lines = text.splitlines()
        body = [line for line in lines if line.startswith(("X", "Cw"))]
        rest = [line for line in lines if line not in body]
        return "\n".join(rest[:-1] + (body[::-1] if reverse else body) + rest[-1:]) + "\n"

    found = figures(run(core=rewritten(tmp_path, CORE_EDGE, "core.spice", order)))
    assert (found["coupling_over_net"], float(found["coupling_over_pct"])) == ("mid", pytest.approx(20.0, abs=0.01))
    assert (found["coupling_under_net"], float(found["coupling_under_pct"])) == ("OUT", pytest.approx(25.0, abs=0.01))


def test_junction_alone_shows(tmp_path):
    drive = rewritten(tmp_path, DRIVE, "drive.spice", lambda text: text.replace("ad=0.1p", "ad=0.2p"))
    found = figures(run(leaves=(drive, LOAD)))

    flat   = 1.5 + junction_ff(NMOS_JUNCTION, 0.1, 1.4)
    leaves = 1.5 + junction_ff(NMOS_JUNCTION, 0.2, 1.4)
    assert found["coupling_under_net"] == "xd_n"
    assert float(found["coupling_under_pct"]) == pytest.approx(100.0 * (leaves - flat) / leaves, abs=0.01)
    assert float(found["coupling_over_pct"]) == pytest.approx(0.0, abs=1e-6)


# ----------------------------------------------------------------------------
# refusals
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    refused(run(core=tmp_path / "absent.spice"), "absent.spice")


@pytest.mark.parametrize("line", ["Cw9 mid VSS", "Cw9 mid VSS 2fF", "R0 mid OUT 10", "Cw9 mid VSS 1e-15 extra"])
def test_garbled_line_fails(tmp_path, line):
    core = rewritten(tmp_path, CORE, "core.spice", lambda text: text.replace(".ends", line + "\n.ends"))
    refused(run(core=core), "core.spice:")


def test_netlist_without_capacitors_fails(tmp_path):
    load = rewritten(tmp_path, LOAD, "load.spice",
                     lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("Cw")))
    refused(run(leaves=(DRIVE, load)), "no capacitors")


def test_leaf_without_netlist_fails():
    refused(run(leaves=(DRIVE,)), "no extracted netlist for load")


def test_flat_net_held_by_no_leaf_fails(tmp_path):
    core = rewritten(tmp_path, CORE, "core.spice", lambda text: text.replace(".ends", "Cw9 stray VSS 1f\n.ends"))
    refused(run(core=core), "held by no leaf: stray")


def test_leaf_net_without_flat_counterpart_fails(tmp_path):
    core = rewritten(tmp_path, CORE, "core.spice",
                     lambda text: "\n".join(line for line in text.splitlines() if "xl_n" not in line))
    refused(run(core=core), "no flat counterpart: xl_n")


def test_device_in_core_schematic_fails(tmp_path):
    schematic = rewritten(tmp_path, SCHEMATIC, "schematic.spice", lambda text: text.replace(
        ".ends", "X0 MID IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n.ends"))
    refused(run(schematic=schematic), "sits in the core schematic")


# ----------------------------------------------------------------------------
# one file holding the core and its leaves
# ----------------------------------------------------------------------------
def joined(tmp_path, core):
    path = tmp_path / "netlist.spice"
    path.write_text("".join(source.read_text() for source in (core, DRIVE, LOAD)))
    return path


def run_joined(path, top="pair", extra=()):
    command = [sys.executable, str(SCRIPT), "--core", str(path), "--top", top, "--schematic", str(SCHEMATIC), *extra]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def test_one_file_gives_the_same_answer(tmp_path):
    assert figures(run_joined(joined(tmp_path, CORE_EDGE))) == figures(run(core=CORE_EDGE))


def test_one_file_without_the_top_fails(tmp_path):
    refused(run_joined(joined(tmp_path, CORE_EDGE), top="nocore"), "no .subckt nocore")


def test_one_file_refuses_separate_leaves(tmp_path):
    refused(run_joined(joined(tmp_path, CORE_EDGE), extra=["--leaf", str(DRIVE)]), "--leaf is not read")
