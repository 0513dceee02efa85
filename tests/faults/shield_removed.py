# DELIBERATE TEST BUG: fault 'shield_removed' of signoff/primitives.toml. Never run it on the
# product: signoff runs it in a copy of the project, whose spec:shield_crosstalk must then fail.
#
# Deletes the shield wires of every built crosstalk fixture (build/gds/shield_xtalk_*.gds, a
# path relative to the copy's root): each wire on the route layer that carries a SHIELD label
# is cut away between its two end via stacks, with the vias in that span. The end stubs keep
# the SHIELD labels and their via stacks, so the port stays and the planes (when drawn) still
# tie it; the victim wires then face P and N across the empty place of the shields.
#
# Run: klayout -b -r tests/faults/shield_removed.py   (from the project's root, or a copy's)
import glob
import klayout.db as db

class Refused(Exception):
    """A fixture that this fault can't damage: the build must fail, never pass unchanged."""


LABEL, DRAWING, CUT = 5, 20, 44   # GDS datatypes of the kit's metal labels, metals and vias
END_REACH_UM = 2.0                # an end's via stack lies within this distance of the wire's end
MARGIN_UM = 0.1                   # the stub keeps this much metal past its stack


def cut_shields(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    dbu = layout.dbu
    reach, margin = round(END_REACH_UM / dbu), round(MARGIN_UM / dbu)
    cut = 0
    # the layers that carry a SHIELD label: the route layer (and its drawing layer)
    metals = set()
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if info.datatype != LABEL:
            continue
        for shape in top.shapes(li).each():
            if shape.is_text() and shape.text_string == "SHIELD":
                metals.add(info.layer)
    if not metals:
        raise Refused(f"shield_removed: no SHIELD label in {path}")
    for metal in sorted(metals):
        wire_layer = layout.find_layer(metal, DRAWING)
        texts = [s.text_pos for s in top.shapes(layout.find_layer(metal, LABEL)).each()
                 if s.is_text() and s.text_string == "SHIELD"]
        # the vias below and above the route layer (GDS layer numbers run up the stack)
        via_layers = [li for li in (layout.find_layer(metal - 1, CUT), layout.find_layer(metal, CUT)) if li is not None]
        for shape in list(top.shapes(wire_layer).each()):
            if not shape.is_box():
                continue
            box = shape.box
            if not any(box.contains(p) for p in texts):
                continue
            along_x = box.width() >= box.height()
            lo, hi = (box.left, box.right) if along_x else (box.bottom, box.top)
            # each end stub runs to just past the outermost via within reach of its end
            keep_lo, keep_hi = lo, hi
            for vl in via_layers:
                for v in top.shapes(vl).each():
                    vb = v.bbox()
                    if not box.contains(vb.center()):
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
            if along_x:
                gone = db.Box(keep_lo, box.bottom, keep_hi, box.top)
                stubs = [db.Box(lo, box.bottom, keep_lo, box.top), db.Box(keep_hi, box.bottom, hi, box.top)]
            else:
                gone = db.Box(box.left, keep_lo, box.right, keep_hi)
                stubs = [db.Box(box.left, lo, box.right, keep_lo), db.Box(box.left, keep_hi, box.right, hi)]
            top.shapes(wire_layer).erase(shape)
            for stub in stubs:
                top.shapes(wire_layer).insert(stub)
            for vl in via_layers:
                for v in list(top.shapes(vl).each()):
                    if gone.contains(v.bbox().center()):
                        top.shapes(vl).erase(v)
            cut += 1
    if cut == 0:
        raise Refused(f"shield_removed: no shield wire found in {path}")
    layout.write(path)
    print(f"shield_removed: cut {cut} shield wires in {path}")


paths = sorted(glob.glob("build/gds/shield_xtalk_*.gds"))
if not paths:
    raise Refused("shield_removed: no build/gds/shield_xtalk_*.gds to damage (build the cells first)")
for p in paths:
    cut_shields(p)
