"""The extracted array with the kit's well junctions: in each active unit, Magic's two linear well capacitors
(p-well to deep n-well, deep n-well to substrate) become the kit's pw2dn and ps2dn diodes at the drawn areas and
perimeters (layout/well_geometry.py). Dummy units keep Magic's capacitors: their wells sit on static nets.

Usage: python3 layout/kit_junctions.py NETLIST GEOMETRY.json OUT  (NETLIST holds `.subckt dtc_array`, flat names).
"""
import json
import re
import sys

ACTIVE = [f"xu4_{i}" for i in range(16)] + [f"xu3_{i}" for i in range(8)] + [f"xu2_{i}" for i in range(4)] + [
    "xu1_0", "xu1_1", "xu0_0"]
PW2DN = "sky130_fd_pr__model__parasitic__diode_pw2dn"
PS2DN = "sky130_fd_pr__model__parasitic__diode_ps2dn"
KEYS = ("pw_area_um2", "pw_perim_um", "dnw_area_um2", "dnw_perim_um")


class JunctionError(RuntimeError):
    pass


def with_kit_junctions(text, geometry, units=ACTIVE):
    """The netlist text with each unit's two well capacitors replaced by diodes; refuses a unit whose two
    capacitors are not there exactly once, or a netlist without the array."""
    missing = [k for k in KEYS if not isinstance(geometry.get(k), (int, float)) or geometry[k] <= 0]
    if missing:
        raise JunctionError(f"geometry lacks {missing}")
    lines = text.splitlines()
    try:
        start = next(i for i, ln in enumerate(lines) if re.match(r"\.subckt\s+dtc_array\b", ln, re.I))
        end = next(i for i in range(start, len(lines)) if re.match(r"\.ends\b", lines[i], re.I))
    except StopIteration:
        raise JunctionError("no .subckt dtc_array ... .ends in the netlist") from None
    wanted = {}
    for u in units:
        wanted[frozenset((f"{u}_dnw", f"{u}_pw"))] = (u, "pw")
        wanted[frozenset(("VSS", f"{u}_dnw"))] = (u, "dnw")
    found = {}
    keep = []
    for i in range(start + 1, end):
        words = lines[i].split()
        if len(words) >= 4 and words[0][0] in "Cc":
            key = frozenset(words[1:3])
            if key in wanted:
                if key in found:
                    raise JunctionError(f"two capacitors between {sorted(key)}")
                found[key] = lines[i]
                continue
        keep.append(lines[i])
    absent = sorted(f"{u} ({what})" for key, (u, what) in wanted.items() if key not in found)
    if absent:
        raise JunctionError(f"no well capacitor for {', '.join(absent[:4])}{' ...' if len(absent) > 4 else ''}")
    g = geometry
    diodes = []
    for u in units:
        diodes.append(f"Xjpw_{u} {u}_pw {u}_dnw {PW2DN} area={g['pw_area_um2']:.4f} perim={g['pw_perim_um']:.4f}")
        diodes.append(f"Xjdn_{u} VSS {u}_dnw {PS2DN} area={g['dnw_area_um2']:.4f} perim={g['dnw_perim_um']:.4f}")
    note = [f"* kit junctions in place of {len(found)} of Magic's well capacitors (layout/kit_junctions.py)"]
    out = lines[:start + 1] + note + keep + diodes + lines[end:]
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[2]) as handle:
            geometry = json.load(handle)
        with open(argv[1]) as handle:
            text = with_kit_junctions(handle.read(), geometry)
    except (JunctionError, OSError, ValueError) as error:
        print(f"kit_junctions: {error}", file=sys.stderr)
        return 1
    with open(argv[3], "w") as out:
        out.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
