# 50-ohm output buffer (`buf50`, issue 6)

Brief: at least 200 mVpp into external 50 ohm at the divided frequency (2440/4 = 610 MHz),
pad capacitance included (BUF_SWING), from at most 6 mA (BUF_IDD).  Sizes: `BUF` in
`ringvco/design.py`; schematic `xschem/buf50.sch` written by `python -m ringvco.buf50`;
bench `ringvco/bufbench.py`; `make buf-sim`; test `tests/test_buf50.py`.

## Topology and why

Input (divide-by-4 output, CMOS 0..VDD) -> inverter 2/4 um -> inverter 8/16 um (x4) ->
output inverter 32/64 um (x4, 8/16 fingers, L = 0.13 um) -> series rppd resistor R_S
(w 4 um, l 0.5 um, ~50 ohm) -> pad (`sg13g2_IOPadAnalog`, pin `pad`).  This is a
**source-terminated CMOS driver**, meant for the lab's AC-coupled 50-ohm input (scope or
spectrum analyser).

* Swing: the output is a voltage divider R_L/(R_L + R_out) of VDD with
  R_out = R_S + R_on.  Using VDD instead of a switched current gives a wide swing for
  little current: with R_out ~ 75 ohm, about 0.4 VDD at the load.
* Current: when AC coupled, the load takes +-VDD/2 / (R_out + R_L) for half a period
  each.  Only the high half draws from VDD, so the mean is VDD/2 / (R_out + R_L) / 2.
  An open-drain NMOS current switch into a double-terminated line needs I x 25 ohm, so
  8 mA for 200 mVpp, which is over budget.  Into a single external termination it needs
  4 mA for 200 mV, but it also needs a termination supply at the instrument.
* The rppd R_S sets most of R_out, and it varies less over PVT than R_on.  It also puts
  resistance between the pad's ESD and the output drains.

## Hand analysis (tt, VDD 1.2 V, 27 C)

R_on comes from one DC operating point of the kit models with 50 ohm to VDD/2
(a one-off ngspice deck at tt, not committed: input static, output loaded by 50 ohm to VDD/2): R_S = 49.9 ohm (260 ohm/sq x 0.125 sq + heads),
R_on,p = 35 ohm, R_on,n = 22 ohm.

| quantity | hand | sim (tt) |
|---|---|---|
| high level at load: 0.6 V x 50/(50+49.9+35) | +222 mV | |
| low level at load: 0.6 V x 50/(50+49.9+22) | -246 mV | |
| swing | **468 mVpp** | **472 mVpp** |
| I high half: 0.6 V/135 ohm = 4.44 mA, x 1/2 | 2.22 mA | |
| + C V f: ~0.2 pF pre-driver/gate x 1.2 V x 610 MHz; pad 0.33 pF x 0.47 V x 610 MHz | +0.15 + 0.1 mA | |
| IDD | **~2.5 mA** | **2.39 mA** |

Rise time against pad C: the pad node sees C_pad + C_metal = 0.23 + 0.1 pF through
R_out ~ 80 ohm, so tau ~ 26 ps.  Behind the bond wire, 0.5 pF sees 50 || 80 = 31 ohm,
so tau ~ 15 ps.  10-90 % takes ~60 ps, far less than the 820 ps half period, so the
swing reaches its plateau and pad C costs no swing at 610 MHz.  The wire and package
(1 nH, 0.5 pF; sqrt(L/C) = 45 ohm, f0 ~ 7 GHz) are damped by ~31 to 80 ohm (Q ~ 1):
little ringing.  The peak-to-peak includes whatever overshoot there is.  The pad C
would start to cost swing only near f ~ 1/(2 pi 80 ohm 0.33 pF) ~ 6 GHz.

Corners: ss (125 C, 1.08 V) raises R_on and lowers VDD, giving a hand estimate of
~0.9 x 1.08/1.2 x 468 ~ 380 mVpp (sim 371).

## Pad capacitance: number and source

No number is copied from a datasheet.  The bench **includes the kit's own pad netlist**
by reference: `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi`, subckt
`sg13g2_IOPadAnalog`, which holds the Clamp_N20N0D/Clamp_P20N0D hv-MOS clamps, the
DCN/DCP diodes and the secondary protection, with the kit hv-MOS and diode corner models.
Its small-signal capacitance, from an AC run of that netlist at 610 MHz (tt, IOVDD 3.3 V),
is **0.232 pF at 0 V, 0.229 pF at 0.6 V and 0.229 pF at 1.2 V** on `pad`.  The Liberty
file (`lib/sg13g2_io_typ_1p2V_3p3V_25C.lib`) gives no capacitance for `pad` of the
analog pad, only max_capacitance 500 pF.  It gives 15 pF for `padres`, which looks like
a placeholder; `padres` is not used here.  The kit's bond-pad model
(`libs.tech/ngspice/models/sg13g2_bondpad.lib`) is an empty placeholder, so the bench
adds an **estimated** 0.1 pF for pad metal.  The bond wire (1 nH), board/package
(0.5 pF) and load (50 ohm to VDD/2) are in the bench only.  The 50 ohm to VDD/2 is the
steady-state Thevenin equivalent of the AC-coupled 50-ohm input at 50 % duty.

