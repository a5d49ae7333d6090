# klayout -b -rd gds=IN -rd out=OUT -rd cell=stage -rd fault=size|poly|short|open|noguard|untie|halfdev
#         [-rd x=UM -rd dy=UM] [-rd a=vtune -rd b=vdd] [-rd sub=stage3 -rd dev=PREFIX -rd y=UM]
#         -r layout/plant_fault.py
# Planted faults for the layout tests, made from the real generated layout:
#   size: the NMOS device instance at x (um) gets its own copy of its kit cell with the
#         Activ extended by dy (um) at the bottom, under the existing gate poly end cap:
#         the transistor is drawn wider (LVS must fail on W).
#   halfdev: the instance of cell `sub` placed at (x, y) um in `cell` gets its own copy of
#         `sub`, in which the device cell whose name starts with `dev` gets its own copy with
#         the Activ (and the contacts on it) cut to the lower half of its height: every finger
#         of that one device is drawn at half width (the brief's acceptance fault: one stage's
#         tail at half width); the other instances keep the real cell.
#   polyx: the leftmost top-level GatPoly shape (stage3's dummy poly line) moved right to
#         -rd gap=UM (default 0.10) from the nearest GatPoly: below the 0.18 um Gat.b space
#         it must fail DRC, at 0.18 pass.
#   poly: the two leftmost top-level GatPoly shapes (the dummy gates of the N and P rows,
#         one above the other) are moved towards each other until 0.10 um apart, below
#         the 0.18 um GatPoly space rule (DRC must fail on Gat.b).
import pya

ly = pya.Layout()
ly.read(gds)
top = ly.cell(cell)
dbu = ly.dbu
act, poly = ly.find_layer(1, 0), ly.find_layer(5, 0)
if fault == "size":
    xd = int(round(float(x) / dbu))
    inst = next(i for i in top.each_inst()
                if i.trans.disp.x == xd and ly.cell(i.cell_index).name.startswith("sg13_lv_nmos"))
    old = ly.cell(inst.cell_index)
    new = ly.create_cell(old.name + "_MISSIZED")
    new.copy_tree(old)
    d = int(round(float(dy) / dbu))
    shapes = new.shapes(act)
    boxes = [s.bbox() for s in shapes.each()]
    shapes.clear()
    for b in boxes:
        shapes.insert(pya.Box(b.left, b.bottom - d, b.right, b.top))
    inst.cell_index = new.cell_index()
    print(f"MISSIZED {old.name} at x={x}: Activ +{dy} um")
elif fault == "halfdev":
    xd, yd = int(round(float(x) / dbu)), int(round(float(y) / dbu))
    insts = [i for i in top.each_inst() if ly.cell(i.cell_index).name == sub
             and i.trans.disp.x == xd and i.trans.disp.y == yd]
    if len(insts) != 1:
        raise ValueError(f"{len(insts)} instances of {sub} at ({x}, {y}) um in {cell}")
    inst = insts[0]
    old_sub = ly.cell(inst.cell_index)
    new_sub = ly.create_cell(sub + "_HALFDEV")
    new_sub.copy_tree(old_sub)
    dinst = [i for i in new_sub.each_inst() if ly.cell(i.cell_index).name.startswith(dev)]
    if len(dinst) != 1:
        raise ValueError(f"{len(dinst)} device instances {dev}* in {sub}")
    di = dinst[0]
    old_dev = ly.cell(di.cell_index)
    new_dev = ly.create_cell(old_dev.name + "_HALF")
    new_dev.copy_tree(old_dev)
    cont = ly.find_layer(6, 0)
    shapes = new_dev.shapes(act)
    boxes = [sh.bbox() for sh in shapes.each()]
    if not boxes:
        raise ValueError(f"{old_dev.name}: no Activ")
    shapes.clear()
    cut = None
    for b in boxes:
        ymid = b.bottom + b.height() // 2
        shapes.insert(pya.Box(b.left, b.bottom, b.right, ymid))
        cut = ymid if cut is None else max(cut, ymid)
    gone = [sh for sh in new_dev.shapes(cont).each() if sh.bbox().top > cut]
    for sh in gone:
        new_dev.shapes(cont).erase(sh)
    di.cell_index = new_dev.cell_index()
    inst.cell_index = new_sub.cell_index()
    print(f"HALFDEV {old_dev.name} in {sub} at ({x},{y}): Activ cut at y={cut * dbu:.3f} um "
          f"(height {boxes[0].height() * dbu:.3f} -> {(cut - boxes[0].bottom) * dbu:.3f}), "
          f"{len(gone)} contacts removed")
