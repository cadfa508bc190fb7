# ============================================================================
# test_trim.py  trim search and read measurement
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import trim  # noqa: E402


def values(**changes):
    base = {"t_clk": 60e-9, "t_sae": 65e-9, "t_trip": 63e-9, "t_q_zero": 67e-9, "t_q_one": 66e-9,
            "t_preb": 61e-9, "t_rwl": 61.5e-9, "q_zero": 0.01, "q_one": 0.79, "half": 0.4}
    return base | changes


# ----------------------------------------------------------------------------
# one read
# ----------------------------------------------------------------------------
def test_known_read():
    result = trim.read_result(values())
    assert result["correct"]
    assert result["sae_ns"] == pytest.approx(5.0)
    assert result["margin_ns"] == pytest.approx(2.0)
    assert result["access_ns"] == pytest.approx(7.0)


@pytest.mark.parametrize("preb, rwl, lead", [(61e-9, 61.5e-9, 0.5), (62e-9, 61.5e-9, -0.5)])
def test_precharge_lead_sign(preb, rwl, lead):
    assert trim.read_result(values(t_preb=preb, t_rwl=rwl))["preb_lead_ns"] == pytest.approx(lead)


def test_sae_before_trip_gives_negative_margin():
    assert trim.read_result(values(t_sae=62e-9))["margin_ns"] == pytest.approx(-1.0)


@pytest.mark.parametrize("zero, one, slowest", [(67e-9, 66e-9, 7.0), (66e-9, 68e-9, 8.0)])
def test_access_is_the_later_output_in_either_order(zero, one, slowest):
    assert trim.read_result(values(t_q_zero=zero, t_q_one=one))["access_ns"] == pytest.approx(slowest)


@pytest.mark.parametrize("changes", [{"q_zero": 0.79}, {"q_one": 0.01}, {"q_zero": 0.79, "q_one": 0.01}])
def test_wrong_bit_is_not_correct(changes):
    assert not trim.read_result(values(**changes))["correct"]


def test_output_that_never_moved_is_not_correct():
    given = values()
    del given["t_q_one"]
    result = trim.read_result(given)
    assert not result["correct"] and result["access_ns"] is None


def test_no_trip_crossing_leaves_no_margin():
    given = values()
    del given["t_trip"]
    assert trim.read_result(given)["margin_ns"] is None


@pytest.mark.parametrize("name", ["t_clk", "t_sae", "t_preb", "t_rwl", "q_zero", "half"])
def test_missing_value_fails(name):
    given = values()
    del given[name]
    with pytest.raises(trim.TrimError):
        trim.read_result(given)


def test_tagged_values_belong_to_their_code():
    given = {"t_sae_001": 5e-9, "t_sae_011": 9e-9, "half_001": 0.4, "trip_v": 0.42, "t_sae": 1e-9}
    assert trim.tagged(given, "_001") == {"t_sae": 5e-9, "half": 0.4, "trip_v": 0.42}
    assert trim.tagged(given, "_011") == {"t_sae": 9e-9, "trip_v": 0.42}


def test_deck_reads_each_code_in_one_run():
    text = trim.deck("header.spice", "cells.spice", [1, 3], 0, trip=True, trip_v=0.4178)
    assert ".param trim0=1" in text and ".param trim1=0" in text
    assert "alterparam trim1 = 1" in text and text.count("tran 0.05n") == 2
    assert "t_trip_001" in text and "t_trip_011" in text
    assert "dc VPROBE" not in text and "SPROBE" not in text and "set tripv = 0.4178" in text


def test_margin_without_a_trip_fails():
    with pytest.raises(trim.TrimError):
        trim.deck("header.spice", "cells.spice", [1, 3], 0, trip=True)


def test_sweep_deck_holds_the_read_circuit_in_order():
    instances = lambda text: [line for line in text.split("\n") if line[:1] in "XC" or line.startswith(".ic")]
    read = trim.deck("header.spice", "cells.spice", [3], 0, trip=True, trip_v=0.4)
    sweep = trim.deck("header.spice", "cells.spice", [3], 0, trim.SWEEP_TOLERANCES[0], sweep=True)
    assert instances(sweep) == instances(read) and len(instances(read)) > 200
    assert "dc VPROBE" in sweep and "tran " not in sweep and "rshunt=1e9" in sweep
    assert "meas dc trip_v find v(xsense15.s) when v(xsense15.sb)=v(xsense15.s)" in sweep


