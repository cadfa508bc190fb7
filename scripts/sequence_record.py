#!/usr/bin/env python3
# ============================================================================
# sequence_record.py  table of the random-sequence runs
# ============================================================================
"""Write doc/random-sequence.rst from the run folders of `make random-sequence`.

    python3 scripts/sequence_record.py [SPEC_FOLDER] [--out FILE] [--corners tt,ss,...]
"""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from measure import MeasureError, read_values  # noqa: E402
from stimulus import BITS  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
COMMAND = "signoff sim records/random_sequence.toml sequence --corner tt,ss,ff,sf,fs -j 5 --out build/random-sequence"
HEADER = ("sequence_seed", "cycles", "bits_checked", "planned_ns")
READ = re.compile(r"(?m)^read cycle (\d+) address (\d+) expect (\d+) word (\S+) lost (\S+)\s*$")
STOP = re.compile(r"(?im)^.*timestep too small.*$")
CONDITIONS = re.compile(r"(?m)^Circuit: \* run at [a-z]+, ([-\d.]+) v, ([-\d.]+) c")
# The last time point may fall short of the planned end by less than a step.
REACHED_NS = 0.5
# The deck checks the cells this long before the planned end.
CHECK_NS = 1


@dataclass
class Read:
    cycle: int
    address: int
    expect: int
    word: int
    lost: int

    @property
    def right(self):
        return BITS - bin(self.word ^ self.expect).count("1")


@dataclass
class Run:
    corner: str
    seed: int
    cycles: int
    checked: int
    planned_ns: float
    reached_ns: float = None
    right: int = None
    flipped: int = None
    reads: list = field(default_factory=list)
    stop: str = ""
    conditions: str = "none"

    @property
    def finished(self):
        return (self.reached_ns is not None and self.reached_ns >= self.planned_ns - REACHED_NS
                and self.right is not None and self.flipped is not None)

    @property
    def verdict(self):
        if not self.finished:
            return "stopped"
        return "pass" if self.right == self.checked and self.flipped == 0 else "fail"

    @property
    def misses(self):
        return [read for read in self.reads if read.lost or read.word != read.expect]


def _number(text, name, log):
    try:
        return round(float(text))
    except ValueError:
        raise MeasureError(f"{log} gives {name} as {text}") from None


def parse(corner, text, log="the log"):
    """One corner's run from its log. A log without the deck's opening figures, or with a
    garbled value, fails; a run that ends early is kept as stopped."""
    values = read_values(text)
    if missing := [name for name in HEADER if name not in values]:
        raise MeasureError(f"{log} gives no {', '.join(missing)}, so it is no run of the sequence deck")
    run = Run(corner, round(values["sequence_seed"]), round(values["cycles"]), round(values["bits_checked"]),
              values["planned_ns"], values.get("reached_ns"))
    if "bits_ok" in values:
        run.right = round(values["bits_ok"])
    if "cells_flipped" in values:
        run.flipped = round(values["cells_flipped"])
    for cycle, address, expect, word, lost in READ.findall(text):
        run.reads.append(Read(int(cycle), int(address), int(expect), _number(word, "a word", log), _number(lost, "a lost count", log)))
    if stop := STOP.search(text):
        run.stop = stop[0].strip()
    if conditions := CONDITIONS.search(text):
        run.conditions = f"{float(conditions[1]):g} V, {float(conditions[2]):g} C"

    # the deck's own count against its reads
    if run.finished and len(run.reads) * BITS != run.checked:
        raise MeasureError(f"{log} shows {len(run.reads)} reads for {run.checked} bits checked")
    if run.finished and not any(read.lost for read in run.reads):
        if (right := sum(read.right for read in run.reads)) != run.right:
            raise MeasureError(f"{log} gives bits_ok = {run.right}, but its reads hold {right}")
    return run


