"""Release shift of out on edited copies of the c4_core netlist, from operating points.

Run from the project root after `make netlist`: python3 benches/records/release_variants.py
Each variant is a list of netlist edits, applied to a copy; the product netlist is never changed.

After release, out settles where the core's own DC loop puts it; while settle is high it is
held at out_rep. The shift is therefore the .op of out with settle low minus the .op with settle
high, which agrees with the release bench's transient within about 1 mV on the samples that were
compared. Mismatch uses the kit's mismatch models with seeds 1 to SEEDS at tt.
"""

import concurrent.futures
import os
import statistics
import sys
import tempfile

sys.path.insert(0, os.path.dirname(__file__))
import records  # noqa: E402

CORE = os.path.join(records.ROOT, "build", "netlist", "c4_core.spice")
SEEDS = 24
CODES = (7, 63)
WORKERS = int(os.environ.get("RECORD_WORKERS", "4"))


def series(name, drain, gate, source, count, length):
    """count unit segments of w=0.15u in series, as one device of count times the length"""
    nodes = [drain] + [f"{name.lower()}_s{k}" for k in range(1, count)] + [source]
    return "\n".join(f"X{name}{'' if k == 0 else k + 1} {nodes[k]} {gate} {nodes[k + 1]} vss "
                     f"sg13_lv_nmos w=0.15u l={length}u ng=1 m=1" for k in range(count))


def parallel_pairs(name, drain, gate, source):
    """two series pairs of the unit in parallel: the same W/L at four times the gate area"""
    lines = []
    for k in (1, 2):
        middle = f"{name.lower()}_m{k}"
        lines.append(f"X{name}{'' if k == 1 else 3} {drain} {gate} {middle} vss sg13_lv_nmos w=0.15u l=300u ng=1 m=1")
        lines.append(f"X{name}{2 if k == 1 else 4} {middle} {gate} {source} vss sg13_lv_nmos w=0.15u l=300u ng=1 m=1")
    return "\n".join(lines)


MRR = "\n".join(f"XMRR{k} {'g_rep' if k == 1 else f'rr{k - 1}'} vr {'ls_rep' if k == 12 else f'rr{k}'} vss "
                "sg13_lv_nmos w=0.15u l=5u ng=1 m=1" for k in range(1, 13))

NO_MS2 = (r"^XMS2 .*\n", "")

VARIANTS = [
    ("as built: MS2 ties ls to ls_rep while settle is high", []),
    ("without MS2", [NO_MS2]),
    ("without MS2, MS w=0.15u", [NO_MS2, (r"^(XMS .*)w=0\.3u", r"\1w=0.15u")]),
    ("without MS2, MLSS and MLSSR at four times the area", [
        NO_MS2, (r"^(XMLSSR? .*)w=1\.8u l=20u ng=6", r"\1w=3.6u l=40u ng=12"),
    ]),
    ("without MS2, MLS and MLSR as two series pairs in parallel", [
        NO_MS2,
        (r"^XMLS vdd out ls vss .*$", parallel_pairs("MLS", "vdd", "out", "ls")),
        (r"^XMLSR vdd out_rep ls_rep vss .*$", parallel_pairs("MLSR", "vdd", "out_rep", "ls_rep")),
    ]),
    ("without MS2, MLS and MLSR as ten series segments of 25u", [
        NO_MS2,
        (r"^XMLS vdd out ls vss .*$", series("MLS", "vdd", "out", "ls", 10, 25)),
        (r"^XMLSR vdd out_rep ls_rep vss .*$", series("MLSR", "vdd", "out_rep", "ls_rep", 10, 25)),
    ]),
    ("without MS2, MRR (a copy of Mr from g_rep to ls_rep), MS to g_rep", [
        NO_MS2,
        (r"^(XMFR vss )ls_rep", r"\1g_rep"),
        (r"^(XMS g settle_n )ls_rep", r"\1g_rep"),
        (r"^(XCR out_rep vss .*)$", MRR + r"\n\1"),
    ]),
]




def shift_mv(path, corner, seed, mismatch, code):
    """out with settle low minus out with settle high, in mV"""
    deck = records.header(corner, mismatch=mismatch, seed=seed).replace(CORE, path)
    out = {}
    for settle in (1, 0):
        values = records.run(deck + records.static(code=code, settle=settle) + ".control\nop\nprint v(out)\n.endc\n.end\n")
        if values["op_failed"]:
            raise RuntimeError(f"{path}: the .op at {corner}, seed {seed}, settle {settle} did not converge")
        out[settle] = values["v(out)"]
    return (out[0] - out[1]) * 1e3


def gain_db(path, corner, code):
    deck = records.header(corner).replace(CORE, path) + records.static(code=code)
    deck += ".control\nop\nac dec 100 50 20k\nlet gdb = db(v(out))\nmeas ac gain_db max gdb\n.endc\n.end\n"
    return records.run(deck)["gain_db"]


def main():
    with open(CORE) as handle:
        base = handle.read()
    rows = []
    with tempfile.TemporaryDirectory() as folder, concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        for number, (label, edits) in enumerate(VARIANTS):
            path = os.path.join(folder, f"variant_{number}.spice")
            with open(path, "w") as handle:
                handle.write(records.edit_netlist(base, edits))
            row = [label]
            for code in CODES:
                shifts = list(pool.map(lambda seed: shift_mv(path, "tt", seed, True, code), range(1, SEEDS + 1)))
                row += [records.fmt(statistics.mean(shifts), 1, 3), records.fmt(statistics.stdev(shifts), 1, 3),
                        records.fmt(max(shifts, key=abs), 1, 3)]
            nominal = [pool.submit(shift_mv, path, "fast_hot", 1, False, code) for code in (0, 7, 63)]
            row.append(records.fmt(max((job.result() for job in nominal), key=abs), 1, 3))
            gains = [pool.submit(gain_db, path, *key) for key in (("fast_hot", 0), ("slow_cold", 63))]
            row += [records.fmt(job.result(), 1, 4) for job in gains]
            rows.append(row)
    records.write(
        "release_variants",
        "Release shift of out on edited copies of c4_core, from operating points (mV)",
        rows,
        ["variant", "mean_7", "sd_7", "worst_7", "mean_63", "sd_63", "worst_63", "worst_fast_hot",
         "gain_fh_code0_db", "gain_sc_code63_db"],
        "Shift = .op of out with settle low minus .op with settle high, on the schematic netlists. mean, sd and worst "
        f"over {SEEDS} mismatch seeds at tt, at code 7 and code 63; worst_fast_hot is the largest of codes 0, 7 and 63 "
        "at fast_hot without mismatch. The last two columns are the channel's small-signal gain at fast_hot, code 0, "
        "and at slow_cold, code 63, where gate leakage on out and the level chain's headroom show. The release row's "
        "bound is 20 mV. These are static figures: the MRR variant's replica loop also needs a transient, see "
        "doc/design_notes.md.",
        command="python3 benches/records/release_variants.py")


if __name__ == "__main__":
    main()
