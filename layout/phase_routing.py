# klayout -b -rd gds=ring.gds -rd cell=ring -r layout/phase_routing.py
# Measures each phase node's routing in the ring's top cell: the metal3 bus track carrying
# its label (Metal3 text), the via3 cuts on it, the metal4 drops through them, and the
# metal3 gaps to the tracks above and below, and whether those neighbours are phase tracks
# (carry a phase label) or shields.  Prints one JSON line {net: {...}} in um.
import json
import pya

ly = pya.Layout()
ly.read(gds)
top = ly.cell(cell)
dbu = ly.dbu
L = lambda a, b: ly.find_layer(a, b)
m3 = pya.Region(top.shapes(L(30, 0))).merged()
m4 = pya.Region(top.shapes(L(50, 0))).merged()
v3 = pya.Region(top.shapes(L(49, 0)))
polys3 = list(m3.each())
polys4 = list(m4.each())
labels = [s.text_pos for s in top.shapes(L(30, 25)).each() if s.is_text()]
is_phase = lambda p: any(p.bbox().contains(q) for q in labels)
out = {}
for s in top.shapes(L(30, 25)).each():
    if not s.is_text():
        continue
    pt = s.text_pos
    trk = next((p for p in polys3 if p.bbox().contains(pt)), None)
    if trk is None:
        continue
    tb = trk.bbox()
    drops = []
    for v in (v3 & pya.Region(trk)).each():
        c = v.bbox().center()
        for d in polys4:
            if d.bbox().contains(c):
                drops.append((round(d.bbox().height() * dbu, 3), (v3 & pya.Region(d)).count()))
    span = lambda p: p.bbox().left <= tb.left and p.bbox().right >= tb.right
    above = [(p.bbox().bottom - tb.top, p) for p in polys3 if p.bbox().bottom >= tb.top and span(p)]
    below = [(tb.bottom - p.bbox().top, p) for p in polys3 if p.bbox().top <= tb.bottom and span(p)]
    na = min(above, key=lambda a: a[0]) if above else None
    nb = min(below, key=lambda a: a[0]) if below else None
    out[s.text_string] = {
        "track_len": round(tb.width() * dbu, 3), "track_w": round(tb.height() * dbu, 3),
        "drops": sorted(d[0] for d in drops), "vias_per_drop": sorted(d[1] for d in drops),
        "gap_above": round(na[0] * dbu, 3) if na else None,
        "gap_below": round(nb[0] * dbu, 3) if nb else None,
        "phase_above": is_phase(na[1]) if na else None,
        "phase_below": is_phase(nb[1]) if nb else None}
print(json.dumps(out))
