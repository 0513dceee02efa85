# DELIBERATE TEST BUG: fault 'shield_removed' of signoff/primitives.toml. Never run it on the
# product: signoff runs it in a copy of the project, whose spec:shield_crosstalk must then fail.
#
# Deletes the shield wires of every built crosstalk fixture (build/gds/shield_xtalk_*.gds, a
# path relative to the copy's root): each wire on the route layer (the layer of the P label)
# that belongs to the SHIELD net is cut away between its two end via stacks, with the vias in
# that span. The SHIELD net is followed from its label through the metals next to the route
# layer and the vias between them (the fixture labels SHIELD once, on the metal3 spine of its
# MiM loads; a route labels it on the shield wires). The end stubs keep their via stacks, so
# the port stays and the planes (when drawn) still tie it; the MiM loads are not touched; the
# victim wires then face P and N across the empty place of the shields.
#
# Run: klayout -b -r tests/faults/shield_removed.py   (from the project's root, or a copy's)
import glob
import klayout.db as db

class Refused(Exception):
    """A fixture that this fault can't damage: the build must fail, never pass unchanged."""


LABEL, DRAWING, CUT = 5, 20, 44   # GDS datatypes of the kit's metal labels, metals and vias
END_REACH_UM = 2.0                # an end's via stack lies within this distance of the wire's end
MARGIN_UM = 0.1                   # the stub keeps this much metal past its stack


def label_points(layout, top, text):
    """{metal layer number: [points]} of the labels TEXT on the metals' label layers."""
    found = {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if info.datatype != LABEL:
            continue
        for shape in top.shapes(li).each():
            if shape.is_text() and shape.text_string == text:
                found.setdefault(info.layer, []).append(shape.text_pos)
    return found


def region(layout, top, number, datatype):
    li = layout.find_layer(number, datatype)
    return db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()


def shield_net(layout, top, route, seeds):
    """{metal: Region} of the SHIELD net on the route layer and the metals just below and
    above it, followed from the label points SEEDS ({metal: [points]}) through the vias
    between those metals (a via n/44 joins metal n and metal n + 1)."""
    metals = [route - 1, route, route + 1]
    drawn = {m: region(layout, top, m, DRAWING) for m in metals}
    vias = {m: region(layout, top, m, CUT) for m in metals[:-1]}
    net = {m: db.Region() for m in metals}
    for m, points in seeds.items():
        if m in drawn:
            marks = db.Region([db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1) for p in points])
            net[m] = drawn[m].interacting(marks)
    while True:
        grown = 0
        for m in metals[:-1]:
            for a, b in ((m, m + 1), (m + 1, m)):
                joined = vias[m].interacting(net[a])
                more = drawn[b].interacting(joined) - net[b]
                if not more.is_empty():
                    net[b] = (net[b] + drawn[b].interacting(joined)).merged()
                    grown += 1
        if not grown:
            return net


def cut_shields(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    dbu = layout.dbu
    reach, margin = round(END_REACH_UM / dbu), round(MARGIN_UM / dbu)
    shields = label_points(layout, top, "SHIELD")
    if not shields:
        raise Refused(f"shield_removed: no SHIELD label in {path}")
    routes = label_points(layout, top, "P")
    if len(routes) != 1:
        raise Refused(f"shield_removed: no single route layer (the P label's) in {path}")
    route = next(iter(routes))
    wires = shield_net(layout, top, route, shields)[route]
    wire_layer = layout.find_layer(route, DRAWING)
    # the vias below and above the route layer (GDS layer numbers run up the stack)
    via_layers = [li for li in (layout.find_layer(route - 1, CUT), layout.find_layer(route, CUT)) if li is not None]
    gone = []
    cut = 0
    for wire in wires.each():
        box = wire.bbox()
        along_x = box.width() >= box.height()
        lo, hi = (box.left, box.right) if along_x else (box.bottom, box.top)
        # each end stub runs to just past the outermost via within reach of its end
        keep_lo, keep_hi = lo, hi
        for vl in via_layers:
            for v in top.shapes(vl).each():
                vb = v.bbox()
                if not wire.inside(vb.center()):
                    continue
                v0, v1 = (vb.left, vb.right) if along_x else (vb.bottom, vb.top)
                if v0 - lo <= reach:
                    keep_lo = max(keep_lo, v1)
                if hi - v1 <= reach:
                    keep_hi = min(keep_hi, v0)
        keep_lo += margin
        keep_hi -= margin
        if keep_hi <= keep_lo:
            raise Refused(f"shield_removed: the shield wire {box} in {path} is too short to cut")
        gone.append(db.Box(keep_lo, box.bottom, keep_hi, box.top) if along_x
                    else db.Box(box.left, keep_lo, box.right, keep_hi))
        cut += 1
    if cut == 0:
        raise Refused(f"shield_removed: no shield wire found in {path}")
    # the route layer without the cut spans (other wires on it keep their shapes' outline)
    kept = db.Region(top.shapes(wire_layer)) - db.Region(gone)
    top.shapes(wire_layer).clear()
    top.shapes(wire_layer).insert(kept)
    for vl in via_layers:
        for v in list(top.shapes(vl).each()):
            if any(g.contains(v.bbox().center()) for g in gone):
                top.shapes(vl).erase(v)
    layout.write(path)
    print(f"shield_removed: cut {cut} shield wires in {path}")


paths = sorted(glob.glob("build/gds/shield_xtalk_*.gds"))
if not paths:
    raise Refused("shield_removed: no build/gds/shield_xtalk_*.gds to damage (build the cells first)")
for p in paths:
    cut_shields(p)
