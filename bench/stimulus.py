# ============================================================================
# stimulus.py  cycle-based pin stimulus for whole-macro benches
# ============================================================================
"""Pin waveforms of the macro as ngspice sources behind 2 kOhm, from a list of cycles."""

from dataclasses import dataclass, field

PERIOD_NS = 50
FIRST_EDGE_NS = 30
EDGE_NS = 1
SETUP_NS = 25
BITS = 16
ROWS = 16


@dataclass
class Cycle:
    """One clock cycle: a read, a write or an idle cycle, and the clock held low for `pause_ns` before its edge."""

    kind: str
    address: int = 0
    word: int = 0
    pause_ns: float = 0
    expect: int = None


@dataclass
class Plan:
    cycles: list
    trim: int
    edges: list = field(default_factory=list)

    def __post_init__(self):
        time = FIRST_EDGE_NS
        for cycle in self.cycles:
            time += cycle.pause_ns
            self.edges.append(time)
            time += PERIOD_NS

    @property
    def end_ns(self):
        return self.edges[-1] + PERIOD_NS


def _pwl(levels, changes):
    """A PWL in units of vdd from (time_ns, level) changes, each a 1 ns ramp, starting at levels."""
    points, level = [f"0 {{{levels}*vdd}}"], levels
    for time, new in changes:
        if new != level:
            points.append(f"{time:g}n {{{level}*vdd}} {time + EDGE_NS:g}n {{{new}*vdd}}")
            level = new
    return " ".join(points)


def pin_levels(plan):
    """{pin: (initial level, [(time_ns, level)])} for every input of the macro."""
    pins = {name: [] for name in ["REN", "WEN", *[f"A{bit}" for bit in range(4)], *[f"D{bit}" for bit in range(BITS)]]}
    for cycle, edge in zip(plan.cycles, plan.edges):
        change = edge - SETUP_NS
        pins["REN"].append((change, int(cycle.kind == "read")))
        pins["WEN"].append((change, int(cycle.kind == "write")))
        for bit in range(4):
            pins[f"A{bit}"].append((change, (cycle.address >> bit) & 1))
        if cycle.kind == "write":
            for bit in range(BITS):
                pins[f"D{bit}"].append((change, (cycle.word >> bit) & 1))
    return {name: (0, changes) for name, changes in pins.items()}


def clock(plan):
    """CLK: high for half a period after each edge."""
    changes = []
    for edge in plan.edges:
        changes += [(edge - EDGE_NS / 2, 1), (edge + PERIOD_NS / 2 - EDGE_NS / 2, 0)]
    return _pwl(0, changes)


def sources(plan, prefix=""):
    """ngspice lines: each pin's source behind 2 kOhm, the static trim code and the clock."""
    lines = [f"VCLK{prefix} {prefix}clk_src 0 pwl({clock(plan)})", f"RCLK{prefix} {prefix}clk_src {prefix}clk 2k"]
    for name, (start, changes) in pin_levels(plan).items():
        node = prefix + name.lower()
        lines += [f"V{name}{prefix} {node}_src 0 pwl({_pwl(start, changes)})", f"R{name}{prefix} {node}_src {node} 2k"]
    for bit in range(3):
        node = f"{prefix}trim{bit}"
        lines += [f"VTRIM{bit}{prefix} {node}_src 0 {{{(plan.trim >> bit) & 1}*vdd}}", f"RTRIM{bit}{prefix} {node}_src {node} 2k"]
    return lines


def instance(name, prefix="", supplies="vdd vss", cell="dabram"):
    pins = ["clk", *[f"a{bit}" for bit in range(4)], *[f"d{bit}" for bit in range(BITS)], "ren", "wen",
            "trim0", "trim1", "trim2", *[f"q{bit}" for bit in range(BITS)]]
    return f"{name} " + " ".join(prefix + pin for pin in pins) + f" {supplies} {cell}"


def loads(prefix=""):
    return [f"CQ{bit}{prefix} {prefix}q{bit} 0 10f" for bit in range(BITS)]


def cell_states(path, rows):
    """.ic lines that set each bitcell's latch, from {row: word}. Q is the stored bit."""
    lines = []
    for row, word in rows.items():
        for bit in range(BITS):
            one = (word >> bit) & 1
            cell = f"{path}.xr{row}c{bit}"
            lines.append(f".ic v({cell}.q)={{{one}*vdd}} v({cell}.qb)={{{1 - one}*vdd}}")
    return lines


def latch_states(ctrl, senses=None):
    """.ic lines that clear every flop and the clock gate of the control and set each output
    latch of the sense columns. From uic the identical flops otherwise sit near mid-rail
    together and stop the solver at ss (see doc/notes)."""
    flops = [f"xaq{bit}" for bit in range(4)] + [f"xdq{bit}" for bit in range(BITS)] + ["xrf", "xwf"]
    lines = [f".ic v({ctrl}.{flop}.net5)=0 v({ctrl}.{flop}.net1)={{vdd}} v({ctrl}.{flop}.net2)={{vdd}}"
             f" v({ctrl}.{flop}.net6)={{vdd}} v({ctrl}.{flop}.net4)=0" for flop in flops]
    lines.append(f".ic v({ctrl}.xgate.net1)={{vdd}} v({ctrl}.xgate.int_gate)=0")
    # The tie cell's own start from zero takes about 16 ns at ss, 0 C, and every flop's reset
    # input crosses its threshold on the way; its output starts high as in the running macro.
    lines.append(f".ic v({ctrl}.tie_high)={{vdd}} v({ctrl}.xtie.net2)={{vdd}} v({ctrl}.xtie.net3)=0")
    if senses:
        lines += [f".ic v({senses}{bit}.ql)=0 v({senses}{bit}.qlb)={{vdd}}" for bit in range(BITS)]
    return lines


def stored_words(start, cycles):
    """{row: word} held by every row after the cycles, from the rows' starting words."""
    if sorted(start) != list(range(ROWS)):
        raise ValueError("the starting words must name every row once")
    words = dict(start)
    for cycle in cycles:
        if cycle.kind == "write":
            words[cycle.address] = cycle.word
    return words


def cell_check(path, words, at_ns):
    """The .save nodes and the control lines that count every bitcell whose Q differs from
    `words` at `at_ns`. Each cell has its own measure, and only a cell whose measure
    succeeded and whose level is right counts as held, so a lost measure shows as a flip."""
    nodes = [f"v({path}.xr{row}c{bit}.q)" for row in range(ROWS) for bit in range(BITS)]
    lines = ["let cells_held = 0"]
    for row in range(ROWS):
        for bit in range(BITS):
            one = (words[row] >> bit) & 1
            name = f"cell_r{row}c{bit}"
            lines += [
                f"meas tran {name} find v({path}.xr{row}c{bit}.q) at={at_ns:g}n",
                f"if {name} {'gt' if one else 'lt'} half",
                "  let cells_held = cells_held + 1",
                "end",
            ]
    lines += [f"let cells_flipped = {ROWS * BITS} - cells_held", "print cells_flipped"]
    return nodes, lines
