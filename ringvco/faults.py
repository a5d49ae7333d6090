"""Planted faults, made by script from the real netlist at test time.

half_width(netlist, devices, instance): copies the `stage` subcircuit as `stage_fault`,
halves the width of the named devices in the copy (or scales it by `factor`), and points one
ring instance at it, so exactly one stage of the four is mis-sized.  scale_width: devices of a subcircuit at
k x width (every instance).  open_feedback: one divider flip-flop with its D input tied.
"""
from __future__ import annotations

import re
from pathlib import Path


class FaultError(RuntimeError):
    pass


def _subckt(src: Path, txt: str, subckt: str) -> str:
    m = re.search(rf"^\.subckt {subckt}\b.*?^\.ends\b.*?$", txt, re.M | re.S | re.I)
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


def _one_instance(src: Path, dst: Path, subckt: str, instance: str, edit) -> Path:
    """Copy `subckt` as `<subckt>_fault`, apply `edit(block)` to the copy and point exactly
    one instance at it; the other instances keep the real subcircuit."""
    txt = src.read_text()
    block = _subckt(src, txt, subckt)
    faulty = re.sub(rf"^\.subckt {subckt}\b", f".subckt {subckt}_fault", block, flags=re.M | re.I)
    txt = txt.replace(block, block + "\n" + edit(faulty))
    txt, k = re.subn(rf"^({instance} .*) {subckt}\s*$", rf"\1 {subckt}_fault", txt, flags=re.M)
    if k != 1:
        raise FaultError(f"instance {instance} of {subckt} not found")
    dst.write_text(txt)
    return dst


def half_width(src: Path, dst: Path, devices=("XMN1", "XMP1", "XMN2", "XMP2"), instance="x2",
               subckt="stage", factor: float = 0.5) -> Path:
    """One instance of `subckt` with the named devices at `factor` x width (0.5: half width)."""
    return _one_instance(src, dst, subckt, instance, lambda b: _rewidth(b, subckt, devices, factor))


def scale_width(src: Path, dst: Path, devices, factor: float, subckt: str = "buf50") -> Path:
    """Copy netlist `src` to `dst` with the named devices of `subckt` at `factor` x width
    (fingers kept: the per-finger width scales too)."""
    txt = src.read_text()
    block = _subckt(src, txt, subckt)
    dst.write_text(txt.replace(block, _rewidth(block, subckt, devices, factor)))
    return dst


def open_feedback(src: Path, dst: Path, instance="xff1", subckt="tspc_div2",
                  devices=("XMP1", "XMN1"), tie="vdd") -> Path:
    """Divide-by-4 fault: copy `subckt` as `<subckt>_fault` with the flip-flop's D input
    (gates of `devices`, normally its own output qb) tied to `tie` (feedback opened), and
    point one divider instance at it."""
    def edit(faulty):
        for d in devices:     # X<name> d g s b model ...: replace the gate (3rd field)
            faulty, k = re.subn(rf"^({d} \S+ )qb( )", rf"\g<1>{tie}\2", faulty, flags=re.M)
            if k != 1:
                raise FaultError(f"device {d} with gate qb not found once in {subckt}")
        return faulty
    return _one_instance(src, dst, subckt, instance, edit)


def stuck_shunt(src: Path, dst: Path, subckt: str = "amux") -> Path:
    """Copy netlist `src` to `dst` with the analog mux's `off` decode line open at the
    shunt and pulled high: the output shunt XMSH (aout to vss) is on at every select, so it
    divides every node against the transmission gate's Ron."""
    txt = src.read_text()
    block = _subckt(src, txt, subckt)
    new, k = re.subn(r"^(XMSH \S+) off ", r"\1 vdd ", block, flags=re.M)
    if k != 1:
        raise FaultError(f"XMSH with gate off not found once in {subckt}")
    dst.write_text(txt.replace(block, new))
    return dst
