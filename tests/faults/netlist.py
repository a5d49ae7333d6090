"""Deliberate test bugs in SPICE netlists, made on copies of the real netlists at test time.

Each maker reads `src`, writes `dst` and returns `dst`.  The first line of `dst` says that it
is a deliberate test bug and what it changes; with apply=False the maker makes the same copy
the same way (the same subcircuit copy, the same instance re-pointed, the fault site located)
and leaves the site unedited: a test control, which its first line says.

  half_width     one instance of a subcircuit re-pointed at a copy `<subckt>_copy` whose
                 named devices are at `factor` x width
  scale_width    named devices of a subcircuit at k x width (every instance)
  open_feedback  one divider flip-flop's D input tied (its feedback opened)
  stuck_shunt    the analog mux's output shunt gate on at every select
  size_step      one device's W or L one step (default 5 nm, the manufacturing grid) larger
  swap_ports     two ports swapped in a `.subckt` line
  fingers        one device's finger count changed (total W kept)
  tie_pin        one instance's pin re-tied to another net
  cross_nets     two element lines exchange their nets at one position (two wires crossed)
"""
from __future__ import annotations

import re
from pathlib import Path

BUG = "* DELIBERATE TEST BUG (a copy made by tests/faults; not the product): {what}"
CONTROL = ("* TEST CONTROL (a copy made by tests/faults the same way as the test bug "
           "'{what}', left unedited)")


class FaultError(RuntimeError):
    pass


def header(what: str, apply: bool, comment: str = "*") -> str:
    line = (BUG if apply else CONTROL).format(what=what)
    return comment + line[1:]


def write(dst: Path, text: str, what: str, apply: bool, comment: str = "*") -> Path:
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(header(what, apply, comment) + "\n" + text)
    return dst


def _join(text: str) -> str:
    """Continuation lines (+) joined to their line."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return "\n".join(out) + "\n"


def _subckt(src: Path, txt: str, subckt: str) -> str:
    m = re.search(rf"^\.subckt {re.escape(subckt)}\b.*?^\.ends\b.*?$", txt, re.M | re.S | re.I)
    if not m:
        raise FaultError(f"{src}: no .subckt {subckt}")
    return m.group(0)


def _rewidth(block: str, subckt: str, devices, factor: float) -> str:
    for d in devices:
        block, k = re.subn(rf"^({d} .*?)w=([0-9.]+)u",
                           lambda mm: f"{mm.group(1)}w={float(mm.group(2)) * factor:g}u",
                           block, flags=re.M)
        if k != 1:
            raise FaultError(f"device {d} not found once in {subckt}")
    return block


def _one_instance(src: Path, dst: Path, subckt: str, instance: str, edit, what: str,
                  apply: bool) -> Path:
    """Copy `subckt` as `<subckt>_copy`, apply `edit(block)` to the copy (apply=True) and point
    exactly one instance at it; the other instances keep the real subcircuit."""
    txt = Path(src).read_text()
    block = _subckt(src, txt, subckt)
    copy = re.sub(rf"^\.subckt {subckt}\b", f".subckt {subckt}_copy", block, flags=re.M | re.I)
    edited = edit(copy)             # run either way: the site must be found
    txt = txt.replace(block, block + "\n" + (edited if apply else copy))
    txt, k = re.subn(rf"^({instance} .*) {subckt}\s*$", rf"\1 {subckt}_copy", txt, flags=re.M)
    if k != 1:
        raise FaultError(f"instance {instance} of {subckt} not found")
    return write(dst, txt, what, apply)


def half_width(src: Path, dst: Path, devices=("XMN1", "XMP1", "XMN2", "XMP2"), instance="x2",
               subckt="stage", factor: float = 0.5, apply: bool = True) -> Path:
    """One instance of `subckt` with the named devices at `factor` x width (0.5: half width)."""
    what = f"instance {instance} of {subckt}: {', '.join(devices)} at {factor:g} x width"
    return _one_instance(src, dst, subckt, instance,
                         lambda b: _rewidth(b, subckt, devices, factor), what, apply)


def scale_width(src: Path, dst: Path, devices, factor: float, subckt: str = "buf50",
                apply: bool = True) -> Path:
    """Copy netlist `src` to `dst` with the named devices of `subckt` at `factor` x width
    (fingers kept: the per-finger width scales too)."""
    txt = Path(src).read_text()
    block = _subckt(src, txt, subckt)
    edited = _rewidth(block, subckt, devices, factor)
    what = f"{subckt}: {', '.join(devices)} at {factor:g} x width"
    return write(dst, txt.replace(block, edited) if apply else txt, what, apply)


def open_feedback(src: Path, dst: Path, instance="xff1", subckt="tspc_div2",
                  devices=("XMP1", "XMN1"), tie="vdd", apply: bool = True) -> Path:
    """Divide-by-4: `subckt` copied as `<subckt>_copy` with the flip-flop's D input (gates of
    `devices`, normally its own output qb) tied to `tie` (feedback opened), and one divider
    instance pointed at it."""
    def edit(copy):
        for d in devices:     # X<name> d g s b model ...: replace the gate (3rd field)
            copy, k = re.subn(rf"^({d} \S+ )qb( )", rf"\g<1>{tie}\2", copy, flags=re.M)
            if k != 1:
                raise FaultError(f"device {d} with gate qb not found once in {subckt}")
        return copy
    what = f"instance {instance} of {subckt}: gates of {', '.join(devices)} on {tie} instead of qb"
    return _one_instance(src, dst, subckt, instance, edit, what, apply)


def stuck_shunt(src: Path, dst: Path, subckt: str = "amux", apply: bool = True) -> Path:
    """The analog mux's `off` decode line open at the shunt and pulled high: the output shunt
    XMSH (aout to vss) is on at every select, so it divides every node against the
    transmission gate's Ron."""
    txt = Path(src).read_text()
    block = _subckt(src, txt, subckt)
    new, k = re.subn(r"^(XMSH \S+) off ", r"\1 vdd ", block, flags=re.M)
    if k != 1:
        raise FaultError(f"XMSH with gate off not found once in {subckt}")
    what = f"{subckt}: the gate of XMSH on vdd instead of off"
    return write(dst, txt.replace(block, new) if apply else txt, what, apply)


