"""The two linearity routes in the model, from the parameters of one model bench run at tt.

Run from the project root: python3 benches/records/routes.py PARAMETERS_JSON
PARAMETERS_JSON is the parameters.json that `signoff sim signoff/peal4c.toml model --corner tt`
leaves in its run folder. Route A adds the push-pull source Mp (an exponential from its gate, driven
from x by the divider c_h) and lowers a; route B moves the replica's current into M1 and M3 with
C_T raised and lowers a. Every variant is scaled back to the base's f0 by its currents alone.
"""

import json
import math
import os
import sys
from dataclasses import asdict, replace

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "model"))
import c4  # noqa: E402
import parameters  # noqa: E402
import records  # noqa: E402

# Mp's slope from its gate: the unit-T stack gives 0.66 to 0.67 in device sweeps and in the model
# bench's block runs, well below Mf's 0.82, because its two gates move together over a long channel
KAPPA_PP = 0.67
VSG0 = 0.3
OFFSET = np.linspace(-0.3, 0.3, 601)

# the first release's core current at code 7 and tt outside M1, M3, Ml and their replica copies
OTHER_NA = 21.8


def load_base(path):
    with open(path) as handle:
        values = json.load(handle)
    # the first release has no Mp: a vanishing one stands in, so that the same model runs
    values.setdefault("c_h", 0.05)
    values.setdefault("h_corner_hz", 0.0)
    values.setdefault("i_p", 1e-11)
    values.setdefault("kappa_pp", KAPPA_PP)
    values.setdefault("vsg0", VSG0)
    values.setdefault("mp_vsg", list(VSG0 + OFFSET))
    values.setdefault("mp_ids", list(values["i_p"] * np.exp(values["kappa_pp"] / values["u_t"] * OFFSET)))
    return parameters.check(values)


def scaled(p, m1=1.0, m3=1.0, mp=None, ml=1.0):
    """Currents of M1, M3 and Ml scaled; Mp set to mp amperes at rest when given."""
    changes = {"m1_ids": tuple(np.asarray(p.m1_ids) * m1), "m3_ids": tuple(np.asarray(p.m3_ids) * m3),
               "i_tau_h": p.i_tau_h * m3, "i_tau_l": p.i_tau_l * ml, "mf_ids": tuple(np.asarray(p.mf_ids) * ml)}
    if mp is not None:
        changes["i_p"] = mp
        changes["mp_ids"] = tuple(mp * np.exp(p.kappa_pp / p.u_t * (np.asarray(p.mp_vsg) - p.vsg0)))
    return replace(p, **changes)


def attenuated(p, a):
    """a lowered by Cb, g's own capacitance kept, I_tau_l raised to keep a I_tau_l."""
    c_g = p.ca * (1 - p.a - p.b) / p.a
    cb = p.ca / a - p.ca - c_g
    q = replace(p, a=a, b=cb * a / p.ca, cb=cb)
    return scaled(q, ml=p.a / a)


def at_f0(p, f0):
    """Every current scaled together until f0 is back at the base's."""
    for _ in range(4):
        _, found, _ = c4.small_signal(p)
        k = f0 / found
        p = scaled(p, m1=k, m3=k, mp=p.i_p * k, ml=k)
    return p


def with_q(p, q):
    """I_tau_l scaled until the small-signal Q is q, by bisection over a factor of 0.5 to 3."""
    low, high = 0.5, 3.0
    for _ in range(30):
        middle = math.sqrt(low * high)
        found = c4.small_signal(scaled(p, ml=middle))[2]
        low, high = (low, middle) if found > q else (middle, high)
    return scaled(p, ml=math.sqrt(low * high))


def route_a(base, f, divider_error=0.0, a=None, c_c=4e-12):
    kappa_eff = base.gm_per_i * base.u_t
    root = math.sqrt(f)
    i_1 = base.i_tau_h / (1 + root)
    c_h = kappa_eff / (base.kappa_pp * root) * (1 + divider_error)
    p = scaled(base, m1=i_1 / base.i_tau_h, m3=(1 - f) * i_1 / base.i_tau_h, mp=f * i_1)
    p = replace(p, c_h=c_h, c_x_other=p.c_x_other + c_c * (1 - c_h))
    return attenuated(p, a) if a else p


