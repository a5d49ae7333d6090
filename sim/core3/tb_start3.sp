* tb_start3.sp: start-up bench of the revision-3 core with its start path: the ring3 netlist
* (Magic RC extraction in the gates) driven by bias3 (xschem netlist), its start sequencer start3
* (xschem netlist; the kit's standard cells by reference) clocked by the divide-by-4 div4 (xschem
* netlist) on phase p1.  div4's input buffer is the divider-input load of p1; the other seven
* phases carry the load (design.PHASE_LOAD) on vddl.  Ideal sources are bench elements: the
* supplies, en, Vtune and the trim bits.
*
* Two kinds of run (ringvco.core3start writes run.inc):
*   ramp: VDD, VDDL and the bits ramp from 0 in tr (1 ns, no kick); en rises at ten, just after.
*   even: the supplies are up from the start; en is low in the operating point (power-down: the
*         sequencer reset, SB closed, MPD holds vbp at VDD, the tails off) and every phase is
*         forced to 0 V (.ic: the even state p = n); en rises at ten.
* run.inc holds: the kit corner sections and .temp; .include of the kit's sg13g2_stdcell.spice,
* bias3, start3, div4 and ring netlists; .param vdd v0 (supply at t = 0: 0 or vdd) tr ten vtune
* f0 f1 f2 f3 (trim bits, 0 or 1) tstep tstop; the loads on p2..p4, n1..n4; the .ic line if any.
* start.txt columns: time, d1 = v(p1)-v(n1), itot = the core's supply current (bias, sequencer,
* ring; div4 and the loads are on vddl), v(vbp), v(xb.vd), v(st), v(bst), v(ck4).
.include run.inc
.csparam tstep={tstep}
.csparam tstop={tstop}
XB vtune b0 b1 b2 b3 st stb bst en vbp vr1 vr2 vr3 vr4 vdd 0 bias3
XS en ck4 st stb bst vdd 0 start3
XDIV p1 ck4 vddl 0 div4
XR vbp p1 p2 p3 p4 n1 n2 n3 n4 vr1 vr2 vr3 vr4 vdd 0 ring3
VDD vdd 0 PWL(0 {v0} {tr} {vdd})
VDDL vddl 0 PWL(0 {v0} {tr} {vdd})
VEN en 0 PWL(0 0 {ten} 0 {ten+50p} {vdd})
VT vtune 0 PWL(0 {vtune*v0/vdd} {tr} {vtune})
VB0 b0 0 PWL(0 {f0*v0} {tr} {f0*vdd})
VB1 b1 0 PWL(0 {f1*v0} {tr} {f1*vdd})
VB2 b2 0 PWL(0 {f2*v0} {tr} {f2*vdd})
VB3 b3 0 PWL(0 {f3*v0} {tr} {f3*vdd})
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
tran $&tstep $&tstop
let d1 = v(p1) - v(n1)
let itot = -i(vdd)
linearize
wrdata start.txt d1 itot v(vbp) v(xb.vd) v(st) v(bst) v(ck4)
.endc
.end
