"""Tests of the measurement scripts that the benches run after ngspice."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "post")
sys.path.insert(0, POST)
sys.path.insert(0, os.path.join(ROOT, "benches", "gen"))

import channel  # noqa: E402
import channel_frames  # noqa: E402
import ring  # noqa: E402
import spectrum  # noqa: E402
import tune  # noqa: E402


def write_wave(path, time, *columns):
    rows = []
    for column in columns:
        rows.extend([time, column])
    np.savetxt(path, np.column_stack(rows))


def sine(time, frequency, amplitude, second=0.0, offset=0.4):
    phase = 2 * math.pi * frequency * time
    return offset + amplitude * np.sin(phase) + second * amplitude * np.sin(2 * phase + 0.3)


def run(script, folder, env_extra=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), **(env_extra or {}))
    return subprocess.run([sys.executable, os.path.join(POST, script)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


# spectrum

def test_pure_sine_has_no_distortion():
    time = np.linspace(0, 0.02, 20001)
    samples = spectrum.whole_cycles(time, sine(time, 1000, 0.1), 1000, 20)
    assert spectrum.thd_percent(samples, 20) < 0.01
    assert spectrum.tone_amplitude(samples, 20) == pytest.approx(0.1, rel=1e-3)


def test_one_percent_second_harmonic():
    time = np.linspace(0, 0.025, 30001)
    samples = spectrum.whole_cycles(time, sine(time, 1000, 0.1, second=0.01), 1000, 20)
    assert spectrum.thd_percent(samples, 20) == pytest.approx(1.0, rel=0.02)


def test_drift_does_not_count_as_distortion():
    time = np.linspace(0, 0.02, 20001)
    samples = spectrum.whole_cycles(time, sine(time, 1000, 0.1) + 2.0 * time, 1000, 20)
    assert spectrum.thd_percent(samples, 20) < 0.05


def test_second_harmonic_phase_against_the_fundamental():
    time = np.linspace(0, 0.02, 20001)
    theta = 2 * math.pi * 1000 * time
    wave = 0.1 * np.cos(theta + math.radians(10)) + 0.003 * np.cos(2 * theta + math.radians(40))
    samples = spectrum.whole_cycles(time, wave, 1000, 20)
    second = spectrum.relative_phasor(spectrum.harmonic_phasors(samples, 20, 3), 2)
    assert abs(second) == pytest.approx(0.03, rel=1e-3)
    assert math.degrees(np.angle(second)) == pytest.approx(20, abs=0.1)


def test_second_harmonic_phase_does_not_move_with_a_time_shift():
    time = np.linspace(0, 0.02, 20001)
    phases = []
    for delay in (0, 0.13e-3):
        theta = 2 * math.pi * 1000 * (time - delay)
        samples = spectrum.whole_cycles(time, np.sin(theta) - 0.02 * np.cos(2 * theta), 1000, 20)
        phases.append(np.angle(spectrum.relative_phasor(spectrum.harmonic_phasors(samples, 20, 2), 2), deg=True))
    assert phases[0] == pytest.approx(phases[1], abs=0.1)
    assert phases[0] == pytest.approx(0, abs=0.1)


def test_relative_phasor_fails_without_a_fundamental():
    with pytest.raises(spectrum.WaveformError):
        spectrum.relative_phasor(np.array([0, 0.01 + 0j]), 2)
    with pytest.raises(spectrum.WaveformError):
        spectrum.relative_phasor(np.array([np.nan + 0j, 0.01 + 0j]), 2)
    with pytest.raises(spectrum.WaveformError):
        spectrum.relative_phasor(np.array([1 + 0j]), 2)


def test_short_record_fails():
    time = np.linspace(0, 0.005, 5001)
    with pytest.raises(spectrum.WaveformError):
        spectrum.whole_cycles(time, sine(time, 1000, 0.1), 1000, 20)


# thd post script

def test_thd_script_reads_its_files(tmp_path):
    time = np.linspace(0, 0.03, 40001)
    write_wave(tmp_path / "thd_out.txt", time, sine(time, 1000, 0.1, second=0.02))
    (tmp_path / "thd_tone.txt").write_text("1000\n")
    result = run("thd.py", tmp_path)
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split("=")[1])
    assert value == pytest.approx(2.0, rel=0.02)


def test_thd_script_fails_without_waveform(tmp_path):
    (tmp_path / "thd_tone.txt").write_text("1000\n")
    assert run("thd.py", tmp_path).returncode != 0


def test_thd_script_fails_on_garbled_waveform(tmp_path):
    (tmp_path / "thd_out.txt").write_text("0 0.1\nnot a number\n")
    (tmp_path / "thd_tone.txt").write_text("1000\n")
    assert run("thd.py", tmp_path).returncode != 0


# ring post script

def step_response(time, frequency, quality, start=ring.STEP_TIME):
    sigma = math.pi * frequency / quality
    t = np.clip(time - start, 0, None)
    return np.where(time >= start, np.exp(-sigma * t) * np.sin(2 * math.pi * frequency * t), 0.0)


def test_ring_ratio_of_a_known_resonance():
    time = np.linspace(0, ring.STEP_TIME + 0.015, 200001)
    ratio = ring.ring_ratio(time, step_response(time, 1000, 20), 1000)
    assert ratio == pytest.approx(math.exp(-math.pi * 10 / 20), rel=0.05)


@pytest.mark.parametrize("order", [(2, 20), (20, 2)])
def test_ring_script_takes_the_worst_case(tmp_path, order):
    time = np.linspace(0, ring.STEP_TIME + 0.015, 100001)
    qualities = [order[0], 3, 4, order[1]]
    for case, quality in enumerate(qualities):
        write_wave(tmp_path / f"stab_base_{case}.txt", time, 0.4 + 0 * time)
        write_wave(tmp_path / f"stab_step_{case}.txt", time, 0.4 + 0.01 * step_response(time, 1000, quality))
        (tmp_path / f"stab_f0_{case}.txt").write_text("1000\n")
    result = run("ring.py", tmp_path)
    assert result.returncode == 0, result.stderr
    worst = float(result.stdout.split("ring_ratio =")[1])
    assert worst == pytest.approx(math.exp(-math.pi * 10 / 20), rel=0.05)


def test_ring_script_fails_on_a_missing_case(tmp_path):
    time = np.linspace(0, ring.STEP_TIME + 0.015, 1001)
    write_wave(tmp_path / "stab_base_0.txt", time, 0 * time)
    write_wave(tmp_path / "stab_step_0.txt", time, step_response(time, 1000, 5))
    (tmp_path / "stab_f0_0.txt").write_text("1000\n")
    assert run("ring.py", tmp_path).returncode != 0


# tune post script

def bandpass(frequency, centre, quality=2.0, gain=20.0):
    ratio = frequency / centre
    return gain * (ratio / quality) / np.sqrt((1 - ratio ** 2) ** 2 + (ratio / quality) ** 2)


def write_responses(folder, centres, gains=None):
    frequency = np.logspace(np.log10(20), 5, 161)
    for code, centre in enumerate(centres):
        gain = 20.0 if gains is None else gains[code]
        np.savetxt(folder / f"tune_ac_{code}.txt", np.column_stack([frequency, bandpass(frequency, centre, gain=gain)]))
    with open(os.path.join(ROOT, "tests", "cases", "tune_part_clean.log")) as handle:
        clean = handle.read()
    log = "".join(f"tune_code {code}\n{clean}" for code in range(len(centres)))
    (folder / "run.log").write_text(log + "tune_end\n")


def test_centre_frequency_of_a_known_bandpass():
    frequency = np.logspace(np.log10(20), 5, 161)
    assert tune.centre_frequency(frequency, bandpass(frequency, 1234.0)) == pytest.approx(1234.0, rel=0.005)


def test_tune_figures_of_a_rising_sweep(tmp_path):
    write_responses(tmp_path, [300 + 100 * code for code in range(64)])
    result = run("tune.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(figures["f_low_hz"]) == pytest.approx(300, rel=0.005)
    assert float(figures["f_high_hz"]) == pytest.approx(6600, rel=0.005)
    assert float(figures["monotonic"]) == 1


@pytest.mark.parametrize("code", [1, 32, 63])
def test_tune_finds_one_step_down(tmp_path, code):
    centres = [300 + 100 * index for index in range(64)]
    centres[code] = centres[code - 1] - 20
    write_responses(tmp_path, centres)
    result = run("tune.py", tmp_path)
    assert "monotonic = 0" in result.stdout


def test_tune_fails_on_a_dead_code(tmp_path):
    gains = [20.0] * 64
    gains[40] = 0.1
    write_responses(tmp_path, [300 + 100 * code for code in range(64)], gains)
    result = run("tune.py", tmp_path)
    assert result.returncode != 0 and "40" in result.stderr


def test_tune_fails_on_a_missing_code(tmp_path):
    write_responses(tmp_path, [300 + 100 * code for code in range(64)])
    (tmp_path / "tune_ac_17.txt").unlink()
    assert run("tune.py", tmp_path).returncode != 0


def test_tune_fails_on_a_garbled_response(tmp_path):
    write_responses(tmp_path, [300 + 100 * code for code in range(64)])
    (tmp_path / "tune_ac_5.txt").write_text("20 1\nhello\n")
    assert run("tune.py", tmp_path).returncode != 0


# channel post script

def channel_wave(gain, pin_gain, shift, tone_hz=1000.0):
    """A channel record at the committed frames: sdo answering each frame, the tone, and a step after each release."""
    frames = channel_frames.FRAMES
    time = np.arange(0, frames[-1][0] + 1e-3, 0.5e-6)
    on = (time >= channel.TONE_START) & (time < channel.TONE_STOP)
    tone = np.where(on, channel.TONE_PEAK * gain * np.sin(2 * math.pi * tone_hz * (time - channel.TONE_START)), 0)
    out = 0.7 + tone
    for index in channel.releases(frames):
        out = out + np.where(time > frames[index][0] + 0.1e-3, shift, 0)
    pin = 0.6 + pin_gain * tone
    sdo = np.zeros_like(time)
    previous = [channel.RESET_WORD] + [word for _, word in frames[:-1]]
    for (start, _), word in zip(frames, previous):
        for bit in range(8):
            inside = (time >= start + bit * channel.PERIOD) & (time < start + (bit + 1) * channel.PERIOD)
            sdo[inside] = 1.2 * ((word >> (7 - bit)) & 1)
    wave = {"time": time, "out": out, "pin": pin, "sdo": sdo}
    return wave, frames


def test_channel_counts_every_release_the_power_up_one_too():
    assert channel.releases(channel_frames.FRAMES) == [1, 4, 6, 8]


def test_channel_figures_of_a_good_run():
    wave, frames = channel_wave(20.0, 0.8, 0.0)
    figures = channel.figures(wave, frames, 1.2, 1000.0, 0.8)
    assert figures["readback_errors"] == 0
    assert figures["gain_db"] == pytest.approx(20 * math.log10(20), abs=0.05)
    assert figures["pin_track_db"] == pytest.approx(0, abs=0.02)
    assert figures["release_count"] == 4
    assert figures["ok"] == 1


def test_channel_tone_at_the_given_frequency():
    wave, frames = channel_wave(20.0, 0.8, 0.0, tone_hz=1300.0)
    assert channel.figures(wave, frames, 1.2, 1300.0, 0.8)["gain_db"] == pytest.approx(20 * math.log10(20), abs=0.05)


def test_channel_catches_a_low_gain():
    wave, frames = channel_wave(10.0, 0.8, 0.0)
    assert channel.figures(wave, frames, 1.2, 1000.0, 0.8)["ok"] == 0


def test_channel_divides_out_the_pin_dc_gain():
    wave, frames = channel_wave(20.0, 0.4, 0.0)
    figures = channel.figures(wave, frames, 1.2, 1000.0, 0.8)
    assert figures["pin_track_db"] == pytest.approx(20 * math.log10(0.5), abs=0.02)
    assert figures["ok"] == 0


def test_channel_catches_a_wrong_readback():
    wave, frames = channel_wave(20.0, 0.8, 0.0)
    start = frames[3][0] + channel.PERIOD
    wave["sdo"][(wave["time"] >= start) & (wave["time"] < start + channel.PERIOD)] = 0
    figures = channel.figures(wave, frames, 1.2, 1000.0, 0.8)
    assert figures["readback_errors"] == 1 and figures["ok"] == 0


@pytest.mark.parametrize("shift", [0.03, -0.03])
def test_channel_catches_a_release_step_of_either_sign(shift):
    wave, frames = channel_wave(20.0, 0.8, shift)
    figures = channel.figures(wave, frames, 1.2, 1000.0, 0.8)
    assert figures["release_1_shift_mv"] == pytest.approx(1000 * shift, abs=1)
    assert figures["release_shift_mv"] == pytest.approx(1000 * shift, abs=1)
    assert figures["ok"] == 0


@pytest.mark.parametrize("first, last", [(0.005, -0.012), (0.012, -0.005)])
def test_channel_worst_release_in_either_order(first, last):
    wave, frames = channel_wave(20.0, 0.8, 0.0)
    for index, step in ((1, first), (8, last)):
        wave["out"] = wave["out"] + np.where(wave["time"] > frames[index][0] + 0.1e-3, step, 0)
    figures = channel.figures(wave, frames, 1.2, 1000.0, 0.8)
    worst = first if abs(first) > abs(last) else last
    assert figures["release_shift_mv"] == pytest.approx(1000 * worst, abs=1)


def test_channel_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "channel_wave.txt").write_text("0 1 0 1\n")
    with pytest.raises(spectrum.WaveformError):
        channel.read_channel(tmp_path / "channel_wave.txt")


def test_committed_frames_match_their_generator(tmp_path):
    committed = os.path.join(ROOT, "benches", "common", "channel_frames.inc")
    with open(committed) as handle:
        before = handle.read()
    subprocess.run([sys.executable, os.path.join(ROOT, "benches", "gen", "channel_frames.py")], check=True)
    with open(committed) as handle:
        assert handle.read() == before
