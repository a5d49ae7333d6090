"""Spec checker: hold measured results against spec/spec.csv.

    python -m ringvco.check --source model [--corners ci|full|tt,ss] [--blocks core,...]
                            [--results FILE ...] [--report reports/spec_check.md]

Results are CSV rows `id,corner,source,value`. For every spec row that lists the
source, and every corner of the row within the selected set, it prints the value,
the limit, the brief's figure beside it, the margin and PASS/FAIL. It exits 1 on
any FAIL, on a missing/unparsable/non-finite measurement, on a spec row dropped from
the table, on a brief figure changed in the table, and on a row without any limit.
"""
from __future__ import annotations

import argparse
import csv
import math
import sys
from pathlib import Path

from . import brief
from . import corners as C
from . import spec as S
from .paths import REPORTS, RESULTS, SPEC_CSV

SOURCES = ("model", "schematic", "mc", "layout", "pex")


def _fmt(x):
    return "" if x is None else f"{x:g}"


def integrity(rows, status=""):
    """Problems with the table itself: dropped rows, changed brief figures, no limit."""
    errs = []
    ids = {r["id"]: r for r in rows}
    if "FROZEN" in status:
        unset = [r["id"] for r in rows if not (r["revised"] or "").strip()]
        if unset:
            errs.append(f"table FROZEN but rows without a milestone record: {unset}")
    for b in brief.ROWS:
        rid, bmin, bmax = b[0], S._num(b[5]), S._num(b[6])
        if rid not in ids:
            errs.append(f"{rid}: row dropped from {SPEC_CSV.name} (every brief row must stay)")
            continue
        r = ids[rid]
        if r["brief_min"] != bmin or r["brief_max"] != bmax:
            errs.append(f"{rid}: brief figure changed in the table "
                        f"({r['brief_min']},{r['brief_max']} vs brief {bmin},{bmax})")
        if r["min"] is None and r["max"] is None:
            errs.append(f"{rid}: no limit (a check that cannot fail)")
        if (r["revised"] or "").strip() and not (r["reason"] or "").strip():
            errs.append(f"{rid}: revised without a written reason")
        # milestone 1 confirmed every limit unchanged: a confirmed row must still hold the
        # brief's figure (or its derived limit written once in ringvco.brief)
        if (r["revised"] or "").startswith("confirmed unchanged"):
            dmin, dmax = brief.DERIVED.get(rid, (b[5], b[6]))
            if r["min"] != S._num(dmin) or r["max"] != S._num(dmax):
                errs.append(f"{rid}: limit [{r['min']},{r['max']}] differs from the frozen "
                            f"[{S._num(dmin)},{S._num(dmax)}] confirmed at milestone 1")
    return errs


def load_results(files):
    res = {}
    for f in files:
        f = Path(f)
        if not f.is_file():
            raise SystemExit(f"ERROR: results file {f} does not exist")
        with open(f, newline="") as fh:
            rd = csv.DictReader(fh)
            if rd.fieldnames is None or not {"id", "corner", "source", "value"} <= set(rd.fieldnames):
                raise SystemExit(f"ERROR: {f}: header must be id,corner,source,value")
            for r in rd:
                res[(r["id"], r["corner"], r["source"])] = r["value"]
    return res


def evaluate(rows, results, sources, corner_sel, blocks=None):
    lines = []
    for r in rows:
        if blocks and r["block"] not in blocks:
            continue
        for src in sources:
            if src not in r["sources"].split():
                continue
            for c in S.row_corners(r, corner_sel):
                raw = results.get((r["id"], c, src))
                v, verdict, margin, note = None, "FAIL", None, ""
                if raw is None or str(raw).strip() == "":
                    note = "no measurement"
                elif str(raw).startswith("FAILED"):
                    note = str(raw)          # the bench failed the measurement by name
                else:
                    try:
                        v = float(raw)
                    except ValueError:
                        note = f"unparsable value {raw!r}"
                    if v is not None and not math.isfinite(v):
                        note, v = f"non-finite value {raw!r}", None
                if v is not None:
                    ms = []
                    if r["min"] is not None:
                        ms.append(v - r["min"])
                    if r["max"] is not None:
                        ms.append(r["max"] - v)
                    margin = min(ms)
                    verdict = "PASS" if margin >= 0 else "FAIL"
                lines.append(dict(id=r["id"], corner=c, source=src, value=v, unit=r["unit"],
                                  min=r["min"], max=r["max"], brief_min=r["brief_min"],
                                  brief_max=r["brief_max"], margin=margin, verdict=verdict,
                                  note=note))
    return lines


