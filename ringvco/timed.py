"""Run one part of a flow, print and record its wall time, CPU time and exit code (standard
library only, so it runs before the venv exists).

    python -m ringvco.timed PART CMD ARG...   # runs CMD, prints "[time] PART: N s wall, C s CPU (rc R)"
    python -m ringvco.timed --summary         # every recorded part, then the closing count line

CPU time is user + system of CMD and of every process under it that was waited for (ngspice,
KLayout, Magic, OpenROAD under the Python runners): getrusage(RUSAGE_CHILDREN) before and after.
Records go to build/ci_times.txt (PART, wall s, CPU s, rc).  The summary prints per part and in
total the wall time, the CPU time and the two-core wall time they imply, max(wall, CPU / 2):
a part cannot end sooner than its CPU time spread over two cores, nor sooner than it did here.
That figure is an estimate from this run; a run pinned to two cores (taskset -c 0,1) measures it.
The pytest part also lists its tests with the most CPU time (build/pytest_cpu.txt, written by
tests/conftest.py).  The summary's last line is "N passed, N failed" over the parts and the pytest
counts (build/pytest_counts.txt): a failed part counts as one failure.
"""
from __future__ import annotations

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

# The statement of work's acceptance list: CI "ends within 60 minutes"; a machine of this kind
# may have two cores.  The budget CI is held to (printed, not a test: a benchmark), set once:
# at most 90 CPU-minutes on this machine class, and a clean-clone run pinned to two cores
# (taskset -c 0,1) within 50 minutes, which leaves 10 minutes of the 60 for a slower machine.
SOW_MINUTES = 60
BUDGET_CPU_MIN = 90
BUDGET_TWO_CORE_MIN = 50

ROOT = Path(__file__).resolve().parent.parent
TIMES = ROOT / "build" / "ci_times.txt"
PYTEST_COUNTS = ROOT / "build" / "pytest_counts.txt"
PYTEST_CPU = ROOT / "build" / "pytest_cpu.txt"
TOP_TESTS = 15


def children_cpu() -> float:
    """user + system seconds of every waited-for descendant of this process so far."""
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def two_core_wall(wall: float, cpu: float) -> float:
    """The two-core wall time a part's wall and CPU time imply: max(wall, CPU / 2)."""
    return max(wall, cpu / 2.0)


def run(part: str, cmd: list[str]) -> int:
    c0 = children_cpu()
    t0 = time.monotonic()
    rc = subprocess.call(cmd)
    dt = time.monotonic() - t0
    cpu = children_cpu() - c0
    TIMES.parent.mkdir(parents=True, exist_ok=True)
    with open(TIMES, "a") as fh:
        fh.write(f"{part} {dt:.1f} {cpu:.1f} {rc}\n")
    print(f"[time] {part}: {dt:.1f} s wall, {cpu:.1f} s CPU (rc {rc})", flush=True)
    return rc


def _mmss(sec: float) -> str:
    sec = int(round(sec))
    return f"{sec // 60:3d}:{sec % 60:02d}"


def read_times(path: Path | None = None) -> list[tuple[str, float, float, int]]:
    """(part, wall s, CPU s, rc) per recorded part; a line of another shape stops the summary."""
    path = TIMES if path is None else path
    parts = []
    if path.is_file():
        for line in path.read_text().splitlines():
            f = line.split()
            if len(f) != 4:
                raise ValueError(f"{path}: unparsed line {line!r}")
            parts.append((f[0], float(f[1]), float(f[2]), int(f[3])))
    return parts


def budget_lines(cpu_s: float, two_core_s: float, wall_s: float) -> list[str]:
    """The budget verdicts (printed; the statement of work's CI-time item on spec/unmet.csv
    holds the state): CPU time, and the two-core wall time (measured when this run had two
    CPUs, else the estimate)."""
    cores = len(os.sched_getaffinity(0))
    two = wall_s if cores <= 2 else two_core_s
    how = "measured (this run had two CPUs)" if cores <= 2 else "estimated from this run"
    return [f"budget: CPU {cpu_s / 60:.1f} min, limit {BUDGET_CPU_MIN}: "
            f"{'within' if cpu_s / 60 <= BUDGET_CPU_MIN else 'OVER'}",
            f"budget: two-core wall {two / 60:.1f} min ({how}), limit {BUDGET_TWO_CORE_MIN} "
            f"(statement of work: {SOW_MINUTES}): {'within' if two / 60 <= BUDGET_TWO_CORE_MIN else 'OVER'}"]


def summary() -> int:
    parts = read_times()
    tw = sum(w for _, w, _, _ in parts)
    tc = sum(c for _, _, c, _ in parts)
    t2 = sum(two_core_wall(w, c) for _, w, c, _ in parts)
    print(f"Time of each part on {len(os.sched_getaffinity(0))} CPU(s) (min:s; two-core wall = max(wall, CPU / 2), "
          "an estimate):")
    print(f"  {'part':<14} {'wall':>7} {'CPU':>7} {'2-core':>7}")
    for name, w, c, rc in parts:
        print(f"  {name:<14} {_mmss(w):>7} {_mmss(c):>7} {_mmss(two_core_wall(w, c)):>7}"
              f"{'' if rc == 0 else f'  FAILED (rc {rc})'}")
    print(f"  {'total':<14} {_mmss(tw):>7} {_mmss(tc):>7} {_mmss(t2):>7}")
    print(f"CPU time: {tc / 60:.1f} CPU-minutes; two-core wall time implied: {t2 / 60:.1f} min")
    for line in budget_lines(tc, t2, tw):
        print(line)
    if PYTEST_CPU.is_file():
        rows = []
        for line in PYTEST_CPU.read_text().splitlines():
            cpu, wall, nodeid = line.split(maxsplit=2)
            rows.append((float(cpu), float(wall), nodeid))
        rows.sort(key=lambda r: -r[0])
        print(f"pytest: the {min(TOP_TESTS, len(rows))} tests with the most CPU time "
              f"(of {len(rows)}; {sum(r[0] for r in rows) / 60:.1f} CPU-min in tests):")
        for cpu, wall, nodeid in rows[:TOP_TESTS]:
            print(f"  {cpu:7.1f} s CPU {wall:7.1f} s wall  {nodeid}")
    # pytest is one of the parts (its own tests are counted instead of the part)
    gp = sum(rc == 0 for n, _, _, rc in parts if n != "pytest")
    gf = sum(rc != 0 for n, _, _, rc in parts if n != "pytest")
    tp = tf = 0
    if PYTEST_COUNTS.is_file():
        tp, tf = (int(x) for x in PYTEST_COUNTS.read_text().split())
    elif any(n == "pytest" for n, _, _, _ in parts):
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
