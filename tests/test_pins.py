# ============================================================================
# test_pins.py  setup, hold and cycle searches at the pins
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import pins  # noqa: E402
from measure import MeasureError, read_values  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def log(name):
    return read_values((CASES / name).read_text())


# ----------------------------------------------------------------------------
# one capture
# ----------------------------------------------------------------------------
def test_capture_log_known_answer():
    values = log("pins_capture_d_hold.log")
    assert pins.captured(values, pins.PINS["d"], 1)
    assert not pins.captured(values, pins.PINS["d"], 0)
    assert pins.pin_offset_ns(values) == pytest.approx(1.3911, abs=1e-4)


def test_garbled_capture_log_fails():
    with pytest.raises(MeasureError):
        log("pins_capture_garbled.log")


@pytest.mark.parametrize("name", ["dq_low", "dq_high", "supply"])
def test_missing_level_fails(name):
    values = log("pins_capture_d_hold.log")
    del values[name]
    with pytest.raises(pins.PinError):
        pins.captured(values, pins.PINS["d"], 1)


@pytest.mark.parametrize("name", ["t_pin", "t_clk"])
def test_missing_edge_fails(name):
    values = log("pins_capture_d_hold.log")
    del values[name]
    with pytest.raises(pins.PinError):
        pins.pin_offset_ns(values)


@pytest.mark.parametrize("pin_ns, clk_ns, offset", [(9.5, 10.06, -0.56), (10.8, 10.06, 0.74)])
def test_offset_sign(pin_ns, clk_ns, offset):
    assert pins.pin_offset_ns({"t_pin": pin_ns * 1e-9, "t_clk": clk_ns * 1e-9}) == pytest.approx(offset)


@pytest.mark.parametrize("low, high, one, zero", [
    (0.79, 0.80, True, False),
    (0.00, 0.01, False, True),
    (0.60, 0.70, False, False),
    (0.01, 0.79, False, False),
])
def test_level_must_sit_at_its_rail(low, high, one, zero):
    values = {"supply": 0.8, "aq_low": low, "aq_high": high}
    assert pins.captured(values, pins.PINS["a"], 1) is one
    assert pins.captured(values, pins.PINS["a"], 0) is zero


@pytest.mark.parametrize("peak, top, one, zero", [
    (0.80, 0.80, True, False),
    (0.00, 0.00, False, True),
    (0.50, 0.50, False, False),
    (0.00, 0.80, False, False),
])
def test_flag_rises_in_time_or_stays_low(peak, top, one, zero):
    values = {"supply": 0.8, "read_flag_peak": peak, "read_flag_top": top}
    assert pins.captured(values, pins.PINS["ren"], 1) is one
    assert pins.captured(values, pins.PINS["ren"], 0) is zero


def test_write_enable_needs_all_three_outputs():
    write = {"supply": 0.8, "write_flag_peak": 0.8, "write_flag_top": 0.8,
             "read_flag_peak": 0.0, "read_flag_top": 0.0, "dq_low": 0.8, "dq_high": 0.8}
    assert pins.captured(write, pins.PINS["wen"], 1)
    assert not pins.captured(write, pins.PINS["wen"], 0)
    assert not pins.captured(write | {"read_flag_peak": 0.8, "read_flag_top": 0.8}, pins.PINS["wen"], 1)
    assert not pins.captured(write | {"dq_low": 0.0, "dq_high": 0.0}, pins.PINS["wen"], 1)
    read = {"supply": 0.8, "write_flag_peak": 0.0, "write_flag_top": 0.0,
            "read_flag_peak": 0.8, "read_flag_top": 0.8, "dq_low": 0.0, "dq_high": 0.0}
    assert pins.captured(read, pins.PINS["wen"], 0)


# ----------------------------------------------------------------------------
# bisection
# ----------------------------------------------------------------------------
# The fake pin crosses 50 ns later than its source moves, as the real pin lags behind its 2 kOhm.
LAG_NS = 0.05


def fake(boundary, right_when_later):
    calls = []

    def right_at(offset):
        calls.append(offset)
        right = offset >= boundary if right_when_later else offset <= boundary
        return right, offset + LAG_NS
    return right_at, calls


def test_setup_bisection_known_answer():
    right_at, calls = fake(-0.437, right_when_later=False)
    setup = -pins.bisect(right_at, *pins.SETUP_ENDS)
    assert 0.437 - LAG_NS <= setup < 0.437 - LAG_NS + pins.RESOLUTION_NS + 1e-9
    assert len(calls) == 11


def test_hold_bisection_known_answer():
    right_at, calls = fake(-0.31, right_when_later=True)
    hold = pins.bisect(right_at, *pins.HOLD_ENDS)
    assert -0.31 + LAG_NS <= hold < -0.31 + LAG_NS + pins.RESOLUTION_NS + 1e-9
    assert len(calls) == 11


@pytest.mark.parametrize("boundary", [-7.0, 4.0])
def test_ends_that_do_not_bracket_fail(boundary):
    right_at, _ = fake(boundary, right_when_later=False)
    with pytest.raises(pins.PinError):
        pins.bisect(right_at, *pins.SETUP_ENDS)


@pytest.mark.parametrize("first, second", [(0.21, -0.12), (-0.12, 0.21)])
def test_worst_value_in_either_order(first, second):
    assert pins.worst(first, second) == 0.21


# ----------------------------------------------------------------------------
# minimum cycle
# ----------------------------------------------------------------------------
def test_cycle_logs_known_answer():
    assert pins.cycle_faults(log("pins_cycle_19ns.log")) == []
    assert pins.cycle_faults(log("pins_cycle_18ns.log")) == ["RBL15 low at the first check", "RBL14 low at the second check"]
    assert pins.write_recovery_ns(log("pins_cycle_50ns.log")) == pytest.approx(39.4891, abs=1e-4)


