"""The drawn array's well geometry for the kit's junction models: p-well over deep n-well (pw2dn) and the deep
n-well with its n-well ring over the substrate (ps2dn), area (um^2) and perimeter (um) of each island.

Usage: $PYTHON_EXE layout/well_geometry.py GDS OUT.json  (KLayout's Python module).
Every island must be drawn alike (one unit cell tiled); anything else is refused.
"""
import json
import sys

DNWELL, NWELL = (64, 18), (64, 20)
UNITS = 60  # 31 active units and 29 dummies, one deep n-well each


class GeometryError(RuntimeError):
    pass


def islands(gds):
    import klayout.db as db

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    dbu = layout.dbu

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    dnw, nw = region(DNWELL), region(NWELL)
    rows = []
    for outer in (dnw + nw).merged().each():
        own = db.Region(outer)
        pw = (own & dnw) - nw
        if pw.count() != 1:
            raise GeometryError(f"an island holds {pw.count()} p-wells, not one")
        rows.append({"pw_area_um2": pw.area() * dbu * dbu, "pw_perim_um": pw.perimeter() * dbu,
                     "dnw_area_um2": outer.area() * dbu * dbu, "dnw_perim_um": outer.perimeter() * dbu})
    return rows


def unit_geometry(rows, units=UNITS):
    """One geometry for every island, or a GeometryError."""
    if len(rows) != units:
        raise GeometryError(f"{len(rows)} deep n-well islands, {units} expected")
    first = rows[0]
    for row in rows[1:]:
        if any(abs(row[k] - first[k]) > 1e-6 * max(1.0, abs(first[k])) for k in first):
            raise GeometryError(f"islands differ: {row} against {first}")
    if min(first.values()) <= 0:
        raise GeometryError(f"empty geometry {first}")
    return dict(first)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        geometry = unit_geometry(islands(argv[1]))
    except (GeometryError, OSError, RuntimeError) as error:
        print(f"well_geometry: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as out:
        json.dump(geometry, out, indent=1)
    print("well_geometry: " + ", ".join(f"{k} {v:.2f}" for k, v in geometry.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
