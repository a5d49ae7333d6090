"""Planted faults, made by script from the real netlist at test time.

half_width(netlist, devices, instance): copies the `stage` subcircuit as `stage_fault`,
halves the width of the named devices in the copy, and points one ring instance at it,
so exactly one stage of the four is mis-sized.
"""
from __future__ import annotations

import re
from pathlib import Path


class FaultError(RuntimeError):
    pass


def half_width(src: Path, dst: Path, devices=("XMN1", "XMP1", "XMN2", "XMP2"), instance="x2",
               subckt="stage") -> Path:
    txt = src.read_text()
    m = re.search(rf"^\.subckt {subckt}\b.*?^\.ends\b.*?$", txt, re.M | re.S | re.I)
    if not m:
        raise FaultError(f"{src}: no .subckt {subckt}")
    block = m.group(0)
    faulty = re.sub(rf"^\.subckt {subckt}\b", f".subckt {subckt}_fault", block, flags=re.M | re.I)
    n = 0
    for d in devices:
        def halve(mm):
            return f"{mm.group(1)}w={float(mm.group(2))/2:g}u"
        new, k = re.subn(rf"^({d} .*?)w=([0-9.]+)u", halve, faulty, flags=re.M)
        if k != 1:
            raise FaultError(f"device {d} not found once in {subckt}")
        faulty, n = new, n + k
    txt = txt.replace(block, block + "\n" + faulty)
    txt, k = re.subn(rf"^({instance} .*) {subckt}\s*$", rf"\1 {subckt}_fault", txt, flags=re.M)
    if k != 1:
        raise FaultError(f"instance {instance} of {subckt} not found")
    dst.write_text(txt)
    return dst


def scale_width(src: Path, dst: Path, devices, factor: float, subckt: str = "buf50") -> Path:
    """Copy netlist `src` to `dst` with the named devices of `subckt` at `factor` x width
    (fingers kept: the per-finger width scales too)."""
    txt = src.read_text()
    m = re.search(rf"^\.subckt {subckt}\b.*?^\.ends\b", txt, re.M | re.S | re.I)
    if not m:
        raise FaultError(f"{src}: no .subckt {subckt}")
    block = m.group(0)
    for d in devices:
        block, k = re.subn(rf"^({d} .*?)w=([0-9.]+)u",
                           lambda mm: f"{mm.group(1)}w={float(mm.group(2)) * factor:g}u",
                           block, flags=re.M)
        if k != 1:
            raise FaultError(f"device {d} not found once in {subckt}")
    dst.write_text(txt.replace(m.group(0), block))
    return dst


def open_feedback(src: Path, dst: Path, instance="xff1", subckt="tspc_div2",
                  devices=("XMP1", "XMN1"), tie="vdd") -> Path:
    """Divide-by-4 fault: copy `subckt` as `<subckt>_fault` with the flip-flop's D input
    (gates of `devices`, normally its own output qb) tied to `tie` (feedback opened), and
    point one divider instance at it."""
    txt = src.read_text()
    m = re.search(rf"^\.subckt {subckt}\b.*?^\.ends\b.*?$", txt, re.M | re.S | re.I)
    if not m:
        raise FaultError(f"{src}: no .subckt {subckt}")
    block = m.group(0)
    faulty = re.sub(rf"^\.subckt {subckt}\b", f".subckt {subckt}_fault", block, flags=re.M | re.I)
    for d in devices:     # X<name> d g s b model ...: replace the gate (3rd field)
        faulty, k = re.subn(rf"^({d} \S+ )qb( )", rf"\g<1>{tie}\2", faulty, flags=re.M)
        if k != 1:
            raise FaultError(f"device {d} with gate qb not found once in {subckt}")
    txt = txt.replace(block, block + "\n" + faulty)
    txt, k = re.subn(rf"^({instance} .*) {subckt}\s*$", rf"\1 {subckt}_fault", txt, flags=re.M)
    if k != 1:
        raise FaultError(f"instance {instance} of {subckt} not found")
    dst.write_text(txt)
    return dst
