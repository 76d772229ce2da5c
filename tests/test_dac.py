"""Tests of the dac bench's post script."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "post"))

import dac  # noqa: E402

UNIT = 12e-9


def ideal(code):
    return (3 + code) * UNIT


def write_log(folder, currents, fallback=()):
    clean = (CASES / "dac_part_clean.log").read_text()
    fell_back = (CASES / "dac_part_fallback.log").read_text()
    text = "\nNote: No compatibility mode selected!\n\n\nCircuit: * run at tt, 1.2 v, 27 c\n\n"
    for code, current in enumerate(currents):
        text += f"dac_code {code}\n" + (fell_back if code in fallback else clean) + f"dac_load {code} {current:.6E}\n"
    text += "dac_end\nNote: Simulation executed from .control section \n"
    (folder / "run.log").write_text(text)


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "dac.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def printed(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.strip().splitlines())}


# known answers

def test_ideal_dac(tmp_path):
    write_log(tmp_path, [ideal(code) for code in range(64)])
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert figures["load_0_na"] == pytest.approx(36.0, rel=1e-4)
    assert figures["load_5_na"] == pytest.approx(96.0, rel=1e-4)
    assert figures["load_63_na"] == pytest.approx(792.0, rel=1e-4)
    assert figures["min_step_units"] == pytest.approx(1.0, rel=1e-4)
    assert figures["monotonic"] == 1


def test_top_branch_two_units_short(tmp_path):
    currents = [ideal(code) - (2 * UNIT if code >= 32 else 0) for code in range(64)]
    write_log(tmp_path, currents)
    figures = printed(run(tmp_path))
    assert figures["monotonic"] == 0
    assert figures["min_step_code"] == 32
    assert figures["min_step_units"] == pytest.approx(-1.0 * 63 / 61, rel=1e-3)


@pytest.mark.parametrize("small, large", [(10, 50), (50, 10)])
def test_smallest_of_two_short_steps(small, large):
    currents = [ideal(code) for code in range(64)]
    for code, shortfall in ((small, 0.7), (large, 0.4)):
        for later in range(code, 64):
            currents[later] -= shortfall * UNIT
    figures = dac.figures(currents)
    mean = (currents[63] - currents[0]) / 63
    assert figures["min_step_code"] == small
    assert figures["min_step_units"] == pytest.approx(0.3 * UNIT / mean, rel=1e-6)
    assert figures["monotonic"] == 1


def test_falling_dac_has_no_unit():
    with pytest.raises(dac.DacError):
        dac.figures([ideal(63 - code) for code in range(64)])


# operating points and logs

def test_fallback_names_its_code(tmp_path):
    write_log(tmp_path, [ideal(code) for code in range(64)], fallback=(17,))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "[17]" in result.stderr
    assert "monotonic" not in result.stdout


def test_fallback_is_read_from_its_own_part():
    text = "dac_code 0\n" + (CASES / "dac_part_clean.log").read_text() + "dac_load 0 1e-9\n"
    for code in range(1, 64):
        part = "dac_part_fallback.log" if code in (1, 63) else "dac_part_clean.log"
        text += f"dac_code {code}\n" + (CASES / part).read_text() + f"dac_load {code} {code + 1}e-9\n"
    currents, fell_back = dac.read_log(text + "dac_end\n")
    assert fell_back == [1, 63]
    assert currents[5] == pytest.approx(6e-9)


def test_missing_log_fails(tmp_path):
    assert run(tmp_path).returncode != 0


def test_garbled_log_fails(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "dac_log_garbled.log").read_text())
    result = run(tmp_path)
    assert result.returncode != 0 and "line 17" in result.stderr


def test_log_cut_short_fails(tmp_path):
    write_log(tmp_path, [ideal(code) for code in range(64)])
    text = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text(text[:text.index("dac_code 40")])
    assert run(tmp_path).returncode != 0


def test_code_out_of_order_fails(tmp_path):
    write_log(tmp_path, [ideal(code) for code in range(64)])
    text = (tmp_path / "run.log").read_text().replace("dac_code 12\n", "dac_code 13\n", 1)
    (tmp_path / "run.log").write_text(text)
    assert run(tmp_path).returncode != 0
