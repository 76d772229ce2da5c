"""Tests of benches/records/test_buf.py, the script behind the test_buf records."""

import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "records"))

import test_buf as script  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "test_buf_dc.log")


def case_text():
    with open(CASE) as handle:
        return handle.read()


def points(text=None):
    return script.with_figures(script.parse(text or case_text(), "on", script.DC_KEYS))


# known answers

def test_margin_is_vsd_above_saturation():
    level = points()["0.40"]
    assert level["source_margin"] == pytest.approx(0.208, abs=1e-9)
    assert points()["0.15"]["source_margin"] == pytest.approx(0.449, abs=1e-9)


def test_current_into_ls_from_the_drop_across_five_megohm():
    level = points()["0.15"]
    assert level["into_ls_pa"] == pytest.approx(0.9, abs=1e-9)
    off = script.with_figures(script.parse(case_text(), "off", script.OFF_KEYS))
    assert off["0.15"]["into_ls_pa"] == pytest.approx(-0.1, abs=1e-9)


def test_every_deck_uses_the_script_source_impedance():
    for name in ("test_buf_dc.sp", "test_buf_ac.sp", "test_buf_tran.sp"):
        with open(os.path.join(ROOT, "benches", "blocks", name)) as handle:
            text = handle.read()
        assert re.search(r"^Rls ls_src ls 5meg$", text, re.M), name
        for value in re.findall(r"/ (\d+e\d+)", text):
            assert float(value) == script.SOURCE_OHMS, name


# worst case

def test_worst_picks_the_smallest_margin_in_either_order():
    low = {"0.15": {"source_margin": 0.40}, "0.40": {"source_margin": 0.21}}
    high = {"0.15": {"source_margin": 0.60}, "0.40": {"source_margin": 0.33}}
    assert script.worst({"slow_cold": low, "tt": high}, "source_margin") == ("slow_cold", "0.40", 0.21)
    assert script.worst({"tt": high, "slow_cold": low}, "source_margin") == ("slow_cold", "0.40", 0.21)


def test_worst_looks_at_every_level():
    middle = {"0.15": {"source_margin": 0.5}, "0.25": {"source_margin": 0.1}, "0.40": {"source_margin": 0.3}}
    assert script.worst({"tt": middle}, "source_margin") == ("tt", "0.25", 0.1)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        script.worst({}, "source_margin")


def test_largest_current_in_either_order_and_sign():
    hot = {"0.15": {"into_ls_pa": 32.6}, "0.40": {"into_ls_pa": 19.4}}
    cold = {"0.15": {"into_ls_pa": 0.8}, "0.40": {"into_ls_pa": -40.0}}
    assert script.largest({"fast_hot": hot, "slow_cold": cold}, "into_ls_pa") == ("slow_cold", "0.40", -40.0)
    assert script.largest({"slow_cold": cold, "fast_hot": hot}, "into_ls_pa") == ("slow_cold", "0.40", -40.0)
    assert script.largest({"fast_hot": hot}, "into_ls_pa") == ("fast_hot", "0.15", 32.6)


def test_largest_of_nothing_fails():
    with pytest.raises(ValueError):
        script.largest({}, "into_ls_pa")


# bad input

def test_missing_level_fails():
    text = "\n".join(line for line in case_text().splitlines() if "ls=0.40" not in line)
    with pytest.raises(ValueError, match="0.40"):
        script.parse(text, "on", script.DC_KEYS)


def test_missing_figure_fails():
    text = case_text().replace("on: ls=0.25 source_vsd=0.448 source_vdsat=0.096", "on: ls=0.25 source_vsd=0.448")
    with pytest.raises(ValueError, match="source_vdsat"):
        script.parse(text, "on", script.DC_KEYS)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        script.parse(case_text().replace("source_vsd=0.304", "source_vsd=0.3o4"), "on", script.DC_KEYS)
    with pytest.raises(ValueError):
        script.parse(case_text().replace("source_vsd=0.304", "source_vsd 0.304"), "on", script.DC_KEYS)


def test_empty_output_fails():
    with pytest.raises(ValueError):
        script.parse("", "on", script.DC_KEYS)
    with pytest.raises(ValueError):
        script.tagged("", "switch_on", ("charge_fc",))


def test_missing_printed_scalar_fails():
    with pytest.raises(ValueError, match="track_db"):
        script.scalars("f0_shift_pct = 1.0e-02\n", ("f0_shift_pct", "track_db"))


# through ngspice

def test_divider_through_ngspice():
    deck = """* divider
V1 a 0 1.2
R1 a b 3k
R2 b 0 1k
.control
op
let third = v(b) * 1e6
echo on: ls=0.25 ls_drop_uv=$&third
.endc
.end
"""
    values = script.with_figures(script.parse(script.simulate(deck), "on", ("ls_drop_uv",), levels=("0.25",)))
    assert values["0.25"]["ls_drop_uv"] == pytest.approx(3e5, rel=1e-6)
    assert values["0.25"]["into_ls_pa"] == pytest.approx(6e4, rel=1e-6)


def test_ngspice_error_fails():
    with pytest.raises(RuntimeError):
        script.simulate("* bad\nX1 a b nosuchmodel\n.control\nop\n.endc\n.end\n")


def test_failed_measurement_fails():
    deck = """* meas
V1 a 0 dc 0 sin(0 1 1k)
R1 a 0 1k
.control
tran 10u 1m
meas tran never when v(a)=5 rise=1
.endc
.end
"""
    with pytest.raises(RuntimeError, match="failed"):
        script.simulate(deck)
