"""Command of the channel bench: channel_ac finds f0 at this corner and sample, then channel runs the tone there.

The controller runs in d_cosim, whose Icarus run can serve one analysis only, so the .ac
that finds f0 cannot share a deck with the transient. Both decks get the same header and
netlist from signoff, and so the same corner and mismatch sample.
"""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "post"))
import channel  # noqa: E402
import decks  # noqa: E402
from decks import BenchError, compose, simulate  # noqa: E402
from spectrum import WaveformError  # noqa: E402

ROOT = decks.ROOT


def printed(log, name):
    try:
        return decks.printed(log, name)
    except BenchError as error:
        raise BenchError(f"channel_ac: {error}") from None


def main():
    folder, header, netlist = (os.environ[key] for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    vdd = float(os.environ["SIGNOFF_VDD"])

    log = simulate(folder, "channel_ac", compose("channel_ac.sp", header, netlist))
    tone_hz, pin_dc = printed(log, "f_tone"), printed(log, "pin_dc")
    print(f"tone_hz = {tone_hz:.6g}")
    print(f"pin_dc = {pin_dc:.6g}")

    compiled = os.path.join(ROOT, "build", "ctrl", "ctrl.vvp")
    if not os.path.isfile(compiled):
        raise BenchError(f"{compiled} is missing; d_cosim would hang on it (make all builds it)")
    link = os.path.join(folder, "ctrl.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(compiled, link)
    cycles = math.ceil((channel.TONE_STOP - channel.TONE_START) * tone_hz)
    simulate(folder, "channel", compose("channel.sp", header, netlist, f".param tone_hz={tone_hz:.6g} tone_cycles={cycles}"))
    channel.main(folder, vdd, tone_hz, pin_dc)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, OSError, ValueError, KeyError) as error:
        print(f"channel: {error}", file=sys.stderr)
        sys.exit(1)
