"""PNG plots of the core benches (from build/bench_detail.json and the start-up runs)."""
from __future__ import annotations

import json

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import corners as C  # noqa: E402
from .benches import FORMS  # noqa: E402
from .ngspice import SIM_DIR, read_wrdata  # noqa: E402
from .paths import BUILD, DOCS  # noqa: E402


def tuning(form="short", out=DOCS / "core_tuning.png"):
    det = json.loads((BUILD / "bench_detail.json").read_text())
    vt = FORMS[form]["vt"]
    fig, axs = plt.subplots(1, len(det), figsize=(4.2 * len(det), 4), sharey=True)
    axs = np.atleast_1d(axs)
    allc = C.load()
    for ax, (c, tu) in zip(axs, det.items()):
        for k, fk in enumerate(tu["f"]):
            if fk is None:          # a code the bench form did not tune (ci form window)
                continue
            fk = np.array(fk) / 1e9
            ax.plot(vt, fk, "o-" if k == tu["centre"] else "-", lw=2 if k == tu["centre"] else 0.8,
                    color="C3" if k == tu["centre"] else "C0")
            ax.annotate(str(k), (vt[-1], fk[-1]), fontsize=6)
        ax.axhspan(2.40, 2.48, color="0.85")
        k = allc[c]
        ax.set_title(f"{c}: {k.mos}/{k.res}, {k.temp_c:g} C, {k.vdd:g} V\ncentring code {tu['centre']}",
                     fontsize=9)
        ax.set_xlabel("Vtune [V]")
        ax.grid(alpha=0.3)
    axs[0].set_ylabel("f [GHz] (codes 0..15; band 2400-2480 MHz shaded)")
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return out


def startup(out=DOCS / "core_startup.png", tag=""):
    det = json.loads((BUILD / "bench_detail.json").read_text())
    fig, axs = plt.subplots(2, 1, figsize=(9, 5.5), sharex=True)
    for i, mode in enumerate(("ramp", "even")):
        for c in det:
            d = SIM_DIR / f"{mode}{tag}_{c}" / "start.txt"
            if d.is_file():
                w = read_wrdata(d)
                axs[i].plot(w["time"] * 1e9, w["d1"], lw=0.5, label=c)
        axs[i].set_ylabel("v(p1)-v(n1) [V]")
        axs[i].set_title("start-up from a 1 ns VDD ramp (no kick)" if mode == "ramp" else
                         "start-up from the forced even mode (all p = n = VDD/3)", fontsize=9)
        axs[i].legend(fontsize=7, loc="lower right")
        axs[i].grid(alpha=0.3)
    axs[1].set_xlabel("t [ns] (centring code, Vtune 0.6 V, kit mismatch models seed 1)")
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return out


def main() -> int:
    """`make pictures`: every plot whose data the last run left in build/ (named when absent)."""
    import sys
    from . import mc
    done = []
    if (BUILD / "bench_detail.json").is_file():
        det = json.loads((BUILD / "bench_detail.json").read_text())
        form = next(iter(det.values())).get("form", "short")
        done += [tuning(form), startup()]
        if (BUILD / "bench_detail_pex.json").is_file():
            done.append(pex_vs_schematic(form))
    if (BUILD / "mc_detail.json").is_file():
        done.append(mc.histogram(json.loads((BUILD / "mc_detail.json").read_text())))
    if (BUILD / "ring3_detail_schematic.json").is_file() and (BUILD / "ring3_detail_pex.json").is_file():
        done.append(ring3_tuning())
    if (BUILD / "ring3mc_detail.json").is_file():
        done.append(ring3_mc())
    for p in done:
        print(f"picture {p}")
    if not done:
        print("no bench results in build/ (make sim, make pex, make mc-sim): no plot drawn", file=sys.stderr)
        return 1
    return 0


