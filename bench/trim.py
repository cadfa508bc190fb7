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
from stimulus import latch_states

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
# rshunt gives the floating read stacks of unselected cells a DC path, as in the macro benches.
TOLERANCES = ["reltol=5e-4 rshunt=1e12", "reltol=5e-4 abstol=1e-10 rshunt=1e12", "reltol=1e-4 abstol=1e-10 rshunt=1e12"]
# The whole trim circuit lost its DC operating point on 3 of 30 mismatch samples at ff, 0 C
# with rshunt at 1e12; at 1e9 it converged, and the trip of a sample that converged both ways
# moved by 0.06 mV.
SWEEP_TOLERANCES = ["reltol=5e-4 rshunt=1e9", "reltol=5e-4 rshunt=1e8"]
# 8 ns of SAE in 10 halvings places the decision within 8 ps
DECISION_STEPS = 10


# the runs can't give a figure: a crash, a missing or garbled value
TrimError = MeasureError


class SimulationStopped(TrimError):
    """ngspice ended a run with an error, or stopped before its end."""


# ----------------------------------------------------------------------------
# measurement
# ----------------------------------------------------------------------------
REQUIRED = ("t_clk", "t_sae", "t_preb", "t_rwl", "q_zero", "q_one", "half")


def tagged(values, mark):
    """The values of one code's read, named without their tag; the DC trip is shared by every read."""
    found = {name[:-len(mark)]: value for name, value in values.items() if name.endswith(mark)}
    if "trip_v" in values:
        found["trip_v"] = values["trip_v"]
    return found