def runs(folder, corners=CORNERS):
    """{corner: Run} from the bench's run folders, one for each corner. A corner without a
    log, or a folder of no known corner, fails."""
    if not folder.is_dir():
        raise MeasureError(f"no run folders in {folder}")
    found = {}
    for place in sorted(path for path in folder.iterdir() if path.is_dir()):
        if place.name not in CORNERS:
            raise MeasureError(f"unknown run folder {place.name}")
        log = place / "run.log"
        if not log.is_file():
            raise MeasureError(f"{place} holds no run.log")
        found[place.name] = parse(place.name, log.read_text(errors="replace"), log)
    if missing := [corner for corner in corners if corner not in found]:
        raise MeasureError(f"no run of {', '.join(missing)} in {folder}")
    if extra := [corner for corner in found if corner not in corners]:
        raise MeasureError(f"runs of {', '.join(extra)} in {folder} were not asked for")
    seeds = {(run.seed, run.cycles, run.checked) for run in found.values()}
    if len(seeds) > 1:
        raise MeasureError(f"the runs in {folder} are of different sequences")
    return {corner: found[corner] for corner in corners}


def _cell(value):
    return "none" if value is None else str(value)


def _flipped(run):
    # A run that stopped before the end lost every cell measure, and the deck counts each as a flip.
    if run.verdict == "stopped" and (run.reached_ns is None or run.reached_ns < run.planned_ns - CHECK_NS):
        return "not reached"
    return _cell(run.flipped)


def _word(read):
    return "lost" if read.lost else f"{read.word:04X}"


def table(found, commit, command=COMMAND):
    first = next(iter(found.values()))
    passed = [corner for corner, run in found.items() if run.verdict == "pass"]
    lines = [
        f".. Generated by scripts/sequence_record.py from the runs of `{command}` on commit {commit}; edit the script, not this file.",
        "",
        "Random sequence of the whole macro",
        "==================================",
        "",
        f"The whole macro ran {first.cycles} seeded random cycles (seed {first.seed}) at the trim code that the trim search",
        "keeps, with the drawn leaves extracted, every pin driven through 2 kOhm with 1 ns edges, 10 fF on each Q and a",
        "50 ns clock. The sequence contains reads, writes, idle cycles and a clock pause, reads of different rows back to",
        "back and a read right after a write of the same row. Every row starts from its own word (row N holds N in",
        "each hex digit), and each read is compared bit by bit with the word that its row holds from that start and",
        "the writes before it. At the end every cell of the array is compared with the word its row should hold.",
        f"The runs were made by `{command}` on commit {commit}.",
        "",
        f"The sequence read back every bit right and left no cell flipped at {len(passed)} of {len(found)} corners.",
        "",
        "1 Results",
        "---------",
        "",
        "The following table gives, for each corner, the bits checked and read right and the cells found flipped at the end.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Supply, temperature",
        "     - Verdict",
        "     - Bits checked",
        "     - Bits right",
        "     - Cells flipped",
    ]
    for corner, run in found.items():
        lines += [f"   * - {corner}", f"     - {run.conditions}", f"     - {run.verdict}", f"     - {run.checked}",
                  f"     - {_cell(run.right)}", f"     - {_flipped(run)}"]

    stopped = [run for run in found.values() if run.verdict == "stopped"]
    if stopped:
        lines += ["", "The runs below ended before the end of the sequence, so their counts are partial or missing.", ""]
        for run in stopped:
            reached = "no time point" if run.reached_ns is None else f"{run.reached_ns:g} ns of {run.planned_ns:g} ns"
            lines.append(f"- {run.corner}: reached {reached}" + (f" (ngspice printed ``{run.stop}``)" if run.stop else "") + ".")

    lines += ["", "2 Misses", "--------", ""]
    misses = [(corner, read) for corner, run in found.items() for read in run.misses]
    if not misses:
        lines.append("No checked read returned a wrong or lost bit.")
    else:
        lines += [
            "The following table gives every read that returned a wrong or lost bit (words in hex).",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Corner",
            "     - Cycle",
            "     - Address",
            "     - Expected",
            "     - Read",
        ]
        for corner, read in misses:
            lines += [f"   * - {corner}", f"     - {read.cycle}", f"     - {read.address}",
                      f"     - {read.expect:04X}", f"     - {_word(read)}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the random-sequence record from its run folders.")
    parser.add_argument("folder", nargs="?", type=Path, default=ROOT / "build/random-sequence/spec")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/random-sequence.rst")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--command", default=COMMAND)
    parser.add_argument("--commit")
    options = parser.parse_args(argv)
    commit = options.commit or subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                                              capture_output=True, text=True, cwd=ROOT).stdout.strip()
    found = runs(options.folder / "sequence", tuple(options.corners.split(",")))
    options.out.write_text(table(found, commit, options.command))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"sequence_record: {error}", file=sys.stderr)
        sys.exit(1)
