"""Command bench voff_loop: the loop gain of bias_ref's VOFF follower, at one corner.

The whole core with the bench's coil, its code and the detector's state from DC levels through 1 kohm, on the
netlist that signoff gives, with one change inside bias_ref: the loop is broken at the shunt's gate (XMSOF) by
Middlebrook's two injections (a series voltage source and a shunt current source, one AC run each), which give
the loop gain whatever the impedances on either side. Four states: codes 0 and 31 (every unit off, VOFF
loaded by all the channel lines; every unit on), each with the detector calibrating (EN = 1, the sink's
extra 4.5 uA) and parked (EN = 0). Prints each state's largest |T|, and where it crosses 1 the phase margin,
crossover and low-frequency gain; pm_deg is the worst margin. A state whose |T| stays below 1 (the shunt off)
has no crossover to judge; both EN = 1 states must have one. Exits non-zero when a simulation or a measurement
fails.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from cal_top import (F_TONE, L_COIL, Q_COIL, R_SERIES, R_SOURCE, BenchError, parked_nodesets,  # noqa: E402
                     run_ngspice)
from slotmeas import MeasurementError  # noqa: E402
from slotmeas.loop import middlebrook, phase_margin  # noqa: E402

SHUNT, GATE, BROKEN = "xmsof", "vxo", "vxo_g"
CAL = {"EN": 1, "DRST": 0, "SHR": 0, "SHP": 1, "SHN": 0, "CMPCK": 0}
PARKED = {"EN": 0, "DRST": 1, "SHR": 1, "SHP": 0, "SHN": 0, "CMPCK": 0}
STATES = [("c0_cal", 0, CAL), ("c31_cal", 31, CAL), ("c0_parked", 0, PARKED), ("c31_parked", 31, PARKED)]


def break_loop(netlist):
    """The netlist with bias_ref's shunt gate moved to VXO_G and the two injections between VXO_G and VXO."""
    lines = netlist.splitlines()
    inside, done, out = False, False, []
    for line in lines:
        words = line.split()
        low = [w.lower() for w in words]
        if low[:2] == [".subckt", "bias_ref"]:
            inside = True
        elif inside and low and low[0] == SHUNT:
            if len(words) < 6 or low[2] != GATE:
                raise BenchError(f"bias_ref's {SHUNT} has no gate on {GATE}: {line!r}")
            words[2] = BROKEN
            line = " ".join(words)
            done = True
        elif inside and low and low[0] == ".ends":
            if not done:
                raise BenchError(f"bias_ref has no {SHUNT}")
            out += [f"VLB {BROKEN} {GATE} dc 0 ac {{lb_v}}", f"ILB 0 {GATE} dc 0 ac {{lb_i}}"]
            inside = False
        out.append(line)
    if not done:
        raise BenchError("no bias_ref subcircuit in the netlist")
    return "\n".join(out) + "\n"


def deck(header, netlist, vdd):
    lines = ["* voff_loop: VOFF's loop gain by two injections at the shunt's gate",
             f".include {header}", f".include {netlist}", f".include {ROOT}/cells/slot_tune_core.spice",
             f".param vdd={vdd}", ".param lb_v=1 lb_i=0", "VDD VDD 0 {vdd}",
             "XCORE VDD 0 RF B4 B3 B2 B1 B0 EN DRST SHR SHP SHN CMPCK CMPO slot_tune_core",
             f"LCOIL RF LX {L_COIL:.6g}", f"RCOIL LX 0 {2 * np.pi * F_TONE * L_COIL / Q_COIL:.6g}",
             "VTONE T 0 0", f"RSRC T T1 {R_SOURCE:g}", f"RSER T1 RF {R_SERIES:g}"]
    lines += [f"V{name} {name}S 0 0" for name in CAL] + [f"R{name} {name}S {name} 1k" for name in CAL]
    lines += [f"VB{b} B{b}S 0 0" for b in range(5)] + [f"RB{b} B{b}S B{b} 1k" for b in range(5)]
    # operating-point start as in array_ac (parked drivers, wells at VSS)
    lines += parked_nodesets(vdd) + [".option klu", ".control", "set numdgt=12", "set wr_singlescale"]
    for name, code, levels in STATES:
        for run, (lb_v, lb_i) in (("v", (1, 0)), ("i", (0, 1))):
            lines += [f"alterparam lb_v={lb_v}", f"alterparam lb_i={lb_i}", "reset"]
            lines += [f"alter V{src} dc = {level * vdd:g}" for src, level in levels.items()]
            lines += [f"alter VB{b} dc = {((code >> b) & 1) * vdd:g}" for b in range(5)]
            lines += ["ac dec 20 10k 2g",
                      f"let gr = real(v(xcore.xref.{BROKEN}))", f"let gi = imag(v(xcore.xref.{BROKEN}))",
                      f"let dr = real(v(xcore.xref.{GATE}))", f"let di = imag(v(xcore.xref.{GATE}))",
                      "let ir = real(i(v.xcore.xref.vlb))", "let ii = imag(i(v.xcore.xref.vlb))",
                      f"wrdata {name}_{run}.txt gr gi dr di ir ii"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_run(path):
    """Frequency and the complex v(VXO_G), v(VXO), i(VLB) of one AC run written by wrdata."""
    try:
        a = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    if a.shape[1] != 7 or a.shape[0] < 10:
        raise BenchError(f"{path}: {a.shape[0]} rows of {a.shape[1]} columns, not an AC sweep")
    f = a[:, 0]
    return f, a[:, 1] + 1j * a[:, 2], a[:, 3] + 1j * a[:, 4], a[:, 5] + 1j * a[:, 6]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    broken = folder / "netlist_voff_loop.spice"
    broken.write_text(break_loop(Path(netlist).read_text()))
    for name, *_ in STATES:
        for run in ("v", "i"):
            (folder / f"{name}_{run}.txt").unlink(missing_ok=True)
    run_ngspice(deck(header, str(broken), vdd), "voff_loop", folder)
    margins = {}
    for name, *_ in STATES:
        f, vg, vd, _ = read_run(folder / f"{name}_v.txt")
        f_i, _, _, i_vlb = read_run(folder / f"{name}_i.txt")
        if not np.allclose(f, f_i, rtol=1e-9):
            raise BenchError(f"{name}: the two runs' frequencies differ")
        i_gate = -i_vlb  # VLB's n+ is the gate side: its branch current flows from the gate side into VXO
        t = middlebrook(vg, vd, i_gate, 1 - i_gate)
        t_max = float(np.abs(t).max())
        print(f"tmax_{name}_db = {20 * np.log10(t_max):.4g}")
        if t_max < 1:
            # the shunt is off (EN = 0 leaves only the 2 uA sink, which the input carries): no gain to cross
            continue
        pm, fc, t0 = phase_margin(f, t)
        margins[name] = pm
        print(f"pm_{name}_deg = {pm:.4g}")
        print(f"fc_{name}_mhz = {fc / 1e6:.4g}")
        print(f"t0_{name}_db = {20 * np.log10(t0):.4g}")
    missing = [name for name, _, levels in STATES if levels["EN"] and name not in margins]
    if missing:
        raise BenchError(f"no loop gain to cross in {missing}: the loop is not working while EN = 1")
    print(f"pm_deg = {min(margins.values()):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"voff_loop: {error}", file=sys.stderr)
        sys.exit(1)
