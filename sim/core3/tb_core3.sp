* tb_core3.sp: bench of the revision-3 core: the ring3 netlist (Magic RC extraction in the
* gates) driven by the revision-3 bias bias3 (xschem netlist: reference, 4-bit trim, filter,
* tuning path).  Every phase carries the divider-input load on its own supply vddl.  Ideal
* sources are bench elements: the supply, Vtune, the trim bits, the start path held in the state
* its sequencer start3 leaves it in (en high, st and bst low, stb high: SB open, no boost; the
* start itself is sim/core3/tb_start3.sp) and, for the sensitivity runs, a DC current into the rails.
*
* Run by hand from a folder that holds the kit's .spiceinit and a run.inc:
*     cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
*     cp <repo>/sim/core3/run_example.inc run.inc       (or write your own, see below)
*     ngspice -b <repo>/sim/core3/tb_core3.sp           -> core.txt
* run.inc holds everything that changes from run to run (ringvco.core3bench writes one per run):
*   - the kit corner sections and .temp
*   - .include of the bias netlist (build/netlist/bias3.spice) and of the ring netlist
*   - .param vdd vtune b0 b1 b2 b3 (bit levels in V) irail (DC current into each rail, A)
*     tstep tstop, vddl (the divider load's and the logic inputs' supply: the corner's), dvdd and
*     tsw (a supply step of dvdd at tsw; dvdd = 0: none)
*   - the divider-input load on every phase (XLN<k>/XLP<k>, ringvco.design.PHASE_LOAD)
*   - the start state as an .ic line (a kick: p1 0, n1 0.7 vdd; start-up is issue 36's bench)
* core.txt columns: time, d1 = v(p1)-v(n1), itot = the core's supply current (bias + ring),
* v(vbp), v(xb.vd) (the diode node before the filter), the four stage rails, v(xb.xtune.nx).
.include run.inc
.csparam tstep={tstep}
.csparam tstop={tstop}
XB vtune b0 b1 b2 b3 0 en 0 en vbp vr1 vr2 vr3 vr4 vdd 0 bias3
XR vbp p1 p2 p3 p4 n1 n2 n3 n4 vr1 vr2 vr3 vr4 vdd 0 ring3
VDD vdd 0 PWL(0 {vdd} {tsw} {vdd} {tsw+20p} {vdd+dvdd})
VDDL vddl 0 {vddl}
VT vtune 0 {vtune}
VEN en 0 {vddl}
VB0 b0 0 {b0}
VB1 b1 0 {b1}
VB2 b2 0 {b2}
VB3 b3 0 {b3}
IR1 0 vr1 {irail}
IR2 0 vr2 {irail}
IR3 0 vr3 {irail}
IR4 0 vr4 {irail}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
tran $&tstep $&tstop
let d1 = v(p1) - v(n1)
let itot = -i(vdd)
linearize
wrdata core.txt d1 itot v(vbp) v(xb.vd) v(vr1) v(vr2) v(vr3) v(vr4) v(xb.xtune.nx)
.endc
.end
