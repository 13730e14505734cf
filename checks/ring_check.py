# ============================================================================
# ring_check.py    guard rings closed on tap, li1 and met1
# ============================================================================

import argparse
import pathlib
import sys

import klayout.db as db

# GDS layers as Magic writes them for sky130A (cifoutput style gdsii)
#            name     layer  datatype
LAYERS = {
    "tap":  (65,    44),
    "li1":  (67,    20),
    "met1": (68,    20),
}
IMPLANT = ("psdm", 94, 20)
RING_LAYERS = ("tap", "li1", "met1")

# Two holes are one place when each overlap covers this share of an area
SHARE = 0.5

# Gap search, closing distances and the band kept outside the hole, in um
CLOSING = (0.05, 0.1, 0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0)
FRAME = 2.0
PLACES_SHOWN = 5
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_regions(path, cell_name):
    if not path.is_file():
        raise CheckError(f"no GDS file at {path}")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise CheckError(f"{path} is not a GDS stream (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise CheckError(f"no cell {cell_name} in {path} (top cells: {names})")

    def flat(layer, datatype):
        index = layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged(True, 0)

    raw_tap = flat(*LAYERS["tap"])
    implant = flat(IMPLANT[1], IMPLANT[2])
    regions = {name: flat(*LAYERS[name]) for name in ("li1", "met1")}
    regions["tap"] = (raw_tap & implant).merged(True, 0)
    return layout.dbu, regions, raw_tap


# ----------------------------------------------------------------------------
# Holes and rings
# ----------------------------------------------------------------------------

class Hole:
    def __init__(self, polygon, owner):
        self.region = db.Region(polygon)
        self.area = self.region.area()
        self.box = polygon.bbox()
        self.owner = owner

    def overlap(self, other):
        if not self.box.overlaps(other.box):
            return 0
        return (self.region & other.region).area()


def holes(region):
    found = []
    for polygon in region.each():
        for number in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(number)))
            found.append(Hole(hole, polygon))
    return found


def encloses(anchor, candidates):
    """Holes of one layer that together stand in for the anchor hole. A strap
    across the interior splits a hole, so every hole lying mostly inside the
    anchor is counted with the others."""
    inside = [hole for hole in candidates if hole.overlap(anchor) >= SHARE * hole.area]
    if not inside:
        return []
    union = db.Region()
    for hole in inside:
        union.insert(hole.region)
    if (union & anchor.region).area() < SHARE * anchor.area:
        return []
    return inside


def find_rings(regions):
    layer_holes = {name: holes(regions[name]) for name in RING_LAYERS}
    rings, partial = [], []
    used = {"li1": set(), "met1": set()}

    for anchor in layer_holes["tap"]:
        found = {"tap": [anchor]}
        for name in ("li1", "met1"):
            found[name] = encloses(anchor, layer_holes[name])
            used[name].update(id(hole) for hole in found[name])
        missing = [name for name in RING_LAYERS if not found[name]]
        (partial if missing else rings).append((anchor, missing))

    # li1 and met1 closed together without a tap ring
    spare_li1 = [hole for hole in layer_holes["li1"] if id(hole) not in used["li1"]]
    spare_met1 = [hole for hole in layer_holes["met1"] if id(hole) not in used["met1"]]
    for anchor in spare_met1:
        if encloses(anchor, spare_li1):
            partial.append((anchor, ["tap"]))

    def position(item):
        return (item[0].box.bottom, item[0].box.left)
    return sorted(rings, key=position), sorted(partial, key=position)


# ----------------------------------------------------------------------------
# Gap search
# ----------------------------------------------------------------------------

