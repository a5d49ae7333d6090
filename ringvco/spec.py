"""The specification table spec/spec.csv: written from the brief and the model, read by all.

`python -m ringvco.spec` (re)writes the table: brief figures from ringvco.brief (never
changed), limits min/max kept from the existing table (the contract; only the first
milestone revises them, with a reason), and the model's prediction per corner from
build/results/model.csv in the pred_<corner> columns.
"""
from __future__ import annotations

import csv
import io
import sys

from . import brief
from . import corners as C
from .paths import RESULTS, SPEC_CSV

STATUS_DRAFT = "DRAFT: limits equal the brief until the first milestone revises them once"
BASE_COLS = ["id", "block", "parameter", "conditions", "unit", "brief_min", "brief_max", "min",
             "max", "revised", "reason", "corners", "sources", "origin"]


class SpecError(RuntimeError):
    pass


def _num(x):
    if x is None or str(x).strip() == "":
        return None
    return float(x)


def read(path=SPEC_CSV):
    """Return (status_line, rows as list of dicts with numeric limits)."""
    if not path.is_file():
        raise SpecError(f"{path} does not exist: run `make spec`")
    lines = path.read_text().splitlines()
    status = lines[0].rsplit("status:", 1)[-1].strip() if lines and lines[0].startswith("#") else ""
    rows = list(csv.DictReader(l for l in lines if not l.startswith("#")))
    missing = [c for c in BASE_COLS if rows and c not in rows[0]]
    if missing:
        raise SpecError(f"{path}: columns missing {missing}")
    for r in rows:
        for k in ("brief_min", "brief_max", "min", "max"):
            r[k] = _num(r[k])
    return status, rows


def row_corners(row, selected):
    if row["corners"] == "-":
        return ["-"]
    allowed = list(C.load()) if row["corners"] == "all" else row["corners"].split(",")
    return [c for c in allowed if c in selected]


def write(model_csv=RESULTS / "model.csv", path=SPEC_CSV):
    old = {}
    status = STATUS_DRAFT
    if path.is_file():
        status, rows = read(path)
        old = {r["id"]: r for r in rows}
    preds = {}
    if model_csv.is_file():
        for r in csv.DictReader(open(model_csv)):
            preds[(r["id"], r["corner"])] = r["value"]
    cn = list(C.load())
    cols = BASE_COLS + [f"pred_{c}" for c in cn] + ["pred_any"]
    out = io.StringIO()
    out.write(f"# ADRO ringvco specification table; status: {status}\n")
    w = csv.DictWriter(out, cols, lineterminator="\n")
    w.writeheader()
    for (rid, blk, par, cond, unit, bmin, bmax, corners, sources, origin) in brief.ROWS:
        dmin, dmax = brief.DERIVED.get(rid, (bmin, bmax))
        prev = old.get(rid)
        lim_min = prev["min"] if prev else _num(dmin)
        lim_max = prev["max"] if prev else _num(dmax)
        row = dict(id=rid, block=blk, parameter=par, conditions=cond, unit=unit,
                   brief_min=bmin, brief_max=bmax,
                   min="" if lim_min is None else f"{lim_min:g}",
                   max="" if lim_max is None else f"{lim_max:g}",
                   revised=prev["revised"] if prev else brief.ADDED.get(rid, ("", ""))[0],
                   reason=prev["reason"] if prev else brief.ADDED.get(rid, ("", ""))[1],
                   corners=corners, sources=sources, origin=origin)
        for c in cn:
            row[f"pred_{c}"] = preds.get((rid, c), "")
        row["pred_any"] = preds.get((rid, "-"), "")
        w.writerow(row)
    path.write_text(out.getvalue())
    return path


if __name__ == "__main__":
    p = write()
    print(f"wrote {p}", file=sys.stderr)
