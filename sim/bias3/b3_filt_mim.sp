* b3_filt_mim.sp: STUDY CANDIDATE C of the revision-3 bias (noise budget, ringvco.budget3).
* Not a signed-off block: no layout, no Monte Carlo, start-up and pushing are plans only.
*
* Filtered common tail gate, MIM capacitor.  As candidate B (diode MD 8u/0.5u at vd, start
* switch SB, trim before the filter, tune path b3_tune), but the capacitor is the kit's
* cap_cmim (37 um x 37 um, about 2 pF, no gate leakage; bottom plate MINUS on vdd, top plate
* PLUS on vbp) and the rhigh resistor is 12 x 100 um x 0.5 um in series (about 3.9 MOhm), so
* only the four ring tail gates leak through it.  The MIM sits between the upper metals and
* can be placed over the resistor (area plan in docs/phase_noise.md, not drawn).
* Kit devices only: sg13_lv_pmos, rhigh, cap_cmim.
.subckt b3_filt_mim vdd vss vd vbp enb
XMD vd vd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1
XR1 vd r1 vss rhigh w=0.5e-6 l=100e-6
XR2 r1 r2 vss rhigh w=0.5e-6 l=100e-6
XR3 r2 r3 vss rhigh w=0.5e-6 l=100e-6
XR4 r3 r4 vss rhigh w=0.5e-6 l=100e-6
XR5 r4 r5 vss rhigh w=0.5e-6 l=100e-6
XR6 r5 r6 vss rhigh w=0.5e-6 l=100e-6
XR7 r6 r7 vss rhigh w=0.5e-6 l=100e-6
XR8 r7 r8 vss rhigh w=0.5e-6 l=100e-6
XR9 r8 r9 vss rhigh w=0.5e-6 l=100e-6
XR10 r9 r10 vss rhigh w=0.5e-6 l=100e-6
XR11 r10 r11 vss rhigh w=0.5e-6 l=100e-6
XR12 r11 vbp vss rhigh w=0.5e-6 l=100e-6
XSB vd enb vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XC vbp vdd cap_cmim w=37e-6 l=37e-6
.ends b3_filt_mim
