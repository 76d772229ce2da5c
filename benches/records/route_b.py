"""Route B on edited copies of the c4_core schematic netlist: the replica's current moved into the signal path.

Run from the project root after `make netlist`: python3 benches/records/route_b.py [corner]
"""

import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(__file__)), "post"))
import records  # noqa: E402
from spectrum import read_waveform, thd_percent, whole_cycles  # noqa: E402
from thd_variants import CORE, CYCLES, bench_body  # noqa: E402


def resize(devices, geometry):
    return (rf"^(X(?:{devices}) .* sg13_lv_[np]mos) w=\S+ l=\S+ ng=\d+", rf"\1 {geometry}")


def units(capacitor, count):
    return (rf"^(X{capacitor} .*) m=\d+$", rf"\1 m={count}")


def route(m3, stack, ml, mf, mf_length, cb, cw):
    """Finger counts of M3, of Md and M2, of Ml and of Mf (1 um wide, mf_length long), Cb and CW in units.

    The replica is a quarter of the new signal path in every branch but the level shifter's, with
    the same fingers wherever the count divides by four, so that its levels follow the core's.
    """
    return [
        resize("M3A|M3B", f"w={m3 / 2:g}u l=20u ng={m3}"),
        resize("M3RA|M3RB", f"w={m3 / 8:g}u l=20u ng={m3 // 4}"),
        resize("M2", f"w={32 * stack}u l=2u ng={stack}"),
        resize("M2R", f"w={8 * stack}u l=2u ng={stack // 4}"),
        resize("MD", f"w={5 * stack}u l=2u ng={stack}"),
        resize("MDR", f"w={5 * stack / 4:g}u l=2u ng={stack // 4}"),
        resize("M1R", "w=2.5u l=8u ng=1"),
        resize("MLA|MLB", f"w={ml / 2:g}u l=20u ng={ml}"),
        resize("MLRA|MLRB", f"w={ml / 8:g}u l=20u ng={ml // 4}"),
        resize("MF", f"w={mf}u l={mf_length}u ng={mf}"),
        resize("MFR", f"w={mf / 4:g}u l={mf_length}u ng={mf // 4}"),
        units("CB", cb),
        units("CW", cw),
    ]


# Md and M2 grow with M3, so that s and d1 keep their levels; Mf keeps its W/L
VARIANTS = [
    ("as built", "", []),
    ("B1", "I_tau_h twice, a halved, Mf at four times the gate area, Ml and CW from the model's f0 and Q",
     route(m3=72, stack=8, ml=14, mf=8, mf_length=4, cb=52, cw=38)),
    ("B2", "B1 with Mf at nine times the gate area against its flicker noise (the largest part at fast_hot), "
     "Ml and CW moved to hold f0",
     route(m3=72, stack=8, ml=16, mf=12, mf_length=6, cb=52, cw=45)),
    ("B3", "I_tau_h 2.44 times and a cut to a third, for THD first, Mf at nine times the gate area",
     route(m3=88, stack=12, ml=20, mf=12, mf_length=6, cb=78, cw=50)),
    ("B4", "I_tau_h 2.44 times with B1's a and Mf, and I_tau_l lowered to Ml 13 fingers to hold Q near 2 "
     "and keep Ml's noise down", route(m3=88, stack=12, ml=13, mf=8, mf_length=4, cb=52, cw=50)),
]


def decks(corner, netlist_path, folder):
    head = records.header(corner).replace(CORE, netlist_path) + "\n"
    levels = records.static() + ".control\nop\n"
    levels += "print v(xdut.xcore.ls_rep)-v(xdut.ls) v(xdut.xcore.out_rep)-v(out) v(xdut.xcore.g)-v(xdut.ls)\n"
    levels += "".join(f"print {records.probe(n, k, p, b)}\n" for n, k, b in records.CORE_LEVEL_DEVICES for p in ("vds", "vdss"))
    levels += ".endc\n.end\n"
    return [head + bench_body(name, folder) for name in ("thd", "noise", "power")] + [head + levels]


def figures(results, folder):
    tone, noise, power, levels = results
    time, value = read_waveform(os.path.join(folder, "thd_out.txt"))
    thd = thd_percent(whole_cycles(time, value, tone["f_tone"], CYCLES), CYCLES)
    margins = {name: abs(levels[records.probe(name, kind, "vds", block).lower()])
               - abs(levels[records.probe(name, kind, "vdss", block).lower()])
               for name, kind, block in records.CORE_LEVEL_DEVICES}
    weakest = min(margins, key=margins.get)
    return [records.fmt(tone["f_tone"], 1, 4), records.fmt(tone["peak"], 1, 4),
            records.fmt(tone["f_tone"] / (tone["f_hi"] - tone["f_lo"]), 1, 3), records.fmt(thd, 1, 3),
            records.fmt(noise["in_uv"], 1, 3), "yes" if noise["op_held"] else "no", records.fmt(power["total_nw"], 1, 4),
            records.fmt(levels["v(xdut.xcore.ls_rep)-v(xdut.ls)"], 1e3, 2),
            records.fmt(levels["v(xdut.xcore.out_rep)-v(out)"], 1e3, 2),
            records.fmt(levels["v(xdut.xcore.g)-v(xdut.ls)"], 1e3, 2), f"{weakest} {margins[weakest] * 1e3:.0f}"]


def main(corner="tt"):
    with open(CORE) as handle:
        netlist = handle.read()
    rows = []
    with tempfile.TemporaryDirectory() as root, ThreadPoolExecutor(max_workers=2) as pool:
        for name, reason, edits in VARIANTS:
            folder = os.path.join(root, name.replace(" ", "_"))
            os.makedirs(folder)
            path = os.path.join(folder, "c4_core.spice")
            with open(path, "w") as handle:
                handle.write(records.edit_netlist(netlist, edits) if edits else netlist)
            rows.append([name] + figures(list(pool.map(records.run, decks(corner, path, folder))), folder))
    notes = " ".join(f"{name}: {reason}." for name, reason, _ in VARIANTS if reason)
    records.write(f"route_b{'' if corner == 'tt' else '_' + corner}",
                  f"Route B on edited copies of the c4_core schematic netlist, {corner}, code 7", rows,
                  ["variant", "f0_hz", "gain_db", "q", "thd_pct", "noise_uv", "op_held", "power_nw",
                   "ls_rep_mv", "out_rep_mv", "g_ls_mv", "least_margin_mv"],
                  "The thd, noise and power benches' decks run on the schematic netlists with the core's edits "
                  "from benches/records/route_b.py. Every variant cuts the replica's M3R, M2R, M1R, MDR, MLR and MFR "
                  "to a quarter of its new signal path (MLSR and MLSSR stay at full size). "
                  "ls_rep_mv and out_rep_mv are the replica's offsets from ls and out at the .op, g_ls_mv the drop "
                  "on Mr that leakage into g makes, least_margin_mv "
                  "the least VDS - VDSsat among M1, M2, M3B and MLSS. " + notes
                  + " The specification's limits are 2%, 35 uV and 300 nW.",
                  command=f"python3 benches/records/route_b.py {corner}")


if __name__ == "__main__":
    main(*sys.argv[1:])
