# DELIBERATE TEST BUGS in GDS copies (tests only; never part of the product).
# klayout -b -rd gds=IN -rd out=OUT -rd cell=CELL -rd fault=KIND [-rd apply=0|1] [fault options]
#         -r tests/faults/plant_layout.py          (tests call it through faults.layout.plant)
# Reads the real generated layout IN and writes a copy OUT.  The copy's GDS library name (the
# first record after the header) says "DELIBERATE TEST BUG: <what changes>"; with apply=0 the
# copy is made the same way (the same cells copied under the same names, the site found) but
# the site is left unedited, and its library name says "TEST CONTROL ...": a control that must
# pass the gate the bug must fail.  Cells copied for a bug carry the suffix _TESTCOPY.
# Kinds:
#   size     -rd x=UM -rd dy=UM: the NMOS device instance at x (um) of CELL gets its own copy
#            of its kit cell with the Activ extended by dy at the bottom, under the existing
#            gate poly end cap: the transistor is drawn wider.
#   halfdev  -rd sub=CELL2 -rd dev=PREFIX -rd x=UM -rd y=UM: the instance of `sub` at (x, y)
#            gets its own copy of `sub`, in which the device cell whose name starts with `dev`
#            gets its own copy with the Activ (and the contacts on it) cut to the lower half of
#            its height: every finger of that one device is drawn at half width.
#   polyx    -rd gap=UM: a copy of the leftmost top-level GatPoly shape (a dummy line) added
#            `gap` um left of it (the Gat.b space is 0.18 um).
#   poly     the two leftmost top-level GatPoly shapes (the dummy gates of the N and P rows)
#            moved towards each other until 0.10 um apart (below Gat.b).
#   short    -rd a=NET -rd b=NET: net a shorted to net b by via stacks from their labels up to
#            TopMetal1 and a TopMetal1 strap between them.
#   open     the rightmost top-level via4 removed.
#   noguard  the guard ring deleted (top-level Activ, pSD, Cont and the ring's metal1).
#   untie    the metal1 tie from the guard ring to the vss rail removed (the ring floats).
#   noshield -rd tl=LAYER: the vss shield tracks between the phase tracks of the ring's bus
#            (track layer tl: 30 metal3, 67 metal5) removed; the outermost two stay.
import pya

APPLY = str(globals().get("apply", "1")) not in ("0", "false", "False")
ly = pya.Layout()
ly.read(gds)
top = ly.cell(cell)
if top is None:
    raise ValueError(f"no cell {cell} in {gds}")
dbu = ly.dbu
act, poly = ly.find_layer(1, 0), ly.find_layer(5, 0)
what = None


def copy_cell(old):
    new = ly.create_cell(old.name + "_TESTCOPY")
    new.copy_tree(old)
    return new


if fault == "size":
    xd = int(round(float(x) / dbu))
    inst = next(i for i in top.each_inst()
                if i.trans.disp.x == xd and ly.cell(i.cell_index).name.startswith("sg13_lv_nmos"))
    old = ly.cell(inst.cell_index)
    new = copy_cell(old)
    d = int(round(float(dy) / dbu))
    shapes = new.shapes(act)
    boxes = [s.bbox() for s in shapes.each()]
    if not boxes:
        raise ValueError(f"{old.name}: no Activ")
    if APPLY:
        shapes.clear()
        for b in boxes:
            shapes.insert(pya.Box(b.left, b.bottom - d, b.right, b.top))
    inst.cell_index = new.cell_index()
    what = f"device {old.name} at x={x} um in {cell}: Activ +{dy} um (drawn wider)"
