"""The channel's model: equation (1) by hand, the large-signal core, parameter files and block parsing."""

import json
import math
import os
import sys
from dataclasses import asdict, replace

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import blocks  # noqa: E402
import c4  # noqa: E402
import decks  # noqa: E402
import parameters  # noqa: E402
import run_model  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# A core with round numbers: tau_l = 100 us, tau_f = 1 us, tau_h = 299 us
HAND = c4.Core(c1=10e-12, c2eff=1e-12, c_t=60e-12, c_o=5e-12, gm_eff=1e-6, g_f=1e-8, kappa_eff=1.0)


def test_equation_1_at_the_centre_frequency():
    omega0 = 1 / math.sqrt(299e-6 * 100e-6)
    # at omega0 the s^2 term cancels the 1, leaving -(C1/C2) tau_l (1 - j omega0 tau_f) / damping,
    # with damping = tau_l + tau_f (C_O / C2 - 1) = 104 us
    h = c4.response(HAND, omega0 / (2 * math.pi))
    assert h.real == pytest.approx(-10 / 1.04, rel=1e-6)
    assert h.imag == pytest.approx(10 / 1.04 * omega0 * 1e-6, rel=1e-6)


def test_q_and_q_max_by_hand():
    assert c4.q_small_signal(HAND) == pytest.approx(math.sqrt(299e-6 * 100e-6) / 104e-6, rel=1e-9)
    # equation (5): 0.5 sqrt((60 * 5 - 1) / (1 * (5 - 1)))
    assert c4.q_max(HAND) == pytest.approx(0.5 * math.sqrt(299 / 4), rel=1e-9)


def test_kappa_eff_enters_the_damping_term():
    half = replace(HAND, kappa_eff=0.5)
    # damping = 100 us + 1 us (5 / 0.5 - 1) = 109 us
    assert c4.q_small_signal(half) == pytest.approx(math.sqrt(299e-6 * 100e-6) / 109e-6, rel=1e-9)


def test_centre_of_a_known_bandpass():
    f0, q = 1000.0, 2.0
    frequency = np.logspace(1, 5, 4001)
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    gain_db = 20 * np.log10(np.abs(3 * s * w0 / q / (s ** 2 + s * w0 / q + w0 ** 2)))
    peak_db, found_f0, found_q = c4.centre(frequency, gain_db)
    assert peak_db == pytest.approx(20 * math.log10(3), abs=1e-3)
    assert found_f0 == pytest.approx(f0, rel=1e-3)
    # the bench takes its edges 3 dB down, not at half power, so Q reads 0.24% high
    assert found_q == pytest.approx(q / math.sqrt(10 ** 0.3 - 1), rel=1e-4)


def test_centre_needs_both_band_edges():
    frequency = np.logspace(1, 5, 101)
    with pytest.raises(c4.ModelError):
        c4.centre(frequency, -20 * np.log10(frequency))


# Parameters like the block runs give at tt, with exponential tables in place of the measured ones

def synthetic(**changes):
    values = {
        "corner": "tt", "temp_c": 27.0, "u_t": 0.02585, "i_tau_h": 34.5e-9, "i_tau_l": 8.63e-9,
        "gm_per_i": 16.3, "kappa_p": 0.817, "a": 0.0702, "b": 0.9134, "ca": 0.98e-12, "cb": 12.8e-12,
        "c1": 25.5e-12, "c2": 0.076e-12, "cw": 2.93e-12, "cl": 7.82e-12, "c_x_other": 1.15e-12,
        "c_o_other": 0.72e-12, "x0": 0.531, "xg0": 0.236,
    }
    values.update(changes)
    # M1 and M3 without output conductance, so that the large-signal core reduces to equation (1)
    vx = values["x0"] + np.arange(-75, 76) * 0.004
    vout = 0.42 + np.arange(79) * 0.01
    values["out0"] = 0.74
    values["m1_vx"], values["m1_vout"] = list(vx), list(vout)
    column = values["i_tau_h"] * np.exp(values["gm_per_i"] * (vx - values["x0"]))
    values["m1_ids"] = list(np.repeat(column, len(vout)))
    offset = np.linspace(-0.2, 0.2, 401)
    values["mf_vxg"] = list(values["xg0"] + offset)
    values["mf_ids"] = list(values["i_tau_l"] * np.exp(values["kappa_p"] / values["u_t"] * offset))
    values["m3_vout"] = list(0.2 + np.arange(491) * 0.002)
    values["m3_ids"] = [values["i_tau_h"]] * 491
    # a push-pull source too small to matter unless a test sizes it
    values.setdefault("c_h", 0.5)
    values.setdefault("h_corner_hz", 0.0)
    values.setdefault("i_p", 1e-11)
    values.setdefault("kappa_pp", 0.7)
    values["vsg0"] = 0.3
    values["mp_vsg"] = list(0.3 + offset)
    values["mp_ids"] = list(values["i_p"] * np.exp(values["kappa_pp"] / values["u_t"] * offset))
    return parameters.check(values)


