import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ["PDK"] = "ihp-sg13g2"

import time

_T0 = time.time()


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    """Closing lines for CI: wall time, then exactly 'N passed, N failed'."""
    st = terminalreporter.stats
    npass = len(st.get("passed", []))
    nfail = len(st.get("failed", [])) + len(st.get("error", []))
    terminalreporter.write_line(f"pytest wall time: {time.time() - _T0:.0f} s")
    terminalreporter.write_line(f"{npass} passed, {nfail} failed")
