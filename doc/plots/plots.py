#!/usr/bin/env python3
"""Draws the datasheet's plots from the run folders of a sign-off run of signoff/peal4c.toml.

python3 doc/plots/plots.py [SIGNOFF_FOLDER]   (default build/signoff/peal4c; needs matplotlib)
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import tune  # noqa: E402

OUT = os.path.dirname(os.path.abspath(__file__))
CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (5.2, 3.4)


def pairs(path, columns=1):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 8:
        raise SystemExit(f"plots.py: {path} is not {columns} wrdata column pair(s)")
    return data[:, 0], data[:, 1]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, name), dpi=100)
    plt.close(figure)
    print(f"wrote doc/plots/{name}")


def ac_response(spec):
    figure, axis = plt.subplots(figsize=SIZE)
    for bench, code in (("ac_low", 0), ("ac", 5), ("ac_high", 63)):
        frequency, gain_db = pairs(os.path.join(spec, bench, "tt", "ac_response.txt"))
        axis.semilogx(frequency, gain_db, label=f"code {code}")
    axis.set(xlabel="frequency (Hz)", ylabel="out / mic (dB)", ylim=(-10, 30), title="AC response at tt, extracted core")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(figure, "ac_response.png")


def f0_against_code(spec):
    figure, axis = plt.subplots(figsize=SIZE)
    codes = np.arange(tune.CODES)
    for corner in CORNERS:
        samples = sorted(name for name in os.listdir(os.path.join(spec, "tune")) if name.startswith(f"{corner}_sample_"))
        if not samples:
            raise SystemExit(f"plots.py: no tune samples at {corner}")
        for index, sample in enumerate(samples):
            folder = os.path.join(spec, "tune", sample)
            f0 = [tune.centre_frequency(*tune.read_response(os.path.join(folder, f"tune_ac_{code}.txt"))) for code in codes]
            if any(value is None for value in f0):
                raise SystemExit(f"plots.py: {sample} has a code with no centre frequency")
            axis.semilogy(codes, f0, color=COLOURS[corner], lw=0.7, alpha=0.6, label=corner if index == 0 else None)
    axis.axhline(500, color="k", lw=0.6, ls="--")
    axis.axhline(5000, color="k", lw=0.6, ls="--")
    axis.set(xlabel="code", ylabel="f0 (Hz)", title="f0 against code, 10 mismatch samples a corner")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(figure, "f0_code.png")


def noise_density(spec):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, density = pairs(os.path.join(spec, "noise", corner, "noise_density.txt"))
        axis.loglog(frequency, 1e9 * density, color=COLOURS[corner], label=corner)
    axis.set(xlabel="frequency (Hz)", ylabel="input noise (nV/rtHz)", title="Input-referred noise density, code 5")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(figure, "noise_density.png")


def amplitude(spec):
    figure, (thd_axis, q_axis) = plt.subplots(1, 2, figsize=(7.6, 3.2))
    for corner in CORNERS:
        data = np.loadtxt(os.path.join(spec, "model", corner, "model_curves.txt"), skiprows=1, ndmin=2)
        if data.shape[1] != 3:
            raise SystemExit(f"plots.py: model_curves.txt at {corner} has {data.shape[1]} columns")
        thd_axis.loglog(data[:, 0], data[:, 1], "o-", color=COLOURS[corner], ms=3, label=corner)
        q_axis.semilogx(data[:, 0], data[:, 2], "o-", color=COLOURS[corner], ms=3, label=corner)
    thd_axis.set(xlabel="input (mVpp)", ylabel="THD at f0 (%)", title="Model: THD")
    q_axis.set(xlabel="input (mVpp)", ylabel="Q", title="Model: Q")
    for axis in (thd_axis, q_axis):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend()
    save(figure, "model_amplitude.png")


def main(folder):
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise SystemExit(f"plots.py: no run folders under {spec}")
    ac_response(spec)
    f0_against_code(spec)
    noise_density(spec)
    amplitude(spec)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "peal4c"))
