"""Serial trim register (rtl/trimreg.v): simulation, synthesis, PnR, DRC, LVS.

    python -m ringvco.trimreg rtl-sim | synth | gl-sim | pnr | drc | lvs | func

rtl-sim  Icarus Verilog, RTL + self-checking bench rtl/tb_trimreg.v
synth    Yosys onto sg13g2_stdcell (kit liberty, by reference) -> build/treg/trimreg_syn.v
gl-sim   the same bench on the synthesised netlist (kit cell Verilog models, by reference)
gl-routed  the same bench on the routed netlist 6_final.v (after `pnr`; fails when it is missing)
pnr      OpenROAD-flow-scripts ($FLOW_HOME, ihp-sg13g2 platform, kit cell views by
         reference; digital/trimreg/config.mk) -> build/treg/orfs/...
drc      kit KLayout deck run_drc.py (full deck, density off: a macro, not a tile)
lvs      kit KLayout deck run_lvs.py against the routed netlist (decaps and fillers
         included); the deck exits 0 on mismatch, so the verdict is read from its log, with
         the device/pin report of its LVS database on a mismatch; then the port-order check
         (the .SUBCKT trimreg port order against the DEF pins and the RTL ports, which the
         kit compare does not see)
func     rtl-sim + synth + gl-sim, then writes REG_FUNC to build/results/treg.csv

Every step prints one verdict line, appends its wall time to build/treg/timings.csv and
exits 1 when it fails.
"""
from __future__ import annotations

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

from . import env
from .paths import BUILD, RESULTS, ROOT

RTL = ROOT / "rtl" / "trimreg.v"
TB = ROOT / "rtl" / "tb_trimreg.v"
TOP = "trimreg"
CFG_DIR = ROOT / "digital" / "trimreg"
OUT = BUILD / "treg"
ORFS_WORK = OUT / "orfs"
ORFS_RES = ORFS_WORK / "results" / "ihp-sg13g2" / TOP / "base"
SYN_NETLIST = OUT / "trimreg_syn.v"
TIMINGS = OUT / "timings.csv"
PASS_RE = re.compile(r"^TB RESULT: PASS (\d+) checks", re.M)


class StepError(RuntimeError):
    pass


def kit_sc() -> Path:
    return env.kit_dir() / "libs.ref" / "sg13g2_stdcell"


def liberty() -> Path:
    return kit_sc() / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def cell_models() -> list[Path]:
    v = kit_sc() / "verilog"
    return [v / "sg13g2_stdcell.v", v / "sg13g2_udp.v"]


def _cpus():
    """The first env.jobs() CPUs of this process's affinity set (the PnR and the decks stay on them)."""
    cpus = sorted(os.sched_getaffinity(0))[:env.jobs()]
    return lambda: os.sched_setaffinity(0, cpus)


def _run(args, log: Path, cwd=None, extra_env=None, limit=False):
    log.parent.mkdir(parents=True, exist_ok=True)
    e = env.sim_env()
    e.update(extra_env or {})
    with open(log, "w") as fh:
        p = subprocess.run([str(a) for a in args], cwd=cwd, env=e, stdout=fh,
                           stderr=subprocess.STDOUT, text=True,
                           preexec_fn=_cpus() if limit else None)
    return p.returncode, log.read_text(errors="replace")


def record(step: str, seconds: float, verdict: str):
    OUT.mkdir(parents=True, exist_ok=True)
    new = not TIMINGS.is_file()
    with open(TIMINGS, "a", newline="") as fh:
        w = csv.writer(fh)
        if new:
            w.writerow(["step", "seconds", "verdict", "date"])
        w.writerow([step, f"{seconds:.1f}", verdict, time.strftime("%Y-%m-%d %H:%M")])


# ---------------------------------------------------------------- simulation
def simulate(sources, tag: str, gate_level: bool) -> tuple[bool, str]:
    """Compile and run the bench with Icarus; True when the bench prints its PASS line."""
    d = OUT / "sim" / tag
    d.mkdir(parents=True, exist_ok=True)
    vvp = d / "tb.vvp"
    models = cell_models() if gate_level else []
    rc, txt = _run(["iverilog", "-g2005", "-o", vvp, *sources, TB, *models], d / "compile.log")
    if rc != 0 or not vvp.is_file():
        return False, f"iverilog failed (log {d / 'compile.log'})"
    rc, txt = _run(["vvp", "-n", vvp], d / "sim.log", cwd=d)
    m = PASS_RE.search(txt)
    last = [l for l in txt.splitlines() if l.startswith("TB RESULT")]
    if rc != 0 or not m or "FAIL " in txt:
        return False, (last[-1] if last else f"no result line (log {d / 'sim.log'})")
    return True, last[-1]


