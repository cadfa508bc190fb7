#!/usr/bin/env python3
# ============================================================================
# measure.py  figures taken from the logs of the write and standby benches
# ============================================================================
"""Read the values that a bench deck printed and work out its figure.

    python3 bench/measure.py write   [LOG]
    python3 bench/measure.py standby [LOG]

LOG defaults to $SIGNOFF_DIR/run.log, where signoff leaves the deck's output.
"""

import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BITS = 16
BLOCKS = ("ctrl", "dec", "array", "dly", "col")


class MeasureError(Exception):
    """The log can't give the figure: a value is missing or garbled."""


def read_values(text):
    """{name: float} of the lines 'name = number'; a name printed with no number fails."""
    values = {}
    for name, word in re.findall(r"(?m)^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", text):
        if not re.fullmatch(NUMBER, word):
            raise MeasureError(f"{name} has no value ({word})")
        values[name] = float(word)
    return values


def _need(values, names):
    if missing := [name for name in names if name not in values]:
        raise MeasureError(f"the log has no {', '.join(missing)}")


# ----------------------------------------------------------------------------
# write
# ----------------------------------------------------------------------------
def write_time(values):
    """WWL at 50 % to the slowest of the row's 16 cells crossing, in ns; None when a cell
    did not flip, did not hold the new data after WWL fell, or WWL never fell in the run."""
    _need(values, ["t_wwl_rise", "run_end"] + [f"held_c{column}" for column in range(BITS)])
    held = all(values[f"held_c{column}"] > 0.5 for column in range(BITS))
    crossed = all(f"t_cross_c{column}" in values for column in range(BITS))
    fell = "t_wwl_fall" in values and values["t_wwl_fall"] < values["run_end"]
    if not (held and crossed and fell):
        return None
    slowest = max(values[f"t_cross_c{column}"] for column in range(BITS))
    return (slowest - values["t_wwl_rise"]) * 1e9


# ----------------------------------------------------------------------------
# standby
# ----------------------------------------------------------------------------
SETTLED = 0.05


def standby(values):
    """Total standby current of each data polarity in nA, and the larger one. The last window
    must agree with the one before it within 5 %, or the macro had not settled."""
    totals = {}
    for polarity in ("p", "n"):
        late = [f"{polarity}_{block}_avg" for block in BLOCKS]
        early = [f"{polarity}_{block}_early" for block in BLOCKS]
        _need(values, late + early)
        # a source delivers current out of its positive node, which ngspice gives as negative
        totals[polarity] = -sum(values[name] for name in late) * 1e9
        before = -sum(values[name] for name in early) * 1e9
        if abs(before - totals[polarity]) > SETTLED * abs(totals[polarity]):
            raise MeasureError(f"standby had not settled: {before:.3f} nA, then {totals[polarity]:.3f} nA")
    return totals, max(totals.values())


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("write", "standby"):
        raise MeasureError("usage: measure.py write|standby [LOG]")
    log = Path(argv[2]) if len(argv) == 3 else Path(os.environ.get("SIGNOFF_DIR", ""), "run.log")
    if not log.is_file():
        raise MeasureError(f"there is no log {log}")
    values = read_values(log.read_text(errors="replace"))
    if argv[1] == "write":
        figure = write_time(values)
        if figure is None:
            print("The row was not written: a cell did not flip or did not hold its new data after WWL fell")
        else:
            print(f"write_time_ns = {figure:.4f}")
    else:
        totals, worst = standby(values)
        print(f"standby_ones_na = {totals['p']:.4f}")
        print(f"standby_zeros_na = {totals['n']:.4f}")
        print(f"standby_na = {worst:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
