"""Recorded runs of the first cut, written as text tables under doc/records.

Each record is a plain ngspice run outside signoff, at the corners that signoff uses,
on the netlists that `make netlist` writes. Run from the project root: python3 benches/records/records.py
"""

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
CELLS = ["c4_core", "tune_dac", "bias_mirror", "test_buf"]


def header(corner, mismatch=False, seed=1):
    process, passive, vdd, temp = CORNERS[corner]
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


def static(code=7, settle=0, test=0):
    return f"""
.param code={code}
Vmic mic_src 0 dc 0 ac 1
Vsettle settle 0 {{vdd*{settle}}}
Vtest test_en 0 {{vdd*{test}}}
"""


def write(name, title, rows, columns, note=""):
    os.makedirs(OUT, exist_ok=True)
    widths = [max(len(str(column)), *(len(str(row[i])) for row in rows)) for i, column in enumerate(columns)]
    lines = [f"{title}", f"Made by: {COMMAND} {name}", ""]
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
    write("op_tt", "Core operating point at tt, code 7, settle low (currents in nA, voltages in V)",
          rows, ["device", "type", "ids_na", "vgs_v", "vds_v", "vds_minus_vdsat_v"],
          "Nodes: " + ", ".join(f"{n.split('.')[-1]} = {values['v(' + n + ')']:.4f} V" for n in nodes))


def headroom():
    rows = []
    for corner in CORNERS:
        for code in (0, 7, 63):
            names = [("m1a", "nmos", "xcore"), ("m2", "nmos", "xcore"), ("m3c", "pmos", "xcore"), ("m7", "pmos", "xbuf")]
            deck = header(corner) + static(code=code, test=1) + ".control\nop\nprint v(out) v(pin)\n"
            deck += "".join(f"print {probe(n, k, 'vds', b)}\nprint {probe(n, k, 'vdss', b)}\n" for n, k, b in names)
            deck += ".endc\n.end\n"
            values = run(deck)
            if values["op_failed"]:
                rows.append([corner, code] + ["no .op"] * 6)
                continue
            margins = [abs(values[probe(n, k, 'vds', b).lower()]) - abs(values[probe(n, k, 'vdss', b).lower()])
                       for n, k, b in names]
            rows.append([corner, code, fmt(values["v(out)"]), fmt(values["v(pin)"])] + [fmt(m) for m in margins])
    write("headroom", "Headroom at codes 0, 7 and 63, test mode on (VDS minus VDSsat in V)", rows,
          ["corner", "code", "out_v", "pin_v", "M1A", "M2", "M3C", "buffer_source_M7"],
          "A negative margin means the device has left saturation. 'no .op' marks a point where ngspice found no DC "
          "solution; at slow_cold and code 63 the released transient puts x, M1's VGS, at 0.96 V (doc/design_notes.md).")


def noise_contributions():
    deck = header("fast_hot") + static() + """.control
op
noise v(out) vmic dec 20 100 10k 100
setplot noise2
print all
.endc
.end
"""
    values = run(deck)
    total = values["onoise_total"]
    devices = {k[len("onoise_total_"):]: v for k, v in values.items()
               if k.startswith("onoise_total_") and not re.search(r"_(flicker|idid|ibd|ibs|igd|igs|igig|ididedge|thermal|1overf|igcs|igcd)$", k)}
    ranked = sorted(devices.items(), key=lambda item: -item[1])[:25]
    rows = [[name, fmt(value, 1e6), fmt((value / total) ** 2 * 100, 1, 3)] for name, value in ranked]
    write("noise_fast_hot", "Output noise by device at fast_hot, code 7, 100 Hz to 10 kHz", rows,
          ["device", "out_noise_uv", "share_of_power_pct"],
          f"Total output noise {total * 1e6:.4g} uV rms; the 25 largest are listed.")


def leakage():
    parts = [("mfa", "pmos", "xcore"), ("mfb", "pmos", "xcore"), ("mfc", "pmos", "xcore"), ("mfd", "pmos", "xcore")]
    deck = header("fast_hot") + static() + ".control\nop\n"
    deck += "".join(f"print {probe(n, k, p, b)}\n" for n, k, b in parts for p in ("igs", "igd", "igb"))
    deck += f"print {probe('ms1', 'nmos', 'ids')}\nprint {probe('mr1', 'nmos', 'ids')}\n"
    deck += "print v(xdut.xcore.g)-v(xdut.ls)\nprint v(out)\n"
    deck += "print v(xdut.xdac.bp_diode)-v(xdut.bp_t)\n"
    loads = [(n, "pmos") for n in ("m3a", "m3b", "m3e", "m3d", "m3f", "mla", "mlb", "mlc", "mld", "m3r", "m3cb", "mlr", "mnp")]
    deck += "".join(f"print {probe(n, k, 'ig')}\n" for n, k in loads).replace("[ig]", "[igs]")
    deck += ".endc\n.end\n"
    values = run(deck)
    rows = []
    for n, k, b in parts:
        total = sum(values[probe(n, k, p, b).lower()] for p in ("igs", "igd", "igb"))
        rows.append([f"{n} gate", fmt(total, 1e12)])
    rows.append(["ms1 drain", fmt(values[probe('ms1', 'nmos', 'ids').lower()], 1e12)])
    rows.append(["mr1 drain (first MR segment)", fmt(values[probe('mr1', 'nmos', 'ids').lower()], 1e12)])
    note = (f"v(g) - v(ls) = {values['v(xdut.xcore.g)-v(xdut.ls)'] * 1e3:.3f} mV, out = {values['v(out)']:.4f} V, "
            f"drop across the bp_t filter = {values['v(xdut.xdac.bp_diode)-v(xdut.bp_t)'] * 1e3:.3f} mV")
    write("leakage_fast_hot", "Currents into g and the bp_t filter drop at fast_hot, code 7 (pA)", rows,
          ["path", "current_pa"], note + ". Gate currents are the sums of igs, igd and igb; positive flows into the device.")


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


RECORDS = {
    "op_tt": operating_point,
    "headroom": headroom,
    "noise_fast_hot": noise_contributions,
    "leakage_fast_hot": leakage,
    "channel_code_step": code_step,
}


def main(names):
    for name in names or RECORDS:
        began = time.time()
        RECORDS[name]()
        print(f"{name}: {time.time() - began:.0f} s")


if __name__ == "__main__":
    main(sys.argv[1:])
