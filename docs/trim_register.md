# Serial trim register (issue 6, register part)

Brief, requirement 5: "a serial trim register in Verilog, synthesised with Yosys onto
sg13g2_stdcell". Spec row `REG_FUNC` (frozen; limit [1, 1]).

| file | what |
|---|---|
| `rtl/trimreg.v` | the register (one module, `trimreg`) |
| `rtl/tb_trimreg.v` | self-checking bench, used unchanged for RTL, synthesised and routed netlists |
| `digital/trimreg/config.mk`, `constraint.sdc`, `pdn.tcl`, `cdl.tcl` | OpenROAD-flow-scripts macro set-up, timing constraints, power grid, LVS netlist writer |
| `ringvco/trimreg.py` | runs every step, parses every verdict, records run times, writes `REG_FUNC` |
| `tests/test_trimreg.py` | pytest: benches, planted faults and their controls, checker read-back |
| `tests/faults/` | the fault makers (test code, not the product): `verilog.py` (RTL and gate-level copies), `netlist.py` (CDL copies), `gds.py` (GDS copies) |
| `ringvco/glspice.py`, `ringvco/mixbench.py`, `tests/test_mixbench.py` | gate-level netlist -> SPICE subcircuit of kit cells (by reference); mixed bench register + core + mux at transistor level (`make mix-sim`, `make mix-short`), section "Mixed bench" |

## Interface

| pin | dir | meaning |
|---|---|---|
| `rst_n` | in | asynchronous reset, active low: shift register, shadow and `sdo` go to the reset frame |
| `sclk` | in | serial clock (idle low), up to 10 MHz as constrained (STA fmax ~19.8 MHz with the SDC's I/O budgets) |
| `sen` | in | 1 = shift; its falling edge is the load strobe |
| `sdi` | in | serial data, MSB first, sampled on the rising `sclk` |
| `sdo` | out | `sr[7]`, re-timed on the falling `sclk` (daisy chain, readback) |
| `trim[3:0]` | out | to the trim DAC switch gates `b3..b0` of `vco_core` |
| `mux_sel[1:0]` | out | analog test mux select |
| `div4_en` | out | divide-by-4 enable |
| `buf_en` | out | 50-ohm output buffer enable |

All outputs come from the shadow register only, so they change only at the load strobe
(or at reset), never while a frame is shifted. The bench fails on any output change at
another time.

## Bit map (8-bit frame, shifted MSB first)

| bit | field | values | reset |
|---|---|---|---|
| 7 | `buf_en` | 1 = 50-ohm buffer on | 1 |
| 6 | `div4_en` | 1 = divide-by-4 on | 1 |
| 5:4 | `mux_sel` | 00 off (pad isolated), 01 Vtune, 10 trim DAC output, 11 bias | 00 |
| 3:0 | `trim` | binary coarse trim code 0-15 | 0111 (7) |

Reset frame `0xC7`: the part oscillates at trim code 7 (the short-form centring code at tt,
`docs/core_design.md`) and drives its output pad without ever being programmed; the mux is
off so the test pad loads no node.

Trim polarity (from `ringvco/cells.py`, `trimdac`): `trim[b]` drives the gate of the NMOS
series switch `MSW<b>` of the leg with 2^b unit mirrors, so `trim[b] = 1` turns the leg on.
A higher code gives more DAC current, more ring current and a higher frequency (about
105 MHz per code, core report). The register's `trim[b]` connects to `vco_core` pin `b<b>`
directly, no inversion. Both are in the 1.2 V core domain.

Mux select: the trim DAC output is the net `vbp` in `vco_core` (the DAC's `iout`, shared with
the V-to-I). Code 11 brings out the ring rail `vr` as the bias; the decoding into switch enables is
in the analog mux (`docs/amux.md`); the register only holds the two bits.

## Protocol

```
rst_n  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
sen    ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____ <- falling edge: shadow <= sr
sclk   ______/‾\__/‾\__/‾\__/‾\__/‾\__/‾\__/‾\__/‾\__________
sdi         < b7 >< b6 >< b5 >< b4 >< b3 >< b2 >< b1 >< b0 >
```

- Write: `sen = 1`, eight rising `sclk` edges with `sdi` = bits 7..0, then `sen = 0`
  (with `sclk` low). More than eight bits: the last eight count.
- Daisy chain: `sdo` of one register to `sdi` of the next; shift 8 x N bits, one strobe.
- Readback: with `sen = 0`, one `sclk` pulse copies the shadow into the shift register;
  then shift eight bits with `sen = 1`: `sdo` gives the shadow MSB first (the eight bits
  shifted in at the same time are the new frame, loaded at the next strobe; shift the read
  value back in to leave the register unchanged).
- A `sen` pulse without `sclk` reloads the shift register's content (after a readback or a
  write it equals the shadow: no change).