def test_core_from_parameters():
    p = synthetic(ca=1e-12, cb=12e-12, a=1 / 14, b=12 / 14)
    c = c4.core(p)
    # a star of 1, 12 and 1 pF: 12/14 pF from out to x, and g's 1 pF split 12:1 to x and out
    assert c.c2eff == pytest.approx(p.c2 + 12e-12 / 14, rel=1e-9)
    assert c.c_t == pytest.approx(p.c1 + c.c2eff + p.cw + 12e-12 / 14 + p.c_x_other, rel=1e-9)
    assert c.c_o == pytest.approx(c.c2eff + p.cl + 1e-12 / 14 + p.c_o_other, rel=1e-9)
    assert c.kappa_eff == pytest.approx(0.5, rel=1e-9)
    assert c.gm_eff == pytest.approx(16.3 * (34.5e-9 + 1e-11) + 0.7 * 0.5 * 1e-11 / 0.02585, rel=1e-9)
    assert c.g_f == pytest.approx(0.817 / 14 * 8.63e-9 / 0.02585, rel=1e-9)


def test_doubling_ca_costs_about_5_db():
    base = c4.small_signal(synthetic())[0]
    doubled = c4.small_signal(synthetic(ca=1.96e-12, a=0.1313, b=0.8575))[0]
    assert base - doubled == pytest.approx(5.0, abs=0.8)


@pytest.fixture(scope="module")
def typical():
    p = synthetic()
    return p, c4.LargeSignal(p), c4.small_signal(p)


def test_large_signal_agrees_with_equation_1_at_small_amplitude(typical):
    p, large, (gain_db, f0, q) = typical
    gains, thds = c4.tones(large, [f0], [0.1e-3])
    assert 20 * math.log10(gains[0]) == pytest.approx(20 * math.log10(abs(c4.response(c4.core(p), f0))), abs=0.02)
    assert thds[0] < 0.1
    assert c4.q_at_amplitude(large, f0, 0.2e-3) == pytest.approx(q, rel=0.01)


def test_distortion_grows_with_amplitude(typical):
    _, large, (_, f0, _) = typical
    _, thds = c4.tones(large, [f0, f0], [1e-3, 4e-3])
    # second order: four times the amplitude, about four times the THD
    assert thds[1] / thds[0] == pytest.approx(4, rel=0.25)
    a3 = c4.amplitude_at_thd(large, f0, 3.0)
    _, at_a3 = c4.tones(large, [f0], [a3 / 2])
    assert at_a3[0] == pytest.approx(3.0, rel=0.05)


def push_pull(c_h, i_p=15e-9, i_tau_h=15e-9):
    """M1 at 30 nA with Mp carrying i_p of it, and a linear follower, so that only M1 and Mp distort."""
    p = synthetic(i_tau_h=i_tau_h, i_p=i_p, c_h=c_h, x0=0.531)
    column = (i_tau_h + i_p) * np.exp(p.gm_per_i * (np.asarray(p.m1_vx) - p.x0))
    offset = np.linspace(-0.025, 0.025, 101)
    return replace(p, m1_ids=tuple(np.repeat(column, len(p.m1_vout))), mf_vxg=tuple(p.xg0 + offset),
                   mf_ids=tuple(p.i_tau_l * (1 + p.kappa_p / p.u_t * offset)))


def test_push_pull_adds_its_slope():
    p = push_pull(c_h=0.4)
    # 16.3 /V on 30 nA, and Mp's 0.7 / U_T through a divider of 0.4 on 15 nA
    assert c4.core(p).gm_eff == pytest.approx(16.3 * 30e-9 + 0.7 * 0.4 * 15e-9 / 0.02585, rel=1e-9)


