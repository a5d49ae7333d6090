# Analog test mux (`amux`, issue 6)

Brief: "an analog mux that brings Vtune, the trim DAC output and the bias to one pad".
Rows (frozen): MUX_SEL = number of nodes that the pad reads within 1 % (limit 3 of 3),
MUX_FSHIFT = ring frequency shift when the mux is switched onto a node, at the centring code
(limit 1 MHz, half a 2 MHz BLE channel).  Sizes: `MUX` in `ringvco/design.py`; schematic
`xschem/amux.sch`/`.sym` written by `python -m ringvco.amux`; bench `ringvco/muxbench.py`;
`make mux-sim` (also a prerequisite of `make check`); test `tests/test_amux.py`.

## Which nodes, and why

All three are ports of `vco_core` already, so the core's schematic, netlist and layout
(LVS with pins) are not touched.

| select `mux_sel[1:0]` | mux input | `vco_core` node | why this node |
|---|---|---|---|
| 00 | - | off: every gate off, output tied to vss by the shunt | reset state of the register (frame 0xC7): the pad loads no node |
| 01 | in1 | `vtune` | the on-chip Vtune (after the pad and wiring), the x-axis of every tuning curve |
| 10 | in2 | `vbp` | the trim DAC output: the DAC's `iout`, shared with the V-to-I (docs/trim_register.md); it is also the gate of every ring current source, so it shows the whole bias chain's result |
| 11 | in3 | `vr` | the bias: the ring rail that the replica bias sets (the ring's supply, x = vr by the replica loop); the ring's operating point, and per corner it pairs with the frequency |

Bias node, first choice dropped: `x` (the replica reference drain, DC-clean).  Simulated
with the mux on it (tt, first bench version), the ring frequency rang from 2417 to 2654 MHz
with a ~25 ns period and was still moving by 7 MHz between two 8 ns windows after 60 ns.
`x` is an input of the replica OTA's loop, and the extra ~0.85 pF (pad, metal, board)
behind a few kilo-ohms lowers that loop's damping (the core report already names a second
pole at `x`).  `vr` carries the ring and its rail decoupling capacitor MCR, so the same load
is small against what is there, and a current drawn from it is a fraction of the whole ring
current (mA), not of the reference current (tens of uA).  `vbn` (the DAC mirror gate) would
need a new port on `vco_core` and a layout change; it was not used.

## Topology (transistors only, no ideal element)

- Three CMOS transmission gates, one per node, from the node to the common output `aout`:
  NMOS 1.0/0.3 um, PMOS 2.0/0.3 um.
- An NMOS shunt, 0.5/0.3 um, from `aout` to vss, on only in the off state.
- A static CMOS decoder of `s1 s0` = `mux_sel[1:0]` from the trim register (rtl/trimreg.v,
  bits 5:4): two inverters make `s0b` and `s1b`; then `en1b` = NAND(s0, s1b),
  `en2b` = NAND(s0b, s1), `en3b` = NAND(s0, s1) drive the PMOS gates, and inverters make
  `en1..3` for the NMOS gates; `off` = NOR(s0, s1) drives the shunt.  Logic devices are
  0.5/1.0 um at L = 0.13 um, all on the core's 1.2 V supply.
- `aout` goes to the `padres` pin of the kit's `sg13g2_IOPadAnalog`, which is the core side
  of the pad's secondary protection (rppd 2/1 um and two diodes), so the thin-oxide gates'
  drains do not face the pad directly.

Sizing logic: the pad is read at DC by a meter, so Ron only needs to be small against the
meter and the pad leakage (and small enough to settle in microseconds).  The sensitive
quantity is the current the mux takes from `vbp`, because every picoampere there is scaled
by the ring's current gain.  So the gates use L = 0.3 um (less subthreshold leakage than at
0.13 um) and modest widths.  The PMOS is twice the NMOS because every node sits at 0.57-0.92 V,
where the PMOS carries most of the conduction.

## Hand analysis (before simulation)

