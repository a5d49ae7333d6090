# klayout -b -rd gds=FILE -rd cell=vco_core [-rd net=vss] -r layout/guard_check.py
# Guard-ring check of the core: passes only if
#   1. a closed p+ substrate tap ring (Activ AND pSD, outside any n-well) exists whose
#      opening encloses every other Activ, GatPoly and NWell shape of the cell;
#   2. contacts sit all along it: the ring's contacts, each grown by 0.5 um, still form a
#      closed ring around the core (no stretch of more than ~1 um without a contact);
#   3. metal1 covers it as a closed ring around the core as well;
#   4. that metal1 ring is on the net labelled `net` (vss), through any metal/via path.
# Prints one JSON line with the findings and a last line "GUARD OK" or "GUARD FAIL: ...".
import json
import pya

net_name = globals().get("net", "vss")
ly = pya.Layout()
ly.read(gds)
top = ly.cell(cell)
um = lambda v: int(round(v / ly.dbu))


def reg(ln, dt=0):
    li = ly.find_layer(ln, dt)
    if li is None:
        return pya.Region()
    r = pya.Region(top.begin_shapes_rec(li))
    r.merge()
    return r


activ, psd, nwell, poly, cont, m1 = reg(1), reg(14), reg(31), reg(5), reg(6), reg(8)
ptap = (activ & psd) - nwell
res = {"ring": False, "contacts": False, "metal1": False, "tied": False}
fails = []


def closed_rings(region):
    """polygons of the region that have a hole, with that hole as a region"""
    out = []
    for p in region.each_merged():
        for h in range(p.holes()):
            hole = pya.Region(pya.Polygon(list(p.each_point_hole(h))))
            out.append((pya.Region(p), hole))
    return out


ring = hole = core_in = None
for poly_r, h in closed_rings(ptap):
    core = ((activ - poly_r) + poly + nwell)
    if core.is_empty():
        continue
    if (core - h).is_empty():                  # everything else lies in the opening
        if hole is None or h.area() > hole.area():
            ring, hole, core_in = poly_r, h, core
if ring is None:
    fails.append("no closed p+ tap ring (Activ AND pSD) enclosing the core")
else:
    res["ring"] = True
    bb = hole.bbox()
    res["opening_um"] = [round(bb.width() * ly.dbu, 2), round(bb.height() * ly.dbu, 2)]
    rc = cont & ring
    res["n_contacts"] = rc.count()
    grown = rc.sized(um(0.5))
    ok = any((core_in - h2).is_empty() for _, h2 in closed_rings(grown))
    res["contacts"] = ok
    if not ok:
        fails.append("contacts do not run all along the ring (gap > ~1 um or none)")
    m1r = m1 & ring
    ok = any((core_in - h2).is_empty() for _, h2 in closed_rings(m1r))
    res["metal1"] = ok
    if not ok:
        fails.append("metal1 does not cover the ring as a closed loop")
    # net of the ring's metal1: layout-to-netlist over metal1..metal5 and their vias
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, top, []))
    names = [("m1", 8, 0), ("v1", 19, 0), ("m2", 10, 0), ("v2", 29, 0), ("m3", 30, 0),
             ("v3", 49, 0), ("m4", 50, 0), ("v4", 66, 0), ("m5", 67, 0)]
    L = {}
    for nm, ln, dt in names:
        li = ly.find_layer(ln, dt)
        L[nm] = l2n.make_layer(li if li is not None else ly.layer(ln, dt), nm)
    seq = [L[n] for n, _, _ in names]
    for a in seq:
        l2n.connect(a)
    for a, b in zip(seq, seq[1:]):
        l2n.connect(a, b)
    for nm, ln in (("m1", 8), ("m2", 10), ("m3", 30), ("m4", 50), ("m5", 67)):
        for dt in (0, 25):
            li = ly.find_layer(ln, dt)
            if li is not None:
                t = l2n.make_text_layer(li, f"t{nm}{dt}")
                l2n.connect(L[nm], t)
    l2n.extract_netlist()
    if m1r.is_empty():
        fails.append("no metal1 on the ring")
    else:
        p = next(m1r.each())
        pt = p.bbox().center()
        # a point inside the shape (box centre of a ring side polygon piece may miss it)
        for e in p.each_edge():
            cand = pya.Point((e.p1.x + e.p2.x) // 2, (e.p1.y + e.p2.y) // 2)
            inner = [pya.Point(cand.x + dx, cand.y + dy) for dx, dy in ((5, 0), (-5, 0), (0, 5), (0, -5))]
            hit = [q for q in inner if p.inside(q)]
            if hit:
                pt = hit[0]
                break
        n = l2n.probe_net(L["m1"], pya.DPoint(pt.x * ly.dbu, pt.y * ly.dbu))
        nm = n.expanded_name() if n is not None else None
        res["net"] = nm
        res["tied"] = nm is not None and nm.split(",")[0].strip().lower() == net_name
        if not res["tied"]:
            fails.append(f"ring metal1 is on net {nm!r}, not {net_name}")
print(json.dumps(res))
print("GUARD OK" if not fails else "GUARD FAIL: " + "; ".join(fails))