## What the bench proves (`rtl/tb_trimreg.v`, 354 checks)

Reset values (outputs and `sdo`); 29 written frames (fixed patterns, walking one, 16
pseudo-random) with the outputs checked held after every bit and updated after the strobe;
the `sdo` stream of every frame equals the previous shift content (daisy chain); a 12-bit
frame keeps its last 8 bits; `sclk` with `sen = 0` leaves the outputs alone; readback of the
shadow on `sdo`; `sen` pulse without clock; asynchronous reset in the middle of a frame
(no clock needed) and a clean frame afterwards; any output change outside a strobe or reset
is an error.

## Flow and results (2026-12-16)

| step | make target | tool | result | run time |
|---|---|---|---|---|
| RTL simulation | `rtl-sim` | Icarus Verilog 13.0 | PASS, 354 checks | 0.1 s |
| synthesis | `synth` | Yosys 0.69, kit `sg13g2_stdcell_typ_1p20V_25C.lib` | 52 cells, 1092 um2 (17 `dfrbpq_1`) | 0.3 s |
| gate-level simulation | `gl-sim` | Icarus + kit `sg13g2_stdcell.v`, `sg13g2_udp.v` | PASS, 354 checks (synthesised netlist) | 0.1 s |
| routed-netlist simulation | `reg-gl-routed` (after `reg-pnr`, a verification gate of `make gates`) | Icarus, the same bench on `6_final.v` | PASS, 354 checks; fails when the routed netlist is missing | 0.1 s |
| REG_FUNC | `reg-func`, `reg-check` | `ringvco.check` | `REG_FUNC = 1`, PASS against [1, 1] | 0.4 s |
| place and route | `reg-pnr` | OpenROAD-flow-scripts (`$FLOW_HOME`, ihp-sg13g2 platform) | 55 x 55 um macro, 53 % utilisation, setup/hold met (worst setup slack 29.6 ns at 10 MHz), 0 routing DRC, 0 antenna | 56-82 s |
| DRC | `reg-drc` | kit `run_drc.py`, main + extra ("maximal") rules and antenna, density off | 0 violations | 20-30 s |
| LVS | `reg-lvs` | kit `run_lvs.py --run_mode=deep` against the routed netlist (write_cdl, decaps and fillers included) + kit CDL | PASS (netlists match), port order PASS (13 signal ports in DEF order = the RTL ports, then VSS VDD) | 4-11 s |

Run times on 2 cores (affinity set to two CPUs for PnR, DRC and LVS), wall clock, the
range of two runs; each step appends its time to `build/treg/timings.csv`.
`pytest tests/test_trimreg.py`: 20 tests, 235-263 s (two runs) on cores 2-3 of a shared
machine (2026-12-17), most of it the two DRC runs of the planted Metal1 fault and its control
(92-112 s each there; the same deck took 20-30 s on 2 cores on the 2026-12-16 runs); the seven
LVS runs of the damage cases, two at a time, took 47 s. Its DRC/LVS tests need the
routed macro (and the LVS cases the gate CDL of `make reg-lvs`) and fail, naming
`make reg-pnr` / `make reg-lvs`, when they are missing; nothing is skipped.

