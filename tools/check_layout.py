#-----------------------------------------------------------------------------
# check_layout.py  Guard-ring and end-dummy check on a block's GDS
#-----------------------------------------------------------------------------

import os
import re
import sys

import klayout.db as db

#--- Kinds and layers --------------------------------------------------------

# Kinds of primitive; a kind's cells are named waskel_KIND_*, except where PREFIXES says otherwise.
KINDS = ("bjt_array", "pair", "mirror", "res_string")
PREFIXES = {"res_string": "waskel_res_"}

# kinds with end dummies
DUMMY_KINDS = ("pair", "mirror", "res_string")

# kinds whose devices are poly resistor strips, not diffusion
STRIP_KINDS = ("res_string",)

DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
POLYRES = (66, 13)
URPM    = (79, 20)
LICON   = (66, 44)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA     = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


#--- Kinds file --------------------------------------------------------------


def cell_prefix(kind):
    return PREFIXES.get(kind, "waskel_" + kind + "_")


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


def point_um(point, dbu):
    return f"({point.x * dbu:.3f},{point.y * dbu:.3f} um)"


def inner_point(polygon):
    """A point inside POLYGON: the vertex mean of its first trapezoid, which is convex."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def side_strips(outer, hole):
    """The four sides of a ring between its hole's bbox and its outer bbox, corners left out."""
    return {
        "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
        "bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
        "top": db.Box(hole.left, hole.top, hole.right, outer.top),
    }


#--- Checks ------------------------------------------------------------------


def find_ring(cell, strips=False):
    """(ring, '') if CELL's devices sit in a closed tap ring with licon on its four sides, else (None, reason).
    The devices are the instances' diffusion and tap, or their poly where STRIPS is set."""
    dbu = cell.layout().dbu
    if strips:
        devices = region(cell, POLY, min_depth=1)
        if devices.is_empty():
            return None, "no devices: the cell's instances draw no poly 66/20"
    else:
        devices = region(cell, DIFF, min_depth=1) + region(cell, TAP, min_depth=1)
        if devices.is_empty():
            return None, "no devices: the cell's instances draw no diffusion 65/20 or tap 65/44"
    device_box = devices.bbox()
    # The ring is the cell's own tap; tap in the instances belongs to the devices.
    ring_tap = region(cell, TAP, max_depth=0).merged()
    if ring_tap.is_empty():
        return None, "no ring: the cell draws no tap 65/44 of its own"
    licon = region(cell, LICON)

    rings = [p for p in ring_tap.each() if p.holes() > 0]
    if not rings:
        return None, "ring not closed: no polygon of the cell's own tap 65/44 has a hole"
    reasons = []
    for ring in rings:
        # A ring may be split into several holes by straps of tap across it; every device must sit in one.
        holes = [db.Polygon(list(ring.each_point_hole(h))) for h in range(ring.holes())]
        if not (devices - db.Region(holes)).is_empty():
            continue
        on_ring = licon.inside(db.Region(ring))
        bare = []
        for hole in holes:
            if db.Region(hole).interacting(devices).is_empty():
                continue
            strips = side_strips(ring.bbox(), hole.bbox())
            bare += [s for s, box in strips.items() if (on_ring & db.Region(box)).is_empty() and s not in bare]
        if not bare:
            return ring, ""
        reasons.append("no licon 66/44 on the ring's " + ", ".join(bare) + " side" + ("s" if len(bare) > 1 else ""))
    if reasons:
        return None, reasons[0]
    return None, f"ring does not enclose the devices: no hole of the tap ring holds their bbox {um(device_box, dbu)}"


def gate_rows(gates):
    """GATES (or resistor strips) in rows of overlapping y-extent, bottom row first, each row ordered by x."""
    rows = []
    row_top = None
    for gate in sorted(gates, key=lambda g: (g.bbox().bottom, g.bbox().left)):
        box = gate.bbox()
        if rows and box.bottom < row_top:
            rows[-1].append(gate)
            row_top = max(row_top, box.top)
        else:
            rows.append([gate])
            row_top = box.top
    return [sorted(row, key=lambda g: (g.bbox().center().x, g.bbox().center().y)) for row in rows]


