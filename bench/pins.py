#!/usr/bin/env python3
# ============================================================================
# pins.py  setup, hold and minimum cycle at the pins
# ============================================================================
"""Pin timing on the trim read circuit at code 001.

Run by signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_TEMP), or by hand with --header/--netlist/--dir/--temp.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from stimulus import _pwl
from trim import TrimError, deck, simulate_retried

TRIM_CODE       = 0b001
BITS            = 16
ROW, OTHER_ROW  = 15, 14
RAIL            = 0.1

# setup and hold
EDGE_NS         = 10
JUDGE_NS        = 4
RESOLUTION_NS   = 0.02
SETUP_ENDS      = (-6.4, 3.84)
HOLD_ENDS       = (3.84, -6.4)

# minimum cycle
FIRST_EDGE_NS   = 30
LONGEST_NS      = 50
SHORTEST_NS     = 4


class PinError(TrimError):
    """A search that gives no figure: its ends do not bracket, or a run is not judged."""


# ----------------------------------------------------------------------------
# circuit
# ----------------------------------------------------------------------------
SOURCE = re.compile(r"V(CLK|REN|WEN|A\d+|D\d+) ")
OTHER_RAIL = {"0": "{vdd}", "{vdd}": "0", "{0*vdd}": "{1*vdd}", "{1*vdd}": "{0*vdd}"}


def flipped(line):
    """The same .ic line with every node at the other rail."""
    values = re.findall(r"=(\S+)", line)
    if not values or any(value not in OTHER_RAIL for value in values):
        raise PinError(f"can't flip {line!r}")
    return re.sub(r"=(\S+)", lambda match: "=" + OTHER_RAIL[match[1]], line)


def circuit(title, header, netlist, temp, tolerance, sources, set_flops=(), flip_row=False):
    """The trim read circuit at code 001 with its pin sources replaced by `sources` ({pin: pwl}).
    The flops in set_flops start at 1; with flip_row, row 15 starts at the opposite of the
    trim circuit's pattern."""
    lines = deck(header, netlist, [TRIM_CODE], temp, tolerance).split("\n")
    lines = [f"* {title}"] + lines[1:next(index for index, line in enumerate(lines) if line.startswith(".save"))]

    replaced = set()
    for index, line in enumerate(lines):
        if match := SOURCE.match(line):
            pin = match[1]
            if pin not in sources:
                raise PinError(f"no source given for {pin}")
            lines[index] = f"V{pin} {pin.lower()}_src 0 pwl({sources[pin]})"
            replaced.add(pin)
    if missing := set(sources) - replaced:
        raise PinError(f"the trim circuit has no source {', '.join(sorted(missing))}")

    states = {line.split(".")[2]: index for index, line in enumerate(lines)
              if line.startswith(".ic v(xctrl.") and line.count(".") > 2}
    for flop in set_flops:
        if flop not in states:
            raise PinError(f"the trim circuit sets no state of {flop}")
        lines[states[flop]] = flipped(lines[states[flop]])
    # The tie cell starts settled: from uic its output takes about 15 ns to rise at ss, 0 C, and
    # holds every flop in reset until then.
    lines.append(".ic v(xctrl.tie_high)={vdd} v(xctrl.xtie.net1)=0 v(xctrl.xtie.net2)={vdd} v(xctrl.xtie.net3)=0")
    if flip_row:
        cells = [index for index, line in enumerate(lines) if line.startswith(f".ic v(xr{ROW}c")]
        if len(cells) != BITS:
            raise PinError(f"row {ROW} has {len(cells)} cell states")
        for index in cells:
            lines[index] = flipped(lines[index])
    return lines


# ----------------------------------------------------------------------------
# setup and hold
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Output:
    """A judged output. A level must sit at its rail from JUDGE_NS after the edge to the end; a
    one-shot flag must reach its rail within JUDGE_NS, or never leave the low rail. It follows
    the pin's captured value, or its opposite."""

    label: str
    node: str
    one_shot: bool = False
    inverted: bool = False


@dataclass(frozen=True)
class Pin:
    name: str
    node: str
    outputs: tuple
    levels: dict
    flop: str = None


