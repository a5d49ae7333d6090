"""Run ngspice decks with the kit's .spiceinit, in parallel, failing loudly.

Every run happens in its own directory under build/sim/<name>/ with a copy of the
kit's .spiceinit, PDK=ihp-sg13g2, and `set num_threads=1` (one process per core).
A run that errors, does not converge or writes no data raises SimError naming the
reason and the log file; nothing is silently returned.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from . import env
from .paths import BUILD

SIM_DIR = BUILD / "sim"
FATAL = re.compile(r"(^Error|error on line|Fatal|singular matrix|timestep too small|"
                   r"could not find|unknown subckt|no such|can't find|not found)", re.I | re.M)


class SimError(RuntimeError):
    pass


def fatal_errors(log: str) -> list[str]:
    """The fatal messages in an ngspice log.  A singular matrix during the operating point that
    gmin or source stepping then resolved ("... stepping completed", seen at the PSP models'
    internal gate node of an extracted netlist) is not fatal; one more singular matrix than
    completed steppings, or any other error, is."""
    bad = [m.group(0) for m in FATAL.finditer(log)]
    if (bad and all(b.lower() == "singular matrix" for b in bad)
            and log.count("singular matrix") <= len(re.findall(r"stepping completed", log, re.I))):
        return []
    return bad


def workers() -> int:
    """ngspice processes run at once (env.jobs(): $JOBS, else nproc)."""
    return env.jobs()


def prepare(name: str) -> Path:
    d = SIM_DIR / name
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(env.kit_dir() / "libs.tech" / "ngspice" / ".spiceinit", d / ".spiceinit")
    return d


def run(deck: str, name: str, outputs: tuple[str, ...] = (), files: dict | None = None) -> Path:
    """Write `deck` to build/sim/<name>/deck.sp (and each of `files`, {name: text}, beside it:
    e.g. the run.inc a committed deck includes), run ngspice -b, check outputs exist."""
    if shutil.which("ngspice") is None:
        raise SimError("ngspice not found on PATH")
    d = prepare(name)
    for o in outputs:
        (d / o).unlink(missing_ok=True)
    (d / "deck.sp").write_text(deck)
    for fn, text in (files or {}).items():
        (d / fn).write_text(text)
    t0 = time.monotonic()
    # bounded by the deck's own count (tran stop time and step), never by a clock
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, env=env.sim_env(),
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    (d / "ngspice.log").write_text(log)
    bad = fatal_errors(log)
    missing = [o for o in outputs if not (d / o).is_file() or (d / o).stat().st_size == 0]
    if p.returncode != 0 or missing or bad:
        tail = "\n".join(l for l in log.splitlines() if FATAL.search(l))[-1500:] or log[-1500:]
        raise SimError(f"{name}: ngspice failed (rc={p.returncode}, missing outputs {missing}, "
                       f"errors {sorted(set(bad))[:4]}); log {d/'ngspice.log'}\n{tail}")
    (d / "walltime").write_text(f"{time.monotonic()-t0:.2f}\n")
    return d


def run_many(jobs: list[tuple], label: str = "sim",
             n: int | None = None, fail_fast: bool = True):
    """Run (deck, name, outputs[, files]) jobs in parallel, one ngspice per core, with progress.
    fail_fast: raise SimError listing every failed run; otherwise return (dirs, {name: error})."""
    n = n or workers()
    out, errors, errmap = {}, [], {}
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=n) as ex:
        futs = {ex.submit(run, *job): job[1] for job in jobs}
        for i, f in enumerate(as_completed(futs), 1):
            name = futs[f]
            try:
                out[name] = f.result()
            except SimError as e:
                errors.append(str(e))
                errmap[name] = str(e)
            print(f"[{label}] {i}/{len(jobs)} done ({name}) {time.monotonic()-t0:.0f} s", file=sys.stderr,
                  flush=True)
    if not fail_fast:
        return out, errmap
    if errors:
        raise SimError(f"{len(errors)} of {len(jobs)} runs failed:\n" + "\n".join(errors))
    return out


def reused(jobs: list[tuple]) -> dict:
    """The run folders of jobs a gate already ran in this build (a test that reuses a gate's
    simulation instead of repeating it): each build/sim/<name> must hold the same deck and its
    outputs, else SimError naming the run (never a silent re-use of another deck)."""
    out, bad = {}, []
    for job in jobs:
        deck, name, outputs = job[0], job[1], job[2]
        d = SIM_DIR / name
        if not (d / "deck.sp").is_file() or (d / "deck.sp").read_text() != deck:
            bad.append(f"{name}: no run of this deck in {d}")
            continue
        missing = [o for o in outputs if not (d / o).is_file() or (d / o).stat().st_size == 0]
        if missing:
            bad.append(f"{name}: outputs {missing} missing in {d}")
            continue
        out[name] = d
    if bad:
        raise SimError("runs to reuse not found (run the gate first):\n" + "\n".join(bad))
    return out


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Read a file written with `set wr_singlescale; set wr_vecnames; wrdata`."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise SimError(f"{path}: empty wrdata file")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in l.split()] for l in lines[1:] if l.strip()])
    except ValueError as e:
        raise SimError(f"{path}: unparsable wrdata ({e})") from e
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) == 0:
        raise SimError(f"{path}: wrdata shape {data.shape} does not match header {names}")
    if not np.all(np.isfinite(data)):
        raise SimError(f"{path}: non-finite values in simulation output")
    return {n: data[:, i] for i, n in enumerate(names)}


# first lines of every .control block
CONTROL_HEAD = "set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption noinit\n"