## Simulated results (schematic, `make buf-sim`)

| corner | T | VDD | IOVDD (bench) | swing mVpp | IDD mA |
|---|---|---|---|---|---|
| tt | 27 C | 1.20 V | 3.3 V | 471.6 | 2.39 |
| ss | 125 C | 1.08 V | 3.0 V | 370.9 | 1.80 |
| ff | -40 C | 1.32 V | 3.6 V | 570.8 | 3.00 |

Limits are >= 200 mVpp and <= 6 mA, so all pass with margins of +171 mVpp and +3.0 mA at
worst.  Each run simulates 10 periods with a 2 ps step and measures the last 4.  The
swing of the period before the window must match within 2 %, and every corner settles
exactly.  Each corner takes ~7 s; `make buf-sim` takes ~17 s on 2 cores.
`pytest tests/test_buf50.py` (three bench runs at tt, two at a time) took 22 s on 4 cores of
the shared 8-core machine.

## Planted fault

The output inverter (XMNO and XMPO) is narrowed at test time on a copy of the netlist
(`tests/faults/netlist.py`, `scale_width`; the copy's first line says that it is a deliberate
test bug):

| width | tt mVpp | ss mVpp | ff mVpp |
|---|---|---|---|
| 1 (nominal) | 472 | 371 | 571 |
| 1/2 | 371 | 261 | 474 |
| 1/4 | 240 | **150** | 346 |
| 1/8 | **133** | **78** | 214 |

**Half width does not fail BUF_SWING.**  R_S ~ 50 ohm dominates R_out, so doubling R_on
raises R_out only from ~75 to ~130 ohm.  That margin is deliberate: it is what lets ss
pass with +171 mV.  Quarter width fails only at ss.  The test therefore asserts that
half width PASSES (recorded) and that **1/8 width at tt FAILS** BUF_SWING (133 mVpp).
The 1/8-width case has a control: the same copy made by the same maker with `apply=False`
(the netlist unedited under a TEST CONTROL first line), run through the same bench and checker
call at tt, which must PASS (472 mVpp).

## Extracted layout (PEX)

`make buf-pex` (or `python -m ringvco.pex sim buf50`) runs a Magic RC extraction of the layout
(docs/layout.md, "buf50"). It extracts a flattened copy with `extract do resistance; extract
all; ext2sim labels on; ext2sim; extresist all; ext2spice lvs; ext2spice cthresh 0 rthresh
0; ext2spice extresist on; ext2spice`, through the same `ringvco.pex` as the core (docs/pex.md:
extresist's duplicate distributed capacitances are dropped). The result goes to
`build/pex/buf50_rc.spice`: 31 devices, 383 R, 21 C, 69 fF in all (the first run, before the
duplicate copies were dropped, had 204 C and 127 fF and gave the same swing within 0.2 mVpp). The extraction takes under
1 s. The pins are put back in the schematic's order (in out vdd vss). The MOS lines carry
the extracted as/ad/ps/pd, which the kit model uses instead of its own estimate. The rppd
line has w/l only, and the model adds its own head and parasitic terms (`postsim=0`).

The same bench (`ringvco.bufbench --dut build/pex/buf50_rc.spice --source pex`) runs at
tt/ss/ff. Its rows go to `build/results/buf50_pex.csv` with source `pex`. `make buf-pex`
then holds them against the table (`ringvco.check --source pex --blocks buf50`: 6 passed).

| corner | swing schematic | swing pex | change | IDD schematic | IDD pex |
|---|---|---|---|---|---|
| tt | 471.6 mVpp | 460.2 mVpp | -2.4 % | 2.39 mA | 2.38 mA |
| ss | 370.9 mVpp | 362.8 mVpp | -2.2 % | 1.80 mA | 1.78 mA |
| ff | 570.8 mVpp | 551.9 mVpp | -3.3 % | 3.00 mA | 2.99 mA |

Both rows still pass with the extracted layout: the worst swing margin is 163 mVpp (ss, limit
200) and IDD is unchanged (limit 6 mA). The swing loss fits the wiring resistance in series with
R_out ~ 85 ohm: about 2-3 ohm (1.5-2.5 % of 135 ohm) on the d bus, the rail and the resistor head pads, plus
the extracted drain capacitance. Every corner settled (previous-period swing within 2 %).
The 3 runs took ~38 s, in parallel on a loaded machine. The PEX bench is not in CI.

## Not done / limits

* Layout, LVS and PEX are done (docs/layout.md, "buf50"; above); `make check` holds the `pex`
  rows of `build/results/buf50_pex.csv` too.
* Only the 3 CI corners were run.  sf/fs are possible (the bench maps them to hv mos_sf/fs
  and dio_tt) but were not run.
* The input is the kit's sg13g2_inv_1 as a stand-in for the divider's driver, not the
  real divider.
* IOVDD per corner (3.0/3.3/3.6 V) only biases the pad's ESD junctions, and its effect on
  C is small.
* The bench has no supply/ground bond-wire inductance.  With ~4.4 mA switched in ~60 ps,
  the real VDD/VSS bounce through their own bond wires will lower the swing somewhat;
  on-chip decoupling is not sized yet.
* The bench does not check duty-cycle distortion at the load, or the output
  reflection coefficient.
