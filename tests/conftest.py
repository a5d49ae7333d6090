import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ["PDK"] = "ihp-sg13g2"

import resource
import time

_T0 = time.monotonic()


def _cpu() -> float:
    """user + system seconds of this process and its waited-for descendants."""
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


_CPU = {}       # nodeid -> [CPU s, wall s] over set-up, call and tear-down


import pytest


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    c0, t0 = _cpu(), time.monotonic()
    yield
    rec = _CPU.setdefault(item.nodeid, [0.0, 0.0])
    rec[0] += _cpu() - c0
    rec[1] += time.monotonic() - t0


_COUNTS = {}


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    st = terminalreporter.stats
    _COUNTS["passed"] = len(st.get("passed", []))
    _COUNTS["failed"] = len(st.get("failed", [])) + len(st.get("error", []))


def pytest_unconfigure(config):
    """Closing lines for CI, after pytest's own summary: wall time, then 'N passed, N failed'."""
    if _COUNTS:
        print(f"pytest wall time: {time.monotonic() - _T0:.0f} s")
        print(f"{_COUNTS['passed']} passed, {_COUNTS['failed']} failed")
        out = ROOT / "build" / "pytest_counts.txt"      # read by `python -m ringvco.timed --summary`
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(f"{_COUNTS['passed']} {_COUNTS['failed']}\n")
        # CPU and wall time per test (set-ups of module fixtures fall to the first test that
        # uses them), read by `python -m ringvco.timed --summary`
        (ROOT / "build" / "pytest_cpu.txt").write_text(
            "".join(f"{c:.1f} {w:.1f} {n}\n" for n, (c, w) in _CPU.items()))