# ---------------------------------------------------------------- synthesis
def synthesize(rtl: Path = RTL, out: Path = SYN_NETLIST) -> Path:
    lib = liberty()
    out.parent.mkdir(parents=True, exist_ok=True)
    stat = out.with_suffix(".stat.txt")
    script = (f"read_verilog {rtl}; synth -top {TOP} -flatten; dfflibmap -liberty {lib}; "
              f"abc -liberty {lib}; opt_clean -purge; "
              f"hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; "
              f"opt_clean -purge; tee -q -o {stat} stat -liberty {lib}; "
              f"write_verilog -noattr -noexpr -nohex -nodec {out}")
    rc, txt = _run(["yosys", "-q", "-p", script], out.with_suffix(".yosys.log"))
    if rc != 0 or not out.is_file():
        raise StepError(f"yosys failed (log {out.with_suffix('.yosys.log')})")
    net = out.read_text()
    generic = sorted(set(re.findall(r"^\s*(\\?\$_\w+)", net, re.M)))
    if generic:
        raise StepError(f"unmapped generic cells left in {out}: {generic}")
    cells = re.findall(r"^\s*(sg13g2_\w+)\s", net, re.M)
    if not cells:
        raise StepError(f"no sg13g2 cell in {out}")
    return out


# ---------------------------------------------------------------- place and route
def flow_home() -> Path:
    try:
        return env.flow_home()
    except env.SetupError as e:
        raise StepError(str(e)) from None


def pnr() -> Path:
    fh = flow_home()
    if ORFS_WORK.exists():
        shutil.rmtree(ORFS_WORK)
    ORFS_WORK.mkdir(parents=True)
    args = ["make", "-C", fh, f"DESIGN_CONFIG={CFG_DIR / 'config.mk'}", f"REPO={ROOT}",
            f"WORK_HOME={ORFS_WORK}", f"NUM_CORES={env.jobs()}", "finish"]
    rc, txt = _run(args, ORFS_WORK / "flow.log", limit=True)
    gds = ORFS_RES / "6_final.gds"
    if rc != 0 or not gds.is_file():
        raise StepError(f"ORFS failed (log {ORFS_WORK / 'flow.log'})")
    return gds


def macro_summary() -> str:
    """Die size, cell count and worst slack of the routed macro (from ORFS outputs)."""
    out = []
    d = re.search(r"DIEAREA \( (\d+) (\d+) \) \( (\d+) (\d+) \)", (ORFS_RES / "6_final.def").read_text())
    if d:
        x0, y0, x1, y1 = (int(v) / 1000 for v in d.groups())
        out.append(f"die {x1 - x0:.2f} x {y1 - y0:.2f} um")
    rpt = ORFS_WORK / "reports" / "ihp-sg13g2" / TOP / "base" / "6_finish.rpt"
    if rpt.is_file():
        m = re.search(r"worst slack max ([-\d.]+)", rpt.read_text())
        if m:
            out.append(f"worst setup slack {m.group(1)} ns")
    return ", ".join(out)


# ---------------------------------------------------------------- DRC / LVS
def _gds() -> Path:
    gds = ORFS_RES / "6_final.gds"
    if not gds.is_file():
        raise StepError(f"{gds} missing: run `make reg-pnr` first")
    return gds


def _python_klayout() -> str:
    return env.kit_python()


