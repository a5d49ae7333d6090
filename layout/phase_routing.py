# klayout -b -rd gds=ring.gds -rd cell=ring [-rd tl=67 -rd tv=66] -r layout/phase_routing.py
# Measures each phase node's routing in the ring's top cell: the bus track carrying its label
# (text on the track layer tl: 30 metal3 for the bus below the stages, 67 metal5 for the bus
# over the stages), the vias tv (49 via3 / 66 via4) joining it to the metal4 drops, each drop
# (its length and its via3 + via4 cuts), and the track-layer gaps to the nearest tracks above
# and below, and whether those neighbours are phase tracks (carry a phase label) or shields.
# Prints one JSON line {net: {...}} in um.
import json
import pya

ly = pya.Layout()
ly.read(gds)
top = ly.cell(cell)
dbu = ly.dbu
TL = int(globals().get("tl", 30))
TV = int(globals().get("tv", 49))
L = lambda a, b: ly.find_layer(a, b)
reg = lambda a, b: pya.Region(top.shapes(L(a, b))) if L(a, b) is not None else pya.Region()
mt = reg(TL, 0).merged()
m4 = reg(50, 0).merged()
vt = reg(TV, 0)
vall = reg(49, 0) + reg(66, 0)
polys_t = list(mt.each())
polys4 = list(m4.each())
texts = [s for s in top.shapes(L(TL, 25)).each() if s.is_text()] if L(TL, 25) is not None else []
labels = [s.text_pos for s in texts]
is_phase = lambda p: any(p.bbox().contains(q) for q in labels)
out = {}
for s in texts:
    pt = s.text_pos
    trk = next((p for p in polys_t if p.bbox().contains(pt)), None)
    if trk is None:
        continue
    tb = trk.bbox()
    drops = []
    for v in (vt & pya.Region(trk)).each():
        c = v.bbox().center()
        for d in polys4:
            if d.bbox().contains(c):
                drops.append((round(d.bbox().height() * dbu, 3), (vall & pya.Region(d)).count()))
    span = lambda p: p.bbox().left <= tb.left and p.bbox().right >= tb.right
    above = [(p.bbox().bottom - tb.top, p) for p in polys_t if p.bbox().bottom >= tb.top and span(p)]
    below = [(tb.bottom - p.bbox().top, p) for p in polys_t if p.bbox().top <= tb.bottom and span(p)]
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
