"""THD and noise of the thd and noise benches on edited copies of the c4_core netlist.

Run from the project root after `make netlist`: python3 benches/records/thd_variants.py
Each variant is a list of netlist edits, applied to a copy; the product netlist is never changed.
"""

import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(__file__)), "post"))
import records  # noqa: E402
from spectrum import read_waveform, thd_percent, whole_cycles  # noqa: E402

CORE = os.path.join(records.ROOT, "build", "netlist", "c4_core.spice")
CYCLES = 20

VARIANTS = [
    ("as built", []),
    ("a halved, I_tau_l doubled", [
        (r"^(XCB .*) m=26$", r"\1 m=52"),
        (r"^(XML[AR]*[AB] .*)w=4.5u l=20u ng=9", r"\1w=9u l=20u ng=18"),
    ]),
    ("I_tau_h raised 1.25 times", [
        (r"^(XM3R?[AB] .*)w=18u l=20u ng=36", r"\1w=22.5u l=20u ng=45"),
    ]),
    ("I_tau_l lowered to 0.78 times", [
        (r"^(XML[AR]*[AB] .*)w=4.5u l=20u ng=9", r"\1w=3.5u l=20u ng=7"),
    ]),
    ("CW doubled", [
        (r"^(XCW .*) m=6$", r"\1 m=12"),
    ]),
    ("M1 and M1R at a quarter of the width", [
        (r"^(XM1R? .*)w=10u l=8u ng=4", r"\1w=2.5u l=8u ng=1"),
    ]),
]




def bench_body(name, folder):
    with open(os.path.join(records.ROOT, "benches", f"{name}.sp")) as handle:
        lines = handle.read().splitlines()[1:]
    body = "\n".join(line for line in lines if not line.lower().startswith(".include"))
    return body.replace("thd_out.txt", os.path.join(folder, "thd_out.txt")).replace(
        "thd_tone.txt", os.path.join(folder, "thd_tone.txt"))


def measure(corner, netlist_path, folder):
    deck = records.header(corner).replace(CORE, netlist_path)
    noise = records.run(deck + "\n" + bench_body("noise", folder))
    tone = records.run(deck + "\n" + bench_body("thd", folder))
    time, value = read_waveform(os.path.join(folder, "thd_out.txt"))
    samples = whole_cycles(time, value, tone["f_tone"], CYCLES)
    return tone["f_tone"], tone["peak"], thd_percent(samples, CYCLES), noise["in_uv"]


def main(corners):
    with open(CORE) as handle:
        netlist = handle.read()
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        for corner in corners:
            for name, edits in VARIANTS:
                path = os.path.join(folder, "c4_core.spice")
                with open(path, "w") as handle:
                    handle.write(records.edit_netlist(netlist, edits))
                f0, gain, thd, noise = measure(corner, path, folder)
                rows.append([corner, name, records.fmt(f0, 1, 4), records.fmt(gain, 1, 4),
                             records.fmt(thd, 1, 3), records.fmt(noise, 1, 3)])
    records.write("thd_variants", "THD at 10 mVpp and input noise on edited copies of c4_core, code 7", rows,
                  ["corner", "variant", "f0_hz", "gain_db", "thd_pct", "noise_uv"],
                  "The thd and noise benches' decks run on a copy of the netlist with the edits in "
                  "benches/records/thd_variants.py. The specification's limits are 2% and 35 uV.",
                  command="python3 benches/records/thd_variants.py " + " ".join(corners))


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt"])
