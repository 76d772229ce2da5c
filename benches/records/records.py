"""Recorded runs of the channel, written as text tables under doc/records.

Each record is a plain ngspice run outside signoff, at the corners that signoff uses,
on the netlists that `make netlist` writes. Run from the project root: python3 benches/records/records.py
"""

import math
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
OUT = os.path.join(ROOT, "doc", "records")
COMMAND = "python3 benches/records/records.py"



def load_config():
    """Corners and simulator options as the sign-off configuration gives them."""
    with open(os.path.join(ROOT, "signoff", "peal4c.limits.toml"), "rb") as handle:
        limits = tomllib.load(handle)
    with open(os.path.join(ROOT, "signoff", "peal4c.toml"), "rb") as handle:
        config = tomllib.load(handle)
    corners = {}
    for corner in limits["corner"]:
        corners[corner["name"]] = (corner["process"], corner.get("cap", "typ"), corner["vdd"], corner["temp"])
    return corners, config["spice"]["options"]


CORNERS, OPTIONS = load_config()

# the code nearest to 1 kHz at tt, where the specification's rows are taken, and the ends of the range
CODE = 5
CODES = (0, CODE, 63)
CELLS = ["c4_core", "tune_dac", "bias_mirror", "test_buf"]


def header(corner, mismatch=False, seed=1):
    process, passive, vdd, temp = {**ALL_CROSSINGS, **CORNERS}[corner]
    suffix = "_mismatch" if mismatch else ""
    lines = [
        f"* record at {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {MODELS}/cornerCAP.lib cap_{passive}",
        f".lib {MODELS}/cornerRES.lib res_{passive}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".option {OPTIONS} seed={seed}",
    ]
    lines += [f".include {ROOT}/build/netlist/{cell}.spice" for cell in CELLS]
    lines.append(f".include {ROOT}/spice/peal4c.spice")
    for name in ("analog_io.inc", "static_code.inc"):
        with open(os.path.join(ROOT, "benches", "common", name)) as handle:
            lines.append(handle.read().replace("$ROOT", ROOT))
    return "\n".join(lines)


def run(deck):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "deck.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        init = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        with open(init) as source, open(os.path.join(folder, ".spiceinit"), "w") as target:
            target.write(source.read())
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, env=env, capture_output=True,
                                text=True, timeout=1800)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+(\S+)", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    if result.returncode != 0 or not values:
        raise RuntimeError(f"ngspice failed ({result.returncode}):\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")

    # Newton, gmin and source stepping all failed; the pseudo-transient's end state is not a DC solution here
    values["op_failed"] = "source stepping failed" in result.stdout + result.stderr
    return values


def core_devices():
    devices = []
    with open(os.path.join(ROOT, "build", "netlist", "c4_core.spice")) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].startswith("XM"):
                devices.append((words[0][1:].lower(), "nmos" if "nmos" in words[5] else "pmos"))
    return devices


def probe(name, kind, parameter, block="xcore"):
    return f"@n.xdut.{block}.x{name}.nsg13_lv_{kind}[{parameter}]"


def static(code=CODE, settle=0, test=0):
    return f"""
.param code={code}
Vmic mic_src 0 dc 0 ac 1
Vsettle settle 0 {{vdd*{settle}}}
Vtest test_en 0 {{vdd*{test}}}
"""


