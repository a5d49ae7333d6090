"""Model vs schematic table per row and corner: reports/model_vs_schematic.md."""
from __future__ import annotations

import csv
import sys

from . import spec as S
from .paths import REPORTS, RESULTS


def _load(f):
    if not f.is_file():
        return {}
    return {(r["id"], r["corner"]): r["value"] for r in csv.DictReader(open(f))}


def main():
    _, rows = S.read()
    mod, sch = _load(RESULTS / "model.csv"), _load(RESULTS / "schematic.csv")
    out = ["# Hand model vs schematic simulation", "",
           "Model: `python -m ringvco.model`; schematic: `python -m ringvco.benches` (short form).",
           "Difference = schematic/model - 1 where both are numbers.", "",
           "| id | corner | unit | model | schematic | difference |", "|---|---|---|---|---|---|"]
    for r in rows:
        for c in ("tt", "ss", "ff"):
            m, s = mod.get((r["id"], c)), sch.get((r["id"], c))
            if m is None and s is None:
                continue
            try:
                d = f"{float(s) / float(m) - 1:+.0%}"
            except (TypeError, ValueError, ZeroDivisionError):
                d = ""
            out.append(f"| {r['id']} | {c} | {r['unit']} | {m or '-'} | {s or '-'} | {d} |")
    REPORTS.mkdir(exist_ok=True)
    (REPORTS / "model_vs_schematic.md").write_text("\n".join(out) + "\n")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
