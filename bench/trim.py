#!/usr/bin/env python3
# ============================================================================
# trim.py  sense-timing trim search on the worst-case columns
# ============================================================================
"""Production trim on transistors: step TRIM up from 000 at 27 C, keep the first code
that reads both a 0 and a 1 correctly plus one guard step, then measure access and
margin at the run's own temperature with that code held.

Run by signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_TEMP, SIGNOFF_VDD), or by hand with --header/--netlist/--dir/--temp/--vdd.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import MeasureError, read_values

TRIM_TEMP = 27
PRETRIM_CODE = 0b011
CODES = range(8)
PERIOD_NS = 50
FIRST_EDGE_NS = 30
BITS = 16
ROW = 15
SETUP_ROW = 14
# column 15 reads a 0 with its other cells at 1; column 14 reads a 1 over 15 leaking 0s
ZERO_COLUMN, ONE_COLUMN = 15, 14
# ngspice can stop with "timestep too small" on a read (seen at sf, 70 C); the read is then
# run again at the next tolerance, and the figures come from the first run that completes.
TOLERANCES = ["reltol=5e-4", "reltol=5e-4 abstol=1e-10", "reltol=1e-4 abstol=1e-10"]


# the runs can't give a figure: a crash, a missing or garbled value
TrimError = MeasureError


class SimulationStopped(TrimError):
    """ngspice ended a run with an error, or stopped before its end."""


# ----------------------------------------------------------------------------
# measurement
# ----------------------------------------------------------------------------
REQUIRED = ("t_clk", "t_sae", "q_zero", "q_one", "half")


def read_result(values):
    """What one read run shows. The read is correct when both bits are right and both outputs
    moved to them; margin is None when SAE fired before RBL reached the trip at all."""
    if missing := [name for name in REQUIRED if name not in values]:
        raise TrimError(f"the read run printed no {', '.join(missing)}")
    moved = "t_q_zero" in values and "t_q_one" in values
    correct = moved and values["q_zero"] < values["half"] < values["q_one"]
    return {
        "correct": correct,
        "sae_ns": (values["t_sae"] - values["t_clk"]) * 1e9,
        "margin_ns": (values["t_sae"] - values["t_trip"]) * 1e9 if "t_trip" in values else None,
        "access_ns": (max(values["t_q_zero"], values["t_q_one"]) - values["t_clk"]) * 1e9 if moved else None,
    }


def search(read):
    """First correct code and the kept code (first + 1), reading codes from 000 up; read(code) -> result.
    Returns (first, kept, results); kept is None when no guard step is left, first None when no code reads."""
    results = {}
    for code in CODES:
        results[code] = read(code)
        if results[code]["correct"]:
            kept = code + 1 if code + 1 in CODES else None
            if kept is not None:
                results[kept] = read(kept)
            return code, kept, results
    return None, None, results


# ----------------------------------------------------------------------------
# circuit
# ----------------------------------------------------------------------------
# Each pin is driven through 2 kOhm and carries 3 fF of wire, as in the macro.
def _pin(name, node):
    return [f"R{name} {node}_src {node} 2k", f"C{name} {node} 0 3f"]


def _pulse_source(name, node, edges, width_ns):
    points = ["0 0"]
    for edge in edges:
        points.append(f"{edge - 0.5:g}n 0 {edge + 0.5:g}n {{vdd}} {edge + width_ns - 0.5:g}n {{vdd}} {edge + width_ns + 0.5:g}n 0")
    return [f"V{name} {node}_src 0 pwl({' '.join(points)})", *_pin(name, node)]


def _level(name, node, volts):
    return [f"V{name} {node}_src 0 {volts}", *_pin(name, node)]


def trip_deck(header, netlist, temp):
    """The sense latch's own trip: RBL swept with SAE low and precharge off, where SB crosses S."""
    return "\n".join([
        "* sense latch trip",
        f".include {header}",
        f".temp {temp}",
        f".include {netlist}",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        "VRAMP ramp 0 0",
        "BRBL rbl 0 v = v(ramp) * v(vdd)",
        "XSENSE rbl vdd vss q vdd vss dabram_sense",
        "CQ q 0 10f",
        ".control",
        "dc VRAMP 0 1 0.001",
        "meas dc trip_v find v(rbl) when v(xsense.sb)=v(xsense.s) cross=1",
        ".endc",
        ".end",
        "",
    ])


