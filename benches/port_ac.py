"""Command bench port_ac: the tuning range where the antenna sees it, at one corner (design review C4).

The whole core on an AC port at RF (no coil), the detector parked at the logic's after-DONE levels (EN = 0,
DRST = SHR = 1, SHP = SHN = CMPCK = 0), the code from DC levels through 1 kohm, codes 0 and 31 at 790 MHz, twice:
on the extracted array as signoff gives it (Magic's linear well capacitors), and on the same netlist with the
kit's pw2dn and ps2dn diodes in place of each active unit's two well capacitors, at the drawn unit's areas and
perimeters (layout/kit_junctions.py, build/layout/dtc_array_wells.json from `make layout`).
Prints port_* and junction_* figures (Cmax/Cmin, Q at Cmax and Cmin, Cmin, Cmax) and exits non-zero when a
simulation or a measurement fails.
"""
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))
from cal_top import BenchError, parked_nodesets, run_ngspice  # noqa: E402
from kit_junctions import JunctionError, with_kit_junctions  # noqa: E402
from slotmeas import MeasurementError  # noqa: E402
from slotmeas.admittance import c_and_q, read_sweep  # noqa: E402

F_RF = 790e6
WELLS = ROOT / "build" / "layout" / "dtc_array_wells.json"
CODES = (0, 31)
PARKED = {"EN": 0, "DRST": 1, "SHR": 1, "SHP": 0, "SHN": 0, "CMPCK": 0}


def deck(header, netlist, vdd, out):
    lines = ["* port_ac: the core's RF port, detector parked, codes 0 and 31 at 790 MHz",
             f".include {header}", f".include {netlist}", f".include {ROOT}/cells/slot_tune_core.spice",
             f".param vdd={vdd}", "VDD VDD 0 {vdd}",
             "XCORE VDD 0 RF B4 B3 B2 B1 B0 EN DRST SHR SHP SHN CMPCK CMPO slot_tune_core",
             "VPORT RF 0 dc 0 ac 1"]
    for name, level in PARKED.items():
        lines += [f"V{name} {name}S 0 {level * vdd:g}", f"R{name} {name}S {name} 1k"]
    lines += [f"VB{b} B{b}S 0 0" for b in range(5)] + [f"RB{b} B{b}S B{b} 1k" for b in range(5)]
    # start as in array_ac; default itl1 (design notes, the drawn array's item 12)
    lines += parked_nodesets(vdd) + [".option klu", ".control", "set numdgt=12"]
    for index, code in enumerate(CODES):
        lines += [f"alter VB{b} dc = {((code >> b) & 1) * vdd:g}" for b in range(5)]
        lines += ["ac lin 1 790meg 790meg", "let yre = -real(i(vport))", "let yim = -imag(i(vport))",
                  f'echo "{index} $&yre $&yim" >> {out}']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(folder, header, netlist, vdd, name):
    out = folder / f"{name}.txt"
    out.unlink(missing_ok=True)
    run_ngspice(deck(header, netlist, vdd, out.name), name, folder)
    rows = read_sweep(str(out), codes=len(CODES))
    (c_min, q_min), (c_max, q_max) = (c_and_q(y_re, y_im, F_RF) for y_re, y_im in rows)
    return {"cmax_over_cmin": c_max / c_min, "q_cmax": q_max, "q_cmin": q_min, "c_min_pf": c_min * 1e12,
            "c_max_pf": c_max * 1e12}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not WELLS.exists():
        raise BenchError(f"{WELLS} is missing: run make layout")
    geometry = json.loads(WELLS.read_text())
    kit = folder / "netlist_kit_junctions.spice"
    kit.write_text(with_kit_junctions(Path(netlist).read_text(), geometry))
    for prefix, path in (("port", netlist), ("junction", str(kit))):
        figures = sweep(folder, header, path, vdd, f"{prefix}_ac")
        for key, value in figures.items():
            print(f"{prefix}_{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasurementError, JunctionError, KeyError, OSError, ValueError) as error:
        print(f"port_ac: {error}", file=sys.stderr)
        sys.exit(1)
