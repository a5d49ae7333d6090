"""Device parameters extracted from the kit models with small ngspice runs, per corner.

For each corner (devices, temperature, supply from spec/corners.csv) one deck runs, for a
reference nmos and pmos (W = 1 um, L = the ring's CORE["L"], ng = 1, pre_layout = 1 as in schematics):
  * DC Id(Vgs) at |Vds| = VDD   -> saturation current, gm, alpha-power fit Id = K (Vgs-Vt)^a
  * DC Id(Vgs) at |Vds| = 50 mV -> threshold by maximum-gm linear extrapolation
  * AC at 1 GHz, |Vgs| = |Vds| = VDD/2 -> gate capacitance Cgg per um of width
  * AC at 1 GHz, Vgs = 0, |Vds| = VDD/2 -> drain capacitance Cdd per um of width
  * DC Id(Vgs) of a 4/1 um nmos at Vds = VDD/2 (the reference's long device: its threshold is
    far lower than at L = 0.13 um, the halo-implant reverse short-channel effect)
Mismatch coefficients (A_VT, A_beta) are read from the kit's sg13g2_moslv_mismatch.lib.
Results are cached in build/devices/<corner>_L<L>.json.
"""
from __future__ import annotations

import json
import re
from dataclasses import asdict, dataclass

import numpy as np

from . import corners as C
from . import env
from .ngspice import CONTROL_HEAD, SimError, read_wrdata, run_many
from .design import CORE
from .paths import BUILD

DEV_DIR = BUILD / "devices"
W_REF, L_REF = 1.0, CORE["L"]  # um: the ring inverters' channel length (design.CORE)
F_AC = 1e9


@dataclass
class Device:
    kind: str            # 'n' or 'p'
    vt: float            # V, |Vt| from max-gm extrapolation at |Vds| = 50 mV
    idsat: float         # A/um at |Vgs| = |Vds| = VDD
    k_alpha: float       # A/um/V^a : Id = k (|Vgs|-Vt)^a (W = 1 um)
    alpha: float
    cgg: float           # F/um at mid-swing
    cdd: float           # F/um, off device, drain at VDD/2
    gm_id_mid: float     # 1/V, gm/Id at |Vgs| = VDD/2, |Vds| = VDD
    lam: float           # 1/V, channel-length modulation at |Vgs| = VDD/2 from Id(VDD) vs Id(VDD/2), L = 0.13 um
    vgs: list            # |Vgs| grid of the saturation sweep
    ids: list            # A/um on that grid

    def id_sat(self, vgs: float, w_um: float = 1.0) -> float:
        """Saturation current from the extracted curve (interpolated), width w_um."""
        return float(np.interp(vgs, self.vgs, self.ids)) * w_um

    def gm(self, vgs: float, w_um: float = 1.0) -> float:
        return float(np.interp(vgs, self.vgs, np.gradient(self.ids, self.vgs))) * w_um


def _deck(c: C.Corner) -> str:
    v = c.vdd
    return f"""* device extraction, corner {c.name}
{c.lib_lines()}
VDN dn 0 {v}
VGN gn 0 dc {v/2} ac 1
XMN dn gn 0 0 sg13_lv_nmos w={W_REF}u l={L_REF}u ng=1 m=1
VDP dp 0 {-v}
VGP gp 0 dc {-v/2} ac 1
XMP dp gp 0 0 sg13_lv_pmos w={W_REF}u l={L_REF}u ng=1 m=1
VDN2 dn2 0 dc {v/2} ac 0
VGN2 gn2 0 0
XMN2 dn2 gn2 0 0 sg13_lv_nmos w={W_REF}u l={L_REF}u ng=1 m=1
VDL dl 0 {v/2}
VGL gl 0 0
XML dl gl 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
VDP2 dp2 0 dc {-v/2} ac 0
VGP2 gp2 0 0
XMP2 dp2 gp2 0 0 sg13_lv_pmos w={W_REF}u l={L_REF}u ng=1 m=1
.control
{CONTROL_HEAD}
op
ac lin 1 {F_AC} {F_AC}
let cggn = -imag(i(vgn))/(2*pi*{F_AC})
let cggp = -imag(i(vgp))/(2*pi*{F_AC})
wrdata cgg.txt cggn cggp
alter vdn2 ac = 1
alter vdp2 ac = 1
ac lin 1 {F_AC} {F_AC}
let cddn = -imag(i(vdn2))/(2*pi*{F_AC})
let cddp = -imag(i(vdp2))/(2*pi*{F_AC})
wrdata cdd.txt cddn cddp
dc vgn 0 {v} 0.005
wrdata nsat.txt -i(vdn)
alter vdn dc = {v/2}
dc vgn 0 {v} 0.005
wrdata nhalf.txt -i(vdn)
alter vdn dc = 0.05
dc vgn 0 {v} 0.005
wrdata nlin.txt -i(vdn)
dc vgl 0 {v} 0.005
wrdata nlong.txt -i(vdl)
dc vgp 0 {-v} -0.005
wrdata psat.txt i(vdp)
alter vdp dc = {-v/2}
dc vgp 0 {-v} -0.005
wrdata phalf.txt i(vdp)
alter vdp dc = -0.05
dc vgp 0 {-v} -0.005
wrdata plin.txt i(vdp)
.endc
.end
"""