def test_h_corner_takes_mp_out_below_it():
    p = push_pull(c_h=0.4)
    c = c4.core(p)
    assert c.g_p == pytest.approx(0.7 * 0.4 * 15e-9 / 0.02585, rel=1e-9)
    slow = c4.core(replace(p, h_corner_hz=100.0))
    # far below h's corner Mp gives nothing and out over in follows M1 alone; far above, both
    alone = replace(c, gm_eff=c.gm_eff - c.g_p, g_p=0.0)
    assert c4.response(slow, 0.01) == pytest.approx(c4.response(alone, 0.01), rel=1e-3)
    assert c4.response(slow, 1e6) == pytest.approx(c4.response(c, 1e6), rel=1e-3)
    # the corner at a tenth of f0 costs gain at f0
    assert c4.small_signal(replace(p, h_corner_hz=c4.small_signal(p)[1] / 10))[0] < c4.small_signal(p)[0] - 0.1


def test_divider_from_one_frequency():
    for c, corner in ((0.8, 100.0), (0.5, 30.0)):
        s = 2j * math.pi * 1e3
        ratio = c * s / (s + 2 * math.pi * corner)
        assert blocks.divider(ratio, 1e3) == pytest.approx((c, corner), rel=1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.divider(complex(0.8, -0.1), 1e3)


def test_push_pull_cancels_the_second_harmonic():
    # f (kappa_pp c_h)^2 = kappa_eff^2 with f = 0.5 and kappa_eff = 16.3 U_T
    matched = 16.3 * 0.02585 / (0.7 * math.sqrt(0.5))
    thd = {}
    for name, c_h in (("matched", matched), ("low", 0.5 * matched), ("high", min(0.99, 1.4 * matched))):
        p = push_pull(c_h)
        f0 = c4.small_signal(p)[1]
        thd[name] = c4.tones(c4.LargeSignal(p), [f0], [5e-3])[1][0]
    assert thd["matched"] < 0.25 * thd["low"]
    assert thd["matched"] < 0.25 * thd["high"]


def test_swing_beyond_the_tables_fails(typical):
    _, large, (_, f0, _) = typical
    with pytest.raises(c4.ModelError):
        c4.tones(large, [f0], [0.5])


def test_bench_figures(typical, tmp_path):
    p, _, (gain_db, f0, q) = typical
    curve_path = tmp_path / "model_curves.txt"
    above = run_model.figures(p, f0 * 1.04, 25.0, curve_path)
    below = run_model.figures(p, f0 / 1.04, 25.0)
    assert above["f0_error_pct"] == pytest.approx(100 * 0.04 / 1.04, rel=1e-6)
    assert below["f0_error_pct"] == pytest.approx(4.0, rel=1e-6)
    assert above["gain_db"] == pytest.approx(gain_db)
    # input at 3% THD, in rms, over 25 uV rms
    expected_dr = 20 * math.log10(above["a3_mvpp"] * 1e-3 / (2 * math.sqrt(2)) / 25e-6)
    assert above["dr_db"] == pytest.approx(expected_dr, abs=1e-6)
    assert above["q_drop_pct"] == pytest.approx(100 * (1 - above["q_30mvpp"] / above["q_1mvpp"]), abs=1e-9)
    assert above["q_1mvpp"] > above["q_30mvpp"]
    curve = np.loadtxt(curve_path, skiprows=1)
    assert curve.shape == (len(run_model.CURVE_PP), 3)
    assert curve[3, 0] == pytest.approx(10)
    assert curve[3, 1] == pytest.approx(above["thd_10mvpp_pct"], rel=1e-5)
    assert curve[-1, 2] == pytest.approx(above["q_30mvpp"], rel=1e-5)


# Parameter files

def test_parameter_file_round_trip(tmp_path):
    p = synthetic()
    path = tmp_path / "parameters.json"
    parameters.save(p, path)
    assert parameters.load(path) == p


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(parameters.ParameterError):
        parameters.load(os.path.join(CASES, "model_parameters_garbled.json"))


@pytest.mark.parametrize("change", [
    {"a": 7.02},                # percent for a fraction
    {"c1": 25.5},               # picofarads for farads
    {"i_tau_h": -34.5e-9},      # a swapped sign
    {"kappa_p": "0.8"},         # text
    {"gm_per_i": float("nan")},
])
def test_parameter_out_of_bounds_fails(change):
    values = asdict(synthetic())
    values.update(change)
    with pytest.raises(parameters.ParameterError):
        parameters.check(values)


def test_missing_or_unknown_parameter_fails():
    values = asdict(synthetic())
    del values["cb"]
    with pytest.raises(parameters.ParameterError):
        parameters.check(values)
    values = asdict(synthetic())
    values["cd"] = 1e-12
    with pytest.raises(parameters.ParameterError):
        parameters.check(values)


def test_thermal_voltage():
    assert parameters.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert parameters.thermal_voltage(70) == pytest.approx(0.029571, rel=1e-4)


# Netlist and block results

def small_netlist():
    with open(os.path.join(CASES, "model_c4_core_small.spice")) as handle:
        return blocks.Netlist(handle.read())


def test_netlist_is_read_by_nets():
    netlist = small_netlist()
    assert len(netlist.mos("s")) == 3
    assert [d.name for d in netlist.mos("bp_t", role="gate")] == ["X3", "X4"]
    assert len(netlist.mim("g", "out")) == 2
    assert sum(c.farads for c in netlist.wiring("x", "vss")) == pytest.approx(0.9e-12)
    assert sum(c.farads for c in netlist.wiring("x")) == pytest.approx(0.9e-12 + 5.4e-15)
    # a continuation line joins its device
    assert netlist.mos("out", role="gate")[0].params.endswith("l=5u")


def test_device_copy_renames_nets():
    device = small_netlist().mos("g", role="gate")[0]
    line = device.line("t", blocks.mapper("t", {"x": "t_x"}))
    assert line.split()[:6] == ["Xt_10", "t_x", "t_g", "0", "t_x", "sg13_lv_pmos"]


def test_netlist_without_the_cell_fails():
    with pytest.raises(blocks.BlockError):
        blocks.Netlist(".subckt other a b\n.ends\n")


def test_netlist_with_an_unknown_element_fails():
    with pytest.raises(blocks.BlockError):
        blocks.Netlist(".subckt c4_core in out\nR1 in out 1k\n.ends\n")


def test_values_with_suffixes():
    assert blocks.parse_value("5.4e-15") == pytest.approx(5.4e-15)
    assert blocks.parse_value("20f") == pytest.approx(20e-15)
    assert blocks.parse_value("1.5p") == pytest.approx(1.5e-12)
    with pytest.raises(blocks.BlockError):
        blocks.parse_value("1.5pp")


def test_crossing_rising_and_falling():
    sweep = np.linspace(0, 1, 11)
    assert blocks.crossing(sweep, 2 * sweep, 0.5, "rising") == pytest.approx(0.25)
    assert blocks.crossing(sweep, 1 - sweep, 0.25, "falling") == pytest.approx(0.75)
    with pytest.raises(blocks.BlockError):
        blocks.crossing(sweep, sweep, 3, "never")


def test_log_slope_of_an_exponential():
    volts = np.linspace(0, 0.4, 401)
    assert blocks.log_slope(volts, 1e-9 * np.exp(20 * volts), 0.2) == pytest.approx(20, rel=1e-4)


def test_window_refuses_a_current_that_falls():
    volts = np.linspace(0, 0.4, 401)
    amps = 1e-9 * np.exp(20 * volts)
    amps[210] = amps[205]
    with pytest.raises(blocks.BlockError):
        blocks.window(volts, amps, 0.2, 0.1, "dip")


def test_printed_values():
    log = "ih = 3.45e-08\nil = 8.6e-09\nq = nan\ntwice = 1\ntwice = 2\n"
    assert decks.printed(log, "ih") == pytest.approx(3.45e-8)
    for name in ("absent", "q", "twice"):
        with pytest.raises(decks.BenchError):
            decks.printed(log, name)


def test_garbled_case_is_really_garbled():
    with open(os.path.join(CASES, "model_parameters_garbled.json")) as handle:
        with pytest.raises(json.JSONDecodeError):
            json.load(handle)


def test_agreement_of_a_table_with_a_run():
    blocks.agreement(34.9e-9, 34.5e-9, "close")
    for table_value, run_value in ((36e-9, 34.5e-9), (34.5e-9, 36e-9), (34.5e-9, -34.5e-9)):
        with pytest.raises(blocks.BlockError):
            blocks.agreement(table_value, run_value, "apart")