class Nets:
    """Flat connectivity of a cell's conducting layers, probed by polygon."""

    def __init__(self, cell):
        diff = region(cell, DIFF)
        poly = region(cell, POLY)
        # Wells are left out on purpose. The body joins every device through them. A resistor's body
        # is left out too, so that its two heads are apart.
        self.layers = {
            "source_drain": diff - poly,
            "poly":         poly - region(cell, POLYRES),
            "tap":          region(cell, TAP),
            "licon":        region(cell, LICON),
            "li":           region(cell, LI),
            "mcon":         region(cell, MCON),
            "met1":         region(cell, MET1),
            "via":          region(cell, VIA),
            "met2":         region(cell, MET2),
            "via2":         region(cell, VIA2),
            "met3":         region(cell, MET3),
        }
        self.extractor = db.LayoutToNetlist(cell.name, cell.layout().dbu)
        for name, layer in self.layers.items():
            self.extractor.register(layer, name)
            self.extractor.connect(layer)
        # Source/drain and poly touch at every gate edge, so they join only through licon.
        for contact, layers in (("licon", ("source_drain", "poly", "tap", "li")),
                                ("mcon", ("li", "met1")),
                                ("via", ("met1", "met2")),
                                ("via2", ("met2", "met3"))):
            for name in layers:
                self.extractor.connect(self.layers[contact], self.layers[name])
        self.extractor.extract_netlist()

    def net(self, layer, polygon):
        """Cluster id of the net of LAYER at a point inside POLYGON, None where LAYER has no shape."""
        net = self.extractor.probe_net(self.layers[layer], inner_point(polygon))
        return None if net is None else net.cluster_id

    def is_tied(self, gate, ring_net):
        """True if GATE's poly and at least two source/drain regions are all on RING_NET."""
        regions = [p.dup() for p in self.layers["source_drain"].interacting(db.Region(gate)).each()]
        if len(regions) < 2:
            return False
        nets = [self.net("poly", gate)] + [self.net("source_drain", r) for r in regions]
        return all(n == ring_net for n in nets)

    def is_strip_tied(self, strip, ring_net):
        """True if both heads of resistor STRIP are on RING_NET."""
        heads = [p.dup() for p in self.layers["poly"].interacting(db.Region(strip)).each()]
        if len(heads) != 2:
            return False
        return all(self.net("poly", head) == ring_net for head in heads)


def row_ends(cell, ring, devices, tied, noun):
    """(rows, '') if every row of DEVICES ends on both sides in one that TIED(device, ring_net) accepts,
    else (rows, reasons). NOUN names a device in the reasons."""
    dbu = cell.layout().dbu
    nets = Nets(cell)
    ring_net = nets.net("tap", ring)
    if ring_net is None:
        return 0, f"cannot probe the ring's net at {point_um(inner_point(ring), dbu)}"
    rows = gate_rows([d.dup() for d in devices.each()])
    reasons = []
    for number, row in enumerate(rows, 1):
        for end, device in (("left", row[0]), ("right", row[-1])):
            if not tied(nets, device, ring_net):
                where = point_um(device.bbox().center(), dbu)
                reasons.append(f"row {number} has no dummy at its {end} end: the {noun} at {where} is not tied to the ring")
    return len(rows), "; ".join(reasons)


def check_dummies(cell, ring):
    """(rows, '') if every row of gates ends in a dummy tied to RING on both sides, else (rows, reasons)."""
    gates = (region(cell, POLY, min_depth=1) & region(cell, DIFF, min_depth=1)).merged()
    if gates.is_empty():
        return 0, "no gates: the cell's instances draw no poly 66/20 over diffusion 65/20"
    return row_ends(cell, ring, gates, Nets.is_tied, "gate")


def check_strip_dummies(cell, ring):
    """(rows, '') if every row of high-ohmic poly strips ends on both sides in a strip whose two heads are
    tied to RING, else (rows, reasons)."""
    # Magic may write the resistor's marker and implant in the parent cell, where the strips interact.
    bodies = region(cell, POLYRES) & region(cell, URPM)
    strips = region(cell, POLY, min_depth=1).merged().interacting(bodies)
    if strips.is_empty():
        return 0, "no resistor strips: the cell's instances draw no poly 66/20 under poly resistor 66/13 and URPM 79/20"
    return row_ends(cell, ring, strips, Nets.is_strip_tied, "strip")


def check_cell(cell, kind):
    """(reason, what passed) for one primitive cell of KIND, reason '' on pass."""
    strips = kind in STRIP_KINDS
    ring, reason = find_ring(cell, strips)
    if reason:
        return reason, ""
    passed = "ring closed, contacts on 4 sides"
    if kind not in DUMMY_KINDS:
        return "", passed
    rows, reason = (check_strip_dummies if strips else check_dummies)(cell, ring)
    if reason:
        return reason, ""
    return "", f"{passed}, dummies at both ends of {rows} row{'' if rows == 1 else 's'}"


def check_block(gds_folder, cell_name, kind):
    """Checks one kinds-file entry; returns a list of (name, reason, what passed), reason '' on pass."""
    if kind not in KINDS:
        return [(cell_name, f"unknown kind '{kind}' (known: {' '.join(KINDS)})", "")]
    gds = os.path.join(gds_folder, cell_name + ".gds")
    if not os.path.isfile(gds):
        return [(cell_name, f"no GDS {gds}", "")]
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as e:
        return [(cell_name, f"cannot read GDS {gds}: {e}", "")]
    top = layout.cell(cell_name)
    if top is None or not top.is_top():
        tops = " ".join(c.name for c in layout.top_cells()) or "none"
        return [(cell_name, f"GDS {gds} has no top cell {cell_name} (top cells: {tops})", "")]
    prefix = cell_prefix(kind)
    cells = sorted((layout.cell(i) for i in top.called_cells()), key=lambda c: c.name)
    cells = [c for c in cells if c.name.startswith(prefix)]
    if not cells:
        return [(cell_name, f"block holds no cell of kind {kind} ({prefix}*)", "")]
    return [(f"{cell_name}/{c.name}", *check_cell(c, kind)) for c in cells]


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
            for name, reason, passed in check_block(gds_folder, cell_name, kind):
                results.append((name, reason))
                if reason:
                    print(f"check-layout: {name} {kind}: {reason}: FAIL")
                else:
                    print(f"check-layout: {name} {kind}: {passed}: PASS")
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