def read_result(values):
    """What one read run shows. The read is correct when both bits are right and both outputs
    moved to them; margin is None when SAE fired before RBL reached the trip at all. The
    precharge lead is positive when PREB rose before the read wordline."""
    if missing := [name for name in REQUIRED if name not in values]:
        raise TrimError(f"the read run printed no {', '.join(missing)}")
    moved = "t_q_zero" in values and "t_q_one" in values
    correct = moved and values["q_zero"] < values["half"] < values["q_one"]
    return {
        "correct": correct,
        "sae_ns": (values["t_sae"] - values["t_clk"]) * 1e9,
        "margin_ns": (values["t_sae"] - values["t_trip"]) * 1e9 if "t_trip" in values else None,
        "access_ns": (max(values["t_q_zero"], values["t_q_one"]) - values["t_clk"]) * 1e9 if moved else None,
        "preb_lead_ns": (values["t_rwl"] - values["t_preb"]) * 1e9,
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


def missing_cells(row):
    """A row that is not whole carries its 14 missing cells' line load: the first cut's 20, 18 and
    6 fF, with each cell's estimated 0.3 fF of wire replaced by its extracted wire (RWL 1.25 fF,
    WWL 1.94 fF, VVDD 1.01 fF)."""
    return [f"CRWL{row} rwl{row} 0 33f", f"CWWL{row} wwl{row} 0 41f", f"CVV{row} vvdd{row} 0 16f"]


def read_path():
    """Control, decoder, delay line and the 16 sense and write columns, each output loaded with 10 fF."""
    bus = lambda name, count: " ".join(f"{name}{index}" for index in range(count))
    lines = [
        f"XCTRL clk {bus('a', 4)} {bus('d', BITS)} ren wen sae rwlr {bus('aq', 4)} {bus('dq', BITS)} rwlen wwlen float preb vdd vss dabram_ctrl",
        f"XDEC {bus('aq', 4)} rwlen wwlen float {bus('rwl', 16)} {bus('wwl', 16)} {bus('vvdd', 16)} rwlr vdd vdd vss dabram_rowdec",
        "XDLY rwlen trim0 trim1 trim2 sae vdd vss dabram_sedelay",
        "* stubs to the core's edge; the lines across the columns are in the drawn sense leaves",
        "CSAE sae 0 2f",
        "CPREB preb 0 2f",
    ]
    for bit in range(BITS):
        lines += [f"XSENSE{bit} rbl{bit} wbl{bit} wblb{bit} preb sae q{bit} vdd vss dabram_sense", f"CQ{bit} q{bit} 0 10f",
                  f"XWDRV{bit} dq{bit} wbl{bit} wblb{bit} vdd vss dabram_wdrv"]
    return lines


def tag(code):
    return f"_{code:03b}"


def trip_deck(header, netlist, temp):
    """The sense latch's trip at nominal: RBL swept with SAE low, where SB crosses S. Without
    mismatch every sense instance is the same device, so one instance stands for the deciding one."""
    return "\n".join([
        "* sense latch trip",
        f".include {header}",
        f".temp {temp}",
        f".include {netlist}",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        "VRAMP ramp 0 0",
        "BRBL rbl 0 v = v(ramp) * v(vdd)",
        "XSENSE rbl vss vss vdd vss q vdd vss dabram_sense",
        "CQ q 0 10f",
        ".control",
        "dc VRAMP 0 1 0.001",
        "meas dc trip_v find v(rbl) when v(xsense.sb)=v(xsense.s) cross=1",
        ".endc",
        ".end",
        "",
    ])


def decision_deck(header, netlist, temp, trip_v, tolerance=TOLERANCES[0]):
    """The deciding column alone, cell 0 reading a 0 over 15 cells holding 1, with RWL, PREB and
    SAE from sources. SAE is moved by bisection between 2 ns before and 4 ns after RBL crosses
    the latch's trip, and the earliest SAE that still reads the 0 is the latch's own decision."""
    lines = [
        "* sense latch decision on its column",
        f".include {header}",
        f".temp {temp}",
        f".include {netlist}",
        ".param tsae=40n",
        ".csparam vddc={vdd}",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        "VWWL wwl 0 0",
        "VRWLO rwloff 0 0",
        "VWBL wbl 0 0",
        "VWBLB wblb 0 {vdd}",
        "VPREB preb_src 0 pwl(0 0 5n 0 6n {vdd})",
        "VRWL rwl_src 0 pwl(0 0 7n 0 8n {vdd})",
        "* the delay line's driver gives SAE an edge of about 0.5 ns",
        "VSAE sae_src 0 pwl(0 0 {tsae-0.25n} 0 {tsae+0.25n} {vdd})",
        *[f"R{name} {name}_src {name} 2k" for name in ("preb", "rwl", "sae")],
        "CRWL rwl 0 33f",
        "XSENSE rbl wbl wblb preb sae q vdd vss dabram_sense",
        "CQ q 0 10f",
    ]
    for cell in range(16):
        lines.append(f"XC{cell} wbl wblb rbl wwl {'rwl' if cell == 0 else 'rwloff'} vdd vdd vss dabram_bitcell")
    lines += [".ic v(xc0.q)=0 v(xc0.qb)={vdd} v(rbl)={vdd}"]
    lines += [f".ic v(xc{cell}.q)={{vdd}} v(xc{cell}.qb)=0" for cell in range(1, 16)]
    lines += [
        "* output latch starts at 1, opposite to the 0 read",
        ".ic v(xsense.ql)={vdd} v(xsense.qlb)=0",
        f".option method=gear klu {tolerance}",
        ".save v(rbl) v(sae) v(q)",
        ".control",
        "* a try counts only where Q has resolved, not where it hangs near the middle",
        "let resolved = vddc / 10",
        "let half = vddc / 2",
        f"set tripv = {trip_v:.6g}",
        "tran 10p 50n 0 50p uic",
        "meas tran t_trip when v(rbl)=$tripv fall=1",
        "meas tran q_late find v(q) at=49.9n",
        "set tx = $&t_trip",
        "let late_ok = q_late lt resolved",
        "set lateok = $&late_ok",
        "let x = t_trip + 6n",
        "set pass = $&x",
        "let x = t_trip - 2n",
        "set fail = $&x",
        "set passsae = 0",
        f"repeat {DECISION_STEPS}",
        "  let x = ($pass + $fail) / 2",
        "  set try = $&x",
        "  let x = $try + 8n",
        "  set tstop = $&x",
        "  let x = $try + 7.9n",
        "  set tend = $&x",
        "  alterparam tsae = $try",
        "  reset",
        "  tran 10p $tstop 0 50p uic",
        "  meas tran q_try find v(q) at=$tend",
        "  meas tran t_sae_try when v(sae)=$&half rise=1",
        "  if q_try lt resolved",
        "    set pass = $try",
        "    set passsae = $&t_sae_try",
        "  else",
        "    set fail = $try",
        "  end",
        "end",
        "let decision_late_ok = $lateok",
        "let decision_t_trip = $tx",
        "let decision_t_sae = $passsae",
        "print decision_late_ok decision_t_trip decision_t_sae",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def decision_lag(values):
    """Time from RBL crossing the trip to the earliest SAE that still reads the 0, in ns; negative
    when the latch decides before the trip. A read that fails even with SAE late, or a
    bisection that found no correct SAE, gives no decision."""
    if missing := [name for name in ("decision_late_ok", "decision_t_trip", "decision_t_sae") if name not in values]:
        raise TrimError(f"the decision run printed no {', '.join(missing)}")
    if values["decision_late_ok"] != 1 or values["decision_t_sae"] <= 0:
        raise TrimError("the deciding latch read no 0 in its decision run")
    return (values["decision_t_sae"] - values["decision_t_trip"]) * 1e9


def deck(header, netlist, codes, temp, tolerance=TOLERANCES[0], trip=False, trip_v=None, sweep=False, supply=None):
    """The read deck: CLK reads row 14, then row 15; columns 14 and 15 are whole, row 15 is whole.
    Each code is read in turn in one run, its measures tagged with the code. With trip, the
    margin is taken at trip_v. With sweep, the same circuit only sweeps the deciding latch's
    RBL in DC and prints its trip. A supply other than the run's is set before the first read."""
    if trip and trip_v is None:
        raise TrimError("a read with a margin needs the trip")
    edges = [FIRST_EDGE_NS, FIRST_EDGE_NS + PERIOD_NS]
    end = edges[-1] + PERIOD_NS
    lines = [
        f"* trim read at code {', '.join(f'{code:03b}' for code in codes)}",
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
        lines += [f".param trim{bit}={(codes[0] >> bit) & 1}", *_level(f"TRIM{bit}", f"trim{bit}", f"{{trim{bit}*vdd}}")]

    lines += read_path()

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
            lines += missing_cells(row)
    for (row, column), one in states.items():
        lines.append(f".ic v(xr{row}c{column}.q)={{{one}*vdd}} v(xr{row}c{column}.qb)={{{1 - one}*vdd}}")
    lines += latch_states("xctrl", "xsense")

    # The sweep deck is this netlist, instance for instance and in the same order, so under a
    # fixed seed its latch is the same draw as in the reads. A fixture switch forces the
    # deciding column's RBL with SAE low and adds no load to the reads, which have no switch.
    # The sweep starts from the precharged side and takes one operating point; its 10 mV steps
    # put the crossing within 0.2 mV of a 3 mV sweep.
    if sweep:
        lines += [
            ".csparam vddc={vdd}",
            "VPROBE probe_src 0 {vdd}",
            f"SPROBE rbl{ZERO_COLUMN} probe_src probe_on 0 probe_switch",
            "VPROBEC probe_on 0 1",
            ".model probe_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15",
            f".option method=gear klu {tolerance}",
            ".control",
            "let vdd = vddc",
            "let sweep_high = 0.75 * vdd",
            "let sweep_low = 0.3 * vdd",
            "dc VPROBE $&sweep_high $&sweep_low -10m",
            f"meas dc trip_v find v(xsense{ZERO_COLUMN}.s) when v(xsense{ZERO_COLUMN}.sb)=v(xsense{ZERO_COLUMN}.s)",
            ".endc",
            ".end",
            "",
        ]
        return "\n".join(lines)

    second = edges[1]
    lines += [
        f".option method=gear klu {tolerance}",
        f".save v(vdd) v(clk) v(sae) v(preb) v(rwl{ROW}) v(rbl{ZERO_COLUMN}) v(q{ZERO_COLUMN}) v(q{ONE_COLUMN})",
        f".save v(xsense{ZERO_COLUMN}.s) v(xsense{ZERO_COLUMN}.sb)",
        ".control",
    ]
    if trip:
        lines.append(f"set tripv = {trip_v:.6g}")
    if supply is not None:
        lines += [f"alterparam vdd = {supply:g}", "reset"]
    for index, code in enumerate(codes):
        mark = tag(code)
        if index:
            lines += [f"alterparam trim{bit} = {(code >> bit) & 1}" for bit in range(3)] + ["reset"]
        lines += [
            f"tran 0.05n {end:g}n 0 1n uic",
            f"let half{mark} = v(vdd)[0] / 2",
            f"meas tran t_clk{mark} when v(clk)=$&half{mark} rise=1 from={second - 5}n",
            f"meas tran t_sae{mark} when v(sae)=$&half{mark} rise=1 from={second - 5}n",
            f"meas tran t_preb{mark} when v(preb)=$&half{mark} rise=1 from={second - 5}n",
            f"meas tran t_rwl{mark} when v(rwl{ROW})=$&half{mark} rise=1 from={second - 5}n",
        ]
        if trip:
            lines.append(f"meas tran t_trip{mark} when v(rbl{ZERO_COLUMN})=$tripv fall=1 from={second}n")
        lines += [
            f"meas tran t_q_zero{mark} when v(q{ZERO_COLUMN})=$&half{mark} fall=1 from={second}n",
            f"meas tran t_q_one{mark} when v(q{ONE_COLUMN})=$&half{mark} rise=1 from={second}n",
            f"meas tran q_zero{mark} find v(q{ZERO_COLUMN}) at={end - 1:g}n",
            f"meas tran q_one{mark} find v(q{ONE_COLUMN}) at={end - 1:g}n",
            f"print half{mark}",
        ]
    lines += [".endc", ".end", ""]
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


def simulate_retried(folder, name, build, tolerances=TOLERANCES):
    """Run build(tolerance) at each tolerance in turn until ngspice completes one; a retry's
    files carry the attempt in their name."""
    for attempt, tolerance in enumerate(tolerances):
        try:
            return simulate(folder, name + f"_retry{attempt}" * bool(attempt), build(tolerance))
        except SimulationStopped as error:
            if attempt == len(tolerances) - 1:
                raise
            print(f"{error}; running again with {tolerances[attempt + 1]}")


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")))
    # production trims at 0.8 V; without this the search runs at the run's own supply
    parser.add_argument("--trim-vdd", type=float, default=os.environ.get("SIGNOFF_TRIM_VDD"))
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir) or math.isnan(args.temp):
        raise TrimError("needs a header, a netlist, a folder and a temperature")
    folder = Path(args.dir).resolve()
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()

    # Under mismatch the trip must come from the deciding latch itself, because another instance
    # is another draw, so the whole read circuit is swept in DC in a run of its own, with the same
    # netlist and seed. At nominal a one-instance DC deck gives the same trip and always
    # converges, where the whole trim circuit's operating point was lost at sf, 0 C.
    mismatch = "_mismatch" in header.read_text()
    trips = {}

    def sample_trip(temp):
        return simulate_retried(folder, f"trip_{temp:g}C", lambda tolerance: deck(
            header, netlist, [PRETRIM_CODE], temp, tolerance, sweep=True), SWEEP_TOLERANCES)

    def trip_at(temp):
        if temp not in trips:
            found = sample_trip(temp) if mismatch else simulate(folder, f"trip_{temp:g}C", trip_deck(header, netlist, temp))
            if "trip_v" not in found:
                raise TrimError(f"the sense latch shows no trip at {temp:g} C")
            trips[temp] = found["trip_v"]
        return trips[temp]

    def read_codes(codes, temp=TRIM_TEMP, trip=False, supply=None):
        trip_v = trip_at(temp) if trip else None
        name = "read_" + "_".join(f"{code:03b}" for code in codes) + f"_{temp:g}C" + "_trip" * trip
        values = simulate_retried(folder, name, lambda tolerance: deck(
            header, netlist, codes, temp, tolerance, trip, trip_v, supply=supply))
        if trip_v is not None:
            values["trip_v"] = trip_v
        return {code: report(code, temp, trip, values) for code in codes}

    def report(code, temp, trip, values):
        result = read_result(tagged(values, tag(code)))
        if not trip:
            margin = "trip not taken"
        elif result["margin_ns"] is None:
            margin = f"before the trip at {values['trip_v']:.4f} V"
        else:
            margin = f"{result['margin_ns']:.3f} ns past the trip at {values['trip_v']:.4f} V"
        print(f"code {code:03b} at {temp:g} C: {'correct' if result['correct'] else 'wrong'}, "
              f"SAE {result['sae_ns']:.3f} ns after CLK, {margin}")
        return result

    def read(code):
        return read_codes([code], supply=args.trim_vdd)[code]

    # The decision run holds its own latch, which under mismatch is another draw than the
    # deciding one, so the margin past the decision is taken at nominal only.
    def print_decision(margin_ns):
        if mismatch:
            print("No margin past the latch's decision is taken under mismatch")
            return
        lag = decision_lag(simulate_retried(folder, f"decision_{args.temp:g}C", lambda tolerance: decision_deck(
            header, netlist, args.temp, trip_at(args.temp), tolerance)))
        print(f"decision_lag_ns = {lag:.4f}")
        print(f"decision_margin_ns = {margin_ns - lag:.4f}")

    # The held code is read apart from the search wherever the search ran at other conditions.
    apart = args.temp != TRIM_TEMP or args.trim_vdd is not None

    # Only the reads whose margin is a figure take the trip: the search needs none.
    first, kept, results = search(read)
    # The held code and the pre-trim code are read in one run at the row's temperature, so
    # both margins use one trip and the whole circuit is solved in DC once.
    if not apart:
        print("No margin is taken at the trim temperature itself")
    else:
        codes = [kept, PRETRIM_CODE] if kept not in (None, PRETRIM_CODE) else [PRETRIM_CODE]
        taken = read_codes(codes, args.temp, trip=True)
        pretrim = taken[PRETRIM_CODE]
        if pretrim["margin_ns"] is None:
            print(f"At code {PRETRIM_CODE:03b} SAE fires before RBL reaches the trip")
        else:
            print(f"sense_margin_pretrim_ns = {pretrim['margin_ns']:.4f}")
    if first is None or kept is None:
        print(f"trim_pass = 0")
        print("The part fails trim: " + ("no code reads correctly" if first is None else "no guard step is left above the first correct code"))
        return 0
    held = taken[kept] if apart else results[kept]
    print(f"trim_pass = 1")
    print(f"first_code = {first}")
    print(f"kept_code = {kept}")
    print(f"step_ns = {results[kept]['sae_ns'] - results[first]['sae_ns']:.4f}")
    print(f"held_code_correct = {int(held['correct'])}")
    print(f"preb_lead_ns = {held['preb_lead_ns']:.4f}")
    if held["correct"]:
        print(f"read_access_ns = {held['access_ns']:.4f}")
    if apart:
        if not held["correct"]:
            print(f"The kept code {kept:03b} reads wrongly at {args.temp:g} C")
        elif held["margin_ns"] is None:
            print(f"At the kept code {kept:03b} SAE fires before RBL reaches the trip")
        else:
            print(f"sense_margin_ns = {held['margin_ns']:.4f}")
            print_decision(held["margin_ns"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
