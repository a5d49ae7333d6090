# klayout -b -rd gds=IN -rd out=OUT -rd cell=stage -rd fault=size|poly [-rd x=UM -rd dy=UM] -r layout/plant_fault.py
# Planted faults for the layout tests, made from the real generated layout:
#   size: the NMOS device instance at x (um) gets its own copy of its kit cell with the
#         Activ extended by dy (um) at the bottom, under the existing gate poly end cap:
#         the transistor is drawn wider (LVS must fail on W).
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
else:
    raise ValueError(fault)
ly.write(out)
