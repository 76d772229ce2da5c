"""Second harmonic of the thd bench split between M1 and Mf by linearising one of them at a time.

Run from the project root after `make all` and `signoff extract signoff/peal4c.toml c4_core --to build/extract`:
python3 benches/records/thd_split.py [corner] [netlist]
"""

import math
import os
import re
import sys
import tempfile

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(__file__)), "post"))
import records  # noqa: E402
from spectrum import harmonic_phasors, read_waveform, relative_phasor, thd_percent, whole_cycles  # noqa: E402
from thd_variants import CORE, CYCLES, bench_body  # noqa: E402

EXTRACTED = os.path.join(records.ROOT, "build", "extract", "c4_core.spice")
STEP = 0.5e-3

# device type, gate net, and the two channel nets with the current flowing from the first
DEVICES = {
    "M1": ("nmos", "x", ("d1", "s")),
    "Md": ("pmos", "vss", ("s", "vss")),
    "Mf": ("pmos", "g", ("x", "vss")),
}


def fingers(netlist, name):
    """Every instance line of the device, found by its type and nets, since the extraction renames and splits it."""
    kind, gate, channel = DEVICES[name]
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if (len(words) > 5 and words[0][0] in "Xx" and words[5] == f"sg13_lv_{kind}" and words[2] == gate
                and {words[1], words[3]} == set(channel)):
            found.append(line)
    if not found:
        raise RuntimeError(f"no {kind} with gate {gate} between {' and '.join(channel)} in the netlist")
    return found


def nets_of(lines):
    return sorted({net for line in lines for net in line.split()[1:5]})


def operating_point(corner, netlist_path):
    """Every node's level at the .op of the core as built, keyed by its name in the deck."""
    deck = records.header(corner).replace(CORE, netlist_path) + records.static() + ".control\nop\nprint all\n.endc\n.end\n"
    values = records.run(deck)
    if values.pop("op_failed"):
        raise RuntimeError(f"no .op of the core at {corner}")
    return {name: value for name, value in values.items() if "#" not in name}


def level(levels, net):
    """A core net's level, looked up inside the core, then in the channel and at the top for a port."""
    if net == "vss":
        return 0.0
    for name in (f"xdut.xcore.{net}", f"xdut.{net}", net):
        if name in levels:
            return levels[name]
    raise KeyError(f"no level for the core's net {net}")


def linearisation(corner, lines, channel, levels):
    """Current from channel[0] to channel[1] and its slope against every net, by central differences."""
    model = [line for line in records.header(corner).splitlines() if line.startswith((".lib", ".temp", ".param", ".option"))]
    deck = [f"* linearisation at {corner}"] + model
    for line in lines:
        words = line.split()
        deck.append(" ".join([words[0]] + [f"t_{net}" for net in words[1:5]] + words[5:]))
    deck += [f"V_{net} t_{net} 0 {volts:.9g}" for net, volts in levels.items()]
    control = ["op", f"let i_0 = -i(v_{channel[0]})", "print i_0"]
    for net, volts in levels.items():
        for sign, label in ((1, "up"), (-1, "down")):
            control += [f"alter v_{net} = {volts + sign * STEP:.9g}", "op",
                        f"let i_{label}_{net} = -i(v_{channel[0]})", f"print i_{label}_{net}"]
        control.append(f"alter v_{net} = {volts:.9g}")
    values = records.run("\n".join(deck + [".control"] + control + [".endc", ".end", ""]))
    slopes = {net: (values[f"i_up_{net}"] - values[f"i_down_{net}"]) / (2 * STEP) for net in levels}
    return values["i_0"], slopes


def second_harmonic(corner, netlist_path, folder, nodeset):
    deck = records.header(corner).replace(CORE, netlist_path) + "\n" + nodeset + "\n" + bench_body("thd", folder)
    tone = records.run(deck)
    time, value = read_waveform(os.path.join(folder, "thd_out.txt"))
    samples = whole_cycles(time, value, tone["f_tone"], CYCLES)
    phasors = harmonic_phasors(samples, CYCLES)
    return tone["f_tone"], tone["peak"], relative_phasor(phasors, 2), relative_phasor(phasors, 3), thd_percent(samples, CYCLES)