Assumed square-law parameters (textbook values for a 130 nm process, not extracted):
mu_n Cox = 280 uA/V2, mu_p Cox = 75 uA/V2, Vtn = 0.50 V and |Vtp| = 0.45 V, both including
the body effect at these node voltages.  Node voltages at the tt centring point are
Vtune 0.717 V, vbp 0.761 V and vr 0.855 V (from `make sim`'s centring point).

*Ron* (triode, Vds ~ 0): G = beta_n (VDD - V - Vtn) + beta_p (V - |Vtp|), with
beta_n = 280 u x 1/0.3 = 0.93 mA/V2 and beta_p = 75 u x 2/0.3 = 0.50 mA/V2.  At tt, the
NMOS is off at all three nodes (VDD - V - Vtn < 0), so the PMOS alone gives
**7.5 kohm (Vtune), 6.4 kohm (vbp), 4.9 kohm (vr)**.  At ss (1.08 V, nodes 0.57/0.65/0.92 V; the NMOS
adds 9 uS at Vtune, same parameters) it gives 14.5/10.3/4.3 kohm.

*Read error*: the pad reads V - Ron x I_pad, where I_pad is the meter current
V/10 Gohm (~80 pA) plus the pad's junction leakage plus the shunt's off-leakage (0.5/0.3 um
NMOS, Vgs = 0, ~0.1 nA at 27 C, growing about 30 x at 125 C).  The worst case is
~3 nA x 16 kohm = 50 uV, which is **< 0.01 % of the node**.  The 1 % limit is met by a
factor of about 100 even with a 10 Mohm meter (76 nA x 7.5 kohm = 0.6 mV = 0.08 %).  So MUX_SEL
is 3 of 3 at every corner, and the row cannot fail on Ron; it fails only on a broken path.

*Frequency shift (DC).* A current dI taken from `vbp` adds to the DAC and V-to-I sink.  The
replica (MREF) then carries I_ref + dI, and the ring carries 16 (I_ref + dI).  With the
ring's measured f ~ I^a (a = d ln f / d ln IDD at the centring code from the tuning curves:
0.79 / 0.74 / 0.80 at tt / ss / ff), the shift is

    df = a f dI / I_ref,    I_ref ~ IDD / 17 = 44 / 46 / 42 uA (tt / ss / ff)

that is, +45 kHz per nA taken from `vbp` at tt (a current pushed in lowers f).  Switching
from off to `vbp` changes dI by I_on - I_off.  When off, `aout` is at 0 V, and the off gate
leaks from `vbp` to it.  When on, the node supplies the meter and the pad leakage.
- Meter 10 Gohm: 76 pA, so **+3.4 kHz**.
- At ss (125 C) the pad's junction leakage from IOVDD dominates at a few nA, so a shift of
  about **-0.1 to -0.2 MHz**.
- With a **10 Mohm** meter, 76 nA gives **+3.4 MHz: over the limit**.  The measurement plan
  must use the meter's high-impedance DC mode (>= 10 Gohm; bench DMMs offer it on the
  0.1-10 V ranges).  The readings themselves stay within 0.1 % with either meter.

Selecting `vr` or `vtune` also shifts f, though neither node feeds `vbp` directly.  Their
pad voltage raises `aout` from 0 V to near `vbp`, and that removes `vbp`'s off-leakage into
`aout`.  A current drawn from `vr` itself is divided by the ring current (0.7 mA), which is
16 times less sensitive.  `vtune` is an ideal source in the bench (in silicon, a source
resistance R_s would add Kvco x R_s x dI: 1.5 GHz/V x 1 kohm x 1 nA = 1.5 Hz).

*Charge injection (transient only, no DC shift).* When a gate turns on, its PMOS channel
charge 2 x 0.3 um2 x ~10 fF/um2 x (V - |Vtp|) ~ 2 fC goes about half into the node.  On
`vbp` (~1.2 pF of ring-source gates) that is ~1 mV for a few ns, a kick of about
2 dV/Vov ~ 1 % in ring current.  **Charge sharing** with the pad is far larger.  From the
off state `aout` is at 0 V, so turning the gate on must charge 0.85 pF (pad, metal, board)
to 0.76 V: 0.65 pC, i.e. 500 x the injected charge, through Ron, drawn from the node at up to
V/Ron ~ 0.1 mA, which is 2-3 x I_ref.  For ~Ron x C = 5 ns `vbp` is pulled hard and the ring
frequency jumps by tens of percent.  With a meter cable (100 pF) this lasts microseconds.
So switching the mux disturbs the ring, and it must be done with the loop open or the
disturbance accepted.  The steady state is unaffected (MUX_FSHIFT is a DC figure).  This
transient was **not simulated** with the core (the settling runs use ideal node sources).