CI: `make test` runs the register's gates in order: `reg-func` (RTL, synthesis, gate level on
the synthesised netlist), then the verification gates `reg-drc`, `reg-lvs` and
`reg-gl-routed` (the bench on the routed netlist), each after `reg-pnr` (OpenROAD and
`$FLOW_HOME` are needed: the set-up check names them when missing), then pytest.

## Planted faults (made by the tests on copies, never committed)

Every planted fault is a copy of a real input (the RTL, a netlist, the gate's CDL, the routed
GDS) made at test time by a maker in `tests/faults/`, never a switch of the product
(`ringvco/`, Makefile). The copy says what it is: its first line (a `//` or `*` comment), or
for a GDS its library name, reads `DELIBERATE TEST BUG ...: <what changes>`. Every bug has a
control: the same copy made by the same maker with `apply=False` (same file and cell names,
the fault site located, nothing edited, header `TEST CONTROL ...`), run through the same gate;
the control must pass and the bug must fail. Copies and run directories are written under
`build/treg/faults/`.

| fault | maker | gate | bug must | control |
|---|---|---|---|---|
| latch strobe ignored: shadow register clocked by `sclk` instead of the falling `sen` | `verilog.replace_once` on `rtl/trimreg.v` | RTL bench | FAIL (outputs move while shifting) | passes the bench |
| crossed wires: D inputs of the first two flip-flops with different D nets swapped in the synthesised netlist | `verilog.crossed_d` | gate-level bench | FAIL | passes the bench |
| short: the first `sg13g2_inv_1` instance's output Y tied to VSS in the CDL | `netlist.tie_pin` | `trimreg.lvs` | FAIL (netlists do not match; "2 net(s) not matched" in `trimreg`) | passes |
| one device 5 nm wider: W of the first m=1 device of an instantiated standard-cell master (today `MN0` of `sg13g2_a21oi_1`, 0.74 -> 0.745 um) | `netlist.size_step(.., "w")` | `trimreg.lvs` | FAIL, verdict names "differs in W" with both values | one control for both size cases (`size_step`, `apply=False`): passes |
| one device 5 nm longer: L of the same device, 0.13 -> 0.135 um | `netlist.size_step(.., "l")` | `trimreg.lvs` | FAIL, verdict names "differs in L" | (as above) |
| two ports swapped in the `.SUBCKT trimreg` line (`buf_en`, `div4_en`, positions 1 and 2) | `netlist.swap_ports` | `trimreg.lvs` | FAIL by the port-order check only (the kit compare passes it) | passes |
| sub-minimum Metal1: a 0.10 um Metal1 square, no Metal1 within 0.5 um, at (0.3, 0.3) um | `gds.metal1_square` (klayout.db) | `trimreg.drc` (full deck + antenna) | FAIL (3 markers: M1.a, M1.d) | passes |

The LVS cases are copies of the gate's CDL (`build/treg/lvs/trimreg.cdl`, written by
`make reg-lvs`); the sized device is taken from a master that `.SUBCKT trimreg` instantiates
(the CDL also holds kit masters that the macro does not instantiate; a device changed there
is in no instance of the macro). The seven LVS copies (four bugs: W, L, swap, short; three
controls: size, swap, short) are made; the three controls are one circuit (the CDL unedited
under three header lines), so the LVS gate runs five times, side by side (`JOBS` at a time),
each run in its own run directory. The planted Metal1 fault and its control run side by side
too, with the kit DRC deck at `--mp=1` (`ringvco/verify.py` `DRC_MP`).

Inputs that are missing: `trimreg.lvs` fails by name, before the deck runs, on a missing or
empty (0-byte) GDS or CDL and on a CDL without `.SUBCKT trimreg`; the tests hold a 0-byte CDL,
a CDL with another subcircuit only, and a missing GDS to that.

### What the register LVS checks (`make reg-lvs`, `trimreg.lvs`)

1. The kit deck `run_lvs.py --run_mode=deep` (GDS against the CDL); its verdict is the
   `Outcome` line of its log. When that says FAIL, the verdict gets the device/pin report of
   the kit's LVS database (`<GDS name up to the first dot>.lvsdb` in the run directory, read
   by `verify.lvsdb_mismatches`): each device pair that differs, with W and L on both
   sides, unmatched pins, and the count of unmatched nets per circuit (the first 8 items).
