import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ["PDK"] = "ihp-sg13g2"

import time

_T0 = time.monotonic()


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