*Settling into the pad load*: tau = Ron x C_pad, with C_pad ~ 0.85 pF (pad 0.23 + metal 0.1
+ board 0.5).  At tt that is 6.4 kohm x 0.85 pF = 5.4 ns, and 1 % takes 4.6 tau ~ 25 ns.
With the 100 pF cable tau = 0.64 us and 1 % takes ~3 us.

## Bench (`ringvco/muxbench.py`)

- The core is the real `vco_core` netlist at the centring point of each corner (code and
  Vtune from `build/bench_detail.json`, written by `make sim`).  Its phases carry the core
  benches' loads.  The mux inputs connect through 0 V ammeters.
- Pad: the kit's `sg13g2_IOPadAnalog` netlist, by reference from
  `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi` (never copied), with the
  kit's hv-MOS and diode corner models and IOVDD 3.3 / 3.0 / 3.6 V at tt / ss / ff.  On `pad`
  the bench adds 0.1 pF of estimated pad metal (the kit's bond-pad model is an empty
  placeholder), then a 1 nH bond wire, 0.5 pF of board, and the meter.  The meter is 10 Gohm
  (a bench DMM in high-Z mode) with 100 pF of cable.  The meter and everything past the
  pad exist in the bench only.
- Per corner: one run with the mux off and one per node.  Each runs 60 ns at a 5 ps step from
  the DC operating point, with the ring started by the core benches' kick.  The frequency
  comes from the differential phase p1-n1 in 44-52 ns and in 52-60 ns, and the two must agree
  within 2e-4, or the run raises.  Node and pad voltages are means over 52-60 ns, and the pad
  reading is the meter node.
  - MUX_SEL counts the nodes with |pad/node - 1| <= 1 %.
  - MUX_FSHIFT = max |f_on - f_off|.
  - The runs with the ring leave out the cable capacitor.  At DC it draws no current, and
    through Ron it would need microseconds of ring simulation to settle.
- Mux alone (nodes from ideal sources at the off-run voltages):
  - Ron: 1 uA pulled from `aout` at each select, as a DC operating point.
  - Settling: time from the select edge until the meter reading stays within 1 % of the node,
    into the pad load alone and with the cable.
  - The pad load here is the kit pad's small-signal capacitance at `padres`, measured by an
    AC run of the kit netlist at each node's voltage (pad, metal and board included).  With
    the kit pad netlist itself, ngspice's time step collapsed to ~0.2 ps as soon as the pad
    moved through kilo-ohms, and a 20 ns run did not finish in 5 minutes.
- Every failure raises `MuxBenchError` or `SimError` with the reason, and no row is
  written: a ring that does not oscillate, an unsettled frequency, a missing or unparsable
  ngspice output, or a non-finite value.

## Results (schematic, `make mux-sim`)

Corner conditions are from `spec/corners.csv`: tt 27 C, 1.20 V; ss 125 C, 1.08 V; ff -40 C,
1.32 V.  The centring point comes from `make sim`: code 3 / 5 / 1, Vtune 0.7165 / 0.5702 /
0.6125 V, f_off 2471.24 / 2469.51 / 2462.44 MHz.  The meter is 10 Gohm, on the kit pad plus
board.

| corner | node | node V | pad reads V | error | Ron (sim) | df on - off | I from node, on | I from node, off |
|---|---|---|---|---|---|---|---|---|
| tt | vtune | 0.71650 | 0.71650 | -0.0002 % | 4.99 kohm | -0.005 MHz | +284 pA | +113 pA |
| tt | vbp | 0.76055 | 0.76054 | -0.0003 % | 5.01 kohm | **+0.018 MHz** | +375 pA | +109 pA |
| tt | vr | 0.85522 | 0.85522 | -0.0000 % | 4.20 kohm | -0.004 MHz | +43 pA | +88 pA |
| ss | vtune | 0.57020 | 0.57021 | +0.0023 % | 8.25 kohm | -0.046 MHz | -1529 pA | +1239 pA |
| ss | vbp | 0.64507 | 0.64509 | +0.0031 % | 8.69 kohm | **-0.127 MHz** | -2200 pA | +1344 pA |
| ss | vr | 0.92023 | 0.92024 | +0.0007 % | 4.29 kohm | -0.038 MHz | -1125 pA | +1708 pA |
| ff | vtune | 0.61250 | 0.61250 | +0.0000 % | 1.95 kohm | -0.001 MHz | -75 pA | +12 pA |
| ff | vbp | 0.90191 | 0.90191 | -0.0000 % | 2.87 kohm | +0.002 MHz | +68 pA | +9 pA |
| ff | vr | 0.78920 | 0.78920 | -0.0000 % | 2.68 kohm | **+0.004 MHz** | +122 pA | -16 pA |

