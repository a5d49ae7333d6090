"""The hand-over bundle, refused while a figure is unmet; and the clean-tree check of CI.

    python -m ringvco.release [--unmet spec/unmet.csv] [--out build/release]
    python -m ringvco.release --tree-unchanged

A release is refused, naming every row, while spec/unmet.csv holds one (the table is the
contract).  Otherwise it copies what the flow built into build/release/: the schematic and
LVS netlists (build/netlist), the layouts (build/layout/*.gds, *.mag), the extracted netlists
(build/pex/*_rc.spice), the specification table, the check report and the docs, with a
MANIFEST of sizes and SHA-256 sums.  A part that was never built stops it with the make target
that builds it.  Standard library only.

--tree-unchanged: a build must leave the committed tree as it was (pictures and reports come
from explicit targets); lists what `git status --porcelain` shows and exits 1 if anything.
"""
from __future__ import annotations

import argparse
import csv
import hashlib
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UNMET = ROOT / "spec" / "unmet.csv"

# what the bundle holds: (folder in the bundle, source glob under the repository, make target)
PARTS = (
    ("netlist", "build/netlist/*.spice", "make netlist"),
    ("layout", "build/layout/*.gds", "make layout"),
    ("layout", "build/layout/*.mag", "make layout"),
    ("pex", "build/pex/*_rc.spice", "make pex"),
    ("spec", "spec/*.csv", "-"),
    ("reports", "reports/*.md", "make check"),
    ("docs", "docs/*", "-"),
)


class ReleaseError(RuntimeError):
    pass


def unmet_rows(path: Path = UNMET) -> list[dict]:
    if not path.is_file():
        raise ReleaseError(f"{path} does not exist: the unmet list must be present (header only when empty)")
    lines = [l for l in path.read_text().splitlines() if l.strip() and not l.startswith("#")]
    return list(csv.DictReader(lines))


def build(out: Path, unmet: Path = UNMET) -> Path:
    rows = unmet_rows(unmet)
    if rows:
        names = "; ".join(f"{r['id']} {r['corner']} {r['source']} {r['form']} ({r['value']} vs {r['limit']})"
                          for r in rows)
        raise ReleaseError(f"release refused: {unmet.name} holds {len(rows)} unmet figure(s): {names}")
    if out.exists():
        shutil.rmtree(out)
    manifest = []
    for folder, pattern, target in PARTS:
        files = sorted(ROOT.glob(pattern))
        if not files:
            raise ReleaseError(f"nothing matches {pattern}: run `{target}` first")
        (out / folder).mkdir(parents=True, exist_ok=True)
        for f in files:
            if f.is_file():
                shutil.copy2(f, out / folder / f.name)
                manifest.append(f"{hashlib.sha256(f.read_bytes()).hexdigest()}  {f.stat().st_size:>10}  "
                                f"{folder}/{f.name}")
    (out / "MANIFEST").write_text("\n".join(manifest) + "\n")
    return out


def tree_unchanged(root: Path = ROOT) -> int:
    try:
        p = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        print("ERROR: git not found: cannot tell whether the build changed the committed tree", file=sys.stderr)
        return 2
    if p.returncode != 0:
        print(f"ERROR: git status failed: {p.stderr.strip()}", file=sys.stderr)
        return 2
    if p.stdout.strip():
        print("FAIL: the build changed the committed tree (pictures and reports come from explicit "
              "targets; build output belongs in build/):\n" + p.stdout, file=sys.stderr)
        return 1
    print("committed tree unchanged by the build")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--unmet", type=Path, default=UNMET)
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "release")
    ap.add_argument("--tree-unchanged", action="store_true")
    a = ap.parse_args(argv)
    if a.tree_unchanged:
        return tree_unchanged()
    try:
        out = build(a.out, a.unmet)
    except ReleaseError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 1
    print(f"release bundle: {out} ({len((out / 'MANIFEST').read_text().splitlines())} files, MANIFEST)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
