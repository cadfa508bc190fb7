# ============================================================================
# blocks.py  block decks that set the timed model's parameters
# ============================================================================
"""Decks for the model bench. Each holds one block with its next stage as load, includes the
run's header and netlist, and prints its figures as 'name = number'."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from stimulus import latch_states  # noqa: E402
from trim import _level, _pin, _pulse_source, missing_cells, read_path  # noqa: E402

BITS = 16
ROW = 15
PERIOD_NS = 50
WRITE_EDGE_NS, READ_EDGE_NS = 30, 80
# the clock stops after the read; the idle current of the last microsecond is checked against
# the one before it, as in the standby bench
END_NS = 5000


def _head(title, header, netlist):
    return [f"* {title}", f".include {header}", f".include {netlist}", "VSS vss 0 0"]


def adapted(path, header, netlist):
    """A plain bench deck of the project with the run's header and netlist in place of its own
    includes and supply parameter."""
    lines = Path(path).read_text().split("\n")
    kept = [line for line in lines[1:] if not re.match(r"\.include\s+\.\./spice/|\.param\s+vdd\s*=", line)]
    if len(kept) == len(lines) - 1:
        raise ValueError(f"{path} includes no cell of the project")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *kept])


def without_lead(text):
    """The sense deck with its bisection of the latch lead cut to no step and lead_ns left unprinted: the
    model takes SAE to Q and the two reads from it, and the eight bisection runs cost about 20 s."""
    lines = text.split("\n")
    steps = [index for index, line in enumerate(lines) if line.strip() == "repeat 8"]
    printed = [index for index, line in enumerate(lines) if line.startswith('echo "lead_ns =')]
    if len(steps) != 1 or len(printed) != 1:
        raise ValueError("the sense deck has no single lead bisection to cut")
    lines[steps[0]] = "repeat 0"
    del lines[printed[0]]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# control: CLK to RWLEN and RWLEN to RWL, energy and idle current
# ----------------------------------------------------------------------------
def control(header, netlist):
    """Control with the decoder, the delay line at code 000 and the 16 sense and write columns
    as its load; rows carry their line loads and no cells. A write of row 15 at the first edge,
    a read of it at the second, then the clock stops."""
    lines = _head("model block: control, decoder, delay line and columns", header, netlist)
    lines += [
        "VDD vdd 0 {vdd}",
        *_pulse_source("CLK", "clk", [WRITE_EDGE_NS, READ_EDGE_NS], PERIOD_NS / 2),
        f"VWEN wen_src 0 pwl(0 {{vdd}} {READ_EDGE_NS - 25}n {{vdd}} {READ_EDGE_NS - 24}n 0)", *_pin("WEN", "wen"),
        f"VREN ren_src 0 pwl(0 0 {READ_EDGE_NS - 25}n 0 {READ_EDGE_NS - 24}n {{vdd}})", *_pin("REN", "ren"),
    ]
    for bit in range(4):
        lines += _level(f"A{bit}", f"a{bit}", "{vdd}")
    for bit in range(BITS):
        lines += _level(f"D{bit}", f"d{bit}", "{vdd}")
    for bit in range(3):
        lines += _level(f"TRIM{bit}", f"trim{bit}", "0")
    lines += read_path()
    for row in range(16):
        lines += missing_cells(row)
    # the output latches start at 0, so that the read of 1s toggles every Q
    lines += latch_states("xctrl")
    lines += [f".ic v(xsense{bit}.ql)={{vdd}} v(xsense{bit}.qlb)=0" for bit in range(BITS)]
    write, read = WRITE_EDGE_NS, READ_EDGE_NS
    lines += [
        ".option method=gear reltol=5e-4 rshunt=1e12 klu",
        f".save v(clk) v(rwlen) v(rwl{ROW}) i(VDD)",
        ".control",
        f"tran 0.05n {END_NS}n 0 20n uic",
        "let half = vecmax(v(clk)) / 2",
        f"meas tran t_clk when v(clk)=$&half rise=1 from={read - 5}n",
        f"meas tran t_rwlen when v(rwlen)=$&half rise=1 from={read - 5}n",
        f"meas tran t_rwl when v(rwl{ROW})=$&half rise=1 from={read - 5}n",
        f"meas tran q_write integ i(VDD) from={write - 5}n to={read - 5}n",
        f"meas tran q_read integ i(VDD) from={read - 5}n to={read + PERIOD_NS - 5}n",
        f"meas tran i_idle avg i(VDD) from={END_NS - 1000}n to={END_NS}n",
        f"meas tran i_idle_early avg i(VDD) from={END_NS - 2000}n to={END_NS - 1000}n",
        "let t_clk_rwlen_ns = (t_rwlen - t_clk) * 1e9",
        "let t_rwlen_rwl_ns = (t_rwl - t_rwlen) * 1e9",
        "let e_write_control_pj = -q_write * half * 2e12",
        "let e_read_control_pj = -q_read * half * 2e12",
        "let i_idle_control_na = -i_idle * 1e9",
        "let i_idle_control_early_na = -i_idle_early * 1e9",
        "print t_clk_rwlen_ns t_rwlen_rwl_ns e_write_control_pj e_read_control_pj i_idle_control_na i_idle_control_early_na",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# delay line: START to SAE at each code
# ----------------------------------------------------------------------------
def delay_line(header, netlist):
    """The delay line driving the 16 sense columns' SAE and its stub, START through 2 kOhm
    with a 1 ns edge; each code is one transient of the same run."""
    lines = _head("model block: delay line into the sense columns", header, netlist)
    lines += [
        "VDD vdd 0 {vdd}",
        "VSTART start_src 0 pwl(0 0 2n 0 3n {vdd})",
        "RSTART start_src start 2k",
        "CSTART start 0 3f",
        "VPREB preb 0 {vdd}",
    ]
    for bit in range(3):
        lines += [f".param trim{bit}=0", f"VTRIM{bit} trim{bit} 0 {{trim{bit}*vdd}}"]
    lines += ["XDLY start trim0 trim1 trim2 sae vdd vss dabram_sedelay", "CSAE sae 0 2f"]
    for bit in range(BITS):
        lines += [f"XSENSE{bit} rbl{bit} vss vss preb sae q{bit} vdd vss dabram_sense", f"CQ{bit} q{bit} 0 10f"]
    lines += [f".ic v(xsense{bit}.ql)=0 v(xsense{bit}.qlb)={{vdd}}" for bit in range(BITS)]
    lines += [".option method=gear reltol=5e-4", ".save v(start) v(sae)", ".control"]
    for code in range(8):
        if code:
            lines += [f"alterparam trim{bit} = {(code >> bit) & 1}" for bit in range(3)] + ["reset"]
        lines += [
            "tran 0.05n 45n 0 1n uic",
            f"let half{code} = vecmax(v(start)) / 2",
            f"meas tran start{code} when v(start)=$&half{code} rise=1 from=1.5n",
            f"meas tran sae{code} when v(sae)=$&half{code} rise=1 from=1.5n",
            f"let t_start_sae{code}_ns = (sae{code} - start{code}) * 1e9",
            f"print t_start_sae{code}_ns",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# one column: energy of a read and a write, idle current of the cells
# ----------------------------------------------------------------------------
def column(header, netlist):
    """One column of 16 cells with its sense column and write driver, the controls from
    sources through 2 kOhm. Cell 0 reads a 0, cell 1 a 1, then D flips and cell 0 is
    written. The cells run from their own supply."""
    lines = _head("model block: one column, read and write energy", header, netlist)
    lines += [
        "VDD vdd 0 {vdd}",
        "VDDA vdda 0 {vdd}",
        "VRWLO rwloff 0 0",
        "VWWLO wwloff 0 0",
        "VPREB preb_src 0 pwl(0 0 2.5n 0 3.5n {vdd} 13n {vdd} 14n 0 22.5n 0 23.5n {vdd} 33n {vdd} 34n 0)",
        "VRWL0 rwl0_src 0 pwl(0 0 4n 0 5n {vdd} 11n {vdd} 12n 0)",
        "VRWL1 rwl1_src 0 pwl(0 0 24n 0 25n {vdd} 31n {vdd} 32n 0)",
        "VSAE sae_src 0 pwl(0 0 9.5n 0 10.5n {vdd} 12.5n {vdd} 13.5n 0 29.5n 0 30.5n {vdd} 32.5n {vdd} 33.5n 0)",
        "VD d_src 0 pwl(0 0 42n 0 43n {vdd})",
        "VWWL0 wwl0_src 0 pwl(0 0 44n 0 45n {vdd} 49n {vdd} 50n 0)",
    ]
    for name in ("preb", "rwl0", "rwl1", "sae", "d", "wwl0"):
        lines += [f"R{name} {name}_src {name} 2k"]
    lines += ["XWDRV d wbl wblb vdd vss dabram_wdrv", "XSENSE rbl wbl wblb preb sae q vdd vss dabram_sense", "CQ q 0 10f"]
    for cell in range(16):
        rwl = f"rwl{cell}" if cell < 2 else "rwloff"
        wwl = "wwl0" if cell == 0 else "wwloff"
        lines.append(f"XC{cell} wbl wblb rbl {wwl} {rwl} vdda vdda vss dabram_bitcell")
    lines += [".ic v(xc0.q)=0 v(xc0.qb)={vdd}"]
    lines += [f".ic v(xc{cell}.q)={{vdd}} v(xc{cell}.qb)=0" for cell in range(1, 16)]
    lines += [".ic v(xsense.ql)=0 v(xsense.qlb)={vdd}"]
    lines += [
        ".option method=gear reltol=5e-4 rshunt=1e12 klu",
        ".save v(q) v(xc0.q) i(VDD) i(VDDA)",
        ".control",
        "tran 0.05n 1000n 0 5n uic",
        "let vs = vecmax(v(q))",
        "meas tran q_read0 integ i(VDD) from=2n to=22n",
        "meas tran qa_read0 integ i(VDDA) from=2n to=22n",
        "meas tran q_read1 integ i(VDD) from=22n to=42n",
        "meas tran qa_read1 integ i(VDDA) from=22n to=42n",
        "meas tran q_write integ i(VDD) from=42n to=56n",
        "meas tran qa_write integ i(VDDA) from=42n to=56n",
        "meas tran i_cells avg i(VDDA) from=500n to=1000n",
        "meas tran q_after_read0 find v(q) at=21n",
        "meas tran q_after_read1 find v(q) at=41n",
        "meas tran cell_written find v(xc0.q) at=59n",
        "let e_read0_column_pj = -(q_read0 + qa_read0) * vs * 1e12",
        "let e_read1_column_pj = -(q_read1 + qa_read1) * vs * 1e12",
        "let e_write_column_pj = -(q_write + qa_write) * vs * 1e12",
        "let i_cells_column_na = -i_cells * 1e9",
        "let column_ok = (q_after_read0 lt vs / 2) * (q_after_read1 gt vs / 2) * (cell_written gt vs / 2)",
        "print e_read0_column_pj e_read1_column_pj e_write_column_pj i_cells_column_na column_ok",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)