def gaps(region, anchor, dbu):
    """Closes the layer by growing distances until a ring forms around the
    anchor, then returns the filled pieces that the new ring depends on."""
    # Wiring inside the ring is cut away first, because closing would fill
    # it into the hole before a wide gap is bridged.
    frame = anchor.region.sized(int(round(FRAME / dbu))) - anchor.region
    local = region & frame
    for distance in CLOSING:
        step = int(round(distance / dbu))
        closed = local.sized(step).sized(-step).merged(True, 0)
        matched = encloses(anchor, holes(closed))
        if not matched:
            continue
        ring = db.Region()
        for hole in matched:
            ring.insert(hole.owner)
        ring.merge()
        bridges = []
        for piece in (ring - local).merged(True, 0).each():
            opened = (ring - db.Region(piece)).merged(True, 0)
            if not encloses(anchor, holes(opened)):
                bridges.append(piece.bbox())
        if bridges:
            return bridges
    return []


def open_rings(tap, rings, dbu):
    """Places where the tap would close if its gaps were filled, for a cell
    where no layer is closed on its own."""
    for distance in CLOSING:
        step = int(round(distance / dbu))
        closed = tap.sized(step).sized(-step).merged(True, 0)
        found = [hole for hole in holes(closed)
                 if not any(encloses(anchor, [hole]) for anchor, _ in rings)]
        if found:
            return found
    return []


def place(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def unimplanted(regions, raw_tap, anchor):
    """Tap closed around the anchor but partly without p+ implant."""
    ring = db.Region()
    for hole in encloses(anchor, holes(raw_tap)):
        ring.insert(hole.owner)
    pieces = (ring.merged(True, 0) - regions["tap"]).merged(True, 0)
    return [piece.bbox() for piece in pieces.each()]


def describe(anchor, missing, regions, raw_tap, dbu):
    lines = []
    for name in missing:
        found = gaps(regions[name], anchor, dbu)
        what = "gap"
        if name == "tap" and not found:
            found = unimplanted(regions, raw_tap, anchor)
            what = "tap without p+ implant (psdm)"
        if not found:
            lines.append(f"{name}: no ring around {place(anchor.box, dbu)}")
            continue
        for box in found[:PLACES_SHOWN]:
            lines.append(f"{name}: {what} at {place(box, dbu)}")
        if len(found) > PLACES_SHOWN:
            lines.append(f"{name}: {len(found) - PLACES_SHOWN} more places")
    return lines


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be 1 or more: {value}")
    return value


def run(arguments):
    dbu, regions, raw_tap = read_regions(pathlib.Path(arguments.gds), arguments.cell)
    rings, partial = find_rings(regions)
    cell = arguments.cell

    for number, (anchor, _) in enumerate(rings, 1):
        print(f"ring {number}: {cell}: closed on tap, li1 and met1 around {place(anchor.box, dbu)}")

    problems = []
    for anchor, missing in partial:
        for line in describe(anchor, missing, regions, raw_tap, dbu):
            problems.append(f"open ring around {place(anchor.box, dbu)}: {line}")
    if len(rings) < arguments.rings and not partial:
        for anchor in open_rings(regions["tap"], rings, dbu):
            for line in describe(anchor, list(RING_LAYERS), regions, raw_tap, dbu):
                problems.append(f"open ring around {place(anchor.box, dbu)}: {line}")
    if len(rings) != arguments.rings:
        problems.append(f"found {len(rings)} closed rings, {arguments.rings} listed")

    for line in problems:
        print(f"FAIL: {cell}: {line}", file=sys.stderr)
    if problems:
        print(f"ring check: {cell}: FAIL, {len(rings)} rings closed, {arguments.rings} listed")
        return 1
    print(f"ring check: {cell}: {len(rings)} of {arguments.rings} rings closed")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Prove guard rings closed on tap, li1 and met1.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--rings", type=count, required=True, help="rings the cell must hold")
    arguments = parser.parse_args()
    try:
        return run(arguments)
    except CheckError as error:
        print(f"FAIL: {error}", file=sys.stderr)
    except Exception as error:
        print(f"FAIL: ring check crashed: {type(error).__name__}: {error}", file=sys.stderr)
    print(f"ring check: {arguments.cell}: FAIL")
    return 1


if __name__ == "__main__":
    sys.exit(main())
