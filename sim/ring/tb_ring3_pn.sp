* tb_ring3_pn.sp: transient-noise bench of the revision-3 ring (subcircuit ring3) alone, for its
* own phase-noise floor (RING_PN, ringvco.ringpn).  Same circuit as tb_ring3.sp: every stage's
* tail gate on one ideal, NOISELESS voltage vbp (a bench element), the divider-input load on
* every phase on its own supply vddl.  The ring netlist that run.inc includes is a copy of the
* extracted ring with one white current source drain-source per device finger, trrandom(2 ...)
* (ringvco.ringpn writes it; the sources are bench elements, they stand for the devices' own white
* noise; trrandom rather than trnoise because setseed fixes trrandom's draws, not trnoise's).
*
* Run by hand from a folder that holds the kit's .spiceinit and a run.inc (ringvco.ringpn writes
* one per run: ringvco.ringbench.run_inc with seed 0, i.e. no mismatch, a kick start, plus
*     .param nseed=<noise seed> tstart=<start of the record>
* ), then `ngspice -b <repo>/sim/ring/tb_ring3_pn.sp` -> ring.txt: time and the eight phases,
* from tstart to tstop at tstep (the sources' sample time NT equals tstep).
.include run.inc
.csparam nseed={nseed}
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam tstart={tstart}
XR vbp p1 p2 p3 p4 n1 n2 n3 n4 vr1 vr2 vr3 vr4 vdd 0 ring3
VDD vdd 0 pwl(0 {vdd0} {tramp} {vdd})
VB vbp 0 {vbp}
VDDL vddl 0 {vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
setseed $&nseed
reset
tran $&tstep $&tstop $&tstart
wrdata ring.txt v(p1) v(p2) v(p3) v(p4) v(n1) v(n2) v(n3) v(n4)
.endc
.end
