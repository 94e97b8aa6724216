"""Generator: the drawn array's netlist for simulation, from Magic's flat extraction of it.

    python3 layout/merge_fingers.py build/extracted/dtc_array.spice build/layout/dtc_array_nf.spice

Magic extracts each 15-finger switch of a dtc_unit as 15 one-finger nfet_01v8 devices on the same four nets
(1,800 devices in the array). This writes the same netlist with each such group as one device of nf = 15: the
widths add, the source and drain areas and perimeters add per net, and every other line (MIMs, resistors, every
wiring capacitor) is kept as it is, in its place. The nets are untouched, so the result has Magic's capacitance
and the schematic's devices. A merged device is named after its gate net (xu4_0_g1 -> Xxu4_0_m1, the schematic's
XM1 of unit xu4_0).

It stops, and writes nothing, when a group's fingers differ in width, when a gate net does not name a unit's gate,
or when two groups would take the same name: such a netlist is not the array as designed."""
import collections
import re
import sys

SWITCH = re.compile(r"sky130_fd_pr__nfet_01v8$")
GATE = re.compile(r"^(\w+)_g(\d)$")


class MergeError(Exception):
    pass


def merge(lines, cell="dtc_array"):
    """Lines of the merged netlist and (groups, fingers) merged."""
    out, groups, inside = [], collections.OrderedDict(), False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            inside = True
        elif head == ".ends":
            inside = False
        if not (inside and head.startswith("x") and len(fields) > 5 and SWITCH.match(fields[5])):
            out.append(line)
            continue
        drain, gate, source, body, model = fields[1:6]
        try:
            params = dict(field.lower().split("=", 1) for field in fields[6:])
            width, length = float(params["w"]), params["l"]
            areas = {drain: float(params["ad"]), source: float(params["as"])}
            perimeters = {drain: float(params["pd"]), source: float(params["ps"])}
        except (KeyError, ValueError) as error:
            raise MergeError(f"line {number}: a switch finger without a readable w, l, ad, as, pd or ps ({error})")
        if "nf" in params and params["nf"] != "1":
            raise MergeError(f"line {number}: already a multi-finger device")
        key = (min(drain, source), max(drain, source), gate, body, model, length)
        group = groups.get(key)
        if group is None:
            group = groups[key] = {"w": width, "n": 0, "area": collections.Counter(), "perim": collections.Counter()}
            out.append(key)
        elif abs(group["w"] - width) > 1e-9:
            raise MergeError(f"line {number}: finger width {width} against {group['w']} in the same switch")
        group["n"] += 1
        for net in (drain, source):
            group["area"][net] += areas[net] if net in areas else 0.0
            group["perim"][net] += perimeters[net] if net in perimeters else 0.0
    if inside:
        raise MergeError(f"no .ends after .subckt {cell}")
    if not groups:
        raise MergeError(f"no nfet_01v8 finger inside .subckt {cell}")
    names, text = set(), []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item if item.endswith("\n") else item + "\n")
            continue
        drain, source, gate, body, model, length = item
        group = groups[item]
        found = GATE.match(gate)
        if not found:
            raise MergeError(f"gate net {gate} does not name a unit's gate (UNIT_gK)")
        name = f"X{found.group(1)}_m{found.group(2)}"
        if name in names:
            raise MergeError(f"two switches would be named {name}")
        names.add(name)
        text.append(
            f"{name} {drain} {gate} {source} {body} {model} w={group['w'] * group['n']:.6g} l={length} "
            f"nf={group['n']} ad={group['area'][drain]:.6g} as={group['area'][source]:.6g} "
            f"pd={group['perim'][drain]:.6g} ps={group['perim'][source]:.6g}\n")
    fingers = sum(group["n"] for group in groups.values())
    return text, len(groups), fingers


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text, groups, fingers = merge(handle.readlines())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* Written by layout/merge_fingers.py from {argv[1]}: {fingers} switch fingers as {groups} "
                     "nf devices; nets and capacitors as Magic extracted them\n")
        handle.writelines(text)
    print(f"merge_fingers: {fingers} fingers -> {groups} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