_NUM = r"([0-9.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)"
_SCALE = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


def _um(value: str, unit: str) -> float:
    u = unit.lower()
    if u not in _SCALE:
        raise FaultError(f"unit {unit!r} not understood")
    return float(value) * _SCALE[u]


def mos_lines(text: str) -> list[tuple[str, str]]:
    """(subckt, line) of every MOS device line (kit sg13_lv_nmos/pmos, M or X form) with w=
    and l= in the netlist, in file order."""
    out, cur = [], None
    for ln in _join(text).splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            cur = t[1]
        elif t[0].lower().startswith(".ends"):
            cur = None
        elif cur and t[0][0] in "MmXx" and re.search(r"\bsg13_lv_[np]mos\b", ln) \
                and re.search(r"\bw=", ln, re.I) and re.search(r"\bl=", ln, re.I):
            out.append((cur, ln))
    return out


def size_step(src: Path, dst: Path, param: str, step_um: float = 0.005, device: str | None = None,
              subckt: str | None = None, apply: bool = True) -> Path:
    """One device's `param` ('w' or 'l') `step_um` larger: the device named `device` in
    `subckt`, or by default the first MOS line with m=1 of the netlist."""
    if param not in ("w", "l"):
        raise FaultError(f"param {param!r}: w or l")
    text = _join(Path(src).read_text())
    cands = [(s, ln) for s, ln in mos_lines(text)
             if (subckt is None or s == subckt) and (device is None or ln.split()[0] == device)
             and not re.search(r"\bm=(?!1\b)\S+", ln, re.I)]
    if not cands:
        raise FaultError(f"{src}: no MOS device {device or ''} with m=1 in {subckt or 'the netlist'}")
    sub, line = cands[0]
    m = re.search(rf"\b{param}={_NUM}", line, re.I)
    if not m:
        raise FaultError(f"{line}: no {param}=")
    old = _um(m.group(1), m.group(2))
    new = round(old + step_um, 6)
    edited = line[:m.start()] + f"{line[m.start():m.start() + 1]}={new:g}u" + line[m.end():]
    if text.count(line) != 1:
        raise FaultError(f"{src}: device line not unique: {line}")
    what = (f"device {line.split()[0]} of {sub}: {param.upper()} {old:g} um -> {new:g} um "
            f"({step_um * 1e3:g} nm {'wider' if param == 'w' else 'longer'})")
    return write(dst, text.replace(line, edited) if apply else text, what, apply)


