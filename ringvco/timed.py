"""Run one part of a flow, print and record its wall time and exit code (standard library only,
so it runs before the venv exists).

    python -m ringvco.timed PART CMD ARG...   # runs CMD, prints "[time] PART: N s (rc R)"
    python -m ringvco.timed --summary         # every recorded part, then the closing count line

Records go to build/ci_times.txt (PART, seconds, rc).  The summary's last line is
"N passed, N failed" over the parts and the pytest counts (build/pytest_counts.txt, written
by tests/conftest.py): a failed part counts as one failure.
"""
from __future__ import annotations

import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIMES = ROOT / "build" / "ci_times.txt"
PYTEST_COUNTS = ROOT / "build" / "pytest_counts.txt"


def run(part: str, cmd: list[str]) -> int:
    t0 = time.monotonic()
    rc = subprocess.call(cmd)
    dt = time.monotonic() - t0
    TIMES.parent.mkdir(parents=True, exist_ok=True)
    with open(TIMES, "a") as fh:
        fh.write(f"{part} {dt:.0f} {rc}\n")
    print(f"[time] {part}: {dt:.0f} s (rc {rc})", flush=True)
    return rc


def summary() -> int:
    parts = []
    if TIMES.is_file():
        for line in TIMES.read_text().splitlines():
            name, sec, rc = line.split()
            parts.append((name, int(sec), int(rc)))
    total = sum(s for _, s, _ in parts)
    print("Wall time of each part:")
    for name, sec, rc in parts:
        print(f"  {name:<14} {sec // 60:3d} min {sec % 60:02d} s{'' if rc == 0 else f'  FAILED (rc {rc})'}")
    print(f"  {'total':<14} {total // 60:3d} min {total % 60:02d} s")
    # pytest is one of the parts (its own tests are counted instead of the part)
    gp = sum(rc == 0 for n, _, rc in parts if n != "pytest")
    gf = sum(rc != 0 for n, _, rc in parts if n != "pytest")
    tp = tf = 0
    if PYTEST_COUNTS.is_file():
        tp, tf = (int(x) for x in PYTEST_COUNTS.read_text().split())
    elif any(n == "pytest" for n, _, _ in parts):
        tf = 1                      # pytest ran but wrote no counts: a failure, not a pass
    print(f"parts: {gp} passed, {gf} failed; pytest: {tp} passed, {tf} failed")
    print(f"{gp + tp} passed, {gf + tf} failed")
    return 0


def main(argv=None) -> int:
    a = list(sys.argv[1:] if argv is None else argv)
    if a == ["--summary"]:
        return summary()
    if len(a) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    return run(a[0], a[1:])


if __name__ == "__main__":
    sys.exit(main())