ADDRESS_BIT, DATA_BIT = 0, 15
STILL = {"REN": 0, "WEN": 0, "A0": 1, "A1": 1, "A2": 1, "A3": 1} | {f"D{bit}": 0 for bit in range(BITS)}

# The WEN pin is judged with REN high, where it also decides between a write and a read, and
# with D15 opposite to DQ15, so a data clock that opens shows on DQ15.
PINS = {
    "a": Pin("A0", "a0", (Output("aq", f"aq{ADDRESS_BIT}"),), STILL, flop=f"xaq{ADDRESS_BIT}"),
    "d": Pin(f"D{DATA_BIT}", f"d{DATA_BIT}", (Output("dq", f"dq{DATA_BIT}"),), STILL | {"WEN": 1},
             flop=f"xdq{DATA_BIT}"),
    "ren": Pin("REN", "ren", (Output("read_flag", "xctrl.read_flag", one_shot=True),), STILL),
    "wen": Pin("WEN", "wen", (Output("write_flag", "xctrl.write_flag", one_shot=True),
                              Output("read_flag", "xctrl.read_flag", one_shot=True, inverted=True),
                              Output("dq", f"dq{DATA_BIT}")), STILL | {"REN": 1, f"D{DATA_BIT}": 1}),
}


def source(level, changes=()):
    """PWL points in units of vdd; each change is (midpoint in ns, level) with a 1 ns ramp."""
    return _pwl(level, [(time - 0.5, new) for time, new in changes])


def capture_deck(header, netlist, temp, tolerance, pin, check, value, offset):
    """One capture at the CLK edge: the pin moves `offset` ns from the edge, to `value` for a
    setup check and away from it for a hold check. The flop starts at the other value."""
    moved = max(offset, 0)
    end = EDGE_NS + moved + JUDGE_NS + 2
    settled = EDGE_NS + moved + JUDGE_NS
    sources = {name: source(level) for name, level in pin.levels.items()}
    sources["CLK"] = source(0, [(EDGE_NS, 1)])
    if check == "setup":
        sources[pin.name] = source(1 - value, [(EDGE_NS + offset, value)])
    else:
        sources[pin.name] = source(value, [(EDGE_NS + offset, 1 - value)])
    set_flops = [pin.flop] if pin.flop and value == 0 else []

    lines = circuit(f"{pin.name} {check}, capturing {value}, pin {offset:+g} ns from CLK",
                    header, netlist, temp, tolerance, sources, set_flops)
    lines += [
        f".save v(vdd) v(clk) v({pin.node}) " + " ".join(f"v({output.node})" for output in pin.outputs),
        ".control",
        f"tran 0.01n {end:g}n 0 0.1n uic",
        "let supply = v(vdd)[0]",
        "let half = supply / 2",
        "meas tran t_clk when v(clk)=$&half rise=1 from=1n",
        f"meas tran t_pin when v({pin.node})=$&half cross=1 from=1n",
    ]
    for output in pin.outputs:
        if output.one_shot:
            lines += [f"meas tran {output.label}_peak max v({output.node}) from={EDGE_NS}n to={EDGE_NS + JUDGE_NS}n",
                      f"meas tran {output.label}_top max v({output.node}) from={EDGE_NS}n to={end:g}n"]
        else:
            lines += [f"meas tran {output.label}_low min v({output.node}) from={settled:g}n to={end:g}n",
                      f"meas tran {output.label}_high max v({output.node}) from={settled:g}n to={end:g}n"]
    lines += ["print supply", ".endc", ".end", ""]
    return "\n".join(lines)


def need(values, names):
    if missing := [name for name in names if name not in values]:
        raise PinError(f"the run printed no {', '.join(missing)}")


def captured(values, pin, value):
    """Whether every output of the pin took the value right."""
    need(values, ["supply"])
    high, low = (1 - RAIL) * values["supply"], RAIL * values["supply"]
    right = True
    for output in pin.outputs:
        expected = 1 - value if output.inverted else value
        if output.one_shot:
            need(values, [f"{output.label}_peak", f"{output.label}_top"])
            right &= values[f"{output.label}_peak"] > high if expected else values[f"{output.label}_top"] < low
        else:
            need(values, [f"{output.label}_low", f"{output.label}_high"])
            right &= values[f"{output.label}_low"] > high if expected else values[f"{output.label}_high"] < low
    return right