def pex_vs_schematic(form="short", out=DOCS / "pex_tuning.png"):
    """Frequency per trim code at the middle Vtune point, schematic vs extracted layout, per
    corner (build/bench_detail.json from `make sim`, build/bench_detail_pex.json from `make pex`)."""
    sch = json.loads((BUILD / "bench_detail.json").read_text())
    pex = json.loads((BUILD / "bench_detail_pex.json").read_text())
    vt0 = FORMS[form]["vt"][len(FORMS[form]["vt"]) // 2]      # the middle Vtune point (0.6 V)

    def column(det, c):
        """f per code at vt0, from whichever bench form wrote det (3 or 7 Vtune points)."""
        f = np.array([[np.nan] * len(next(x for x in det[c]["f"] if x)) if x is None else x
                      for x in det[c]["f"]], dtype=float) / 1e9
        vts = [F["vt"] for F in FORMS.values() if len(F["vt"]) == f.shape[1]]
        if not vts or vt0 not in vts[0]:
            raise RuntimeError(f"{c}: {f.shape[1]} Vtune points match no bench form holding {vt0} V")
        return f[:, vts[0].index(vt0)]
    cs = [c for c in sch if c in pex]
    if not cs:
        raise RuntimeError("no corner in both bench_detail.json and bench_detail_pex.json")
    allc = C.load()
    fig, axs = plt.subplots(1, len(cs), figsize=(4.2 * len(cs), 3.8), sharey=True)
    axs = np.atleast_1d(axs)
    for ax, c in zip(axs, cs):
        for det, lab, st in ((sch, "schematic", "o-"), (pex, "extracted (pex)", "s--")):
            f = column(det, c)
            ax.plot(range(len(f)), f, st, ms=3, label=lab)
        ax.axhspan(2.40, 2.48, color="0.85", label="2400-2480 MHz")
        k = allc[c]
        ax.set_title(f"{c}: {k.temp_c:g} C, {k.vdd:g} V, Vtune {vt0:g} V", fontsize=9)
        ax.set_xlabel("trim code")
        ax.grid(alpha=0.3)
    axs[0].set_ylabel("f [GHz]")
    axs[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return out


def ring3_tuning(out=DOCS / "ring3_tuning.png"):
    """Revision-3 ring alone: frequency against the ring current (the four tails) over the vbp
    sweep, schematic vs extracted, per corner (build/ring3_detail_{schematic,pex}.json)."""
    from .design import VBP_MIN
    from . import spec as S
    lim = {r["id"]: r for r in S.read()[1]}          # the limits drawn, from the table
    dets = {k: json.loads((BUILD / f"ring3_detail_{k}.json").read_text()) for k in ("schematic", "pex")}
    cs = [c for c in dets["schematic"] if c in dets["pex"]]
    allc = C.load()
    fig, axs = plt.subplots(1, len(cs), figsize=(4.2 * len(cs), 3.8), sharey=True)
    axs = np.atleast_1d(axs)
    for ax, c in zip(axs, cs):
        for k, st in (("schematic", "o-"), ("pex", "s--")):
            pts = [p for p in dets[k][c]["sweep"] if p.get("full")]
            ax.plot([p["i"] * 1e3 for p in pts], [p["f"] / 1e9 for p in pts], st, ms=3,
                    label="extracted (RC)" if k == "pex" else k)
            if dets[k][c].get("centred"):
                ax.plot([dets[k][c]["i_c"] * 1e3], [2.44], "k*", ms=8)
        ax.axhspan(2.40, 2.48, color="0.85")
        ax.axhline(lim["RING_FMAX"]["min"], color="C3", lw=0.8, ls=":")
        ax.axvline(lim["RING_IDD"]["max"], color="C3", lw=0.8, ls=":")
        k_ = allc[c]
        ax.set_title(f"{c}: {k_.mos}, {k_.temp_c:g} C, {k_.vdd:g} V", fontsize=9)
        ax.set_xlabel("ring current (4 tails) [mA]")
        ax.grid(alpha=0.3)
    axs[0].set_ylabel(f"f [GHz] (vbp {VBP_MIN} V .. in 0.1 V steps)")
    axs[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return out


def ring3_mc(out=DOCS / "ring3_mc.png"):
    """Histogram of the extracted ring's Monte Carlo spacing errors per corner."""
    from .mc import histogram
    res = json.loads((BUILD / "ring3mc_detail.json").read_text())
    return histogram(res, out, "extracted ring3, all 8 spacings of every seed", bins=30)


if __name__ == "__main__":
    raise SystemExit(main())