def drc(gds: Path | None = None, run_dir: Path = OUT / "drc") -> tuple[bool, str]:
    gds = gds or _gds()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    from .verify import DRC_MP, _gds_problems
    bad_in = _gds_problems(Path(gds), TOP)
    if bad_in:          # an empty macro would come out of the deck clean: named FAIL instead
        return False, "input: " + "; ".join(bad_in)
    deck = env.kit_dir() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    rc, txt = _run([_python_klayout(), deck, f"--path={gds}", f"--topcell={TOP}",
                    f"--run_dir={run_dir}", "--no_density", "--antenna",
                    f"--mp={DRC_MP}", "--density_thr=1"], run_dir.parent / "drc.log", limit=True)
    # verdict: the markers in every report database the deck wrote, and its exit code
    dbs = sorted(run_dir.glob("*.lyrdb"))
    n = sum(f.read_text(errors="replace").count("<item>") for f in dbs)
    ok = rc == 0 and dbs and n == 0 and "DRC Check Passed" in txt
    return bool(ok), (f"{n} violation marker(s) in {len(dbs)} report(s), deck exit {rc}" if dbs
                      else f"no DRC report written (log {run_dir.parent / 'drc.log'})")


def lvs_schematic(run_dir: Path) -> Path:
    """Routed netlist as CDL (every placed instance, decaps/fillers included) + kit CDL."""
    masters = kit_sc() / "cdl" / "sg13g2_stdcell.cdl"
    top = run_dir / "top.cdl"
    rc, _ = _run(["openroad", "-no_init", "-exit", CFG_DIR / "cdl.tcl"], run_dir / "cdl.log",
                 extra_env=dict(ODB=str(ORFS_RES / "6_final.odb"), CDL_MASTERS=str(masters),
                                CDL_OUT=str(top)))
    if rc != 0 or not top.is_file():
        raise StepError(f"write_cdl failed (log {run_dir / 'cdl.log'})")
    cdl = run_dir / f"{TOP}.cdl"
    cdl.write_text(top.read_text() + "\n" + masters.read_text())
    return cdl


# write_cdl (digital/trimreg/cdl.tcl) puts the supply ports last, in this order
SUPPLY_PORTS = ("VSS", "VDD")
REPORT_LINES = 8                # lines of the kit's LVS database report kept in the verdict
_LVSDB_LOCK = threading.Lock()  # one reader of an LVS database at a time (tests run two LVS at once)


def _joined(text: str) -> list[str]:
    """SPICE lines with their continuation (+) lines joined."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def cdl_ports(text: str, top: str = TOP) -> list[str] | None:
    """The ports of the `.SUBCKT <top>` line in file order (None when there is no such line)."""
    for ln in _joined(text):
        t = ln.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1].lower() == top.lower():
            return [x for x in t[2:] if "=" not in x]
    return None


def def_signal_pins(text: str) -> list[str] | None:
    """The signal pins of a DEF's PINS section in DEF order (None when there is no PINS
    section): USE SIGNAL, or no USE at all (the DEF default); power and ground pins left out."""
    m = re.search(r"^\s*PINS\s+\d+\s*;(.*?)^\s*END\s+PINS\b", text, re.M | re.S)
    if not m:
        return None
    pins = []
    for stmt in m.group(1).split(";"):
        name = re.match(r"\s*-\s+(\S+)", stmt)
        use = re.search(r"\+\s*USE\s+(\w+)", stmt)
        if name and (use is None or use.group(1).upper() == "SIGNAL"):
            pins.append(name.group(1).replace("\\", ""))
    return pins


def rtl_ports(text: str, module: str = TOP) -> list[str] | None:
    """The ports of `module` in a Verilog source, buses expanded to name[i] (None when the
    module or its port declarations are not found)."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    m = re.search(rf"\bmodule\s+{re.escape(module)}\b(.*?)\bendmodule\b", text, re.S)
    if not m:
        return None
    ports = []
    decl = re.compile(r"\b(?:input|output|inout)\b\s*(?:wire\b|reg\b|logic\b)?\s*(?:signed\b)?\s*"
                      r"(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*"
                      r"([A-Za-z_]\w*(?:\s*,\s*(?!(?:input|output|inout)\b)[A-Za-z_]\w*)*)")
    for d in decl.finditer(m.group(1)):
        for name in re.split(r"\s*,\s*", d.group(3).strip()):
            if d.group(1) is None:
                ports.append(name)
            else:
                hi, lo = int(d.group(1)), int(d.group(2))
                step = 1 if hi >= lo else -1
                ports += [f"{name}[{i}]" for i in range(lo, hi + step, step)]
    return ports or None


