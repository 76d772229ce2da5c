"""Tests of the tune post script's reading of the ngspice log."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "post"))

import tune  # noqa: E402


def bandpass(frequency, centre, quality=2.0, gain=20.0):
    ratio = frequency / centre
    return gain * (ratio / quality) / np.sqrt((1 - ratio ** 2) ** 2 + (ratio / quality) ** 2)


def log_text(fallback=()):
    clean = (CASES / "tune_part_clean.log").read_text()
    fell_back = (CASES / "tune_part_fallback.log").read_text()
    text = "\nNote: No compatibility mode selected!\n\n\nCircuit: * run at tt, 1.2 v, 27 c\n\n"
    for code in range(64):
        text += f"tune_code {code}\n" + (fell_back if code in fallback else clean)
    return text + "tune_end\nNote: Simulation executed from .control section \n"


def write_run(folder, fallback=(), log=True):
    frequency = np.logspace(np.log10(20), 5, 161)
    for code in range(64):
        response = bandpass(frequency, 300 + 100 * code)
        np.savetxt(folder / f"tune_ac_{code}.txt", np.column_stack([frequency, response]))
    if log:
        (folder / "run.log").write_text(log_text(fallback))


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "tune.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_clean_log_passes(tmp_path):
    write_run(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(figures["f_low_hz"]) == pytest.approx(300, rel=0.005)
    assert float(figures["monotonic"]) == 1


def test_fallback_fails_and_names_its_code(tmp_path):
    write_run(tmp_path, fallback=(23,))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "[23]" in result.stderr
    assert "monotonic" not in result.stdout


@pytest.mark.parametrize("codes", [(0,), (63,), (5, 40)])
def test_fallback_is_read_from_its_own_part(codes):
    assert tune.fallback_codes(log_text(codes)) == list(codes)


def test_clean_log_has_no_fallback():
    assert tune.fallback_codes(log_text()) == []


def test_missing_log_fails(tmp_path):
    write_run(tmp_path, log=False)
    assert run(tmp_path).returncode != 0


def test_garbled_log_fails(tmp_path):
    write_run(tmp_path, log=False)
    (tmp_path / "run.log").write_text((CASES / "tune_log_garbled.log").read_text())
    result = run(tmp_path)
    assert result.returncode != 0 and "after 4 codes" in result.stderr


def test_code_out_of_order_fails():
    with pytest.raises(tune.TuneError):
        tune.fallback_codes(log_text().replace("tune_code 12\n", "tune_code 13\n", 1))


def test_fallback_before_any_code_fails():
    text = (CASES / "tune_part_fallback.log").read_text() + log_text()
    with pytest.raises(tune.TuneError):
        tune.fallback_codes(text)