@pytest.mark.parametrize("changes, fault", [
    ({"q0_first": 0.0}, "Q0 of row 15"),
    ({"q15_first": 0.8}, "Q15 of row 15"),
    ({"q15_second": 0.0}, "Q15 of row 14"),
    ({"q14_second": 0.8}, "Q14 of row 14"),
    ({"preb_first": 0.5}, "PREB high at the first check"),
    ({"rbl15_first": 0.6}, "RBL15 low at the first check"),
    ({"rbl14_second": 0.6}, "RBL14 low at the second check"),
])
def test_cycle_faults_are_named(changes, fault):
    assert pins.cycle_faults(log("pins_cycle_19ns.log") | changes) == [fault]


@pytest.mark.parametrize("name", ["q3_first", "rbl9_second", "preb_second", "supply"])
def test_missing_cycle_value_fails(name):
    values = log("pins_cycle_19ns.log")
    del values[name]
    with pytest.raises(pins.PinError):
        pins.cycle_faults(values)


def test_write_recovery_known_answer():
    assert pins.write_recovery_ns({"t_write_clk": 30.06e-9, "t_write_rest": 69.52e-9}) == pytest.approx(39.46)
    with pytest.raises(pins.PinError):
        pins.write_recovery_ns({"t_write_clk": 30.06e-9})


def test_shortest_period_known_answer():
    tried = []

    def right_at(period):
        tried.append(period)
        return period >= 17
    assert pins.shortest_period(right_at) == 17
    assert tried[:2] == [pins.LONGEST_NS, pins.SHORTEST_NS] and len(tried) <= 8


@pytest.mark.parametrize("threshold", [60, 3])
def test_period_ends_that_do_not_bracket_fail(threshold):
    with pytest.raises(pins.PinError):
        pins.shortest_period(lambda period: period >= threshold)


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------
def test_flipped_state():
    line = ".ic v(xctrl.xaq0.net5)=0 v(xctrl.xaq0.net1)={vdd}"
    assert pins.flipped(line) == ".ic v(xctrl.xaq0.net5)={vdd} v(xctrl.xaq0.net1)=0"
    assert pins.flipped(".ic v(xr15c0.q)={1*vdd} v(xr15c0.qb)={0*vdd}") == ".ic v(xr15c0.q)={0*vdd} v(xr15c0.qb)={1*vdd}"
    with pytest.raises(pins.PinError):
        pins.flipped(".ic v(x.n)=0.4")


def test_capture_deck_moves_the_pin_from_the_edge():
    text = pins.capture_deck("header.spice", "cells.spice", 0, "reltol=5e-4", pins.PINS["a"], "setup", 0, -1.25)
    assert "VA0 a0_src 0 pwl(0 {1*vdd} 8.25n {1*vdd} 9.25n {0*vdd})" in text
    assert "VCLK clk_src 0 pwl(0 {0*vdd} 9.5n {0*vdd} 10.5n {1*vdd})" in text
    assert ".ic v(xctrl.xaq0.net5)={vdd}" in text and ".ic v(xctrl.xaq1.net5)=0" in text
    assert "meas tran aq_low min v(aq0) from=14n to=16n" in text
    assert text.startswith("* A0 setup, capturing 0")


def test_hold_deck_judges_after_the_late_change():
    text = pins.capture_deck("header.spice", "cells.spice", 0, "reltol=5e-4", pins.PINS["d"], "hold", 1, 2.5)
    assert "VD15 d15_src 0 pwl(0 {1*vdd} 12n {1*vdd} 13n {0*vdd})" in text
    assert "VWEN wen_src 0 pwl(0 {1*vdd})" in text
    assert ".ic v(xctrl.xdq15.net5)=0" in text
    assert "meas tran dq_low min v(dq15) from=16.5n to=18.5n" in text


def test_cycle_deck_writes_then_reads_at_the_period():
    text = pins.cycle_deck("header.spice", "cells.spice", 0, "reltol=5e-4", 20)
    assert "VCLK clk_src 0 pwl(0 {0*vdd} 29.5n {0*vdd} 30.5n {1*vdd} 39.5n {1*vdd} 40.5n {0*vdd} 49.5n" in text
    assert "VWEN wen_src 0 pwl(0 {1*vdd} 39.5n {1*vdd} 40.5n {0*vdd})" in text
    assert "VA0 a0_src 0 pwl(0 {1*vdd} 59.5n {1*vdd} 60.5n {0*vdd})" in text
    assert "meas tran q15_first find v(q15) at=70n" in text and "meas tran q15_second find v(q15) at=90n" in text
    assert ".ic v(xr15c15.q)={1*vdd}" in text and ".ic v(xr14c15.q)={1*vdd}" in text


def test_circuit_without_a_pin_source_fails():
    with pytest.raises(pins.PinError):
        pins.circuit("no clock", "header.spice", "cells.spice", 0, "reltol=5e-4", {"REN": "0 0"})


def test_circuit_with_an_unknown_pin_or_flop_fails():
    sources = {pin: "0 0" for pin in ["CLK", "REN", "WEN", *[f"A{bit}" for bit in range(4)], *[f"D{bit}" for bit in range(16)]]}
    assert len(pins.circuit("all pins", "header.spice", "cells.spice", 0, "reltol=5e-4", sources)) > 300
    with pytest.raises(pins.PinError):
        pins.circuit("extra pin", "header.spice", "cells.spice", 0, "reltol=5e-4", sources | {"A4": "0 0"})
    with pytest.raises(pins.PinError):
        pins.circuit("unknown flop", "header.spice", "cells.spice", 0, "reltol=5e-4", sources, set_flops=["xaq4"])