def port_order(cdl: Path, def_file: Path | None = None, rtl: Path | None = None) -> tuple[bool, str]:
    """The `.SUBCKT trimreg` port order of the LVS schematic held against the routed layout.

    The kit compare matches the top cell's pins by name, so two ports swapped in the
    `.SUBCKT` line pass it; an instance of the macro would then be wired to the wrong pins.
    Expected: the DEF's signal pins in DEF order followed by VSS VDD (write_cdl's order on the
    built macro); and the DEF's signal pins are the RTL module's ports (buses expanded)."""
    def_file = def_file or ORFS_RES / "6_final.def"
    rtl = rtl or RTL
    for what, f in (("DEF", def_file), ("RTL", rtl), ("CDL", cdl)):
        if not f.is_file() or f.stat().st_size == 0:
            return False, f"port order FAIL: {what} {f} {'missing' if not f.is_file() else 'empty'}"
    got = cdl_ports(cdl.read_text(errors="replace"))
    pins = def_signal_pins(def_file.read_text(errors="replace"))
    want_rtl = rtl_ports(rtl.read_text(errors="replace"))
    if got is None:
        return False, f"port order FAIL: no .SUBCKT {TOP} line in {cdl.name}"
    if not pins:
        return False, f"port order FAIL: no signal pin in a PINS section of {def_file.name}"
    if not want_rtl:
        return False, f"port order FAIL: no port of module {TOP} found in {rtl.name}"
    problems = []
    if set(pins) != set(want_rtl):
        problems.append(f"DEF signal pins not RTL ports: {sorted(set(pins) - set(want_rtl)) or 'none'}, "
                        f"RTL ports not DEF pins: {sorted(set(want_rtl) - set(pins)) or 'none'}")
    want = pins + list(SUPPLY_PORTS)
    if got != want:
        diff = [f"position {i + 1}: CDL {g}, layout {w}"
                for i, (g, w) in enumerate(zip(got, want)) if g != w]
        if diff:
            problems.append("; ".join(diff))
        if len(got) != len(want):
            problems.append(f"CDL has {len(got)} ports, layout {len(want)}: missing from the CDL "
                            f"{[p for p in want if p not in got] or 'none'}, not in the layout "
                            f"{[p for p in got if p not in want] or 'none'}")
    if problems:
        return False, "port order FAIL: " + " | ".join(problems)
    return True, (f"port order PASS ({len(pins)} signal ports in DEF order = the RTL ports, "
                  f"then {' '.join(SUPPLY_PORTS)})")


def _input_problem(f: Path, what: str) -> str | None:
    if not f.is_file():
        return f"{what} {f} missing"
    if f.stat().st_size == 0:
        return f"{what} {f} empty (0 bytes)"
    return None


def _lvsdb_report(lvsdb: Path) -> str:
    """The device/pin report of the kit's LVS database, parameter differences first."""
    from . import verify
    with _LVSDB_LOCK:
        items = verify.lvsdb_mismatches(lvsdb)
    items = sorted(items, key=lambda s: (" differs in " not in s, " pin " not in s))
    if not items:
        return f"{lvsdb.name}: no mismatching device, pin or net listed"
    more = f" (+{len(items) - REPORT_LINES} more)" if len(items) > REPORT_LINES else ""
    return "; ".join(items[:REPORT_LINES]) + more