elif fault == "polyx":
    # the leftmost top-level GatPoly shape (stage3's dummy line) moved right until it is
    # `gap` um (default 0.10) from the nearest GatPoly of the cell (its own shapes, or a
    # device cell's fingers), measured between facing edges
    want = int(round(float(gap if "gap" in globals() else 0.10) / dbu))
    shapes = list(top.shapes(poly).each())
    dummy = min(shapes, key=lambda sh: sh.bbox().left)
    db = dummy.bbox()
    region = pya.Region(top.begin_shapes_rec(poly)) - pya.Region(db)
    right = [b for b in (p_.bbox() for p_ in region.each())
             if b.left >= db.right and b.top > db.bottom and b.bottom < db.top]
    nearest = min(b.left for b in right)
    mv = nearest - db.right - want
    dummy.transform(pya.Trans(mv, 0))
    print(f"POLYX gap {(nearest - db.right) * dbu:.3f} -> {(nearest - dummy.bbox().right) * dbu:.3f} um")
elif fault == "poly":
    shapes = list(top.shapes(poly).each())
    xmin = min(s.bbox().left for s in shapes)
    pair = sorted((s for s in shapes if s.bbox().left == xmin), key=lambda s: s.bbox().bottom)[:2]
    lo, hi = pair
    gap = hi.bbox().bottom - lo.bbox().top
    want = int(round(0.10 / dbu))
    mv = (gap - want) // 2
    lo.transform(pya.Trans(0, mv))
    hi.transform(pya.Trans(0, -(gap - want - mv)))
    print(f"POLY gap {gap * dbu:.3f} -> {(hi.bbox().bottom - lo.bbox().top) * dbu:.3f} um")
elif fault == "short":
    # net a shorted to net b: a via stack from the label of a (metal3) and from the label
    # of b (metal1) up to TopMetal1, and a TopMetal1 strap between them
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
            top.shapes(ly.layer(l, d)).insert(pya.Box(x0 - h, y0 - h, x0 + h, y0 + h))
        pts.append((x0, y0))
    (xa, ya), (xb, yb) = pts
    tm = ly.layer(126, 0)
    top.shapes(tm).insert(pya.Box(min(xa, xb) - 900, ya - 900, max(xa, xb) + 900, ya + 900))
    top.shapes(tm).insert(pya.Box(xb - 900, min(ya, yb) - 900, xb + 900, max(ya, yb) + 900))
    print(f"SHORT {a} -> {b}: TopMetal1 strap from ({xa * dbu:.2f},{ya * dbu:.2f}) to ({xb * dbu:.2f},{yb * dbu:.2f})")
elif fault == "open":
    # a net opened: the top-level via4 of the rightmost bus drop is removed (that drop is a
    # cell port's only link to its bus track)
    v4 = ly.find_layer(66, 0)
    shapes = sorted(top.shapes(v4).each(), key=lambda s: s.bbox().center().x)
    victim = shapes[-1]
    c = victim.bbox().center()
    top.shapes(v4).erase(victim)
    print(f"OPEN via4 at ({c.x * dbu:.2f},{c.y * dbu:.2f}) removed")
elif fault in ("noguard", "untie"):
    outer = top.bbox_per_layer(ly.find_layer(1, 0))      # the guard ring's diffusion
    m1 = ly.find_layer(8, 0)
    if fault == "noguard":
        # the guard ring deleted: top-level Activ, pSD, Cont and its metal1 (shapes on the
        # outer boundary of the cell)
        n = 0
        for ln in (1, 14, 6):
            li = ly.find_layer(ln, 0)
            if li is not None:
                n += top.shapes(li).size()
                top.shapes(li).clear()
        ring_m1 = [s for s in top.shapes(m1).each()
                   if s.bbox().left == outer.left or s.bbox().right == outer.right
                   or s.bbox().bottom == outer.bottom or s.bbox().top == outer.top]
        for s in ring_m1:
            top.shapes(m1).erase(s)
        print(f"NOGUARD removed {n} diffusion/implant/contact and {len(ring_m1)} metal1 shape(s)")
    else:
        # the metal1 tie from the guard ring to the vss rail removed (ring stays, floating)
        # (Magic writes metal1 as strips: the tie is a strip from the ring's outer edge)
        xin = outer.left + int(round(0.8 / dbu))             # guard ring width 0.8 um
        ties = [s for s in top.shapes(m1).each() if s.bbox().left <= xin
                and xin + 1000 < s.bbox().right < outer.center().x and s.bbox().height() < 2000]
        for s in ties:
            b = s.bbox()
            top.shapes(m1).erase(s)
            top.shapes(m1).insert(pya.Box(b.left, b.bottom, min(b.right, xin), b.top))
        print(f"UNTIE removed {len(ties)} metal1 tie(s)")
else:
    raise ValueError(fault)
ly.write(out)
