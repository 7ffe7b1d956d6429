#-----------------------------------------------------------------------------
# check_layout.py  Guard-ring check on a block's GDS
#-----------------------------------------------------------------------------

import os
import re
import sys

import klayout.db as db

#--- Kinds and layers --------------------------------------------------------

# Kinds of primitive; a kind's cells are named waskel_KIND_*. Only the checked ones may be listed yet.
KINDS = ("bjt_array", "pair", "mirror", "res_string")
CHECKED_KINDS = ("bjt_array",)

DIFF = (65, 20)
TAP = (65, 44)
LICON = (66, 44)

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


#--- Kinds file --------------------------------------------------------------


def cell_prefix(kind):
    return "waskel_" + kind + "_"


def read_kinds(path):
    """Kinds file -> list of (cell, [kinds]); raises ValueError naming the bad line."""
    with open(path) as f:
        text = f.read()
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) < 2 or not all(NAME.match(w) for w in words):
            raise ValueError(f"line {number}: cannot parse '{line.strip()}' (want: CELL KIND...)")
        entries.append((words[0], words[1:]))
    if not entries:
        raise ValueError("lists no cells")
    return entries


#--- Geometry ----------------------------------------------------------------


def region(cell, layer, min_depth=0, max_depth=None):
    """Shapes of LAYER in CELL's hierarchy between the given depths (0 = the cell's own shapes), flattened."""
    shapes = cell.begin_shapes_rec(cell.layout().layer(*layer))
    shapes.min_depth = min_depth
    if max_depth is not None:
        shapes.max_depth = max_depth
    return db.Region(shapes)


def um(box, dbu):
    return f"({box.left * dbu:.3f},{box.bottom * dbu:.3f};{box.right * dbu:.3f},{box.top * dbu:.3f} um)"


def side_strips(outer, hole):
    """The four sides of a ring between its hole's bbox and its outer bbox, corners left out."""
    return {
        "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
        "bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
        "top": db.Box(hole.left, hole.top, hole.right, outer.top),
    }


#--- Checks ------------------------------------------------------------------


def check_ring(cell):
    """'' if CELL's devices sit in a closed tap ring with licon on its four sides, else the reason."""
    dbu = cell.layout().dbu
    devices = region(cell, DIFF, min_depth=1) + region(cell, TAP, min_depth=1)
    if devices.is_empty():
        return "no devices: the cell's instances draw no diffusion 65/20 or tap 65/44"
    device_box = devices.bbox()
    # The ring is the cell's own tap; tap in the instances belongs to the devices.
    ring_tap = region(cell, TAP, max_depth=0).merged()
    if ring_tap.is_empty():
        return "no ring: the cell draws no tap 65/44 of its own"
    licon = region(cell, LICON)

    rings = [p for p in ring_tap.each() if p.holes() > 0]
    if not rings:
        return "ring not closed: no polygon of the cell's own tap 65/44 has a hole"
    reasons = []
    for ring in rings:
        for h in range(ring.holes()):
            hole = db.Polygon(list(ring.each_point_hole(h)))
            if not (db.Region(device_box) - db.Region(hole)).is_empty():
                continue
            on_ring = licon.inside(db.Region(ring))
            strips = side_strips(ring.bbox(), hole.bbox())
            bare = [s for s, box in strips.items() if (on_ring & db.Region(box)).is_empty()]
            if not bare:
                return ""
            reasons.append("no licon 66/44 on the ring's " + ", ".join(bare) + " side" + ("s" if len(bare) > 1 else ""))
    if reasons:
        return reasons[0]
    return f"ring does not enclose the devices: no hole of the tap ring holds their bbox {um(device_box, dbu)}"


def check_block(gds_folder, cell_name, kind):
    """Checks one kinds-file entry; returns a list of (name, reason), reason '' on pass."""
    if kind not in KINDS:
        return [(cell_name, f"unknown kind '{kind}' (known: {' '.join(KINDS)})")]
    if kind not in CHECKED_KINDS:
        return [(cell_name, f"kind '{kind}' is not yet checked (checked: {' '.join(CHECKED_KINDS)})")]
    gds = os.path.join(gds_folder, cell_name + ".gds")
    if not os.path.isfile(gds):
        return [(cell_name, f"no GDS {gds}")]
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as e:
        return [(cell_name, f"cannot read GDS {gds}: {e}")]
    top = layout.cell(cell_name)
    if top is None or not top.is_top():
        tops = " ".join(c.name for c in layout.top_cells()) or "none"
        return [(cell_name, f"GDS {gds} has no top cell {cell_name} (top cells: {tops})")]
    prefix = cell_prefix(kind)
    cells = sorted((layout.cell(i) for i in top.called_cells()), key=lambda c: c.name)
    cells = [c for c in cells if c.name.startswith(prefix)]
    if not cells:
        return [(cell_name, f"block holds no cell of kind {kind} ({prefix}*)")]
    return [(f"{cell_name}/{c.name}", check_ring(c)) for c in cells]


#--- Main --------------------------------------------------------------------


def main(argv):
    if len(argv) != 3:
        print("check-layout: usage: python3 tools/check_layout.py KINDS_FILE GDS_FOLDER: FAIL")
        return 2
    kinds_file, gds_folder = argv[1], argv[2]
    results = []
    try:
        entries = read_kinds(kinds_file)
    except (OSError, ValueError) as e:
        entries = []
        reason = f"cannot read kinds file: {e.strerror}" if isinstance(e, OSError) else str(e)
        results.append((kinds_file, reason))
        print(f"check-layout: {kinds_file}: {reason}: FAIL")
    for cell_name, kinds in entries:
        for kind in kinds:
            for name, reason in check_block(gds_folder, cell_name, kind):
                results.append((name, reason))
                if reason:
                    print(f"check-layout: {name} {kind}: {reason}: FAIL")
                else:
                    print(f"check-layout: {name} {kind}: ring closed, contacts on 4 sides: PASS")
    failed = [(n, r) for n, r in results if r]
    if not results:
        print("check-layout: FAIL (0 of 0 cells): nothing was checked")
        return 1
    if failed:
        reasons = "; ".join(f"{n}: {r}" for n, r in failed)
        print(f"check-layout: FAIL ({len(failed)} of {len(results)} cells): {reasons}")
        return 1
    print(f"check-layout: PASS ({len(results)} cells)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except Exception as e:
        print(f"check-layout: FAIL: {type(e).__name__}: {e}")
        sys.exit(2)