def deck(header, netlist, code, temp, trip_v, tolerance=TOLERANCES[0]):
    """The read deck: CLK reads row 14, then row 15; columns 14 and 15 are whole, row 15 is whole."""
    edges = [FIRST_EDGE_NS, FIRST_EDGE_NS + PERIOD_NS]
    end = edges[-1] + PERIOD_NS
    lines = [
        f"* trim read at code {code:03b}",
        f".include {header}",
        f".temp {temp}",
        f".include {netlist}",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        *_pulse_source("CLK", "clk", edges, PERIOD_NS / 2),
        *_level("REN", "ren", "{vdd}"),
        *_level("WEN", "wen", "0"),
    ]
    # address 14 (1110) then 15 (1111): only A0 changes, 25 ns before the second edge
    lines += [f"VA0 a0_src 0 pwl(0 0 {edges[1] - 25:g}n 0 {edges[1] - 24:g}n {{vdd}})", *_pin("A0", "a0")]
    for bit in (1, 2, 3):
        lines += _level(f"A{bit}", f"a{bit}", "{vdd}")
    for bit in range(BITS):
        lines += _level(f"D{bit}", f"d{bit}", "0")
    for bit in range(3):
        lines += _level(f"TRIM{bit}", f"trim{bit}", "{vdd}" if (code >> bit) & 1 else "0")

    bus = lambda name, count: " ".join(f"{name}{index}" for index in range(count))
    lines += [
        f"XCTRL clk {bus('a', 4)} {bus('d', BITS)} ren wen sae rwlr {bus('aq', 4)} {bus('dq', BITS)} rwlen wwlen float preb vdd vss dabram_ctrl",
        f"XDEC {bus('aq', 4)} rwlen wwlen float {bus('rwl', 16)} {bus('wwl', 16)} {bus('vvdd', 16)} rwlr vdd vdd vss dabram_rowdec",
        "XDLY rwlen trim0 trim1 trim2 sae vdd vss dabram_sedelay",
        "CSAE sae 0 12f",
        "CPREB preb 0 12f",
    ]
    for bit in range(BITS):
        lines += [f"XSENSE{bit} rbl{bit} preb sae q{bit} vdd vss dabram_sense", f"CQ{bit} q{bit} 0 10f",
                  f"XWDRV{bit} dq{bit} wbl{bit} wblb{bit} vdd vss dabram_wdrv"]

    states = {}
    for row in range(16):
        columns = range(BITS) if row == ROW else (ZERO_COLUMN, ONE_COLUMN)
        for column in columns:
            lines.append(f"XR{row}C{column} wbl{column} wblb{column} rbl{column} wwl{row} rwl{row} vvdd{row} vdd vss dabram_bitcell")
            if column == ZERO_COLUMN:
                states[(row, column)] = 0 if row == ROW else 1
            elif column == ONE_COLUMN:
                states[(row, column)] = 1 if row == ROW else 0
            else:
                states[(row, column)] = (column + row) & 1
        if row != ROW:
            # rows that are not whole carry the 14 missing cells' wordline load
            lines += [f"CRWL{row} rwl{row} 0 20f", f"CWWL{row} wwl{row} 0 18f", f"CVV{row} vvdd{row} 0 6f"]
    for (row, column), one in states.items():
        lines.append(f".ic v(xr{row}c{column}.q)={{{one}*vdd}} v(xr{row}c{column}.qb)={{{1 - one}*vdd}}")

    lines += [
        f".option method=gear {tolerance}",
        f".save v(vdd) v(clk) v(sae) v(rbl{ZERO_COLUMN}) v(q{ZERO_COLUMN}) v(q{ONE_COLUMN})",
        ".control",
        f"tran 0.05n {end:g}n 0 1n uic",
        "let half = v(vdd)[0] / 2",
        "meas tran t_clk when v(clk)=$&half rise=2",
        "meas tran t_sae when v(sae)=$&half rise=2",
        f"meas tran t_trip when v(rbl{ZERO_COLUMN})={trip_v:.6g} fall=1 from={edges[1]}n",
        f"meas tran t_q_zero when v(q{ZERO_COLUMN})=$&half fall=1 from={edges[1]}n",
        f"meas tran t_q_one when v(q{ONE_COLUMN})=$&half rise=1 from={edges[1]}n",
        f"meas tran q_zero find v(q{ZERO_COLUMN}) at={end - 1:g}n",
        f"meas tran q_one find v(q{ONE_COLUMN}) at={end - 1:g}n",
        "print half",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def log_errors(log):
    """The lines of an ngspice log that void its run. A measure that finds nothing is no
    failure here: its value is simply missing, and read_result decides what that means."""
    return [line for line in log.split("\n") if re.search(r"^\s*(Error|error:|Fatal)|Timestep too small|simulation\(s\) aborted", line)
            and not re.match(r"\s*Error: measure\s", line)]


def simulate(folder, name, text):
    """Run one deck; a crash or an ngspice error fails. Returns the printed values."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or log_errors(log):
        raise SimulationStopped(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return read_values(log)


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")))
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir) or math.isnan(args.temp):
        raise TrimError("needs a header, a netlist, a folder and a temperature")
    folder = Path(args.dir).resolve()
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()

    trips = {}

    def read(code, temp=TRIM_TEMP):
        if temp not in trips:
            found = simulate(folder, f"trip_{temp:g}C", trip_deck(header, netlist, temp))
            if "trip_v" not in found:
                raise TrimError(f"the sense latch shows no trip at {temp:g} C")
            trips[temp] = found["trip_v"]
            print(f"sense trip at {temp:g} C: {trips[temp]:.4f} V")
        for attempt, tolerance in enumerate(TOLERANCES):
            name = f"read_{code:03b}_{temp:g}C" + f"_retry{attempt}" * bool(attempt)
            try:
                values = simulate(folder, name, deck(header, netlist, code, temp, trips[temp], tolerance))
            except SimulationStopped as error:
                if attempt == len(TOLERANCES) - 1:
                    raise
                print(f"{error}; running again with {TOLERANCES[attempt + 1]}")
                continue
            result = read_result(values)
            break
        margin = "before the trip" if result["margin_ns"] is None else f"{result['margin_ns']:.3f} ns past the trip"
        print(f"code {code:03b} at {temp:g} C: {'correct' if result['correct'] else 'wrong'}, "
              f"SAE {result['sae_ns']:.3f} ns after CLK, {margin}")
        return result

    first, kept, results = search(read)
    pretrim = results[PRETRIM_CODE] if args.temp == TRIM_TEMP and PRETRIM_CODE in results else read(PRETRIM_CODE, args.temp)
    if pretrim["margin_ns"] is None:
        print(f"At code {PRETRIM_CODE:03b} SAE fires before RBL reaches the trip")
    else:
        print(f"sense_margin_pretrim_ns = {pretrim['margin_ns']:.4f}")
    if first is None or kept is None:
        print(f"trim_pass = 0")
        print("The part fails trim: " + ("no code reads correctly" if first is None else "no guard step is left above the first correct code"))
        return 0
    held = results[kept] if args.temp == TRIM_TEMP else read(kept, args.temp)
    print(f"trim_pass = 1")
    print(f"first_code = {first}")
    print(f"kept_code = {kept}")
    print(f"step_ns = {results[kept]['sae_ns'] - results[first]['sae_ns']:.4f}")
    print(f"held_code_correct = {int(held['correct'])}")
    if held["correct"]:
        print(f"read_access_ns = {held['access_ns']:.4f}")
    if held["correct"] and held["margin_ns"] is not None:
        print(f"sense_margin_ns = {held['margin_ns']:.4f}")
    elif held["correct"]:
        print(f"At the kept code {kept:03b} SAE fires before RBL reaches the trip")
    else:
        print(f"The kept code {kept:03b} reads wrongly at {args.temp:g} C")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
