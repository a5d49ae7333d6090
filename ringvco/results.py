"""Measured results: the one file format every bench writes and the checker reads.

A results file is CSV with the header `id,corner,source,form,value`:
  id      a row of spec/spec.csv (CORE_BAND, ...)
  corner  a corner of spec/corners.csv, or '-' for a corner-independent row
  source  what was measured: schematic | mc | layout | pex (model: the hand analysis, which
          is compared with simulation, never held against the table)
  form    how it was measured, by count: the bench form (short, full, ci), the Monte Carlo
          run count (runs30, runs500), gds (drawn layout), sim (register simulation)
  value   a number, or 'FAILED: <reason>' when the bench could not measure it
A key (id, corner, source, form) appears once across every file the checker reads: a
second copy is an error, never "the last one wins".
"""
from __future__ import annotations

import csv
from pathlib import Path

COLUMNS = ["id", "corner", "source", "form", "value"]


class ResultsError(RuntimeError):
    pass


def write(path: Path, rows, form: str, append: bool = False) -> Path:
    """Write rows (id, corner, source, value) with their form.  append=True adds to an
    existing file of the same format (a new file gets the header)."""
    if not form or "," in form:
        raise ResultsError(f"{path}: form {form!r} must be a non-empty word")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    new = not (append and path.is_file())
    if not new:
        with open(path, newline="") as fh:
            head = next(csv.reader(fh), None)
        if head != COLUMNS:
            raise ResultsError(f"{path}: cannot append, header {head} is not {COLUMNS}")
    with open(path, "w" if new else "a", newline="") as fh:
        w = csv.writer(fh)
        if new:
            w.writerow(COLUMNS)
        for r in rows:
            if len(r) != 4:
                raise ResultsError(f"{path}: row {r!r} is not (id, corner, source, value)")
            rid, corner, source, value = r
            w.writerow([rid, corner, source, form, value])
    return path


def read(files) -> dict:
    """{(id, corner, source, form): value} from every file; a missing file, a wrong header or
    a duplicated key raises ResultsError naming it."""
    res, where = {}, {}
    for f in files:
        f = Path(f)
        if not f.is_file():
            raise ResultsError(f"results file {f} does not exist")
        with open(f, newline="") as fh:
            rd = csv.DictReader(fh)
            if rd.fieldnames != COLUMNS:
                raise ResultsError(f"{f}: header {rd.fieldnames} is not {','.join(COLUMNS)}")
            for n, r in enumerate(rd, 2):
                if None in r or any(v is None for v in r.values()):
                    raise ResultsError(f"{f}:{n}: row has {len(r)} fields, not {len(COLUMNS)}")
                key = (r["id"], r["corner"], r["source"], r["form"])
                if key in res:
                    raise ResultsError(f"duplicated result {key}: {where[key]} and {f}:{n}")
                res[key], where[key] = r["value"], f"{f}:{n}"
    return res
