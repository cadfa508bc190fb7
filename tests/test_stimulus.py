# ============================================================================
# test_stimulus.py  stored words, cell check and the kept code
# ============================================================================
import re
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
import gen_decks  # noqa: E402
from stimulus import Cycle, cell_check, stored_words  # noqa: E402

START = {row: 0x1111 * row for row in range(16)}


# ----------------------------------------------------------------------------
# stored words
# ----------------------------------------------------------------------------
def test_writes_replace_their_rows_in_order():
    cycles = [Cycle("write", 3, 0xBEEF), Cycle("read", 3), Cycle("idle", 5), Cycle("write", 3, 0x1234), Cycle("write", 9, 0)]
    words = stored_words(START, cycles)
    assert words[3] == 0x1234 and words[9] == 0 and words[5] == 0x5555
    assert START[3] == 0x3333


@pytest.mark.parametrize("start", [{row: 0 for row in range(15)}, {row: 0 for row in range(17)}, {}])
def test_a_start_without_every_row_fails(start):
    with pytest.raises(ValueError):
        stored_words(start, [])


# ----------------------------------------------------------------------------
# cell check
# ----------------------------------------------------------------------------
def test_each_cell_is_held_to_its_own_bit():
    words = {row: 0 for row in range(16)} | {2: 0x8001}
    nodes, lines = cell_check("x.xarray", words, 729)
    text = "\n".join(lines)
    assert len(nodes) == 256 and len(set(nodes)) == 256
    assert "meas tran cell_r2c0 find v(x.xarray.xr2c0.q) at=729n\nif cell_r2c0 gt half" in text
    assert "meas tran cell_r2c15 find v(x.xarray.xr2c15.q) at=729n\nif cell_r2c15 gt half" in text
    assert "meas tran cell_r2c1 find v(x.xarray.xr2c1.q) at=729n\nif cell_r2c1 lt half" in text
    assert text.count(" gt half") == 2 and text.count(" lt half") == 254
    assert len(re.findall(r"meas tran (cell_r\d+c\d+) ", text)) == len(set(re.findall(r"meas tran (cell_r\d+c\d+) ", text))) == 256
    assert lines[0] == "let cells_held = 0" and lines[-2:] == ["let cells_flipped = 256 - cells_held", "print cells_flipped"]


# ----------------------------------------------------------------------------
# kept code
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["function", "standby", "read_energy"])
def test_whole_macro_benches_run_at_the_kept_code(name):
    text = getattr(gen_decks, name)()
    levels = dict(re.findall(r"VTRIM(\d)\S* \S+ 0 \{(\d)\*vdd\}", text))
    assert levels and all(int(levels[bit]) == (gen_decks.KEPT_CODE >> int(bit)) & 1 for bit in levels)
    assert gen_decks.KEPT_CODE == 0b001
