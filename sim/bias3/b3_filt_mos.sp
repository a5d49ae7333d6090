* b3_filt_mos.sp: STUDY CANDIDATE B of the revision-3 bias (noise budget, ringvco.budget3).
* Not a signed-off block: no layout, no Monte Carlo, start-up and pushing are plans only.
*
* Filtered common tail gate, MOS capacitor.  The diode MD (one 8u/0.5u finger of the ring tail,
* ratio 1:48) carries the bench's reference current at node vd; the filter is the kit's rhigh
* poly resistor (no gate, so no gate leakage of its own: 4 x 100 um x 0.5 um in series, about
* 1.3 MOhm) into vbp, with a thin-oxide PMOS capacitor MC (gate vbp, source/drain/well at vdd,
* 400 um2 of gate) beside the four ring tail gates.  MC's gate leakage and the tails' flow
* through the resistor: the DC offset vd - vbp is measured (ringvco.budget3 sim).
* Start path: the PMOS switch SB shorts the resistor while enb is low (a period counter on the
* divided ring output raises enb; not drawn, not simulated).  The 4-bit coarse trim is a binary
* current DAC in the reference or switched diode segments, before the filter (filtered: no
* noise at 1 MHz).  The tune current is the separate path b3_tune (into the rails).
* Kit devices only: sg13_lv_pmos, rhigh.
.subckt b3_filt_mos vdd vss vd vbp enb
XMD vd vd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1
XR1 vd r1 vss rhigh w=0.5e-6 l=100e-6
XR2 r1 r2 vss rhigh w=0.5e-6 l=100e-6
XR3 r2 r3 vss rhigh w=0.5e-6 l=100e-6
XR4 r3 vbp vss rhigh w=0.5e-6 l=100e-6
XSB vd enb vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMC vdd vbp vdd vdd sg13_lv_pmos w=200u l=2u ng=20 m=1
.ends b3_filt_mos
