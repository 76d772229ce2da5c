"""Tests of the arithmetic in the tune_dac record script."""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("dac_records", ROOT / "benches" / "records" / "dac.py")
dac_records = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(dac_records)


def noise_values(parts):
    """ngspice's integrated noise listing for the given (device, source, rms) parts."""
    values = {f"onoise_total_n.{device}.nsg13_lv_pmos_{source}": rms for device, source, rms in parts}
    values["onoise_total"] = math.sqrt(sum(rms ** 2 for _, _, rms in parts))
    for device in {device for device, _, _ in parts}:
        values[f"onoise_total_n.{device}.nsg13_lv_pmos"] = 1.0
    return values


PARTS = [
    ("xm3a", "idid", 9e-12),
    ("xm3b", "idid", 12e-12),
    ("xm3a", "flicker", 4e-12),
    ("xdac.xmpf", "idid", 3e-12),
    ("xdac.xmpf2", "idid", 4e-12),
    ("xbias.xmp1", "idid", 6e-12),
    ("xload", "idid", 1e-12),
]


# noise sources and their groups

def test_groups_of_a_known_listing():
    groups = dac_records.noise_groups(dac_records.noise_sources(noise_values(PARTS)))
    assert groups["shot"] == pytest.approx((15e-12) ** 2)
    assert groups["m3_other"] == pytest.approx((4e-12) ** 2)
    assert groups["resistor"] == pytest.approx((5e-12) ** 2)
    assert groups["chain"] == pytest.approx((6e-12) ** 2)
    assert groups["load"] == pytest.approx((1e-12) ** 2)
    assert dac_records.noise_ratio(groups) == pytest.approx(math.sqrt(61) / 15)


def test_sources_that_miss_the_total_fail():
    values = noise_values(PARTS)
    values["onoise_total"] *= 1.5
    with pytest.raises(RuntimeError):
        dac_records.noise_sources(values)


def test_listing_without_a_total_fails():
    values = noise_values(PARTS)
    del values["onoise_total"]
    with pytest.raises(RuntimeError):
        dac_records.noise_sources(values)


# capacitor for a ratio of 1

@pytest.mark.parametrize("order", [1, -1])
def test_needed_capacitor_of_a_known_sweep(order):
    points = [(capacitance, 80.0 / capacitance) for capacitance in (31.2, 54.6, 78.0, 93.6, 156.0)][::order]
    assert dac_records.needed_capacitor(points) == pytest.approx(80.0, rel=1e-9)


def test_needed_capacitor_outside_the_sweep_is_none():
    assert dac_records.needed_capacitor([(31.2, 2.0), (78.0, 1.4), (156.0, 1.1)]) is None
    assert dac_records.needed_capacitor([(31.2, 0.9), (78.0, 0.5)]) is None


def test_needed_capacitor_with_a_garbled_ratio_fails():
    with pytest.raises(ValueError):
        dac_records.needed_capacitor([(31.2, 2.0), (78.0, float("nan")), (156.0, 0.5)])


# release against final

@pytest.mark.parametrize("release, final, expected", [(10.5e-9, 10e-9, 0.05), (10e-9, 10.5e-9, -0.5 / 10.5)])
def test_release_error_has_its_sign(release, final, expected):
    assert dac_records.release_error(release, final) == pytest.approx(expected)


@pytest.mark.parametrize("release, final", [(0.0, 1e-8), (1e-8, -1e-9), (float("nan"), 1e-8)])
def test_release_error_of_a_dead_current_fails(release, final):
    with pytest.raises(ValueError):
        dac_records.release_error(release, final)


def test_changed_bench_load_fails():
    with pytest.raises(RuntimeError):
        dac_records.core_load("xload load_drain bp_t vdd vdd sg13_lv_pmos w=10u l=20u ng=20\n")


def test_core_load_puts_m3_on_bp_t():
    body = dac_records.core_load(dac_records.fixture(7))
    assert "xm3a p_m3 bp_t vdd vdd sg13_lv_pmos w=18u l=20u ng=36" in body
    assert "xm3b m3_drain bp_t p_m3 vdd sg13_lv_pmos w=18u l=20u ng=36" in body
    assert dac_records.BENCH_LOAD not in body
