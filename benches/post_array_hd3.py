"""Post script of bench array_hd3: for codes 0, 16 and 31 reads hd3_codeK.txt (time, v(rf) and
the terminal nodes of every switch device, written by the deck over the last 18 periods, of which the last 16 are used) and prints
hd3_codeK_dbc (third harmonic of the port voltage against the fundamental, coherent DFT) and the
peak |Vgs|, |Vgd|, |Vds| over every switch device of the array (stress_vgs_codeK_v and so on), with
the worst device named in the log. Fails on a missing or garbled file."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from slotmeas import MeasurementError  # noqa: E402
from slotmeas.spectrum import hd3_dbc  # noqa: E402

FREQ_HZ, PERIODS, CODES = 790e6, 16, (0, 16, 31)
# The two devices of a dtc_unit stack, as (drain, gate, source) nodes of the unit.
DEVICES = {"m1": ("t", "g1", "m"), "m2": ("m", "g2", "b")}


def read(path):
    try:
        with open(path) as handle:
            names = [name.lower() for name in handle.readline().split()]
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not names or data.shape[1] != len(names) or data.shape[0] < 100:
        raise MeasurementError(f"{path}: {data.shape} does not match its {len(names)} columns")
    return {name: data[:, k] for k, name in enumerate(names)}


def stress(waves):
    units = sorted({m[1] for name in waves if (m := re.fullmatch(r"v\(xcore\.xarr\.(\w+)\.t\)", name))})
    if not units:
        raise MeasurementError("no switch device's nodes in the file")
    worst = {}
    for unit in units:
        node = lambda n: waves[f"v(xcore.xarr.{unit}.{n})"]  # noqa: E731
        for device, (d, g, s) in DEVICES.items():
            for what, value in (("vgs", node(g) - node(s)), ("vgd", node(g) - node(d)), ("vds", node(d) - node(s))):
                peak = float(np.max(np.abs(value)))
                if peak > worst.get(what, (-1, ""))[0]:
                    worst[what] = (peak, f"{unit}.{device}")
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        for code in CODES:
            waves = read(os.path.join(folder, f"hd3_code{code}.txt"))
            print(f"hd3_code{code}_dbc = {hd3_dbc(waves['time'], waves['v(rf)'], FREQ_HZ, PERIODS):.4f}")
            print(f"rf_peak_code{code}_v = {float(np.max(np.abs(waves['v(rf)']))):.4f}")
            for what, (peak, where) in stress(waves).items():
                print(f"stress_{what}_code{code}_v = {peak:.4f}")
                print(f"# worst {what} at code {code}: {where}", file=sys.stderr)
    except (MeasurementError, KeyError) as error:
        print(f"array_hd3: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
