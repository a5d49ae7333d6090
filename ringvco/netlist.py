"""SPICE text of the ring as the hand model assumes it (used by the model tests).

Stage k drives p_k and n_k: p_k = INV(n_{k-1}) + ff*INV(n_{k-2}) and the mirror for n_k,
with a cross-coupled latch (ratio `latch`) between p_k and n_k.  The wrap-around
crosses p and n (differential inversion).  All inverters sit between rail `vr` and `vss`.
"""
from __future__ import annotations

from .design import DESIGN

P = ["p1", "p2", "p3", "p4"]
N = ["n1", "n2", "n3", "n4"]


def _src(j):
    """(p, n) node names of stage j, wrapping with a p/n cross for j < 0."""
    return (P[j], N[j]) if j >= 0 else (N[j + 4], P[j + 4])


def _inv(name, out, inp, wn, wp, L):
    return (f"XN{name} {out} {inp} vss vss sg13_lv_nmos w={wn:.3f}u l={L}u ng=1 m=1\n"
            f"XP{name} {out} {inp} vr vr sg13_lv_pmos w={wp:.3f}u l={L}u ng=1 m=1\n")


def ring_subckt(d=DESIGN) -> str:
    L, wn, wp, ff, la = d["L"], d["wn"], d["wp"], d["ff"], d["latch"]
    s = ".subckt hm_ring p1 p2 p3 p4 n1 n2 n3 n4 vr vss\n"
    for k in range(4):
        a, b = _src(k - 1), _src(k - 2)
        s += _inv(f"m{k}p", P[k], a[1], wn, wp, L) + _inv(f"m{k}n", N[k], a[0], wn, wp, L)
        if ff > 0:
            s += _inv(f"f{k}p", P[k], b[1], wn * ff, wp * ff, L)
            s += _inv(f"f{k}n", N[k], b[0], wn * ff, wp * ff, L)
        if la > 0:
            s += _inv(f"l{k}p", P[k], N[k], wn * la, wp * la, L)
            s += _inv(f"l{k}n", N[k], P[k], wn * la, wp * la, L)
    return s + ".ends hm_ring\n"
