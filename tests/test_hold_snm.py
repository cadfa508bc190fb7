# ============================================================================
# test_hold_snm.py  hold SNM measurement against a known butterfly
# ============================================================================
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run(tmp_path, trip_q, trip_qb, cell="tests/cases/step_latch.spice"):
    deck = (ROOT / "bench/hold_snm.sp").read_text().replace("../spice/dabram_bitcell.spice", str(ROOT / cell))
    deck += f".param trip_q={trip_q} trip_qb={trip_qb}\n"
    path = tmp_path / "snm.sp"
    path.write_text(deck)
    done = subprocess.run([str(ROOT / "scripts/spicerun"), str(path), "--out", str(tmp_path / "run")],
                          capture_output=True, text=True)
    found = re.search(r"hold_snm_mv\s*=\s*(\S+)", done.stdout)
    return done.returncode, float(found[1]) if found else None


@pytest.mark.parametrize("trip_q, trip_qb", [(0.3, 0.45), (0.45, 0.3)])
def test_known_butterfly_in_both_orders(tmp_path, trip_q, trip_qb):
    code, snm = run(tmp_path, trip_q, trip_qb)
    assert code == 0
    # lobes of 450 and 300 mV: the smaller one is the figure; the finite gain
    # rounds the corners by about 10 mV
    assert snm == pytest.approx(300, abs=12)


def test_symmetric_latch(tmp_path):
    code, snm = run(tmp_path, 0.4, 0.4)
    assert code == 0
    assert snm == pytest.approx(400, abs=12)


def test_missing_cell_fails(tmp_path):
    code, snm = run(tmp_path, 0.3, 0.45, cell="tests/cases/no_such_cell.spice")
    assert code != 0
    assert snm is None