def swap_ports(src: Path, dst: Path, subckt: str, a: str | None = None, b: str | None = None,
               apply: bool = True) -> Path:
    """Ports `a` and `b` (default the first two) swapped in the `.subckt <subckt>` line."""
    text = _join(Path(src).read_text())
    m = re.search(rf"^\.subckt {re.escape(subckt)}( .*)$", text, re.M | re.I)
    if not m:
        raise FaultError(f"{src}: no .subckt {subckt} line")
    pins = [p for p in m.group(1).split() if "=" not in p]
    a = a or pins[0]
    b = b or pins[1]
    if a not in pins or b not in pins or a == b:
        raise FaultError(f".subckt {subckt}: ports {a}, {b} not two of {pins}")
    i, j = pins.index(a), pins.index(b)
    new = list(pins)
    new[i], new[j] = new[j], new[i]
    line = m.group(0)
    edited = line.split()[0] + f" {subckt} " + " ".join(new)
    what = f".subckt {subckt}: ports {a} and {b} swapped (positions {i + 1} and {j + 1})"
    return write(dst, text.replace(line, edited, 1) if apply else text, what, apply)


def fingers(src: Path, dst: Path, old: str = " ng=12 ", new: str = " ng=6 ", apply: bool = True) -> Path:
    """The first device line carrying `old` gets `new` (a finger count changed, W kept)."""
    text = Path(src).read_text()
    if old not in text:
        raise FaultError(f"{src}: no {old.strip()}")
    i = text.index(old)
    what = f"first device with{old.rstrip()}: finger count{new.rstrip()}, total W kept"
    return write(dst, text[:i] + new + text[i + len(old):] if apply else text, what, apply)


def tie_pin(src: Path, dst: Path, master: str, position: int, net: str, apply: bool = True) -> Path:
    """The first instance (X line) of `master`: its net at `position` (1 = the first net)
    replaced by `net`."""
    lines = Path(src).read_text().splitlines()
    for k, ln in enumerate(lines):
        f = ln.split()
        if f and f[0][0] in "Xx" and f[-1] == master:
            what = f"instance {f[0]} of {master}: net {position} ({f[position]}) tied to {net}"
            if apply:
                f[position] = net
                lines[k] = " ".join(f)
            return write(dst, "\n".join(lines) + "\n", what, apply)
    raise FaultError(f"{src}: no instance of {master}")


def cross_nets(src: Path, dst: Path, a: str, b: str, position: int, apply: bool = True) -> Path:
    """Elements `a` and `b` (each one line of `src`, named by its first field) exchange their
    nets at `position` (1 = the first net): two wires crossed.  `src` may be a whole deck: the
    header line stands first, as the deck's title line, and the deck's former title line
    follows it (a comment when it starts with *, as the benches' title lines do)."""
    lines = Path(src).read_text().splitlines()
    at = {}
    for name in (a, b):
        hit = [k for k, ln in enumerate(lines) if ln.split() and ln.split()[0] == name]
        if len(hit) != 1:
            raise FaultError(f"{src}: element {name} not found once ({len(hit)} lines)")
        f = lines[hit[0]].split()
        if len(f) <= position:
            raise FaultError(f"{src}: element {name} has no net {position}: {lines[hit[0]]}")
        at[name] = (hit[0], f)
    (ka, fa), (kb, fb) = at[a], at[b]
    if fa[position] == fb[position]:
        raise FaultError(f"{src}: {a} and {b} have the same net {position} ({fa[position]})")
    what = (f"{a} and {b}: net {position} exchanged ({a} on {fb[position]} instead of "
            f"{fa[position]}, {b} on {fa[position]} instead of {fb[position]})")
    if apply:
        fa[position], fb[position] = fb[position], fa[position]
        lines[ka], lines[kb] = " ".join(fa), " ".join(fb)
    return write(dst, "\n".join(lines) + "\n", what, apply)
