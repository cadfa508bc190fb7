#!/usr/bin/env python3
# ============================================================================
# bench.py  timed model against the transistors at one corner
# ============================================================================
"""Block runs set the model's parameters, the model is trimmed in Icarus, the transistors are
trimmed on the trim circuit, and the two trimmed accesses are compared.

Run by signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_TEMP).
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import trim  # noqa: E402
from measure import MeasureError, read_values  # noqa: E402


class ModelError(MeasureError):
    """A block run, the model or the transistors' search gave no usable figure."""


# ----------------------------------------------------------------------------
# model parameters from block figures
# ----------------------------------------------------------------------------
def parameters(values):
    """The model's parameters from the block runs' figures. The read energy is that of the
    word whose 16 bitlines all discharge: the control run reads 1s, so each column adds the
    difference between its read of 0 and its read of 1."""
    need = ["t_clk_rwlen_ns", "t_rwlen_rwl_ns", "decide_ns", "sae_to_q_ns", "read0_ok", "read1_ok",
            "e_read_control_pj", "e_write_control_pj", "i_idle_control_na", "i_idle_control_early_na", "e_read0_column_pj",
            "e_read1_column_pj", "e_write_column_pj", "i_cells_column_na", "column_ok"]
    need += [f"t_start_sae{code}_ns" for code in range(8)]
    if missing := [name for name in need if name not in values]:
        raise ModelError(f"the block runs printed no {', '.join(missing)}")
    if not (values["read0_ok"] == values["read1_ok"] == values["column_ok"] == 1):
        raise ModelError("a block run read or wrote wrongly, so its figures are void")
    late, early = values["i_idle_control_na"], values["i_idle_control_early_na"]
    if abs(late - early) > 0.05 * abs(late):
        raise ModelError(f"the idle current had not settled: {early:.3f} nA, then {late:.3f} nA")
    found = {
        "t_clk_rwlen": values["t_clk_rwlen_ns"],
        "t_rwlen_rwl": values["t_rwlen_rwl_ns"],
        "t_rwl_decide": values["decide_ns"],
        "t_sae_q": values["sae_to_q_ns"],
        **{f"t_start_sae{code}": values[f"t_start_sae{code}_ns"] for code in range(8)},
        "e_read_pj": values["e_read_control_pj"] + 16 * (values["e_read0_column_pj"] - values["e_read1_column_pj"]),
        "e_write_pj": values["e_write_control_pj"] + 16 * values["e_write_column_pj"],
        "i_standby_na": values["i_idle_control_na"] + 16 * values["i_cells_column_na"],
    }
    if bad := [name for name, value in found.items() if name.startswith("t_") and not 0 < value < 100]:
        raise ModelError(f"block delays out of range: {', '.join(bad)}")
    return found


def parameter_file(found):
    return "".join(f"{name} {value:.6g}\n" for name, value in found.items())


def error_pct(model_ns, transistor_ns):
    """Model access against transistor access, in percent of the latter; the sign says which is longer."""
    if transistor_ns is None or model_ns is None or transistor_ns <= 0:
        raise ModelError("an access to compare is missing")
    return 100.0 * (model_ns - transistor_ns) / transistor_ns


def model_trim(log):
    """First and kept code and access of the model's own trim run in Icarus."""
    values = read_values(log)
    if "model_trim_pass" not in values:
        raise ModelError("the model's trim run printed no verdict")
    if values["model_trim_pass"] != 1:
        return {"first": values.get("model_first_code"), "kept": None, "access_ns": None}
    if missing := [name for name in ("model_first_code", "model_kept_code", "model_access_ns") if name not in values]:
        raise ModelError(f"the model's trim run printed no {', '.join(missing)}")
    return {"first": int(values["model_first_code"]), "kept": int(values["model_kept_code"]),
            "access_ns": values["model_access_ns"]}


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
def run_icarus(folder, params):
    binary = folder / "model_trim.vvp"
    sources = [ROOT / "model/dabram.sv", ROOT / "rtl/dabram_bist.sv", ROOT / "rtl/dabram_wrap.sv", ROOT / "model/trim_tb.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode:
        raise ModelError(f"iverilog failed: {build.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(binary), f"+dabram_params={params}"], capture_output=True, text=True)
    (folder / "model_trim.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout + done.stderr:
        raise ModelError("the model's trim run failed; see model_trim.log")
    return done.stdout


def transistor_trim(folder, header, netlist, temp):
    """The trim circuit's own search at the run's temperature: the first code that reads a 0
    and a 1 right, plus one, and the access at that code."""

    def read(code):
        found = trim.simulate_retried(folder, f"read_{code:03b}", lambda tolerance: trim.deck(
            header, netlist, [code], temp, tolerance))
        return trim.read_result(trim.tagged(found, trim.tag(code)))

    first, kept, results = trim.search(read)
    if kept is None:
        return {"first": first, "kept": None, "access_ns": None}
    return {"first": first, "kept": kept, "access_ns": results[kept]["access_ns"] if results[kept]["correct"] else None}


def main():
    header, netlist = (Path(os.environ[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    temp = float(os.environ["SIGNOFF_TEMP"])

    values = {}
    decks = {
        "control": blocks.control(header, netlist),
        "delay_line": blocks.delay_line(header, netlist),
        "sense": blocks.without_lead(blocks.adapted(ROOT / "bench/sense.sp", header, netlist)),
        "column_decide": blocks.adapted(ROOT / "bench/column.sp", header, netlist),
        "column_energy": blocks.column(header, netlist),
    }
    for name, text in decks.items():
        values |= trim.simulate(folder, name, text)
    found = parameters(values)
    params = folder / "dabram.params"
    params.write_text(parameter_file(found))
    for name, value in found.items():
        print(f"{name} = {value:.4f}")

    model = model_trim(run_icarus(folder, params))
    transistors = transistor_trim(folder, header, netlist, temp)
    for who, result in (("model", model), ("transistor", transistors)):
        if result["kept"] is None:
            print(f"The {who} trim keeps no code (first correct code {result['first']})")
        else:
            print(f"{who}_kept_code = {result['kept']}")
            print(f"{who}_access_ns = {result['access_ns']:.4f}" if result["access_ns"] is not None
                  else f"The {who} read at its kept code is wrong")
    if model["kept"] != transistors["kept"]:
        print(f"The kept codes differ: the model keeps {model['kept']} and the transistors keep {transistors['kept']}")
    if model["access_ns"] is None or transistors["access_ns"] is None:
        print("No model error is given")
        return 0
    error = error_pct(model["access_ns"], transistors["access_ns"])
    print(f"model_error_signed_pct = {error:.3f}")
    print(f"model_error_pct = {abs(error):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
