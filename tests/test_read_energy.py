# ============================================================================
# test_read_energy.py  read energy split by block supply
# ============================================================================
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "spice"))
import gen_decks  # noqa: E402
import gen_top  # noqa: E402

# 0.8 V on each load over the 50 ns window
LOADS = {"ctrl": "1meg", "dec": "2meg", "array": "4meg", "dly": "500k", "col": "250k"}
SHARES = {"ctrl": 0.032, "dec": 0.016, "array": 0.008, "dly": 0.064, "col": 0.128}


def block_ports():
    text = gen_top.netlist()
    body = text[text.index(".subckt dabram_blocks"):text.index("\n\n", text.index(".subckt dabram_blocks"))]
    return re.sub(r"\n\+", " ", body).split()[2:]


def stand_in(stuck=None):
    """dabram_blocks with a resistor on each supply and every Q falling at 90 ns, except `stuck`."""
    lines = [".subckt dabram_blocks " + " ".join(block_ports())]
    lines += [f"R{block.upper()} VDD_{block.upper()} VSS {load}" for block, load in LOADS.items()]
    for bit in range(gen_decks.BITS):
        low = 0.8 if bit == stuck else 0
        lines.append(f"BQ{bit} Q{bit} VSS V = time < 9e-8 ? 0.8 : {low}")
    return "\n".join(lines + [".ends dabram_blocks", ""])


def run(tmp_path, stuck=None):
    """The deck's printed values, with its cell and latch states dropped, since the stand-in has none."""
    (tmp_path / "blocks.spice").write_text(stand_in(stuck))
    deck = gen_decks.read_energy().replace("../spice/dabram.spice", str(tmp_path / "blocks.spice"))
    deck = "\n".join(line for line in deck.split("\n") if not line.startswith(".ic "))
    (tmp_path / "energy.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(tmp_path / "energy.sp")], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)}


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# ----------------------------------------------------------------------------
# supply hooks
# ----------------------------------------------------------------------------
def test_each_block_has_its_own_source_on_its_own_port():
    deck = gen_decks.read_energy()
    nodes = re.search(r"(?m)^XDUT (.*) dabram_blocks$", deck)[1].split()
    ports = block_ports()
    assert len(nodes) == len(ports)
    supplies = [node for node, port in zip(nodes, ports) if port.startswith("VDD")]
    assert supplies == [port.lower() for port in ports if port.startswith("VDD")]
    assert supplies == [f"vdd_{block}" for block in gen_decks.BLOCKS]
    for node in supplies:
        assert len(re.findall(rf"(?m)^V\w+ {node} 0 \{{vdd\}}$", deck)) == 1
    assert "\nVDD " not in deck


def test_every_figure_has_its_own_measure():
    deck = gen_decks.read_energy()
    names = re.findall(r"(?m)^meas tran (\w+) ", deck)
    assert len(names) == len(set(names))
    assert {f"charge_{block}" for block in gen_decks.BLOCKS} | {"charge"} <= set(names)


# ----------------------------------------------------------------------------
# known loads
# ----------------------------------------------------------------------------
@needs_ngspice
def test_known_shares_and_total(tmp_path):
    values = run(tmp_path)
    assert values["toggled"] == 16
    for block, share in SHARES.items():
        assert values[f"read_energy_{block}_pj"] == pytest.approx(share, rel=1e-3)
    assert values["read_energy_pj"] == pytest.approx(sum(SHARES.values()), rel=1e-3)
    assert values["read_energy_blocks_pj"] == pytest.approx(values["read_energy_pj"], rel=1e-6)
    assert abs(values["split_error_pct"]) < gen_decks.SPLIT_TOLERANCE_PCT


@needs_ngspice
def test_output_that_never_fell_gives_no_energy(tmp_path):
    values = run(tmp_path, stuck=7)
    assert values["toggled"] == 15
    assert "read_energy_pj" not in values


@needs_ngspice
def test_shares_that_miss_the_total_give_no_energy(tmp_path, monkeypatch):
    monkeypatch.setattr(gen_decks, "SPLIT_TOLERANCE_PCT", -1)
    values = run(tmp_path)
    assert values["read_energy_col_pj"] == pytest.approx(SHARES["col"], rel=1e-3)
    assert "read_energy_pj" not in values