def pin_offset_ns(values):
    """The pin's 50 % crossing less CLK's, in ns."""
    need(values, ["t_pin", "t_clk"])
    return (values["t_pin"] - values["t_clk"]) * 1e9


def bisect(right_at, passing, failing, resolution=RESOLUTION_NS):
    """The pin offset of the passing end once the ends are `resolution` apart. right_at(offset)
    -> (right, pin offset) runs one capture; the given ends must bracket a pass and a fail."""
    right, best = right_at(passing)
    if not right:
        raise PinError(f"the end at {passing:g} ns is not captured right")
    if right_at(failing)[0]:
        raise PinError(f"the end at {failing:g} ns is captured right too")
    while abs(failing - passing) > resolution * (1 + 1e-9):
        middle = (passing + failing) / 2
        right, offset = right_at(middle)
        if right:
            passing, best = middle, offset
        else:
            failing = middle
    return best


def worst(first, second):
    return max(first, second)


# ----------------------------------------------------------------------------
# minimum cycle
# ----------------------------------------------------------------------------
# Row 15 starts at the opposite of this word, so the write flips every cell. Row 14 holds the
# opposite of columns 14 and 15, so each of those columns reads a 0 and then a 1, or the other way.
WORD = sum(((column + ROW) & 1) << column for column in range(BITS))
LAST_READ = {14: 0, 15: 1}
CYCLES = [("write", ROW), ("read", ROW), ("read", OTHER_ROW)]


def cycle_deck(header, netlist, temp, tolerance, period):
    """Write row 15, read it and read row 14 at the given period; the pins move half a period
    ahead of each edge, and each read is judged at the following edge."""
    edges = [FIRST_EDGE_NS + index * period for index in range(len(CYCLES))]
    after = edges[-1] + period
    changes = {name: [] for name in ["REN", "WEN", *[f"A{bit}" for bit in range(4)], *[f"D{bit}" for bit in range(BITS)]]}
    for (kind, row), edge in zip(CYCLES, edges):
        change = edge - period / 2 if edge > edges[0] else 0
        changes["REN"].append((change, int(kind == "read")))
        changes["WEN"].append((change, int(kind == "write")))
        changes.update({f"A{bit}": changes[f"A{bit}"] + [(change, (row >> bit) & 1)] for bit in range(4)})
        if kind == "write":
            changes.update({f"D{bit}": changes[f"D{bit}"] + [(change, (WORD >> bit) & 1)] for bit in range(BITS)})
    changes["REN"].append((after - period / 2, 0))
    sources = {name: source(moves[0][1], moves[1:]) for name, moves in changes.items()}
    sources["CLK"] = source(0, [move for edge in edges for move in ((edge, 1), (edge + period / 2, 0))])

    lines = circuit(f"write row {ROW}, read rows {ROW} and {OTHER_ROW}, {period} ns period",
                    header, netlist, temp, tolerance, sources, flip_row=True)
    lines += [
        ".save v(vdd) v(clk) v(preb) v(wwlen) v(rwlen) v(sae) v(xctrl.restore_end) "
        + " ".join(f"v(q{bit}) v(rbl{bit})" for bit in range(BITS)),
        ".control",
        f"tran 0.05n {after + 1:g}n 0 1n uic",
        "let supply = v(vdd)[0]",
        "let half = supply / 2",
        f"meas tran t_write_clk when v(clk)=$&half rise=1 from={edges[0] - 5:g}n",
        f"meas tran t_write_rest when v(xctrl.restore_end)=$&half fall=1 from={edges[0]:g}n",
    ]
    for mark, time in (("first", edges[2]), ("second", after)):
        lines.append(f"meas tran preb_{mark} find v(preb) at={time:g}n")
        lines += [f"meas tran rbl{bit}_{mark} find v(rbl{bit}) at={time:g}n" for bit in range(BITS)]
    lines += [f"meas tran q{bit}_first find v(q{bit}) at={edges[2]:g}n" for bit in range(BITS)]
    lines += [f"meas tran q{bit}_second find v(q{bit}) at={after:g}n" for bit in LAST_READ]
    lines += ["print supply", ".endc", ".end", ""]
    return "\n".join(lines)


