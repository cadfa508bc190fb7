#!/usr/bin/env python3
# ============================================================================
# cap_corner_record.py  drawn-leaf rows at the scaled capacitance corners
# ============================================================================
"""Write doc/cap-corner.rst from the run folders of `make cap-corner`.

    python3 scripts/cap_corner_record.py [RUN_FOLDER] [COMMIT] [PAGE]

RUN_FOLDER holds ss/ and ff/, the --out folders of the two `signoff sim` runs.
"""

import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "scripts"))
from measure import NUMBER, MeasureError  # noqa: E402
from scale_caps import ScaleError, total  # noqa: E402

# corner, capacitance corner, cap_cpara, configuration
CORNERS = (
    ("ss", "cap_wcs", 1.1, "records/cap_corner_wcs.toml"),
    ("ff", "cap_bcs", 0.9, "records/cap_corner_bcs.toml"),
)
LOGS = ("command.log", "run.log", "post.log")
COLUMNS = ["row", "where", "value", "unit", "netlist"]
FACTOR_TOLERANCE = 1e-6


# ----------------------------------------------------------------------------
# signoff's output
# ----------------------------------------------------------------------------
def configuration(path):
    """The rows of a record configuration and the leaves that it names with `extracted`."""
    data = tomllib.loads(Path(path).read_text())
    leaves = [cell["name"] for cell in data.get("cell", []) if "extracted" in cell]
    return data.get("spec", []), leaves


