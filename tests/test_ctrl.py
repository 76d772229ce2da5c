"""Serial controller: the logic bench, its runner and the d_cosim wrapper."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "ctrl.sv"
BENCH = ROOT / "tb" / "ctrl_tb.sv"
RUNNER = ROOT / "benches" / "run_logic.py"
COSIM = ROOT / "spice" / "ctrl_cosim.spice"
CASES = ROOT / "tests" / "cases"
LSB_FIRST = ROOT / "tests" / "faults" / "ctrl_lsb_first.patch"
sys.path.insert(0, str(ROOT / "benches"))

import run_logic  # noqa: E402

# A missing or broken .vvp hangs ngspice, so every run is bounded.
TIMEOUT_S = 120

VDD = 1.2
HALF_PERIOD = 0.5e-6
EDGE = 1e-9
OUTPUTS = ["sdo", "code5", "code4", "code3", "code2", "code1", "code0", "test_en", "settle"]


def run(command, folder):
    return subprocess.run(command, cwd=folder, capture_output=True, text=True,
                          timeout=TIMEOUT_S, check=False)


def compile_rtl(folder):
    result = run(["iverilog", "-g2012", "-o", "ctrl.vvp", str(RTL)], folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "ctrl.vvp"


def run_bench(runner, folder):
    return subprocess.run([sys.executable, str(runner), str(folder)], capture_output=True, text=True,
                          timeout=TIMEOUT_S, check=False)


def test_bench(tmp_path):
    result = run_bench(RUNNER, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == "failures = 0\nreset_unknowns = 0\n", result.stdout + result.stderr


# runner's parser

def test_parse_known():
    assert run_logic.parse((CASES / "logic_known.log").read_text()) == (12, 5)


@pytest.mark.parametrize("case, reason", [
    ("logic_garbled.log", "garbled"),
    ("logic_missing.log", "no reset_unknowns"),
    ("logic_repeated.log", "printed twice"),
    ("logic_trailing.log", "last two lines"),
])
def test_parse_rejects(case, reason):
    with pytest.raises(run_logic.BenchError, match=reason):
        run_logic.parse((CASES / case).read_text())


def test_parse_rejects_empty():
    with pytest.raises(run_logic.BenchError):
        run_logic.parse("")


# The fault's own check is signoff's. This only keeps the patch applicable.
def test_lsb_first_patch_fails_bench(tmp_path):
    for source in (RTL, BENCH, RUNNER):
        copy = tmp_path / source.relative_to(ROOT)
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, copy)
    patched = subprocess.run(["patch", "-p1", "-i", str(LSB_FIRST)], cwd=tmp_path, capture_output=True,
                             text=True, timeout=TIMEOUT_S, check=False)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    result = run_bench(tmp_path / "benches" / "run_logic.py", tmp_path / "run")
    assert result.returncode == 0, result.stdout + result.stderr
    failures, _ = run_logic.parse(result.stdout)
    assert failures > 0


class Wave:
    def __init__(self):
        self.points = [(0.0, 0.0)]

    def set(self, time, level):
        last = self.points[-1][1]
        if level != last:
            self.points += [(time, last), (time + EDGE, level)]

    def pwl(self):
        return " ".join(f"{t:.9g} {v:.4g}" for t, v in self.points)


def cosim_deck(vvp):
    """Power, a reset pulse and three frames, sampling sdo before each rising edge."""
    sclk, sdi, cs_n, rst_n = Wave(), Wave(), Wave(), Wave()
    cs_n.points.append((1e-6, VDD))
    rst_n.points.append((1e-6, VDD))
    rst_n.set(2e-6, 0.0)
    rst_n.set(3e-6, VDD)

    frames = {"f1": (0b1000_0101, 5e-6), "f2": (0b0010_1010, 17e-6), "f3": (0b0010_1010, 29e-6)}
    control = []
    for name, (word, start) in frames.items():
        cs_n.set(start, 0.0)
        for i in range(8):
            time = start + 2 * HALF_PERIOD * i
            sdi.set(time + 10e-9, VDD * ((word >> (7 - i)) & 1))
            control.append(f"meas tran {name}_sdo{7 - i} find v(sdo) at={time + HALF_PERIOD - 20e-9:.9g}")
            sclk.set(time + HALF_PERIOD, VDD)
            sclk.set(time + 2 * HALF_PERIOD, 0.0)
        cs_n.set(start + 17 * HALF_PERIOD, VDD)
        sdi.set(start + 17 * HALF_PERIOD, 0.0)
        for net in OUTPUTS[1:]:
            control.append(f"meas tran {name}_{net} find v({net}) at={start + 20 * HALF_PERIOD:.9g}")
    stop = 29e-6 + 24 * HALF_PERIOD

    return "\n".join([
        "ctrl_cosim smoke test",
        f".param vdd={VDD}",
        f'.param ctrl_vvp="{vvp}"',
        f".include {COSIM}",
        ".option num_threads=1",
        "vvdd vdd 0 pwl 0 0 1u {vdd}",
        f"vsclk sclk 0 pwl {sclk.pwl()}",
        f"vsdi sdi 0 pwl {sdi.pwl()}",
        f"vcs cs_n 0 pwl {cs_n.pwl()}",
        f"vrst rst_n 0 pwl {rst_n.pwl()}",
        "xctrl sclk sdi cs_n rst_n " + " ".join(OUTPUTS) + " vdd 0 ctrl_cosim",
        *[f"c{net} {net} 0 10f" for net in OUTPUTS],
        ".control",
        f"tran 5n {stop:.9g}",
        *control,
        ".endc",
        ".end",
        "",
    ])


def test_cosim_frames(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    vvp = compile_rtl(tmp_path)
    (tmp_path / "deck.sp").write_text(cosim_deck(vvp))

    result = run(["ngspice", "-b", "deck.sp"], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr

    values = {name: float(value) for name, value in
              re.findall(r"^(f\d_\w+)\s+=\s+(\S+)", result.stdout, re.MULTILINE)}

    def word(frame, prefix, bits):
        return sum(1 << k for k in range(bits) if values[f"{frame}_{prefix}{k}"] > VDD / 2)

    # f1 writes the reset word, f2 code 42 with settle cleared, f3 repeats f2
    assert word("f1", "code", 6) == 5
    assert values["f1_settle"] > 0.9 * VDD
    assert word("f2", "code", 6) == 42
    assert values["f2_settle"] < 0.1 * VDD
    assert values["f2_test_en"] < 0.1 * VDD

    assert word("f1", "sdo", 8) == 0b1000_0101
    assert word("f2", "sdo", 8) == 0b1000_0101
    assert word("f3", "sdo", 8) == 0b0010_1010
