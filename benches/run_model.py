"""Command of the model bench: block runs give the parameters, the ac and noise decks the transistors' figures."""

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import blocks  # noqa: E402
import c4  # noqa: E402
import parameters  # noqa: E402
from decks import BenchError, compose, printed, simulate  # noqa: E402

THD_LIMIT_PCT = 3.0

# input amplitudes of the THD and Q curves; the first and last give the Q drop
CURVE_PP = (1e-3, 2e-3, 5e-3, 10e-3, 20e-3, 30e-3)


def curves(large, f0_hz):
    """THD at f0 and Q of the fundamental's response, at each amplitude of CURVE_PP."""
    _, thd = c4.tones(large, [f0_hz] * len(CURVE_PP), [pp / 2 for pp in CURVE_PP])
    q = [c4.q_at_amplitude(large, f0_hz, pp) for pp in CURVE_PP]
    return list(thd), q


def figures(p: parameters.Parameters, f0_transistor_hz, noise_uv, curve_path=None):
    """Everything that the bench prints from the model, in the units that it prints."""
    gain_db, f0_hz, q = c4.small_signal(p)
    core = c4.core(p)
    large = c4.LargeSignal(p)

    thd, q_curve = curves(large, f0_hz)
    a3_pp = c4.amplitude_at_thd(large, f0_hz, THD_LIMIT_PCT)
    q_small, q_large = q_curve[0], q_curve[-1]
    if curve_path:
        with open(curve_path, "w") as handle:
            handle.write("amplitude_mvpp thd_pct q\n")
            for row in zip(CURVE_PP, thd, q_curve):
                handle.write(f"{1e3 * row[0]:.6g} {row[1]:.6g} {row[2]:.6g}\n")

    return {
        "gain_db": gain_db,
        "q": q,
        "q_max": c4.q_max(core),
        "kappa_eff": core.kappa_eff,
        "f0_hz": f0_hz,
        "transistor_f0_hz": f0_transistor_hz,
        "f0_error_pct": 100 * abs(f0_hz - f0_transistor_hz) / f0_transistor_hz,
        "thd_10mvpp_pct": float(thd[CURVE_PP.index(10e-3)]),
        "a3_mvpp": 1e3 * a3_pp,
        "noise_uv": noise_uv,
        "dr_db": 20 * math.log10(a3_pp / (2 * math.sqrt(2)) / (noise_uv * 1e-6)),
        "q_1mvpp": q_small,
        "q_30mvpp": q_large,
        "q_drop_pct": 100 * (q_small - q_large) / q_small,
    }


def main():
    folder, header, netlist = (os.environ[key] for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    corner = os.environ["SIGNOFF_CORNER"]
    vdd, temp_c = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    # parameters from the blocks, through the file that a record or a plot reads again
    measured = blocks.measure(folder, header, netlist, corner, vdd, temp_c)
    path = os.path.join(folder, "parameters.json")
    parameters.save(measured, path)
    p = parameters.load(path)
    for name, value in blocks.describe(p).items():
        print(f"{name} = {value:.6g}")

    # the transistors at the same corner
    f0_transistor_hz = printed(simulate(folder, "ac", compose("ac.sp", header, netlist)), "f0_hz")
    noise_uv = printed(simulate(folder, "noise", compose("noise.sp", header, netlist)), "in_uv")

    for name, value in figures(p, f0_transistor_hz, noise_uv, os.path.join(folder, "model_curves.txt")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, c4.ModelError, parameters.ParameterError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