def signoff_values(spec):
    """{row: [(where, value, netlist)]} of spec/values.csv; no file gives no values."""
    path = spec / "values.csv"
    if not path.is_file():
        return {}
    found = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != COLUMNS:
            raise MeasureError(f"{path} does not start with the columns {','.join(COLUMNS)}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS) or not re.fullmatch(NUMBER, fields[2]):
                raise MeasureError(f"{path} line {number} is garbled: {','.join(fields)}")
            found.setdefault(fields[0], []).append((fields[1], float(fields[2]), fields[4]))
    return found


def runs(spec, figure):
    """The points that the figure's bench ran (samples of a point counted once), the number of
    runs, and the run folders whose logs give no number under the figure's name."""
    bench, name = figure.split(".", 1)
    printed = re.compile(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)")
    points, silent = set(), []
    folder = spec / bench
    folders = sorted(path for path in folder.glob("*") if path.is_dir())
    for run in folders:
        points.add(re.sub(r"_sample_\d+$", "", run.name))
        words = [word for log in LOGS if (run / log).is_file()
                 for word in printed.findall((run / log).read_text(errors="replace"))]
        if not words or not all(re.fullmatch(NUMBER, word) for word in words):
            silent.append(run.name)
    return points, len(folders), silent


def wire_factors(folder, leaves):
    """{leaf: capacitance simulated over Magic's}, None where the run folder lacks either netlist."""
    factors = {}
    for leaf in leaves:
        used, magic = folder / "netlists" / f"{leaf}.spice", folder / "cells" / leaf / "flat.spice"
        if not (used.is_file() and magic.is_file()):
            factors[leaf] = None
            continue
        try:
            factors[leaf] = total(used.read_text()) / total(magic.read_text())
        except ScaleError as error:
            raise MeasureError(f"{leaf}: {error}") from None
    return factors


# ----------------------------------------------------------------------------
# judgement
# ----------------------------------------------------------------------------
def limit_text(row):
    parts = ([f"at least {row['min']:g}"] if "min" in row else []) + ([f"at most {row['max']:g}"] if "max" in row else [])
    return ", ".join(parts) or "none"


def slack(row, value):
    ends = ([value - row["min"]] if "min" in row else []) + ([row["max"] - value] if "max" in row else [])
    return min(ends) if ends else 0.0


def judge(row, corner, values, runs_found, wire_problem):
    """{figure, where, result, reason} of one row; result is pass, missed or failed."""
    name = row["figure"].split(".", 1)[1]
    points, count, silent = runs_found
    failed = lambda reason: {"figure": None, "where": "", "result": "failed", "reason": reason}
    if not values:
        return failed("signoff gave no figure")
    if wire_problem:
        return failed(wire_problem)
    # signoff labels a run "schematic" when any block in it is one, as the decoder, delay line and
    # control are in the mixed benches; the drawn leaves' scaling is checked from the run folder
    if other := sorted({netlist for _, _, netlist in values if netlist not in ("configured", "schematic")}):
        return failed(f"simulated on the {' and '.join(other)} netlist, not the scaled one")
    if any(where.split(" ", 1)[0].rstrip(",") != corner for where, _, _ in values):
        return failed(f"a figure comes from a corner other than {corner}")
    if not points:
        return failed(f"no run folder of the {row['figure'].split('.')[0]} bench")
    if silent:
        return failed(f"{len(silent)} of {count} runs gave no {name}, the first in {silent[0]}")
    wheres = {where for where, _, _ in values}
    if len(wheres) < len(points):
        return failed(f"a figure at {len(wheres)} of {len(points)} points")
    where, value, _ = min(values, key=lambda item: slack(row, item[1]))
    return {"figure": value, "where": where, "result": "pass" if slack(row, value) >= 0 else "missed", "reason": ""}


def corner_results(folder, corner, factor, config):
    rows, leaves = configuration(config)
    spec = folder / "spec"
    values = signoff_values(spec)
    factors = wire_factors(folder, leaves)
    wire_problem = ""
    if values and None in factors.values():
        wire_problem = "the simulated netlists are not in the run folder"
    elif wrong := [leaf for leaf, found in factors.items() if found and abs(found / factor - 1) > FACTOR_TOLERANCE]:
        wire_problem = f"{wrong[0]} was simulated at {factors[wrong[0]]:.4f} times Magic's capacitance, not {factor:g}"
    results = []
    for row in rows:
        results.append((row, judge(row, corner, values.get(row["name"], []), runs(spec, row["figure"]), wire_problem)))
    return results, factors


# ----------------------------------------------------------------------------
# page
# ----------------------------------------------------------------------------
def page(found, commit):
    """found: [(corner, capacitance corner, cap_cpara, factors, results)]."""
    judged = [(corner, row, result) for corner, _, _, _, results in found for row, result in results]
    passed = sum(result["result"] == "pass" for _, _, result in judged)
    lines = [
        "Drawn leaves at the capacitance corners",
        "=======================================",
        "",
        f"Generated by scripts/cap_corner_record.py from `make cap-corner` on commit {commit}; edit the script, not this file.",
        "",
        "1 Conditions",
        "------------",
        "",
        "The drawn leaves (dabram_bitcell, dabram_sense and dabram_wdrv) are simulated from Magic's extracted netlists,",
        "whose capacitors are fixed numbers at every corner, while the kit's cparasitic scales with cap_cpara. For this",
        "record every capacitor of the three leaves was multiplied by cap_cpara of the capacitance corner, and the rows",
        "that drawn wire moves ran on the scaled netlists at the process corner that selects it (ss selects cap_wcs and",
        "ff selects cap_bcs). Wire loads given as cparasitic in the schematic blocks and the benches follow the corner as",
        "usual. Plain capacitors that the benches place for cells left out of the simulated circuit, such as the rest of",
        "an accessed row, are not scaled, and neither are the 10 fF output loads.",
        "",
        "The corners are listed in the following table. The wire factor is the leaves' simulated capacitance over",
        "Magic's, read from the run folder, and is given as none where the run left no netlist.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Capacitance corner",
        "     - cap_cpara",
        "     - Wire factor simulated",
    ]
    for corner, capacitance, factor, factors, _ in found:
        simulated = sorted(f"{value:.4f}" for value in factors.values() if value is not None)
        if not simulated or len(simulated) < len(factors):
            shown = "none"
        else:
            shown = simulated[0] if simulated[0] == simulated[-1] else f"{simulated[0]} to {simulated[-1]}"
        lines += [f"   * - {corner}", f"     - {capacitance}", f"     - {factor:g}", f"     - {shown}"]

    lines += [
        "",
        "2 Results",
        "---------",
        "",
        f"{passed} of {len(judged)} rows pass. Each row is held to the limit of the signed-off row of the same name,",
        "and its figure is the worst point against that limit. A row without a figure from every run is given as failed.",
        "The signed-off write_time runs at sf, whose capacitance corner is typical, so its figures here are added points.",
        "",
        "The figures at the scaled corners are listed in the following table.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Corner",
        "     - Figure",
        "     - Limit",
        "     - Unit",
        "     - Worst point",
        "     - Result",
    ]
    for corner, row, result in judged:
        figure = "failed" if result["figure"] is None else f"{result['figure']:.3f}"
        lines += [f"   * - {row['name']}", f"     - {corner}", f"     - {figure}", f"     - {limit_text(row)}",
                  f"     - {row.get('unit', '')}", f"     - {result['where'] or 'none'}", f"     - {result['result']}"]

    reasons = [(corner, row, result) for corner, row, result in judged if result["reason"]]
    if reasons:
        lines += ["", "The failed rows had no valid figure for the following reasons:", ""]
        lines += [f"- {row['name']} at {corner}: {result['reason']}." for corner, row, result in reasons]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/cap-corner"
    commit = sys.argv[2] if len(sys.argv) > 2 else subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT).stdout.strip()
    target = Path(sys.argv[3]) if len(sys.argv) > 3 else ROOT / "doc/cap-corner.rst"
    found = []
    for corner, capacitance, factor, config in CORNERS:
        results, factors = corner_results(folder / corner, corner, factor, ROOT / config)
        found.append((corner, capacitance, factor, factors, results))
    target.write_text(page(found, commit))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"cap_corner_record: {error}", file=sys.stderr)
        sys.exit(1)