def main(corner="tt", netlist_path=EXTRACTED):
    if not os.path.exists(netlist_path):
        raise SystemExit(f"{netlist_path} is missing: run signoff extract signoff/peal4c.toml c4_core --to build/extract")
    with open(netlist_path) as handle:
        netlist = handle.read()
    found = {name: fingers(netlist, name) for name in DEVICES}
    levels = operating_point(corner, netlist_path)

    # Newton alone does not find the .op of a copy with an unbounded linear source, so every copy starts from this one
    nodeset = ".nodeset " + " ".join(f"v({name})={value:.7g}" for name, value in levels.items())

    # the device's .op current and slopes at its own terminals
    slopes, currents = {}, {}
    for name, lines in found.items():
        nets = {net: level(levels, net) for net in nets_of(lines)}
        currents[name], slopes[name] = linearisation(corner, lines, DEVICES[name][2], nets)

    # M1 on Md as one transconductor: s folded out, since a linear M1 that still follows s
    # keeps Md's diode curvature in its current
    fold = 1 / (1 - slopes["M1"]["s"] / slopes["Md"]["s"])
    on_md = {net: slope * fold for net, slope in slopes["M1"].items() if net != "s"}

    def replaced(name, device_slopes):
        lines, channel = found[name], DEVICES[name][2]
        source = f"B{name.lower()}_linear {channel[0]} {channel[1]} I={currents[name]:.9g} " + " ".join(
            f"+ {slope:.9g}*(v({net})-{level(levels, net):.9g})" for net, slope in device_slopes.items())
        return [(r"^" + re.escape(line) + r"$", "* " + line) for line in lines] + [(r"^(\.ends\b.*)$", source + r"\n\1")]

    cases = [
        ("as built", []),
        ("M1 on Md linear, Mf's share", replaced("M1", on_md)),
        ("M1 alone linear, Md left", replaced("M1", slopes["M1"])),
        ("Mf linear, M1's share", replaced("Mf", slopes["Mf"])),
    ]
    rows, seconds = [], []
    with tempfile.TemporaryDirectory() as folder:
        for label, case_edits in cases:
            path = os.path.join(folder, "c4_core.spice")
            with open(path, "w") as handle:
                handle.write(records.edit_netlist(netlist, case_edits) if case_edits else netlist)
            f0, gain, second, third, thd = second_harmonic(corner, path, folder, nodeset)
            seconds.append(second)
            rows.append([label, records.fmt(f0, 1, 4), records.fmt(gain, 1, 4), f"{abs(second) * 100:.3f}",
                         f"{math.degrees(math.atan2(second.imag, second.real)):.0f}", f"{abs(third) * 100:.3f}",
                         f"{thd:.3f}"])

    total = seconds[1] + seconds[3]
    kind = "the extracted core" if netlist_path == EXTRACTED else f"the netlist {os.path.relpath(netlist_path, records.ROOT)}"

    def listed(name):
        return f"{name} {currents[name] * 1e9:.4g} nA, " + ", ".join(
            f"{net} {slope * 1e9:.4g}" for net, slope in slopes[name].items()) + " nA/V"

    note = (f"The thd bench's deck at {corner}, code {records.CODE}, 10 mVpp at f0, run on {kind} and on edited copies. "
            "In each copy every instance of the device is commented out and one behavioural current source takes "
            "its place with the device's .op current and its slopes against its terminals (central differences "
            f"of {STEP * 1e3:g} mV on the device's own instances at the .op levels), so gm, the body effect and gds "
            "stay and only the curvature goes, along with the device's own capacitances. For M1 on Md, M1's slope "
            f"against s is folded through Md's conductance, which leaves gm_eff = {on_md['x'] * 1e9:.4g} nA/V "
            f"({on_md['x'] / currents['M1']:.3g} /V) from x and Md out of the current. The row with M1 alone "
            "linear keeps Md's diode curvature in M1's current, so it is not Mf's share alone. Slopes at the .op: "
            + "; ".join(listed(name) for name in DEVICES) + ". Phase is H2's against the fundamental's, "
            "arg(H2) - 2 arg(H1), on cosines. The shares of Mf (M1 on Md linear) and M1 (Mf linear) add as "
            f"phasors to {abs(total) * 100:.3f}% at {math.degrees(math.atan2(total.imag, total.real)):.0f} degrees, "
            f"against {abs(seconds[0]) * 100:.3f}% at "
            f"{math.degrees(math.atan2(seconds[0].imag, seconds[0].real)):.0f} degrees as built.")
    records.write(f"thd_split{'' if corner == 'tt' else '_' + corner}",
                  f"Second harmonic at out by device, {corner}, code {records.CODE}, 10 mVpp at f0", rows,
                  ["case", "f0_hz", "gain_db", "h2_pct", "h2_deg", "h3_pct", "thd_pct"], note,
                  command="signoff extract signoff/peal4c.toml c4_core --to build/extract; "
                          f"python3 benches/records/thd_split.py {corner}")


if __name__ == "__main__":
    main(*sys.argv[1:])