def test_trip_deck_sweeps_one_latch():
    text = trim.trip_deck("header.spice", "cells.spice", 0)
    assert text.count("dabram_sense") == 1 and "meas dc trip_v" in text


def test_deck_without_trip_has_no_sweep():
    text = trim.deck("header.spice", "cells.spice", [0], 27)
    assert "dc VPROBE" not in text and "t_trip" not in text


def test_log_values_and_garbled_value():
    text = "t_clk               =  6.000000e-08\nt_sae = 6.5e-08 targ= 1\nDoing analysis at TEMP = 27.0\n"
    assert trim.read_values(text) == {"t_clk": 6e-08, "t_sae": 6.5e-08}
    with pytest.raises(trim.TrimError):
        trim.read_values("t_sae = failed\n")


# ----------------------------------------------------------------------------
# search
# ----------------------------------------------------------------------------
def fake(first_correct):
    asked = []

    def read(code):
        asked.append(code)
        return {"correct": first_correct is not None and code >= first_correct, "sae_ns": 4.0 + 3.0 * code,
                "margin_ns": 3.0 * (code - 1), "access_ns": 10.0 + 3.0 * code}

    return read, asked


def test_search_keeps_one_guard_step():
    read, asked = fake(2)
    first, kept, results = trim.search(read)
    assert (first, kept) == (2, 3)
    assert asked == [0, 1, 2, 3]
    assert results[kept]["sae_ns"] - results[first]["sae_ns"] == pytest.approx(3.0)


def test_search_from_code_zero():
    read, asked = fake(0)
    assert trim.search(read)[:2] == (0, 1)


def test_no_guard_step_left_fails_the_part():
    read, asked = fake(7)
    first, kept, _ = trim.search(read)
    assert (first, kept) == (7, None)


def test_no_code_reads():
    read, asked = fake(None)
    first, kept, _ = trim.search(read)
    assert (first, kept) == (None, None)
    assert asked == list(range(8))


def test_log_errors():
    assert trim.log_errors("Error: measure  t_q_zero  when(WHEN) : out of interval\n") == []
    assert trim.log_errors("doAnalyses: TRAN:  Timestep too small; time = 3e-07\n")
    assert trim.log_errors("Error: unknown subckt: dabram_sense\n")


def test_deck_at_the_production_supply_sets_it_before_the_read():
    text = trim.deck("header.spice", "cells.spice", [1], 27, supply=0.8)
    assert text.index("alterparam vdd = 0.8") < text.index("reset") < text.index("tran 0.05n")
    assert "alterparam vdd" not in trim.deck("header.spice", "cells.spice", [1], 27)


# ----------------------------------------------------------------------------
# decision of the deciding latch
# ----------------------------------------------------------------------------
def decision(**changes):
    return {"decision_late_ok": 1, "decision_t_trip": 20e-9, "decision_t_sae": 20.9e-9} | changes


@pytest.mark.parametrize("sae, lag", [(20.9e-9, 0.9), (19.6e-9, -0.4)])
def test_decision_lag_sign(sae, lag):
    assert trim.decision_lag(decision(decision_t_sae=sae)) == pytest.approx(lag)


@pytest.mark.parametrize("changes", [{"decision_late_ok": 0}, {"decision_t_sae": 0}])
def test_no_decision_fails(changes):
    with pytest.raises(trim.TrimError):
        trim.decision_lag(decision(**changes))


@pytest.mark.parametrize("name", ["decision_late_ok", "decision_t_trip", "decision_t_sae"])
def test_decision_missing_value_fails(name):
    given = decision()
    del given[name]
    with pytest.raises(trim.TrimError):
        trim.decision_lag(given)


def test_decision_deck_bisects_one_latch_on_its_column():
    text = trim.decision_deck("header.spice", "cells.spice", 0, 0.4178)
    assert text.count("dabram_sense") == 1 and text.count("dabram_bitcell") == 16
    assert f"repeat {trim.DECISION_STEPS}" in text and "set tripv = 0.4178" in text
    assert "alterparam tsae = $try" in text and "print decision_late_ok decision_t_trip decision_t_sae" in text