def route_b(base, k, a=None):
    c_t = c4.core(base).c_t
    p = replace(scaled(base, m1=k, m3=k), cw=base.cw + (k - 1) * c_t)
    return attenuated(p, a) if a else p


def figures(p, f0):
    p = at_f0(p, f0)
    gain_db, found, q = c4.small_signal(p)
    _, thd = c4.tones(c4.LargeSignal(p), [found], [5e-3])
    m1 = p.i_tau_h + p.i_p
    replica = m1 + p.i_tau_l
    return [records.fmt(found, 1, 4), records.fmt(gain_db, 1, 4), records.fmt(q, 1, 3), records.fmt(thd[0], 1, 3),
            records.fmt(m1, 1e9, 3), records.fmt(p.i_p, 1e9, 3), records.fmt(p.i_tau_l, 1e9, 3), records.fmt(p.a, 1, 3),
            records.fmt(c4.core(p).c_t, 1e12, 3), replica]


VARIANTS = [
    ("first release", lambda b: b),
    ("A: f 0.9, divider exact", lambda b: route_a(b, 0.9)),
    ("A: f 0.5, divider exact", lambda b: route_a(b, 0.5)),
    ("A: f 0.5, divider 15% high", lambda b: route_a(b, 0.5, 0.15)),
    ("A: f 0.5, divider 15% low", lambda b: route_a(b, 0.5, -0.15)),
    ("A: f 0.5, a 0.045", lambda b: route_a(b, 0.5, a=0.045)),
    ("A: f 0.5, a 0.045, divider 15% low", lambda b: route_a(b, 0.5, -0.15, a=0.045)),
    ("A: f 0.5, a 0.045, Q 2.0", lambda b: with_q(route_a(b, 0.5, a=0.045), 2.0)),
    ("B: current 1.45 times, C_T with it", lambda b: route_b(b, 1.45)),
    ("B: 1.45 times, a 0.035", lambda b: route_b(b, 1.45, a=0.035)),
    ("B: 1.45 times, a 0.045", lambda b: route_b(b, 1.45, a=0.045)),
    ("B: 1.45 times, a 0.035, Q 2.0", lambda b: with_q(route_b(b, 1.45, a=0.035), 2.0)),
    ("B: 2 times, a 0.035, Q 2.0", lambda b: with_q(route_b(b, 2.0, a=0.035), 2.0)),
]


def main(path):
    base = load_base(path)
    f0 = c4.small_signal(base)[1]
    rows = []
    for name, build in VARIANTS:
        row = figures(build(base), f0)
        # route B keeps only a quarter replica; A keeps the full one
        replica = row.pop() * (0.25 if name.startswith("B") else 1.0)
        total = (float(row[4]) + float(row[6])) * 1e-9 + replica + OTHER_NA * 1e-9
        rows.append([name, *row, records.fmt(total, 1e9, 3)])
    records.write("routes", f"The linearity routes in the model at {base.corner}, code 7, 10 mVpp at f0", rows,
                  ["variant", "f0_hz", "gain_db", "q", "thd_pct", "i_m1_na", "i_p_na", "i_tau_l_na", "a", "c_t_pf",
                   "core_na"],
                  "Model figures (equation (1) and the large-signal core) from the block parameters of one model bench "
                  "run at tt; each variant's currents are scaled together back to the base's f0. f is Mp's share of "
                  "M1's current and the divider is h over x, exact when f (kappa_pp c_h)^2 = kappa_eff^2. core_na "
                  f"estimates the core's current: M1, Ml, the replica (full for A, a quarter for B) and {OTHER_NA} nA "
                  "of bias branches. Noise is not modelled here. One transistor run of each route at tt followed: "
                  "route A's first cut (f 0.52, a 0.045, extracted core, signoff sim on commit d8d8115) gave 1.12% "
                  "at 27.8 uV and 155 nW, and route B's best variants 1.72% at 31.0 uV and 1.30% at 38.1 uV "
                  "(doc/records/route_b.txt, schematic). Route A was built.",
                  command="signoff sim signoff/peal4c.toml model --corner tt on the first release (d961798), then "
                          f"python3 benches/records/routes.py {os.path.basename(path)}")


if __name__ == "__main__":
    main(sys.argv[1])
