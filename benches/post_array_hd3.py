"""Post script of bench array_hd3: for codes 0, 16 and 31 reads hd3_codeK.txt (time, v(rf) and the terminal
nodes of every array switch device and of the detector's input switch, written by the deck over the last 9
periods, of which the last 8 are used) and prints

  hd3_codeK_dbc        third harmonic of the port voltage against the fundamental (coherent DFT)
  rf_peak_codeK_v      peak |v(rf)|
  stress_vgs/vgd/vds_codeK_v, stress_max_v
                       peak |Vgs|, |Vgd|, |Vds| over the array's switch devices (and the worst of all three, all codes)
  stress_off_max_v, stress_on_max_v
                       the same over the devices of the off branches and of the on branches (bit k of the code
                       on: units xuk_*), all codes: an on device sits at Vgs = VDD plus the RF ripple of its channel
  fwd_codeK_v, fwd_max_v
                       peak forward bias of the array switches' source and drain junctions: max of
                       V(p-well) - V(source or drain) (negative: reverse biased throughout)
  det_stress_max_v, det_fwd_max_v
                       the same two for the detector's input switch (pkdet XMS1, XMS2), over the three codes

with the worst device named in the log. Fails on a missing or garbled file."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from slotmeas import MeasurementError  # noqa: E402
from slotmeas.spectrum import hd3_dbc  # noqa: E402

FREQ_HZ, PERIODS, CODES = 790e6, 8, (0, 16, 31)
# The two devices of a dtc_unit stack, as (drain, gate, source, body) nodes of the unit.
UNIT_DEVICES = {"m1": ("t", "g1", "m", "pw"), "m2": ("m", "g2", "b", "pw")}
# pkdet's input switch (XMS1, XMS2), as (drain, gate, source, body) nodes of xcore.xdet.
DET_DEVICES = {"ms1": ("a", "ng1", "m", "pws"), "ms2": ("m", "ng2", "fg", "pws")}


def read(path):
    """Columns of an ngspice 'wrdata ... all' file (single scale, vector names), keyed by lower-case node name
    with any v( ) removed."""
    try:
        with open(path) as handle:
            names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in handle.readline().split()]
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not names or data.shape[1] != len(names) or data.shape[0] < 100:
        raise MeasurementError(f"{path}: {data.shape} does not match its {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a non-finite value")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasurementError(f"{path}: time goes back")
    # ngspice writes a time point twice at some breakpoints: keep the later of the two
    data = data[np.append(step > 0, True)]
    return {name: data[:, k] for k, name in enumerate(names)}


def devices(waves, prefix, table):
    """(name, drain, gate, source, body) waveforms of every device under prefix: table maps a device to its
    (drain, gate, source, body) node names inside each instance; instances are found from the drain's name.
    An instance's node is prefix + instance + '.' + node in a schematic, and prefix + instance + '_' + node in the
    extracted array, whose netlist is flat (xcore.xarr.xu4_0_t); a file holds one form or the other."""
    first = table[next(iter(table))][0]
    pattern = re.compile(re.escape(prefix) + r"(\w+?)([._])" + re.escape(first) + "$")
    found = sorted({(m.group(1), m.group(2)) for name in waves if (m := pattern.match(name))})
    if len({sep for _, sep in found}) > 1:
        raise MeasurementError(f"both schematic and extracted node names under {prefix}")
    out = []
    for inst, sep in found:
        for device, nodes in table.items():
            try:
                d, g, s, b = (waves[f"{prefix}{inst}{sep}{n}"] for n in nodes)
            except KeyError as error:
                raise MeasurementError(f"node {error} of {prefix}{inst} missing") from None
            out.append((f"{inst}.{device}", d, g, s, b))
    return out


def devices_flat(waves, prefix, table):
    """As devices(), for one instance whose nodes are prefix + node."""
    out = []
    for device, nodes in table.items():
        try:
            d, g, s, b = (waves[f"{prefix}{n}"] for n in nodes)
        except KeyError as error:
            raise MeasurementError(f"node {error} of {prefix} missing") from None
        out.append((device, d, g, s, b))
    return out


def peak_stress(devs):
    """{'vgs'|'vgd'|'vds': (peak |V|, device)} over the devices' waveforms."""
    if not devs:
        raise MeasurementError("no switch device's nodes in the file")
    worst = {}
    for name, d, g, s, _ in devs:
        for what, value in (("vgs", g - s), ("vgd", g - d), ("vds", d - s)):
            peak = float(np.max(np.abs(value)))
            if peak > worst.get(what, (-np.inf, ""))[0]:
                worst[what] = (peak, name)
    return worst


def peak_forward(devs):
    """(most positive V(body) - V(drain or source), device) of n-channel devices: a junction's forward bias."""
    if not devs:
        raise MeasurementError("no switch device's nodes in the file")
    worst = (-np.inf, "")
    for name, d, _, s, b in devs:
        peak = float(max(np.max(b - d), np.max(b - s)))
        if peak > worst[0]:
            worst = (peak, name)
    return worst


def branch_is_on(device, code):
    """Whether a device named 'xuK_I.mJ' (a unit of bit K) is in an on branch at this code."""
    found = re.match(r"xu(\d)_\d+\.", device)
    if not found:
        raise MeasurementError(f"{device} is not named as a unit of a bit")
    return bool(code >> int(found.group(1)) & 1)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    stress_all, fwd_all, det_stress, det_fwd = -np.inf, -np.inf, -np.inf, -np.inf
    stress_on, stress_off = -np.inf, -np.inf
    try:
        for code in CODES:
            waves = read(os.path.join(folder, f"hd3_code{code}.txt"))
            print(f"hd3_code{code}_dbc = {hd3_dbc(waves['time'], waves['rf'], FREQ_HZ, PERIODS):.4f}")
            print(f"rf_peak_code{code}_v = {float(np.max(np.abs(waves['rf']))):.4f}")
            # peaks over the same periods as the spectrum
            keep = waves["time"] >= waves["time"][-1] - PERIODS / FREQ_HZ * (1 + 1e-9)
            window = {name: value[keep] for name, value in waves.items()}
            array = devices(window, "xcore.xarr.", UNIT_DEVICES)
            for what, (peak, where) in peak_stress(array).items():
                print(f"stress_{what}_code{code}_v = {peak:.4f}")
                print(f"# worst {what} at code {code}: {where}", file=sys.stderr)
                stress_all = max(stress_all, peak)
            on = [d for d in array if branch_is_on(d[0], code)]
            off = [d for d in array if not branch_is_on(d[0], code)]
            if on:
                stress_on = max(stress_on, max(p for p, _ in peak_stress(on).values()))
            if off:
                stress_off = max(stress_off, max(p for p, _ in peak_stress(off).values()))
            peak, where = peak_forward(array)
            print(f"fwd_code{code}_v = {peak:.4f}")
            print(f"# worst junction at code {code}: {where}", file=sys.stderr)
            fwd_all = max(fwd_all, peak)
            det = devices_flat(window, "xcore.xdet.", DET_DEVICES)
            det_stress = max(det_stress, max(p for p, _ in peak_stress(det).values()))
            det_fwd = max(det_fwd, peak_forward(det)[0])
        print(f"stress_max_v = {stress_all:.4f}")
        print(f"stress_off_max_v = {stress_off:.4f}")
        print(f"stress_on_max_v = {stress_on:.4f}")
        print(f"fwd_max_v = {fwd_all:.4f}")
        print(f"det_stress_max_v = {det_stress:.4f}")
        print(f"det_fwd_max_v = {det_fwd:.4f}")
    except (MeasurementError, KeyError) as error:
        print(f"array_hd3: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