2. The port order. KLayout matches the top cell's pins by name, so two ports swapped in the
   `.SUBCKT trimreg` line pass the kit compare, while every instance of the macro would be
   wired to the wrong pins. The CDL's port order is held against the routed layout: the
   expected order is the signal pins (`USE SIGNAL`) of the PINS section of `6_final.def` in
   DEF order, followed by `VSS VDD` (on the built files the DEF lists buf_en, div4_en,
   mux_sel[0], mux_sel[1], rst_n, sclk, sdi, sdo, sen, trim[0..3], and OpenROAD's
   `write_cdl` writes these in the same order, then `VSS VDD`); and the set of DEF signal
   pins must equal the ports of module `trimreg` in `rtl/trimreg.v` (buses expanded to
   name[i]). Any difference fails LVS, naming the ports and their positions
   (`position 1: CDL div4_en, layout buf_en; ...`). A missing DEF or RTL file fails by name.

The verdict line names both, for example
`PASS lvs: PASS (netlists match).; port order PASS (13 signal ports in DEF order = the RTL
ports, then VSS VDD)`.

## Spec row REG_FUNC

`make reg-func` writes `build/results/treg.csv` in the checker's format
(`id,corner,source,value` = `REG_FUNC,-,schematic,1`), 1 only when the RTL and the
gate-level benches both pass. `make reg-check` holds it against the table:
`python -m ringvco.check --source schematic --blocks treg --results build/results/treg.csv`.
The core benches write `build/results/schematic.csv` on their own; the register's row is
kept in its own file so neither overwrites the other.

## Kit views by reference, and where the flow deviates

- Synthesis and gate-level simulation read the kit's liberty and Verilog models from
  `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell`; the ORFS run is pointed at the kit's tech
  LEF, cell LEF, liberty (typ/slow/fast), GDS and CDL by `config.mk`. Nothing of the kit
  or of ORFS is copied into the repository.