def _vt_maxgm(vg, idl, vds=0.05):
    gm = np.gradient(idl, vg)
    i = int(np.argmax(gm))
    return float(vg[i] - idl[i] / gm[i] - vds / 2)


def _extract(kind, d, vdd) -> Device:
    sat = read_wrdata(d / f"{kind}sat.txt")
    lin = read_wrdata(d / f"{kind}lin.txt")
    vg = np.abs(list(sat.values())[0])
    ids = np.abs(list(sat.values())[1])
    idl = np.abs(list(lin.values())[1])
    vt = _vt_maxgm(vg, idl)
    m = (vg > vt + 0.15)
    if m.sum() < 5:
        raise SimError(f"device {kind}: too few points above Vt={vt:.3f} V for the alpha fit")
    alpha, lnk = np.polyfit(np.log(vg[m] - vt), np.log(ids[m]), 1)
    cgg = abs(float(list(read_wrdata(d / "cgg.txt").values())[1 if kind == "n" else 2][0]))
    cdd = abs(float(list(read_wrdata(d / "cdd.txt").values())[1 if kind == "n" else 2][0]))
    gm = np.gradient(ids, vg)
    j = int(np.argmin(abs(vg - vdd / 2)))
    idh = np.abs(list(read_wrdata(d / f"{kind}half.txt").values())[1])
    lam = float((ids[j] / idh[j] - 1) / (vdd / 2))
    dev = Device(kind, vt, float(ids[-1]) / W_REF, float(np.exp(lnk)) / W_REF, float(alpha),
                 cgg / W_REF, cdd / W_REF, float(gm[j] / ids[j]), lam, vg.tolist(),
                 (ids / W_REF).tolist())
    for k, val in asdict(dev).items():
        if isinstance(val, float) and not np.isfinite(val):
            raise SimError(f"device {kind}: extracted {k} is not finite")
    return dev


def extract(corner_names=None, force=False) -> dict[str, dict[str, Device]]:
    """Return {corner: {'n': Device, 'p': Device}}, running ngspice where not cached."""
    allc = C.load()
    corner_names = corner_names or list(allc)
    DEV_DIR.mkdir(parents=True, exist_ok=True)
    todo = [n for n in corner_names if force or not (DEV_DIR / f"{n}_L{L_REF:g}.json").is_file()]
    outs = ("cgg.txt", "cdd.txt", "nsat.txt", "nlin.txt", "psat.txt", "plin.txt", "nhalf.txt", "phalf.txt", "nlong.txt")
    if todo:
        dirs = run_many([(_deck(allc[n]), f"devices_{n}", outs) for n in todo], label="devices")
        for n in todo:
            devs = {k: asdict(_extract(k, dirs[f"devices_{n}"], allc[n].vdd)) for k in ("n", "p")}
            lg = read_wrdata(dirs[f"devices_{n}"] / "nlong.txt")
            devs["n_long"] = {"vgs": np.abs(list(lg.values())[0]).tolist(),
                              "ids": np.abs(list(lg.values())[1]).tolist()}
            (DEV_DIR / f"{n}_L{L_REF:g}.json").write_text(json.dumps(devs))
    res = {}
    for n in corner_names:
        raw = json.loads((DEV_DIR / f"{n}_L{L_REF:g}.json").read_text())
        res[n] = {k: (Device(**v) if k in ("n", "p") else v) for k, v in raw.items()}
    return res


def mismatch_coefficients() -> dict[str, dict[str, float]]:
    """A_VT [V.um], A_beta [1.um] and dW/dL sigmas from the kit's mismatch library."""
    f = env.kit_dir() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    txt = f.read_text()
    out = {}
    for k in ("nmos", "pmos"):
        get = lambda p: float(re.search(rf"sg13g2_lv_{k}_{p}_mm\s*=\s*([0-9.eE+-]+)", txt).group(1))
        out[k[0]] = {"avt": get("delvto"), "abeta": get("factuo"), "dw": get("dw"), "dl": get("dl")}
    return out


if __name__ == "__main__":
    for cn, devs in extract(force=True).items():
        for k, d in devs.items():
            print(f"{cn} {k}: Vt={d.vt:.3f} V Idsat={d.idsat*1e6:.0f} uA/um alpha={d.alpha:.2f} "
                  f"Cgg={d.cgg*1e15:.2f} fF/um Cdd={d.cdd*1e15:.2f} fF/um gm/Id(VDD/2)={d.gm_id_mid:.1f} lambda={d.lam:.2f}/V")
    print(mismatch_coefficients())


def sheet_resistance(section: str, kind: str = "rppd") -> float:
    """Sheet resistance (ohm/sq) of a resistor type in a cornerRES.lib section."""
    f = env.kit_dir() / "libs.tech" / "ngspice" / "models" / "cornerRES.lib"
    txt = f.read_text()
    m = re.search(rf"\.LIB {section}\b(.*?)\.ENDL", txt, re.S | re.I)
    if not m:
        raise SimError(f"cornerRES.lib has no section {section}")
    v = re.search(rf"rsh_{kind}\s*=\s*([0-9.eE+-]+)", m.group(1))
    return float(v.group(1))
