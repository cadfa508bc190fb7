#!/usr/bin/env python3
# ============================================================================
# crossings.py  block benches at the range crossings
# ============================================================================
"""Run each block's shortest bench once at every crossing of the specification's ranges
and write the table of figures, pass or fail, to doc/crossings.rst.

    python3 scripts/crossings.py [--jobs N] [--only BLOCK]
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from measure import MeasureError, read_values  # noqa: E402

# ----------------------------------------------------------------------------
# crossings: name, process corner, supply, temperature, res and cap corners
# ----------------------------------------------------------------------------
CROSSINGS = [
    ("ss, 0.8 V, 0 C", "ss", 0.8, 0, None, None),
    ("ss, 1.32 V, 0 C", "ss", 1.32, 0, None, None),
    ("ff, 0.8 V, 0 C", "ff", 0.8, 0, None, None),
    ("ff, 0.8 V, 70 C", "ff", 0.8, 70, None, None),
    ("sf, 1.32 V, 0 C", "sf", 1.32, 0, None, None),
    ("fs, 1.32 V, 70 C", "fs", 1.32, 70, None, None),
    ("ss, 0.8 V, 0 C, cap_bcs", "ss", 0.8, 0, None, "bcs"),
    ("ff, 1.32 V, 70 C, cap_wcs", "ff", 1.32, 70, None, "wcs"),
]


# ----------------------------------------------------------------------------
# benches: block, deck, and the bounds that each figure must meet
# ----------------------------------------------------------------------------
def sedelay_bounds(vdd):
    """The step floor and ceiling hold for the 0.8 V read; at other supplies the steps must only rise."""
    if vdd == 0.8:
        return {"step_min_ns": (2.6, None), "step_max_ns": (None, 5.0)}
    return {"step_min_ns": (0.0, None)}


# block, configuration that holds the bench (None: schematic through spicerun), deck, bounds
BENCHES = [
    # hold SNM is a DC figure, which wire capacitance does not move, so the schematic serves
    ("dabram_bitcell", None, "bench/hold_snm.sp", lambda vdd: {"hold_snm_mv": (80.0, None)}),
    ("dabram_sense", "signoff/dabram_sense.toml", "bench/sense.sp", lambda vdd: {"read0_ok": (1, 1), "read1_ok": (1, 1)}),
    ("dabram_wdrv", "signoff/dabram_wdrv.toml", "bench/wdrv.sp", lambda vdd: {"edge_ns": (None, 1.0)}),
    ("dabram_sedelay", "signoff/dabram.toml", "bench/sedelay.sp", sedelay_bounds),
    ("dabram_rowdec", "signoff/dabram.toml", "bench/rowdec.sp", lambda vdd: {"decode_ok": (768, 768)}),
    ("dabram_ctrl", None, "bench/ctrl.sp", lambda vdd: {"events_ok": (280, 280)}),
]


def judge(values, bounds):
    """[(figure, value or None, passed)] for every bounded figure; a missing figure fails."""
    rows = []
    for name, (low, high) in bounds.items():
        value = values.get(name)
        passed = value is not None and (low is None or value >= low) and (high is None or value <= high)
        rows.append((name, value, passed))
    return rows


def run(block, config, deck, bounds, crossing):
    """One bench at one crossing. A crossing of supply and temperature runs through signoff, so
    drawn leaves are simulated extracted; a capacitance crossing has no corner of its own there
    and runs the schematic through spicerun."""
    label, corner, vdd, temp, res, cap = crossing
    folder = ROOT / "build/crossings" / block / re.sub(r"[^a-z0-9]+", "_", label.lower()).strip("_")
    if config and not (res or cap):
        command = ["signoff", "sim", str(ROOT / config), Path(deck).stem, "--corner", corner, "--samples", "0",
                   "--at", f"vdd={vdd}", "--at", f"temp={temp}", "--out", str(folder)]
    else:
        command = [sys.executable, str(ROOT / "scripts/spicerun"), str(ROOT / deck), "--corner", corner,
                   "--vdd", str(vdd), "--temp", str(temp), "--out", str(folder)]
        command += ["--res", res] if res else []
        command += ["--cap", cap] if cap else []
    # signoff's exit status also carries its own rows at this crossing, so a stop is read from
    # the ngspice log alone
    subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    logs = sorted(folder.glob("spec/*/*/run.log")) if command[0] == "signoff" else [folder / "run.log"]
    if len(logs) != 1 or not logs[0].exists():
        return [(f"{len(logs)} run logs found", None, False)]
    text = logs[0].read_text(errors="replace")
    try:
        values = read_values(text)
    except MeasureError as error:
        return [(f"log unreadable: {error}", None, False)]
    rows = judge(values, bounds(vdd))
    if stopped(text):
        rows.append(("simulation stopped", None, False))
    return rows


def stopped(log):
    """An ngspice error or a stopped transient in the log."""
    return bool(re.search(r"(?m)^\s*(Error|error:|Fatal)|Timestep too small|simulation\(s\) aborted", log))


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    return done.stdout.strip() or "unknown"


def table(results):
    lines = [
        "Crossings of the operating ranges",
        "==================================",
        "",
        f"Generated by scripts/crossings.py (`make crossings`) on commit {commit()}; edit the script, not this file.",
        "Each block's shortest bench ran once at each crossing, at nominal (no mismatch). Crossings of supply and",
        "temperature ran through `signoff sim`, with the drawn leaves extracted; the two capacitance crossings ran the",
        "schematics through scripts/spicerun, because the extracted netlists hold fixed capacitors.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Block",
        "     - Bench",
        "     - Crossing",
        "     - Figure",
        "     - Result",
    ]
    for (block, deck, crossing), rows in results:
        for name, value, passed in rows:
            shown = "none" if value is None else f"{value:.4g}"
            lines += [f"   * - {block}", f"     - {Path(deck).stem}", f"     - {crossing[0]}",
                      f"     - {name} = {shown}", f"     - {'pass' if passed else 'fail'}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", action="append", help="block to run (default all)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/crossings.rst")
    args = parser.parse_args()

    jobs = [(block, config, deck, bounds, crossing) for block, config, deck, bounds in BENCHES
            if not args.only or block in args.only for crossing in CROSSINGS]
    with ThreadPoolExecutor(args.jobs) as pool:
        found = list(pool.map(lambda job: run(*job), jobs))
    results = [((block, deck, crossing), rows) for (block, _, deck, _, crossing), rows in zip(jobs, found)]
    args.out.write_text(table(results))

    failed = [(key, name) for key, rows in results for name, _, passed in rows if not passed]
    for (block, deck, crossing), name in failed:
        print(f"fail: {block} {Path(deck).stem} at {crossing[0]}: {name}")
    print(f"{len(results)} runs, {len(failed)} failed figures; table in {args.out.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