- The ORFS platform's own copies of those files differ from the kit's (for example the
  tech LEF's Metal5 pitch and TopMetal via rules, liberty revision 0.1.3 vs 0.1.4); the kit's
  are used. The platform scripts (track definitions, tap cells, RC settings) are ORFS's.
- The platform's default power grid (TopMetal rings, 75.6 um strap pitch) does not fit a
  50 um macro; `digital/trimreg/pdn.tcl` uses Metal1 rails and TopMetal1 straps (the macro's
  VDD/VSS pins) at 25 um pitch, no ring.
- ORFS synthesises the RTL again with its own Yosys script (it buffers the clocks and
  resizes); the routed netlist `6_final.v` therefore differs from `build/treg/trimreg_syn.v`.
  Both pass the same bench (`make gl-sim` after `make reg-pnr`).
- Pin placement is ORFS's automatic one; fix it (`IO_CONSTRAINTS`) when the tile floorplan
  is known.

## Mixed bench: register drives the core trim

Open item of the periphery issue ("Level and interface"): the register's outputs drive the
core's trim switches and the mux. This bench shows it at transistor level.
`ringvco/glspice.py` converts the gate-level netlist into a SPICE subcircuit of kit cells.
`ringvco/mixbench.py` is the bench. `make mix-sim` runs the full form at tt/ss/ff;
`make mix-short` and `tests/test_mixbench.py` run the CI form.

### What is simulated

- **Register.** `build/treg/trimreg_syn.v` (`make synth`: 52 cells, 17 `sg13g2_dfrbpq_1`)
  becomes `build/mix/<tag>_trimreg_gl.spice`: one `X` line per cell, with the pin order read
  from the kit's `.subckt` lines and the cells' VDD/VSS on the subcircuit's `vdd`/`vss`. The
  deck `.include`s the kit's
  `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` by its path;
  nothing of it is copied. A cell the kit does not define, a missing pin or an unconnected
  input is a named error (checked in the test with a renamed cell). The kit's cell netlist
  loads and works in ngspice with the PSP103 OSDI models through the kit's `.spiceinit` and
  `cornerMOSlv.lib`, as every other bench does. Check: `python -m ringvco.mixbench --check-load`
  runs the register alone at tt. It outputs code 7 after reset and code 8 after the CI frame
  (56 s).
- **Routed netlist.** The converter also takes the routed `6_final.v`: `--netlist routed`,
  `make mix-sim MIX_NETLIST=routed` (named explicitly; a missing routed netlist is an
  error). That netlist is ORFS's own synthesis: 76 cells with clock buffers, its
  ports in another order (so the bench connects the register by port name), and three clock-tree
  load cells with open outputs (allowed only on output pins, from the kit liberty's
  directions).
  - The CI form on it (tt, window 17-22 ns after the strobe) gave code 8 at 2994.98 MHz,
    +0.29 % against the curve. The synthesised netlist gave 2994.90 MHz in the same window.
    The planted crossing gave -29.5 % (FAIL). The ngspice run took 156 s against 104-113 s.
  - The results below use the synthesised netlist (`make mix-sim`'s default,
    `MIX_NETLIST=syn`).
- **Core.** `vco_core` (`build/netlist/vco_core.spice`). Its b0..b3 are the register's
  trim[0..3], with no inversion, through 0 V ammeters in the bench. The phase loads are those
  of the core benches.
- **Mux.** The analog mux (`ringvco.amux`): its s0/s1 are the register's mux_sel[0]/[1], its
  inputs are Vtune/vbp/vr, and its output goes to a 10 Gohm meter. There is no pad model here;
  `make mux-sim` has the pad.
- **Bench sources (ideal).** Core VDD; the register's own VDDD at the same voltage, a separate
  source; the mux supply; Vtune = 0.6 V; rst_n, sen, sclk and sdi as PWL with 100 ps edges.
- **Sequence.**
  - The DC operating point is taken with rst_n low, so the reset frame 0xC7 gives trim code 7.
    The ring gets the core benches' kick, and rst_n is released.
  - Each frame: sen rises; 8 sclk pulses with sdi MSB first, sdi changing on the falling sclk;
    sen falls with sclk low (the strobe).
  - Full form: code 7 measured at 20-25 ns, then frame 0xD3 (code 3, mux 01 = Vtune), then 0xEC
    (code 12, mux 10 = vbp). sclk is 250 MHz, the frequency is measured 35-40 ns after each
    strobe, and the step is 5 ps (the core benches' step).
  - Short (CI) form: frame 0xC8 (code 8) is shifted at sclk 1 GHz while the ring starts. 7 -> 8
    flips all four trim bits with the smallest frequency step, so the bias settles soonest.
    The frequency is measured 13-18 ns after the strobe, with a 10 ps step.
- **sclk speed.** The constraint is 10 MHz. At 10 MHz one frame is 800 ns: about 65 min
  per frame per corner at the full form's measured 4.9 s per simulated ns (tt). Running the bench at 25x (full) and 100x (short) is
  possible because every register path is flop -> one gate -> flop, sdi has half a period of
  set-up and sen has 2 ns (full) or 0.5 ns (short) either side of the burst. The bench checks
  that the timing held: after every strobe it reads the register's trim and mux_sel outputs
  (v > VDD/2), and they must be the frame shifted in. They are, at tt, ss and ff. Timing at
  10 MHz is still OpenROAD's STA (above); this bench has no register wiring parasitics.
- **Measure.** `ringvco.measure.frequency` on v(p1) - v(n1), as in the core benches, over the
  last 5 ns of each segment. The two halves of that window must agree within 0.3 % (the
  tuning bench's settling limit).
  - While sen = 1: the frequency in consecutive 2 ns windows must stay within 0.2 % of the
    frequency before the frame. This is the shadow register's promise. 0.2 % is about 1/6 of
    the smallest trim step next to the codes the full form uses (1.26 %, ss, code 12 -> 13).
  - Also while sen = 1: every trim line must stay within 5 % of VDD of its rail.
  - The mux output must read the selected node within 1 %, or 0 V when the mux is off; select 3 (vr) is not probed by the bench, so a frame selecting it fails by name.
- **Reference.** The core's own tuning-curve bench (`benches.deck_tune`: ideal b0..b3,
  Vtune 0.3 -> 0.6 -> 0.9 V in 20 ns steps) at the same code, Vtune and corner. The source is
  `build/bench_detail.json` from `make sim` on the same netlist (5 ps), or the same bench run at the
  mixed bench's step (`--ref run`).

### Hand check first: what the tuning curves predict (Vtune 0.6 V, `make sim` 2026-12-16)

| code | tt (27 C, 1.20 V) | ss (125 C, 1.08 V) | ff (-40 C, 1.32 V) |
|---|---|---|---|
| 3 | 2395.1 MHz | 2261.5 MHz | 2723.4 MHz |
| 7 (reset) | 2875.1 MHz | 2641.0 MHz | 3238.2 MHz |
| 8 (CI form) | 2986.3 MHz | 2713.8 MHz | 3361.4 MHz |
| 12 | 3399.1 MHz | 2925.0 MHz | 3831.1 MHz |
| one code step either side of these codes | 2.8-5.8 % | 1.3-5.3 % | 2.9-5.2 % |
| smallest code step, codes 0-15 | 2.5 % | 0.95 % (codes 14-15) | 2.65 % |

If the register works and the wiring is right, the mixed bench should land on these values
within the tuning bench's own settling error. A wrong bit moves the frequency by at least one
code step, and the planted crossing (trim[0] <-> trim[3]) moves it by several: code 12 reads
as 5, code 8 as 1.

### Results (full form, `make mix-sim`, synthesised netlist, 2026-12-16)

| corner | code | f, mixed bench | f, tuning-curve bench | difference | settled (window halves) | while sen = 1: f / worst trim line |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.20 V | 7 (reset) | 2886.83 MHz | 2875.13 MHz | +11.70 MHz (+0.41 %) | 0.017 % | - |
| | 3 (mux 01) | 2404.06 MHz | 2395.13 MHz | +8.94 MHz (+0.37 %) | 0.008 % | 0.041 % / 44.5 mV |
| | 12 (mux 10) | 3411.06 MHz | 3399.15 MHz | +11.91 MHz (+0.35 %) | 0.009 % | 0.018 % / 45.5 mV |
| ss, 125 C, 1.08 V | 7 (reset) | 2654.29 MHz | 2641.03 MHz | +13.27 MHz (+0.50 %) | 0.011 % | - |
| | 3 (mux 01) | 2276.77 MHz | 2261.49 MHz | +15.28 MHz (+0.68 %) | 0.017 % | 0.040 % / 44.0 mV |
| | 12 (mux 10) | 2933.15 MHz | 2925.00 MHz | +8.15 MHz (+0.28 %) | 0.013 % | 0.050 % / 44.5 mV |
| ff, -40 C, 1.32 V | 7 (reset) | 3245.77 MHz | 3238.17 MHz | +7.60 MHz (+0.23 %) | 0.008 % | - |
| | 3 (mux 01) | 2729.98 MHz | 2723.42 MHz | +6.55 MHz (+0.24 %) | 0.002 % | 0.014 % / 45.6 mV |
| | 12 (mux 10) | 3839.02 MHz | 3831.07 MHz | +7.95 MHz (+0.21 %) | 0.002 % | 0.004 % / 47.1 mV |

What the results show:

- **Codes and mux.** At every corner the register's outputs read the shifted-in code, and
  mux_sel the shifted-in select. The mux output read Vtune (0.6000 V) after the first frame
  and vbp after the second (0.728 / 0.611 / 0.866 V at tt / ss / ff). The ring moved to the
  band the tuning curves give for each code: every difference is +0.2 to +0.7 %, while one
  code step is 1.3-5.8 %.
- **The difference is the tuning bench's, not the register's.** Two runs show it.
  - Control run (`--control`, part of `make mix-sim`): the same deck with the register
    replaced by ideal sources on its output nets, switching 0.15 ns after each strobe. At tt it
    gives 2886.83 / 2404.07 / 3411.05 MHz. At every corner it is within 0.001 % of the
    register-driven run (ss code 12: 2933.13 against 2933.15 MHz).
  - The tuning bench reads its 0.6 V point 20 ns after a Vtune step from 0.3 V, and that point
    has not settled. The same bench with 60 ns steps (tt) reads 2875.13 -> 2885.36 -> 2885.65
    MHz for code 7 at 20 / 40 / 60 ns after the step; 2395.13 -> 2404.28 -> 2404.47 for code 3;
    3399.15 -> 3410.09 -> 3410.43 for code 12. Against the settled values the mixed bench is
    within +0.04 / -0.02 / +0.02 %. At ss the settled values (60 ns) are 2653.12 / 2277.84 /
    2932.05 MHz for codes 7 / 3 / 12: the mixed bench is within +0.04 / -0.05 / +0.04 %. At ff
    they are 3245.33 / 2730.06 / 3838.90 MHz: within +0.01 / -0.003 / +0.003 %.
  - The tuning curves of `make sim` are therefore low at this point: by 0.33-0.39 % at tt,
    0.24-0.72 % at ss and 0.20-0.24 % at ff. `docs/core_design.md` says 0.1-0.2 % at 20 ns. The core benches' 0.3 % settling
    warning compares the two halves of the last 5 ns, which differ far less than that, so it
    does not fire. That is the core benches' business and is left as it is here. It is
    reported, and the tolerance below allows for it.
- **No glitch while a frame is shifted.** With sen = 1 the ring frequency stayed within
  0.004-0.050 % of the frequency before the frame, at every corner (limit 0.2 %). That is the
  measurement's resolution over 2 ns (5-8 cycles), not a movement.
  - The worst trim-line excursion is 44-47 mV, 0.1 ns after sen rises, on trim[3]. That line
    is the Q of a shadow flip-flop (`sg13g2_dfrbpq_1`) with no output inverter. The other
    three lines come through `sg13g2_inv_1` and move 2-15 mV. The kick is the flop's clock
    (sen inverted) coupling to its output. At tt it is above 10 mV for 55 ps, on a 0.5/0.13
    switch gate sitting at 0 V, far below the switch's threshold. Limit 5 % of VDD (60 / 54 / 66 mV).
- **Settling after a strobe.** At tt the frequency overshoots by 5 % of the step (code 7 -> 3)
  and by 12 % (3 -> 12). It settles with the replica loop's time constant, about 5 ns, and is
  within 0.1 % of its final value 27-28 ns after the strobe. The measuring window (35-40 ns)
  is past that.
- **Run times** (wall, one ngspice per corner, 5 ps, 173 ns, on a machine shared with other
  work at load 9-12 on 8 cores): tt 841 / 1117 s, ss 1463 / 1086 s, ff 1532 / 929 s in two
  runs. The control runs (core and mux only) took 111-167 s. `make mix-sim` took 20 min 22 s
  wall on 3 cores: 3 corners plus 3 control runs, 48 min of CPU. Its second run reproduced
  every figure of the table. The register costs about 6.5x the core per time point. It has 52 cells
  with 682 PSP transistors (544 of them in the 17 flip-flops); the core has 88 and the bench's
  phase loads 16. Per device the cost is the same, about 20 us per time point. Alone, the
  register at 10 ps took 13 ms per time point, and KLU gave no gain (2 min 13 s against
  2 min 11 s).

![mixed bench](mixbench.png)

The plot shows the per-cycle frequency of p1 - n1 against time at tt / ss / ff. Shaded: sen
= 1, while the frame is shifted. Orange lines: the load strobes. Red: the measuring windows.
Dashed: the tuning-curve bench for the same code.

### CI form and test (`tests/test_mixbench.py`, `make mix-short`)

- **Run.** tt, reset code 7, then code 8 shifted at 1 GHz. The strobe is at 9.5 ns. The
  frequency is measured at 22.5-27.5 ns, 13-18 ns after the strobe, with a 10 ps step. The
  test also runs two copies of the same deck, made by `tests/faults/netlist.py` `cross_nets`:
  the planted fault and its control (the same copy, unedited). The reference is the tuning
  bench run at the same 10 ps step as a fourth job (`--ref run`, the CI form).
- **Measured.** Code 8: 2997.56 MHz against the tuning curve's 2986.29 MHz, +0.38 %. The window
  halves agree within 0.075 %, and the register's code reads back 8.
- **Planted fault.** A copy of the deck, headed as a deliberate test bug: trim[0] and trim[3]
  crossed between register and core (the `VW0`/`VW3` lines), so the core sees code 1. Its
  control, the copy unedited, gives the product deck's 2997.56 MHz and passes. The register still reads 8, but the
  ring runs at 2090.59 MHz (-30.0 %). FAIL by name ("f 2090.6 MHz vs tuning curve 2986.3 MHz
  (-29.99 %, limit 1 %)"; its window halves also differ by 0.43 %).
- **Tolerance `F_TOL` = 1 %** between the mixed bench and the tuning curve.
  - Known offsets:
    - The tuning bench's 0.6 V point has not settled, so the mixed bench reads high by
      +0.35-0.41 % at tt, +0.28-0.68 % at ss and +0.21-0.24 % at ff in the full form.
    - The CI form's 10 ps step against the curves' 5 ps: -0.19 %. Measured on code 12 at tt,
      where the mixed bench and the tuning bench both moved by that much.
    - The CI form's own settling tail: the frequency comes down from the strobe's overshoot.
      Against the curve, 1.5 ns windows read +0.69 % 7 ns after the strobe, +0.43 % at 14.5 ns,
      +0.31 % at 19 ns and +0.26 % at 22 ns (a run to 31.5 ns). The 5 ns window at 13-18 ns
      reads +0.38 %, and the one at 17-22 ns +0.29 %.
  - The register's own drive, against ideal sources, changes nothing measurable (0.0005 %).
  - One trim code step is at least 2.5 % at tt for any code, and 3.6-3.9 % next to code 8. So
    1 % catches any wrong bit at tt with 2.5x margin. It leaves 2.6x margin over the CI form's
    measured +0.38 %, and 1.5x over the largest known offset (ss, code 3).
  - At ss above code 12 a code step falls to 0.95-1.3 % (source headroom, `docs/core_design.md`).
    There 1 % would not resolve one LSB; the full form uses codes 3, 7 and 12.
- **Cost.** Pytest wall on 2 cores (taskset, two ngspice in parallel) was 105 s at machine
  load 9.5-10.4 on 8 cores (ngspice 103 / 104 s), and 81 s at load 8 (79 / 81 s; 160 s of CPU
  together). The netlist conversion test takes under 1 s. With the measuring window at
  17-22 ns after the strobe, the test took 111 and 119 s; the window was moved to cut that.

## Limitations (plainly)

- The gate-level simulation is functional (zero delay; Icarus ignores the kit models'
  specify blocks and prints "sorry: ifnone with an edge-sensitive path" warnings for them).
  Timing is covered by OpenROAD's STA in the flow, not by an SDF-annotated simulation.
- `sen`'s falling edge clocks the shadow register: the bench controller must keep `sclk`
  low around it (as in the protocol above). STA treats `sclk` and `sen` as asynchronous.
- DRC is run without density (a macro; density and fill are checked on the finished tile).
- Mixed bench: the register runs at sclk 250 MHz (full form) or 1 GHz (CI form), not 10 MHz,
  to keep the transistor-level runs to minutes. Its timing at 10 MHz is STA's. The register has
  no wiring parasitics and its own ideal VDDD, so supply and substrate coupling from the
  register into the ring is not simulated. The mux drives a 10 Gohm meter without the pad.
  A full-form corner takes 15-26 min (5 ps step; the register's 682 transistors cost about
  6.5x the core per time point).
