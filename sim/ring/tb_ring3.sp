* tb_ring3.sp: bench of the revision-3 ring (subcircuit ring3) alone.  Every stage's tail gate
* is driven by one ideal voltage vbp (a bench element: the bias of core revision 3, step 2, is
* not part of this bench); every phase carries the divider-input load on its own supply vddl.
*
* Run by hand from a folder that holds the kit's .spiceinit and a run.inc:
*     cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
*     cp <repo>/sim/ring/run_example.inc run.inc        (or write your own, see below)
*     ngspice -b <repo>/sim/ring/tb_ring3.sp            -> ring.txt
* run.inc holds everything that changes from run to run (ringvco.ringbench writes one per run;
* sim/ring/run_example.inc is the one for tt, schematic netlist, vbp 0.6 V, supply ramp):
*   - the kit corner sections (.lib cornerMOSlv.lib mos_tt, or mos_tt_mismatch with a seed),
*     resistor and capacitor sections and .temp
*   - .include of the ring netlist: build/netlist/ring3.spice (xschem) or build/pex/ring3_rc.spice
*     (Magic RC extraction), subcircuit ring3 vbp p1 p2 p3 p4 n1 n2 n3 n4 vr1 vr2 vr3 vr4 vdd vss
*   - .param vdd vbp vdd0 tramp seed tstep tstop: the supply ramps from vdd0 to vdd in tramp
*     (vdd0 = 0: start from a plain supply ramp), seed > 0 draws the kit's mismatch (setseed)
*   - the divider-input load on every phase (XLN<k>/XLP<k>, ringvco.design.PHASE_LOAD)
*   - the start state as .ic lines: none (ramp), every phase at vdd/3 (even mode), p_k = n_k with
*     the stages alternately at 0 and vdd (common-mode oscillation), or p1 0 / n1 0.7 vdd (kick)
* ring.txt columns: time, d1 = v(p1)-v(n1), iring = the ring's supply current (the four tails),
* the eight phases and the four stage rails.
.include run.inc
.csparam seed={seed}
.csparam tstep={tstep}
.csparam tstop={tstop}
XR vbp p1 p2 p3 p4 n1 n2 n3 n4 vr1 vr2 vr3 vr4 vdd 0 ring3
VDD vdd 0 pwl(0 {vdd0} {tramp} {vdd})
VB vbp 0 {vbp}
VDDL vddl 0 {vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
setseed $&seed
reset
tran $&tstep $&tstop
let d1 = v(p1) - v(n1)
let iring = -i(vdd)
linearize
wrdata ring.txt d1 iring v(p1) v(p2) v(p3) v(p4) v(n1) v(n2) v(n3) v(n4) v(vr1) v(vr2) v(vr3) v(vr4)
.endc
.end