def cycle_faults(values):
    """What went wrong in one cycle run, an empty list when every read was right and the
    precharge was back before each following edge."""
    need(values, ["supply", "preb_first", "preb_second"]
         + [f"{name}{bit}_first" for name in ("q", "rbl") for bit in range(BITS)]
         + [f"rbl{bit}_second" for bit in range(BITS)] + [f"q{bit}_second" for bit in LAST_READ])
    supply = values["supply"]
    faults = []
    for bit in range(BITS):
        if (values[f"q{bit}_first"] > supply / 2) != bool((WORD >> bit) & 1):
            faults.append(f"Q{bit} of row {ROW}")
    for bit, one in LAST_READ.items():
        if (values[f"q{bit}_second"] > supply / 2) != bool(one):
            faults.append(f"Q{bit} of row {OTHER_ROW}")
    for mark in ("first", "second"):
        if values[f"preb_{mark}"] > RAIL * supply:
            faults.append(f"PREB high at the {mark} check")
        if low := [bit for bit in range(BITS) if values[f"rbl{bit}_{mark}"] < (1 - RAIL) * supply]:
            faults.append(f"RBL{','.join(map(str, low))} low at the {mark} check")
    return faults


def write_recovery_ns(values):
    """CLK to the write one-shot's delay chain back at rest. Another write edge that comes
    earlier finds the chain still high and is cleared at once."""
    need(values, ["t_write_clk", "t_write_rest"])
    return (values["t_write_rest"] - values["t_write_clk"]) * 1e9


def shortest_period(right_at, longest=LONGEST_NS, shortest=SHORTEST_NS):
    """The shortest whole period in ns at which right_at(period) holds, by bisection."""
    if not right_at(longest):
        raise PinError(f"the cycle fails at {longest} ns")
    if right_at(shortest):
        raise PinError(f"the cycle passes at {shortest} ns")
    passing, failing = longest, shortest
    while passing - failing > 1:
        middle = (passing + failing) // 2
        if right_at(middle):
            passing = middle
        else:
            failing = middle
    return passing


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
        raise PinError("needs a header, a netlist, a folder and a temperature")
    folder = Path(args.dir).resolve()
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    figures = {}

    # setup and hold of each pin, both captured values
    for key, pin in PINS.items():
        for check, ends in (("setup", SETUP_ENDS), ("hold", HOLD_ENDS)):
            found = []
            for value in (1, 0):
                runs = []

                def right_at(offset):
                    name = f"{key}_{check}_{value}_{len(runs):02d}"
                    runs.append(offset)
                    values = simulate_retried(folder, name, lambda tolerance: capture_deck(
                        header, netlist, args.temp, tolerance, pin, check, value, offset))
                    return captured(values, pin, value), pin_offset_ns(values)

                offset = bisect(right_at, *ends)
                found.append(-offset if check == "setup" else offset)
                print(f"{pin.name} {check}, capturing {value}: {found[-1]:.3f} ns at the pins, {len(runs)} runs")
            figures[f"{check}_{key}_ns"] = worst(*found)

    # minimum cycle
    cycles = {}

    def cycle_right(period):
        values = cycles[period] = simulate_retried(folder, f"cycle_{period}ns", lambda tolerance: cycle_deck(
            header, netlist, args.temp, tolerance, period))
        faults = cycle_faults(values)
        print(f"cycle at {period} ns: " + ("right" if not faults else "wrong, " + "; ".join(faults)))
        return not faults

    figures["min_cycle_ns"] = shortest_period(cycle_right)
    figures["write_recovery_ns"] = write_recovery_ns(cycles[LONGEST_NS])

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name != "min_cycle_ns" else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TrimError as error:
        print(f"pins: {error}", file=sys.stderr)
        sys.exit(1)