def write(name, title, rows, columns, note="", command=None):
    os.makedirs(OUT, exist_ok=True)
    widths = [max(len(str(column)), *(len(str(row[i])) for row in rows)) for i, column in enumerate(columns)]
    lines = [f"{title}", f"Made by: {command or COMMAND + ' ' + name}", ""]
    if note:
        lines += [note, ""]
    lines.append("  ".join(str(c).ljust(w) for c, w in zip(columns, widths)))
    lines.append("  ".join("-" * w for w in widths))
    for row in rows:
        lines.append("  ".join(str(c).ljust(w) for c, w in zip(row, widths)))
    with open(os.path.join(OUT, f"{name}.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def fmt(value, scale=1.0, digits=4):
    return f"{value * scale:.{digits}g}"


# f0 from an .ac of out, as the ac bench takes it
CENTRE = ("ac dec 100 50 20k\nlet gdb = db(v(out))\nmeas ac peak max gdb\nlet half = peak - 3.0103\n"
          "meas ac f_lo when gdb=half rise=1\nmeas ac f_hi when gdb=half fall=1\n")


def centre_hz(values):
    return (values["f_lo"] * values["f_hi"]) ** 0.5


def operating_point():
    devices = core_devices()
    prints = []
    for name, kind in devices:
        prints += [probe(name, kind, p) for p in ("ids", "vgs", "vds", "vdss")]
    nodes = ["xdut.xcore.x", "xdut.xcore.g", "xdut.ls", "out", "xdut.bp_t"]
    deck = header("tt") + static() + ".control\nop\n" + "".join(f"print {p}\n" for p in prints)
    deck += "".join(f"print v({n})\n" for n in nodes) + ".endc\n.end\n"
    values = run(deck)
    rows = []
    for name, kind in devices:
        get = lambda p: values[probe(name, kind, p).lower()]
        ids, vgs, vds, vdss = get("ids"), get("vgs"), get("vds"), get("vdss")
        rows.append([name, kind, fmt(ids, 1e9), fmt(vgs), fmt(vds), fmt(abs(vds) - abs(vdss))])
    write("op_tt", f"Core operating point at tt, code {CODE}, settle low (currents in nA, voltages in V)",
          rows, ["device", "type", "ids_na", "vgs_v", "vds_v", "vds_minus_vdsat_v"],
          "Nodes: " + ", ".join(f"{n.split('.')[-1]} = {values['v(' + n + ')']:.4f} V" for n in nodes))


# every crossing of the specification's ranges that a block is run at once, outside CI:
# process, passives, supply and temperature
ALL_CROSSINGS = {
    "ff_1v08_70c": ("ff", "bcs", 1.08, 70),
    "ss_1v32_0c": ("ss", "wcs", 1.32, 0),
    "tt_wcs": ("tt", "wcs", 1.2, 27),
    "tt_bcs": ("tt", "bcs", 1.2, 27),
    "tt_70c": ("tt", "typ", 1.2, 70),
    "ss_1v08_70c": ("ss", "wcs", 1.08, 70),
    "ff_1v32_0c": ("ff", "bcs", 1.32, 0),
}
# the crossing that squeezes the level chain most: fast devices, hot, at the low supply
CROSSINGS = {"ff_1v08_70c": ALL_CROSSINGS["ff_1v08_70c"]}

UNIT_CAP_PF_PER_UM2 = 1.5e-3
UNIT_CAP_PF_PER_UM = 40e-6


def cap_pf(width_um, length_um, count=1):
    """cap_cmim value from the kit's area and perimeter terms."""
    return count * (UNIT_CAP_PF_PER_UM2 * width_um * length_um + UNIT_CAP_PF_PER_UM * 2 * (width_um + length_um))


def core_caps():
    caps = {}
    with open(os.path.join(ROOT, "build", "netlist", "c4_core.spice")) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].startswith("XC") and "cap_cmim" in words:
                fields = dict(word.split("=") for word in words[4:] if "=" in word)
                caps[words[0][1:]] = cap_pf(float(fields["w"]) * 1e6, float(fields["l"]) * 1e6, int(fields["m"]))
    if not caps:
        raise RuntimeError("no cap_cmim found in the c4_core netlist")
    return caps


def series_resistance(conductances):
    """Resistance of segments in series from their channel conductances."""
    if not conductances or min(conductances) <= 0:
        raise ValueError("every segment needs a positive conductance")
    return sum(1 / g for g in conductances)


def degenerated_gm(gm, gm_source):
    """M1's transconductance with Md's diode in its source."""
    if gm <= 0 or gm_source <= 0:
        raise ValueError("transconductances must be positive")
    return gm / (1 + gm / gm_source)


def corner_header(corner, mismatch=False, seed=1):
    return header(corner, mismatch, seed)


LEVEL_DEVICES = [("m1", "nmos", "xcore"), ("m2", "nmos", "xcore"), ("m3b", "pmos", "xcore"),
                 ("mlss", "nmos", "xcore"), ("m7", "pmos", "xbuf")]


def headroom():
    rows = []
    least = None
    for corner in list(CORNERS) + list(CROSSINGS):
        for code in CODES:
            deck = corner_header(corner) + static(code=code, test=1) + ".control\nop\n"
            deck += "print v(xdut.xcore.s) v(xdut.xcore.x) v(xdut.xcore.g) v(xdut.ls) v(out) v(pin)\n"
            deck += "".join(f"print {probe(n, k, 'vds', b)}\nprint {probe(n, k, 'vdss', b)}\n" for n, k, b in LEVEL_DEVICES)
            deck += ".endc\n.end\n"
            values = run(deck)
            if values["op_failed"]:
                rows.append([corner, code] + ["no .op"] * 11)
                continue
            margins = [abs(values[probe(n, k, 'vds', b).lower()]) - abs(values[probe(n, k, 'vdss', b).lower()])
                       for n, k, b in LEVEL_DEVICES]
            g_margin = values["v(xdut.xcore.g)"] - 0.1
            for name, margin in zip(["M1", "M2", "M3B", "MLSS", "buffer M7", "g over 0.1 V"], margins + [g_margin]):
                if least is None or margin < least[0]:
                    least = (margin, name, corner, code)
            levels = [values[f"v({n})"] for n in ("xdut.xcore.s", "xdut.xcore.x", "xdut.xcore.g", "xdut.ls", "out")]
            rows.append([corner, code] + [fmt(v, 1, 3) for v in levels] + [fmt(m, 1, 3) for m in margins + [g_margin]])
    write("headroom", f"Level chain and headroom at codes {CODES[0]}, {CODE} and {CODES[2]}, test mode on (margins are VDS minus VDSsat, in V)", rows,
          ["corner", "code", "s", "x", "g", "ls", "out", "M1", "M2", "M3B", "MLSS", "buf_M7", "g_minus_0.1"],
          "Margins of 30 mV or more are the aim. M3B is the lower device of the M3 stack (the upper one runs in triode "
          "by design). ff_1v08_70c is the ff devices at 70 C with the supply at 1.08 V and the passives at bcs. "
          f"Least margin: {least[0] * 1e3:.0f} mV, {least[1]} at {least[2]}, code {least[3]}.")


# ngspice's per-source parts of a device's noise; the device total is kept
NOISE_PARTS = r"_(flicker|idid|ibd|ibs|igd|igs|igig|ididedge|thermal|1overf|igcs|igcd)$"


def noise_contributions():
    totals = []
    for corner in CORNERS:
        deck = header(corner) + static() + """.control
op
noise v(out) vmic dec 20 100 10k 100
setplot noise2
print all
.endc
.end
"""
        totals.append((corner, run(deck)))
    worst_corner, values = max(totals, key=lambda item: item[1]["onoise_total"])
    total = values["onoise_total"]
    devices = {}
    for key, value in values.items():
        if key.startswith("onoise_total_") and not re.search(NOISE_PARTS, key):
            name = re.sub(r"^n\.|\.n?sg13_lv_[np]mos$", "", key[len("onoise_total_"):])
            devices[name] = devices.get(name, 0.0) + value ** 2
    ranked = sorted(devices.items(), key=lambda item: -item[1])[:25]
    rows = [[name, fmt(value ** 0.5, 1e6), fmt(value / total ** 2 * 100, 1, 3)] for name, value in ranked]
    note = "Total output noise per corner: " + ", ".join(f"{c} {v['onoise_total'] * 1e6:.4g} uV" for c, v in totals)
    write("noise_contributions", f"Output noise by device at {worst_corner}, the corner with the most output noise, "
          f"code {CODE}, 100 Hz to 10 kHz", rows, ["device", "out_noise_uv", "share_of_power_pct"],
          note + f". The 25 largest at {worst_corner} are listed; the noise row refers this to the input by the peak gain.")


def leakage():
    corner, code = "fast_hot", 0
    segments = [f"mr{i}" for i in range(1, 13)]
    deck = header(corner) + static(code=code) + ".control\nop\n"
    deck += "".join(f"print {probe('mf', 'pmos', p)}\n" for p in ("igs", "igd", "igb"))
    deck += "".join(f"print {probe('ms', 'pmos', p)}\n" for p in ("ids", "gds", "igd", "idb"))
    deck += f"print {probe('mr1', 'nmos', 'ids')}\n"
    deck += "".join(f"print {probe(s, 'nmos', 'gds')}\n" for s in segments)
    deck += "print v(xdut.xcore.g)-v(xdut.ls)\nprint v(out)\n"
    deck += CENTRE + ".endc\n.end\n"
    values = run(deck)
    resistance = series_resistance([values[probe(s, 'nmos', 'gds').lower()] for s in segments])
    f0 = centre_hz(values)
    ca = core_caps()["CA"] * 1e-12
    omega_ca = 2 * math.pi * f0 * ca
    switch_g = values[probe('ms', 'pmos', 'gds').lower()]
    gate = sum(values[probe('mf', 'pmos', p).lower()] for p in ("igs", "igd", "igb"))
    rows = [
        ["MF gate (igs + igd + igb)", fmt(gate, 1e12)],
        ["MS channel, drain on g (off switch)", fmt(values[probe('ms', 'pmos', 'ids').lower()], 1e12)],
        ["MS gate to drain (igd), gate at vdd", fmt(values[probe('ms', 'pmos', 'igd').lower()], 1e12)],
        ["MS drain junction to its n-well (idb)", fmt(values[probe('ms', 'pmos', 'idb').lower()], 1e12)],
        ["MR1 drain (net current Mr returns)", fmt(values[probe('mr1', 'nmos', 'ids').lower()], 1e12)],
    ]
    note = (f"At {corner}, code {code}, settle low: f0 = {f0:.0f} Hz, Ca = {ca * 1e12:.3f} pF, omega0 Ca = {omega_ca * 1e12:.2f} pS. "
            f"Mr = {resistance / 1e9:.2f} GOhm (sum of the twelve segments' channel resistances), "
            f"MS off conductance {switch_g * 1e12:.3f} pS; together {(1 / resistance + switch_g) / omega_ca * 100:.1f}% of "
            f"omega0 Ca (bound 5%). v(g) - v(ls) = {values['v(xdut.xcore.g)-v(xdut.ls)'] * 1e3:.3f} mV, "
            f"so the net leakage into g is {values['v(xdut.xcore.g)-v(xdut.ls)'] / resistance * 1e12:.3f} pA against the "
            f"bound 0.5 mV times omega0 Ca = {0.5e-3 * omega_ca * 1e12:.3f} pA. Currents are as ngspice's PSP operating-point output gives them (ids into the drain; igd and idb "
            f"between the named terminals); their net effect on g is the v(g) - v(ls) above.")
    write("leakage_fast_hot", "Currents into g at fast_hot and code 0 (pA)", rows, ["path", "current_pa"], note)


def mr_resistance():
    segments = [f"mr{i}" for i in range(1, 13)]
    rows = []
    for corner in CORNERS:
        for code in CODES:
            deck = header(corner) + static(code=code) + ".control\nop\n"
            deck += "".join(f"print {probe(s, 'nmos', 'gds')}\n" for s in segments)
            deck += "print v(xdut.xcore.g)-v(xdut.ls) v(xdut.xcore.vr) v(xdut.xcore.ls_rep)\n.endc\n.end\n"
            values = run(deck)
            resistance = series_resistance([values[probe(s, 'nmos', 'gds').lower()] for s in segments])
            rows.append([corner, code, fmt(resistance / 1e9, 1, 3), fmt(values["v(xdut.xcore.g)-v(xdut.ls)"] * 1e3, 1, 3),
                         fmt(values["v(xdut.xcore.vr)"] - values["v(xdut.xcore.ls_rep)"], 1, 3)])
    spread = [float(row[2]) for row in rows]
    write("mr_resistance", "Mr's resistance per corner and code, settle low", rows,
          ["corner", "code", "mr_gohm", "g_minus_ls_mv", "vr_minus_ls_rep_v"],
          f"Resistance is the sum of the twelve segments' channel resistances (1 / gds at the operating point). "
          f"Spread over every row: {max(spread) / min(spread):.2f} times (bound 1.5).")


def f0_spread():
    caps = core_caps()
    rows = []
    for corner in CORNERS:
        deck = header(corner) + static() + ".control\nop\n"
        deck += "".join(f"print {probe(n, k, p)}\n" for n, k in (("m3b", "pmos"), ("mlb", "pmos")) for p in ("ids",))
        deck += "".join(f"print {probe(n, k, p)}\n" for n, k in (("m1", "nmos"), ("md", "pmos")) for p in ("ids", "gm"))
        deck += CENTRE + ".endc\n.end\n"
        values = run(deck)
        get = lambda n, k, p: abs(values[probe(n, k, p).lower()])
        current = get("m1", "nmos", "ids")
        gm_eff = degenerated_gm(get("m1", "nmos", "gm"), get("md", "pmos", "gm"))
        f0 = centre_hz(values)
        rows.append([corner, fmt(f0, 1, 4), fmt(get("m3b", "pmos", "ids"), 1e9, 3), fmt(get("mlb", "pmos", "ids"), 1e9, 3),
                     fmt(gm_eff / current, 1, 3), fmt(get("m1", "nmos", "gm") / current, 1, 3)])
    write("f0_spread", f"Centre frequency at code {CODE} per corner, with the currents and transconductances that set it", rows,
          ["corner", "f0_hz", "i_tau_h_na", "i_tau_l_na", "gm_eff_per_i", "gm1_per_i"],
          "gm_eff is M1's gm with Md's diode in its source, gm1 / (1 + gm1 / gm_md). Capacitors from the netlist (pF): "
          + ", ".join(f"{name} {value:.3f}" for name, value in sorted(caps.items()))
          + ".")


def rectification():
    rows = []
    for corner in CORNERS:
        for amplitude_mvpp in (0, 10, 30):
            deck = corner_header(corner).replace("* record", "* record") + f"""
.param code={CODE}
Vmic mic_src 0 dc 0 sin(0 {amplitude_mvpp / 2}m 1k)
Vsettle settle 0 pwl(0 {{vdd}} 5m {{vdd}} 5.00001m 0)
Vtest test_en 0 0
.control
save v(out) v(xdut.xcore.g)
tran 20u 400m 0 20u
meas tran out_dc avg v(out) from=300m to=400m
meas tran g_dc avg v(xdut.xcore.g) from=300m to=400m
.endc
.end
"""
            values = run(deck)
            rows.append([corner, amplitude_mvpp, fmt(values["out_dc"], 1, 5), fmt(values["g_dc"], 1, 5)])
    quiet = {row[0]: row for row in rows if row[1] == 0}
    for row in rows:
        row += [fmt((float(row[2]) - float(quiet[row[0]][2])) * 1e3, 1, 3), fmt((float(row[3]) - float(quiet[row[0]][3])) * 1e3, 1, 3)]
    write("rectification", f"DC of out and g with a 1 kHz tone at code {CODE}, averaged over 300 to 400 ms", rows,
          ["corner", "in_mvpp", "out_v", "g_v", "out_shift_mv", "g_shift_mv"],
          "Settle is released at 5 ms and the tone runs throughout, so the average is taken after many DC-loop time constants.")


def code_step():
    rows = []
    for corner in ("fast_hot", "slow_cold"):
        for start, end in ((63, 0), (0, 63)):
            bits = []
            for bit in range(6):
                first, last = (start >> bit) & 1, (end >> bit) & 1
                bits.append(f"Vcb{bit} cb{bit} 0 pwl(0 {{vdd*{first}}} 20m {{vdd*{first}}} 20.00001m {{vdd*{last}}})")
            deck = header(corner, mismatch=True, seed=3).replace("Vcode", "*Vcode").replace("Rcode", "*Rcode")
            deck += "\n" + "\n".join(bits) + "\n" + "\n".join(f"Rcb{b} cb{b} code{b} 1k" for b in range(6))
            deck += """
Vmic mic_src 0 dc 0 sin(0 5m 1k)
Vsettle settle 0 pwl(0 {vdd} 30m {vdd} 30.00001m 0)
Vtest test_en 0 0
.control
save v(out) @n.xdut.xcore.xm3a.nsg13_lv_pmos[ids]
tran 10u 41m 0 20u
meas tran held avg v(out) from=29m to=30m
meas tran released avg v(out) from=30m to=31m
meas tran later avg v(out) from=39m to=40m
meas tran ih_release avg @n.xdut.xcore.xm3a.nsg13_lv_pmos[ids] from=29.9m to=30m
meas tran ih_final avg @n.xdut.xcore.xm3a.nsg13_lv_pmos[ids] from=40m to=41m
.endc
.end
"""
            values = run(deck)
            rows.append([corner, f"{start} to {end}", fmt(values["held"]), fmt(values["released"]), fmt(values["later"]),
                         fmt(values["ih_release"], 1e9), fmt(values["ih_final"], 1e9)])
    write("channel_code_step", "Code steps of the whole channel with settle, mismatch seed 3, 10 mVpp at 1 kHz through the release", rows,
          ["corner", "step", "out_settle_v", "out_release_v", "out_10ms_v", "m3a_release_na", "m3a_final_na"],
          "The code changes at 20 ms with settle high, settle falls at 30 ms; out is averaged over 1 ms (one tone period).")


CORE_LEVEL_DEVICES = [device for device in LEVEL_DEVICES if device[2] == "xcore"]


def crossings_core():
    rows = []
    for case in list(CORNERS) + list(ALL_CROSSINGS):
        for code in CODES:
            deck = header(case) + static(code=code) + ".control\nop\n"
            deck += "".join(f"print {probe(n, k, 'vds', b)}\nprint {probe(n, k, 'vdss', b)}\n" for n, k, b in CORE_LEVEL_DEVICES)
            deck += "ac dec 100 50 20k\nlet gdb = db(v(out))\nmeas ac gain_db max gdb\nlet half = gain_db - 3.0103\n"
            deck += "meas ac f_lo when gdb=half rise=1\nmeas ac f_hi when gdb=half fall=1\n.endc\n.end\n"
            values = run(deck)
            margins = {}
            for name, kind, block in CORE_LEVEL_DEVICES:
                vds = abs(values[probe(name, kind, "vds", block).lower()])
                vdsat = abs(values[probe(name, kind, "vdss", block).lower()])
                margins[name] = vds - vdsat
            weakest = min(margins, key=margins.get)
            f0 = centre_hz(values)
            rows.append([case, code, fmt(values["gain_db"], 1, 4), fmt(f0 / (values["f_hi"] - values["f_lo"]), 1, 3),
                         fmt(f0, 1, 4), weakest, fmt(margins[weakest] * 1e3, 1, 3),
                         "no" if values["op_failed"] else "yes"])
    write("crossings_core", "The channel's small-signal filter at the crossings of the specification's ranges, "
          f"codes {CODES[0]}, {CODE} and {CODES[2]}, settle low, test mode off", rows,
          ["case", "code", "gain_db", "q", "f0_hz", "weakest", "margin_mv", "op_solved"],
          "Whole channel on the schematic netlists, code lines static; .op then .ac, gain and Q from the -3 dB points. "
          "weakest is the core device of the level chain with the least vds - vdsat (M1, M2, M3B, MLSS), margin_mv "
          "its margin. The three corners are repeated for comparison with the sign-off runs. Cases: "
          + ", ".join(f"{name} = {p} devices, {c} passives, {v} V, {t} C" for name, (p, c, v, t) in ALL_CROSSINGS.items())
          + ".")


def thermal_volts(temp_c):
    return 8.617e-5 * (273.15 + temp_c)


def push_pull_leakage():
    corner, code = "fast_hot", 0
    stack = ("mpa", "mpb")
    segments = ["mh1", "mh2"]
    deck = header(corner) + static(code=code) + ".control\nop\n"
    deck += "".join(f"print {probe(m, 'pmos', p)}\n" for m in stack for p in ("ids", "igs", "igd", "igb"))
    deck += "".join(f"print {probe('mhs', 'pmos', p)}\n" for p in ("ids", "igd", "idb"))
    deck += "".join(f"print {probe(s, 'pmos', 'gds')}\n" for s in segments)
    deck += "print v(xdut.xcore.h)-v(xdut.bp_t)\n"
    deck += "".join(f"print {probe(s, 'pmos', 'idb')}\n" for s in segments)
    deck += CENTRE + ".endc\n.end\n"
    values = run(deck)
    get = lambda name, p: values[probe(name, "pmos", p).lower()]
    resistance = series_resistance([get(s, "gds") for s in segments])
    f0 = centre_hz(values)
    caps = core_caps()
    c_h = (caps["CC"] + caps["CH"]) * 1e-12
    corner_hz = 1 / (2 * math.pi * resistance * c_h)
    gate = sum(get(m, p) for m in stack for p in ("igs", "igd", "igb"))
    shift = values["v(xdut.xcore.h)-v(xdut.bp_t)"]
    ut = thermal_volts(CORNERS[corner][3])
    kappa_p = 0.68
    rows = [[f"{m.upper()} gate ({p})", fmt(get(m, p), 1e12)] for m in stack for p in ("igs", "igd", "igb")]
    rows += [
        ["MPA and MPB gates together", fmt(gate, 1e12)],
        ["MHS channel, drain on h (off switch)", fmt(get("mhs", "ids"), 1e12)],
        ["MHS gate to drain (igd), gate at vdd", fmt(get("mhs", "igd"), 1e12)],
        ["MHS drain junction to its n-well (idb)", fmt(get("mhs", "idb"), 1e12)],
        ["MH2 drain junction on h to its n-well (idb)", fmt(get("mh2", "idb"), 1e12)],
    ]
    note = (f"At {corner}, code {code}, settle low: I_p = {abs(get('mpb', 'ids')) * 1e9:.3f} nA, f0 = {f0:.0f} Hz. "
            f"Rh = {resistance / 1e6:.0f} MOhm (sum of the two segments' channel resistances), Cc + Ch = {c_h * 1e12:.1f} pF "
            f"(MIM only), corner {corner_hz:.1f} Hz (f0 / {f0 / corner_hz:.1f}). v(h) - v(bp_t) = {shift * 1e3:.3f} mV, "
            f"which moves I_p by {abs(shift) * kappa_p / ut * 100:.1f}% at kappa_p = {kappa_p} (bound 5%). "
            "Currents are ngspice's PSP operating-point output (igd, igb and idb between the named terminals).")
    write("leakage_h_fast_hot", "Currents into h at fast_hot and code 0 (pA)", rows, ["path", "current_pa"], note)


def rh_tracking():
    segments = ["mh1", "mh2"]
    rows = []
    spread = []
    for corner in CORNERS:
        for code in CODES:
            deck = header(corner) + static(code=code) + ".control\nop\n"
            deck += "".join(f"print {probe(s, 'pmos', 'gds')}\n" for s in segments)
            deck += "".join(f"print {probe(d, 'pmos', 'ids')}\n" for d in ("mhc", "mhd2"))
            deck += f"print {probe('mhn', 'nmos', 'vds')}\nprint v(xdut.xcore.hr)-v(xdut.bp_t)\n.endc\n.end\n"
            values = run(deck)
            resistance = series_resistance([values[probe(s, 'pmos', 'gds').lower()] for s in segments])
            unit = abs(values[probe('mhc', 'pmos', 'ids').lower()])
            ratio = abs(values[probe('mhd2', 'pmos', 'ids').lower()]) / unit
            normalised = resistance * unit / thermal_volts(CORNERS[corner][3])
            spread.append(normalised)
            rows.append([corner, code, fmt(unit, 1e9), fmt(resistance, 1e-6), fmt(normalised, 1, 3), fmt(ratio, 1, 3),
                         fmt(values[probe('mhn', 'nmos', 'vds').lower()], 1e3, 3),
                         fmt(values["v(xdut.xcore.hr)-v(xdut.bp_t)"], 1e3, 2)] + (["no .op"] if values["op_failed"] else []))
    write("rh_tracking", f"Rh against the unit current at codes {CODES[0]}, {CODE} and {CODES[2]} (schematic, settle low)", rows,
          ["corner", "code", "i_unit_na", "rh_mohm", "rh_i_over_ut", "mirror_ratio", "mhn_vds_mv", "hr_minus_bp_t_mv"],
          "i_unit is MHC's current (one unit-T at bp_t), rh_i_over_ut is Rh times that current over U_T, which must "
          "stay constant for h's corner to track f0, mirror_ratio is MHD2's current over MHC's. "
          f"rh_i_over_ut spans {min(spread):.2f} to {max(spread):.2f} ({max(spread) / min(spread):.2f} times).")


RECORDS = {
    "op_tt": operating_point,
    "headroom": headroom,
    "noise_contributions": noise_contributions,
    "leakage_fast_hot": leakage,
    "leakage_h_fast_hot": push_pull_leakage,
    "rh_tracking": rh_tracking,
    "mr_resistance": mr_resistance,
    "f0_spread": f0_spread,
    "rectification": rectification,
    "channel_code_step": code_step,
    "crossings_core": crossings_core,
}


def main(names, table=None):
    """Runs the named records of a table (this module's by default), or all of them."""
    table = RECORDS if table is None else table
    for name in names or table:
        began = time.time()
        table[name]()
        print(f"{name}: {time.time() - began:.0f} s")


def edit_netlist(netlist, edits):
    """Applies (pattern, replacement) regular-expression edits to a copy of a netlist's text."""
    for pattern, replacement in edits:
        netlist, count = re.subn(pattern, replacement, netlist, flags=re.MULTILINE)
        if count == 0:
            raise ValueError(f"edit {pattern!r} matched nothing in the netlist")
    return netlist


if __name__ == "__main__":
    main(sys.argv[1:])