def lvs(gds: Path | None = None, cdl: Path | None = None,
        run_dir: Path = OUT / "lvs", def_file: Path | None = None) -> tuple[bool, str]:
    """Kit LVS of the routed macro (deep mode) plus the port-order check (port_order).

    A missing or empty GDS or CDL, or a CDL without `.SUBCKT trimreg`, fails by name before
    the deck runs.  When the compare fails, the device/pin report read from the kit's LVS
    database (`<GDS name up to its first dot>.lvsdb` in run_dir) is added to the verdict."""
    if gds is None:
        gds = ORFS_RES / "6_final.gds"
        if not gds.is_file():
            return False, f"GDS {gds} missing: run `make reg-pnr` first"
    bad = _input_problem(gds, "GDS")
    if bad:
        return False, bad
    if cdl is not None:
        bad = _input_problem(cdl, "CDL") or (
            None if cdl_ports(cdl.read_text(errors="replace")) is not None
            else f"CDL {cdl} has no .SUBCKT {TOP} line")
        if bad:
            return False, bad
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    if cdl is None:
        cdl = lvs_schematic(run_dir)
        if cdl_ports(cdl.read_text(errors="replace")) is None:
            return False, f"CDL {cdl} has no .SUBCKT {TOP} line (log {run_dir / 'cdl.log'})"
    deck = env.kit_dir() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    rc, txt = _run([_python_klayout(), deck, f"--layout={gds}", f"--netlist={cdl}",
                    f"--topcell={TOP}", f"--run_dir={run_dir}", "--run_mode=deep"],
                   run_dir / "run.log", limit=True)
    m = re.search(r"Outcome\s*\|\s*Comparison mode: (PASS|FAIL)[^|]*", txt)
    verdict = m.group(0).split(":", 1)[1].strip() if m else "no outcome line"
    # the deck exits 0 on a mismatch: only its PASS outcome counts
    kit_ok = bool(m and m.group(1) == "PASS" and rc == 0)
    if rc != 0:
        verdict += f" (deck exit {rc}, log {run_dir / 'run.log'})"
    if m and not kit_ok:
        verdict += "; " + _lvsdb_report(run_dir / f"{gds.name.split('.')[0]}.lvsdb")
    ports_ok, ports = port_order(cdl, def_file)
    return kit_ok and ports_ok, f"{verdict}; {ports}"


# ---------------------------------------------------------------- results for the checker
def write_result(rtl_ok: bool, gl_ok: bool, path: Path = RESULTS / "treg.csv"):
    """REG_FUNC (source schematic, corner '-'): 1 when RTL and gate-level benches pass."""
    from . import results
    return results.write(path, [("REG_FUNC", "-", "schematic", 1 if (rtl_ok and gl_ok) else 0)], "sim")


# ---------------------------------------------------------------- CLI
def _step(name, fn):
    t0 = time.monotonic()
    try:
        ok, msg = fn()
    except StepError as e:
        ok, msg = False, str(e)
    dt = time.monotonic() - t0
    record(name, dt, "PASS" if ok else "FAIL")
    print(f"{'PASS' if ok else 'FAIL'} {name}: {msg} ({dt:.1f} s)")
    return ok


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("step", choices=["rtl-sim", "synth", "gl-sim", "gl-routed", "pnr", "drc", "lvs", "func"])
    a = ap.parse_args(argv)

    def rtl_sim():
        return simulate([RTL], "rtl", False)

    def synth():
        n = synthesize()
        area = re.search(r"Chip area for module .*?: ([\d.]+)", n.with_suffix(".stat.txt").read_text())
        return True, f"{n.relative_to(ROOT)}" + (f", cell area {float(area.group(1)):.0f} um2" if area else "")

    def gl_sim():
        if not SYN_NETLIST.is_file():
            raise StepError(f"{SYN_NETLIST} missing: run `make synth` first")
        ok, msg = simulate([SYN_NETLIST], "gl", True)
        return ok, f"synthesised netlist: {msg}"

    def gl_routed():
        # run by an explicit order (make reg-gl-routed, after reg-pnr), never chosen by file times
        routed = ORFS_RES / "6_final.v"
        if not routed.is_file():
            raise StepError(f"{routed} missing: run `make reg-pnr` first")
        ok, msg = simulate([routed], "gl_routed", True)
        return ok, f"routed netlist 6_final.v: {msg}"

    def do_pnr():
        pnr()
        return True, f"{ORFS_RES.relative_to(ROOT)}/6_final.gds, {macro_summary()}"

    steps = {"rtl-sim": rtl_sim, "synth": synth, "gl-sim": gl_sim, "gl-routed": gl_routed, "pnr": do_pnr,
             "drc": lambda: drc(), "lvs": lambda: lvs()}
    if a.step == "func":
        r = _step("rtl-sim", rtl_sim)
        s = _step("synth", synth)
        g = s and _step("gl-sim", gl_sim)
        p = write_result(r, g)
        print(f"REG_FUNC = {1 if (r and g) else 0} -> {p.relative_to(ROOT)}")
        return 0 if (r and g) else 1
    return 0 if _step(a.step, steps[a.step]) else 1


if __name__ == "__main__":
    sys.exit(main())