elif fault == "halfdev":
    xd, yd = int(round(float(x) / dbu)), int(round(float(y) / dbu))
    insts = [i for i in top.each_inst() if ly.cell(i.cell_index).name == sub
             and i.trans.disp.x == xd and i.trans.disp.y == yd]
    if len(insts) != 1:
        raise ValueError(f"{len(insts)} instances of {sub} at ({x}, {y}) um in {cell}")
    inst = insts[0]
    new_sub = copy_cell(ly.cell(inst.cell_index))
    dinst = [i for i in new_sub.each_inst() if ly.cell(i.cell_index).name.startswith(dev)]
    if len(dinst) != 1:
        raise ValueError(f"{len(dinst)} device instances {dev}* in {sub}")
    di = dinst[0]
    old_dev = ly.cell(di.cell_index)
    new_dev = copy_cell(old_dev)
    cont = ly.find_layer(6, 0)
    shapes = new_dev.shapes(act)
    boxes = [sh.bbox() for sh in shapes.each()]
    if not boxes:
        raise ValueError(f"{old_dev.name}: no Activ")
    cut = max(b.bottom + b.height() // 2 for b in boxes)
    gone = [sh for sh in new_dev.shapes(cont).each() if sh.bbox().top > cut]
    if APPLY:
        shapes.clear()
        for b in boxes:
            shapes.insert(pya.Box(b.left, b.bottom, b.right, b.bottom + b.height() // 2))
        for sh in gone:
            new_dev.shapes(cont).erase(sh)
    di.cell_index = new_dev.cell_index()
    inst.cell_index = new_sub.cell_index()
    what = (f"{old_dev.name} in the {sub} at ({x},{y}) um: Activ cut at y={cut * dbu:.3f} um "
            f"(height {boxes[0].height() * dbu:.3f} -> {(cut - boxes[0].bottom) * dbu:.3f}), "
            f"{len(gone)} contacts removed")
elif fault == "polyx":
    want = int(round(float(gap if "gap" in globals() else 0.10) / dbu))
    shapes = list(top.shapes(poly).each())
    dummy = min(shapes, key=lambda sh: sh.bbox().left)
    db = dummy.bbox()
    new = pya.Box(db.left - want - db.width(), db.bottom, db.left - want, db.top)
    if APPLY:
        top.shapes(poly).insert(new)
    what = (f"a GatPoly line {db.width() * dbu:.3f} x {db.height() * dbu:.3f} um added left of the "
            f"leftmost GatPoly of {cell}: gap -> {want * dbu:.3f} um")
elif fault == "poly":
    shapes = list(top.shapes(poly).each())
    xmin = min(s.bbox().left for s in shapes)
    pair = sorted((s for s in shapes if s.bbox().left == xmin), key=lambda s: s.bbox().bottom)[:2]
    lo, hi = pair
    gap_ = hi.bbox().bottom - lo.bbox().top
    want = int(round(0.10 / dbu))
    mv = (gap_ - want) // 2
    if APPLY:
        lo.transform(pya.Trans(0, mv))
        hi.transform(pya.Trans(0, -(gap_ - want - mv)))
    what = f"two dummy GatPoly shapes of {cell}: gap {gap_ * dbu:.3f} -> {want * dbu:.3f} um"
elif fault == "short":
    def label_pt(name):
        for ln, dt in ((30, 25), (8, 25), (67, 25), (30, 0), (8, 0)):
            li = ly.find_layer(ln, dt)
            if li is None:
                continue
            for sh in top.shapes(li).each():
                if sh.is_text() and sh.text.string == name:
                    return sh.text.x, sh.text.y, ln
        raise ValueError(f"no label {name}")
    stack = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)]
    pts = []
    for name in (a, b):
        x0, y0, ln = label_pt(name)
        start = [l for l, _ in stack].index(ln)
        for l, d in stack[start:]:
            h = 900 if l in (125, 126) else (100 if l in (19, 29, 49, 66) else 250)
            if l == 125:
                h = 210
            if APPLY:
                top.shapes(ly.layer(l, d)).insert(pya.Box(x0 - h, y0 - h, x0 + h, y0 + h))
        pts.append((x0, y0))
    (xa, ya), (xb, yb) = pts
    if APPLY:
        tm = ly.layer(126, 0)
        top.shapes(tm).insert(pya.Box(min(xa, xb) - 900, ya - 900, max(xa, xb) + 900, ya + 900))
        top.shapes(tm).insert(pya.Box(xb - 900, min(ya, yb) - 900, xb + 900, max(ya, yb) + 900))
    what = (f"{a} shorted to {b} in {cell}: TopMetal1 strap from ({xa * dbu:.2f},{ya * dbu:.2f}) "
            f"to ({xb * dbu:.2f},{yb * dbu:.2f})")
elif fault == "open":
    v4 = ly.find_layer(66, 0)
    shapes = sorted(top.shapes(v4).each(), key=lambda s: s.bbox().center().x)
    victim = shapes[-1]
    c = victim.bbox().center()
    if APPLY:
        top.shapes(v4).erase(victim)
    what = f"via4 at ({c.x * dbu:.2f},{c.y * dbu:.2f}) of {cell} removed (a net opened)"
elif fault in ("noguard", "untie"):
    outer = top.bbox_per_layer(ly.find_layer(1, 0))      # the guard ring's diffusion
    m1 = ly.find_layer(8, 0)
    if fault == "noguard":
        n = sum(top.shapes(ly.find_layer(ln, 0)).size() for ln in (1, 14, 6)
                if ly.find_layer(ln, 0) is not None)
        ring_m1 = [s for s in top.shapes(m1).each()
                   if s.bbox().left == outer.left or s.bbox().right == outer.right
                   or s.bbox().bottom == outer.bottom or s.bbox().top == outer.top]
        if APPLY:
            for ln in (1, 14, 6):
                li = ly.find_layer(ln, 0)
                if li is not None:
                    top.shapes(li).clear()
            for s in ring_m1:
                top.shapes(m1).erase(s)
        what = (f"guard ring of {cell} deleted: {n} diffusion/implant/contact and "
                f"{len(ring_m1)} metal1 shape(s)")
    else:
        xin = outer.left + int(round(0.8 / dbu))             # guard ring width 0.8 um
        ties = [s for s in top.shapes(m1).each() if s.bbox().left <= xin
                and xin + 1000 < s.bbox().right < outer.center().x and s.bbox().height() < 2000]
        if APPLY:
            for s in ties:
                bb = s.bbox()
                top.shapes(m1).erase(s)
                top.shapes(m1).insert(pya.Box(bb.left, bb.bottom, min(bb.right, xin), bb.top))
        what = f"{len(ties)} metal1 tie(s) from the guard ring of {cell} to vss removed"
elif fault == "noshield":
    TL = int(tl)
    lt = ly.find_layer(TL, 0)
    texts = [s.text_pos for s in top.shapes(ly.find_layer(TL, 25)).each() if s.is_text()]
    merged = list(pya.Region(top.shapes(lt)).merged().each())
    width = top.bbox().width()
    shields = sorted((p for p in merged if not any(p.bbox().contains(q) for q in texts)
                      and p.bbox().width() > 0.5 * width and p.bbox().height() < p.bbox().width() / 20),
                     key=lambda p: p.bbox().bottom)
    if len(shields) < 3:
        raise ValueError(f"{len(shields)} shield tracks found on layer {TL} of {cell}")
    inner = shields[1:-1]
    gone = [s for s in top.shapes(lt).each() if any(s.bbox().inside(p.bbox()) for p in inner)]
    if APPLY:
        for s in gone:
            top.shapes(lt).erase(s)
    what = (f"{len(inner)} of the {len(shields)} vss shield tracks (layer {TL}) between the phase "
            f"tracks of {cell} removed ({len(gone)} shapes)")
else:
    raise ValueError(fault)

opt = pya.SaveLayoutOptions()
opt.gds2_libname = ("DELIBERATE TEST BUG: " + what) if APPLY else \
    ("TEST CONTROL (the copy made the same way, left unedited) for: " + what)
ly.write(out, opt)
print(("PLANTED " + fault + ": " + what) if APPLY else ("CONTROL " + fault + " (unedited) for: " + what))