def render(lines, errs, status, sources, corner_sel):
    def lim(a, b):
        return f"[{_fmt(a) or '-'}, {_fmt(b) or '-'}]"
    hdr = "| id | corner | source | value | unit | limit [min,max] | brief [min,max] | margin | verdict |"
    out = [f"# Spec check ({', '.join(sources)}; corners {', '.join(corner_sel)})", "",
           f"Table status: {status}", "",
           "Generated by `python -m ringvco.check`; limits from spec/spec.csv, brief figures beside them.",
           "", hdr, "|" + "---|" * 9]
    for l in lines:
        val = f"{l['value']:.4g}" if l["value"] is not None else f"({l['note']})"
        mar = f"{l['margin']:+.3g}" if l["margin"] is not None else ""
        out.append(f"| {l['id']} | {l['corner']} | {l['source']} | {val} | {l['unit']} | "
                   f"{lim(l['min'], l['max'])} | {lim(l['brief_min'], l['brief_max'])} | {mar} | "
                   f"{l['verdict']} |")
    npass = sum(l["verdict"] == "PASS" for l in lines)
    npend = sum(l["verdict"] == "PENDING" for l in lines)
    nfail = len(lines) - npass - npend + len(errs)
    out += [""] + [f"- TABLE ERROR: {e}" for e in errs]
    if npend:
        out += ["", f"PENDING (not checked, measurement method not built yet): {npend} row/corner(s): "
                    + ", ".join(sorted({l['id'] for l in lines if l['verdict'] == 'PENDING'}))]
    out += ["", f"**{npass} passed, {nfail} failed**", ""]
    return "\n".join(out), npass, nfail


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--source", action="append", choices=SOURCES, required=True)
    ap.add_argument("--corners", default="ci", help="ci | full | comma list")
    ap.add_argument("--blocks", default="", help="comma list of blocks (default: all)")
    ap.add_argument("--results", nargs="*", default=None,
                    help="results CSVs (default: build/results/<source>.csv)")
    ap.add_argument("--ids", default="", help="comma list of row ids to check, 'model-only' or 'bench' (default: all)")
    ap.add_argument("--pending", default="",
                    help="'auto' (ringvco.brief.PENDING) or a comma list of row ids whose "
                         "measurement method is not built yet: shown "
                         "as PENDING (never as PASS) and listed in the report")
    ap.add_argument("--spec", default=str(SPEC_CSV))
    ap.add_argument("--report", default=str(REPORTS / "spec_check.md"))
    a = ap.parse_args(argv)
    try:
        status, rows = S.read(Path(a.spec))
    except S.SpecError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2
    corner_sel = C.names(a.corners)
    files = a.results if a.results is not None else [RESULTS / f"{s}.csv" for s in a.source]
    results = load_results(files)
    blocks = set(b for b in a.blocks.split(",") if b)
    errs = integrity(rows, status)
    named = {"model-only": brief.MODEL_ONLY, "bench": brief.BENCH_ROWS}
    ids = set(named[a.ids]) if a.ids in named else set(i for i in a.ids.split(",") if i)
    bad_ids = ids - {r["id"] for r in rows}
    if bad_ids:
        errs.append(f"--ids names unknown rows {sorted(bad_ids)}")
    lines = evaluate([r for r in rows if not ids or r["id"] in ids], results, a.source,
                     corner_sel, blocks)
    if a.pending == "auto":
        pending = set(x for src in a.source for x in brief.PENDING.get(src, ()))
    else:
        pending = set(p for p in a.pending.split(",") if p)
    unknown = pending - {r["id"] for r in rows}
    if unknown:
        errs.append(f"--pending names unknown rows {sorted(unknown)}")
    for l in lines:
        if l["id"] in pending:
            if l["value"] is not None:
                errs.append(f"{l['id']}: marked pending but measured; drop it from --pending")
            l["verdict"], l["note"] = "PENDING", "method not built yet"
    if not lines:
        errs.append("no spec row selected: nothing was checked")
    md, npass, nfail = render(lines, errs, status, a.source, corner_sel)
    w = max(len(l["id"]) for l in lines) if lines else 10
    for l in lines:
        val = f"{l['value']:.4g}" if l["value"] is not None else l["note"]
        mar = f"{l['margin']:+.3g}" if l["margin"] is not None else ""
        print(f"{l['verdict']:7} {l['id']:<{w}} {l['corner']:>3} {l['source']:<9} {val:>12} {l['unit']:<8}"
              f" limit [{_fmt(l['min'])},{_fmt(l['max'])}] brief [{_fmt(l['brief_min'])},"
              f"{_fmt(l['brief_max'])}] margin {mar}")
    for e in errs:
        print(f"FAIL TABLE {e}")
    print(f"{npass} passed, {nfail} failed")
    Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    Path(a.report).write_text(md)
    return 1 if nfail else 0


if __name__ == "__main__":
    sys.exit(main())