A positive current is drawn from the node into the mux; a negative one is pushed into the
node (at ss, by the pad's junction leakage from IOVDD).

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| MUX_SEL (nodes within 1 %) | 3 | 3 | 3 | 3 |
| MUX_FSHIFT (worst, MHz) | 0.018 | 0.127 | 0.004 | <= 1 |

Every row passes (`reports/spec_check.md`).  The worst read error is 0.003 %
(ss, vbp), and the worst shift is 0.13 MHz (ss, vbp), a margin of 0.87 MHz.

*Resolution of the frequency shift.*  In every run the frequency still moves between the
two 8 ns windows: by 0.006-0.012 MHz at tt and ff, and by up to 0.033 MHz at ss, where the
off and vbp runs drift with opposite signs.  The shifts therefore carry an uncertainty of
about +-0.01 MHz at tt/ff and +-0.06 MHz at ss.  That is far inside the 1 MHz limit, but the
tt and ff values (a few kHz) are at the resolution, not above it.

Settling (mux alone, select switched 00 -> node; meter reading within 1 % of the node):

| corner | vtune | vbp | vr | with the 100 pF meter cable (vtune / vbp / vr) |
|---|---|---|---|---|
| tt | 17.8 ns | 18.4 ns | 17.3 ns | 2.06 / 2.13 / 1.99 us |
| ss | 29.6 ns | 32.4 ns | 20.7 ns | 3.36 / 3.69 / 2.35 us |
| ff | 7.1 ns | 10.6 ns | 9.6 ns | 0.83 / 1.24 / 1.11 us |

Pad capacitance at `padres` (kit netlist, AC at 1 MHz; pad, secondary protection, 0.1 pF
metal and 0.5 pF board): 0.857 / 0.871 / 0.846 pF at tt / ss / ff (mean over the three node
voltages; it varies by less than 0.003 pF with the voltage).  The pad alone, without the
0.6 pF of metal and board, is therefore about 0.25 pF.

Run time on the shared 8-core machine (load average ~24 from other work): `make mux-sim`
took 14 min 52 s.  Each 60 ns ring run took 100-390 s at that load, and each Ron/settling
run about 4 minutes.  The timing on an idle 2-core CI machine was not measured.

## Hand vs simulation

| quantity (tt unless named) | hand | sim | difference | why |
|---|---|---|---|---|
| Ron at vtune 0.717 V | 7.5 kohm | 4.99 kohm | hand +50 % | the square law puts the NMOS at zero (VDD - V - Vtn = -0.02 V), but it conducts in moderate inversion. The PMOS |Vt| at L = 0.3 um is lower than the assumed 0.45 V (halo implant, the reverse short-channel effect the core report saw at L = 1 um) |
| Ron at vbp 0.761 V | 6.4 kohm | 5.01 kohm | hand +28 % | same |
| Ron at vr 0.855 V | 4.9 kohm | 4.20 kohm | hand +17 % | the PMOS is well on and the square law fits |
| Ron ss at vtune 0.570 V | 14.5 kohm | 8.25 kohm | hand +76 % | at 125 C the thresholds fall by ~0.1 V (about -1 mV/K), which the assumed room-temperature Vt misses; the overdrive is only 0.12 V, so that is a large relative error |
| Ron ss at vr 0.920 V | 4.3 kohm | 4.29 kohm | 0 % | large overdrive |
| read error, worst | < 0.01 % | 0.003 % (ss, vbp) | - | both far inside 1 % |
| leakage at ss (pad, 125 C) | "a few nA" (not computed: no diode parameters taken by hand) | -1.1 to -2.2 nA pushed in | - | the pad's DCP diode (pad to IOVDD, 2.1-2.5 V reverse at ss) |
| df per nA at vbp | +45 kHz/nA | - | - | a f / I_ref with a = 0.79 and I_ref = IDD/17 |
| df tt, vbp, from the simulated currents (+267 pA at vbp, -52 pA at vr) | +0.012 MHz | +0.018 MHz | hand -33 % | a difference of 6 kHz, at the +-0.01 MHz resolution above |
| df ss, vbp (-3.54 nA at vbp, -1.73 nA at vr) | -0.146 MHz | -0.127 MHz | hand +15 % | |
| df ss, vtune (-1.43 nA at vbp: aout rises, so vbp's off-leakage into it stops) | -0.061 MHz | -0.046 MHz | hand +34 % | 15 kHz, inside the +-0.06 MHz resolution at ss |
| df ss, vr (-1.43 nA at vbp, -2.83 nA at vr) | -0.064 MHz | -0.038 MHz | hand +67 % | 26 kHz, inside the resolution |
| df with a 10 Gohm meter alone (tt, vbp: 76 pA) | +3.4 kHz | - | - | the meter is not the main term; leakage changes are |
| settling into the pad, tt | 25 ns | 18 ns | hand +39 % | the hand figure used the hand Ron (+28 %); with the simulated 5.0 kohm, 4.6 x 5.0 k x 0.86 pF = 20 ns |
| settling with the cable, tt | ~3 us | 2.1 us | hand +40 % | same Ron; 4.6 x 5.0 k x 101 pF = 2.3 us |

The hand sensitivity df = a f dI / I_ref uses two approximations.  First, I_ref = IDD/17
overestimates I_ref, because IDD also feeds the reference, the OTAs and the V-to-I.  Second,
a comes from IDD, not from the ring current.  Both are within the stated resolution.  The
mechanism is confirmed by the currents, though: the frequency follows the change of the
current taken from `vbp`, not the meter current.  The leakage from vbp into the grounded
`aout` in the off state stops when any node is selected, and the pad's junction leakage
takes its place.  **The off state, not the meter, sets the shift.**  If the output were
parked near mid-rail when off (instead of at vss), `vbp`'s off-leakage would be smaller,
and so would the shift.  With 0.87 MHz of margin this was not done.

## Planted fault (`tests/test_amux.py`)

Made at test time on a copy of the real xschem netlist (`tests/faults/netlist.py`,
`stuck_shunt`; the copy's first line says that it is a deliberate test bug).  The decoder's
`off` line is opened at the output shunt XMSH and its gate tied to vdd, so the shunt (`aout`
to vss) is on at every select and divides each node against the selected gate's Ron.  The
case has a control: the same copy made by the same maker with `apply=False` (the netlist
unedited under a TEST CONTROL first line).  Both run through the same bench (the CI form at
tt: the off run and the three on runs, without the Ron/settling runs) and the same checker
call on MUX_SEL, side by side.

Result at tt (`pytest tests/test_amux.py`):

| node | test bug: node V | pad reads V | error | control: node V | pad reads V | error |
|---|---|---|---|---|---|---|
| vtune | 0.6862 | 0.3388 | -50.6 % | 0.6862 | 0.6862 | -0.0002 % |
| vbp | 0.6426 | 0.3250 | -49.4 % | 0.7612 | 0.7612 | -0.0003 % |
| vr | 0.8138 | 0.3862 | -52.5 % | 0.8532 | 0.8532 | -0.0000 % |

The test bug gives MUX_SEL = 0 of 3, and the checker FAILs it; the control gives 3 of 3, and
the checker PASSes it.  The shunt (0.5/0.3 um, fully on) draws 0.10-0.11 mA from each
selected node (the ammeters), which pulls `vbp` down by 0.12 V; with `vbp` selected the ring
then runs 2409 MHz faster than in the off run.  Every run measures the ring's frequency
(`muxbench.measure_core`), so a fault that stopped the ring would end the bench with a
MuxBenchError instead of a MUX_SEL row; in this one the ring settles in every run.

An open transmission-gate enable (channel 2 stuck off) was the first planted fault.  With
select 10 the shunt is off too, so the pad floats on picoamperes.  The kit pad netlist then
stalled ngspice's time step, and the run had not finished after 12 minutes, so that fault
was replaced.  It would fail MUX_SEL too, but the test could not afford it.

Both cases run only at tt and skip the Ron/settling runs, to stay within the CI budget: 8
runs of 60 ns of the core.  `pytest tests/test_amux.py` took 103 s on 4 cores of the shared
8-core machine (load average ~6): the 8 ngspice runs at once, ~95 s each, ~48 s of CPU each.
On a 2-core CI machine that is about 4 run-lengths, an estimate of ~190 s (not timed there);
the test bug alone without its control was 2 run-lengths (3 on runs before the off run was
part of every run, 4 runs now).

## Layout and extracted mux (`make mux-pex`)

Layout: `ringvco/amuxlayout.py`, 40.9 x 21.9 um with its guard ring, kit DRC (no density)
and Magic DRC clean, kit LVS clean with W/L/ng, guard ring tied to vss (docs/layout.md,
"amux"; picture `docs/layout_amux.png`; tests `tests/test_layout_amux.py`).

`make mux-pex` extracts it through `ringvco/pex.py` (flattened Magic RC as for buf50/div4:
33 MOS, 302 R, 154 C, 0.158 pF in all, ports in the schematic's order) and runs the same
bench (`ringvco/muxbench.py --dut build/pex/amux_rc.spice --source pex`, the real core at
its centring point, kit pad) -> `build/results/amux_pex.csv`, held by `make check`
(`MUX_PEX_CHECK`).  Run time 17 min (bench 1007 s) on 2 cores of the shared machine; the
schematic bench, rerun in the same session, took 754 s and reproduced the table above.
Extracted capacitance on the mux's nets (sum of every C on the net, Magic): in1 15.1 fF,
in2 (vbp) 16.1 fF, in3 (vr) 16.1 fF, aout 26.6 fF; the decoder nets 7-21 fF.  They are small against the pad (0.85 pF) and the nodes' own
capacitance (vbp ~1.2 pF of ring-source gates).

Both rows PASS on the extracted layout at every CI corner (`reports/spec_check.md`, source pex: 6 passed):

| corner (T, VDD) | MUX_SEL schematic / extracted | worst read error schematic / extracted | MUX_FSHIFT schematic / extracted (limit 1 MHz) | Ron at vbp schematic / extracted | settle into pad, vbp, schematic / extracted |
|---|---|---|---|---|---|
| tt (27 C, 1.20 V) | 3 / 3 | -0.0003 % / -0.0002 % | 0.018 / 0.009 MHz (vbp) | 5.01 / 5.01 kohm | 18.4 / 19.3 ns |
| ss (125 C, 1.08 V) | 3 / 3 | +0.0031 % / +0.0036 % | 0.127 / 0.143 MHz (vbp) | 8.69 / 8.69 kohm | 32.4 / 33.9 ns |
| ff (-40 C, 1.32 V) | 3 / 3 | 0.0000 % / 0.0000 % | 0.0035 (vr) / 0.0090 (vbp) MHz | 2.87 / 2.87 kohm | 10.6 / 11.1 ns |

Per-node shifts (extracted; schematic in brackets), MHz: tt vtune -0.0048 (-0.0049), vbp
+0.0093 (+0.0176), vr -0.0062 (-0.0036); ss -0.0448 (-0.0457), -0.1431 (-0.1272), -0.0399
(-0.0384); ff -0.0007 (-0.0008), +0.0090 (+0.0015), +0.0023 (+0.0035).  The differences
(at most 0.016 MHz, ss vbp) are inside the stated resolution of the shift (+-0.01 MHz at
tt/ff, +-0.06 MHz at ss), so the layout changes no figure that this bench can resolve.
The extracted mux settles 0.4-1.4 ns slower into the pad (its wiring capacitance on aout
and the inputs); Ron is unchanged within 0.01 kohm.  The currents the nodes supply change by
a few hundred pA at most (e.g. ss vbp on: -2.50 nA extracted, -2.20 nA schematic; tt vr on:
-188 pA, +43 pA), probably because the extracted junction areas of the transmission gates' drains and
sources differ from the pre-layout estimate, and at these levels leakage sets the currents.

## Not done / limits

- The mux is laid out and extracted as a cell; its wiring to the core's nodes and to the
  pad in the tile is not drawn yet (no tile), so that wire's capacitance and leakage are not
  in the extracted figures.
- Only the CI corners (tt, ss, ff) were run.
- The switching transient with the real core (charge sharing with the pad, above) is hand
  analysis only.
- Vtune is an ideal source in the bench.
- The pad load in the settling runs is the kit pad's small-signal capacitance, not its
  netlist (reason above).  The DC runs use the kit netlist.
- The 1 % read-back is held against the node's mean over 8 ns.  `vr` carries the ring's
  ripple, and the pad reads its average.
- The measurement plan must specify a meter in high-impedance mode (>= 10 Gohm) for `vbp`.
  A 10 Mohm meter on `vbp` would shift the ring by about 3 MHz (hand figure, not simulated).
