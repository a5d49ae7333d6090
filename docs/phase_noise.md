# Phase noise of the ring core (schematic, transient noise)

Module `ringvco/pnbench.py` (method in its docstring), `make pn-short` (CI corners, short
form), `make pn` (full form, **not run yet**). Results: `build/results/schematic_pn.csv`
(rows `CORE_PN,<corner>,schematic,<L(1 MHz)>`) and `build/results/pn_short.json`.
Numbers below: short form, 2026-12 run, tt/ss/ff of `spec/corners.csv`, centring code and
Vtune for 2.44 GHz from `build/bench_detail.json` (`make sim`).

**Headline (core revision 2, `make pn-short` 2026-12-16, device flicker by the gate-referred
method of section 5): L(1 MHz) = -63.4 dBc/Hz at tt (27 C, 1.20 V), -63.4 at ss (125 C,
1.08 V), -64.1 at ff (-40 C, 1.32 V), 21-22 dB worse than the -85 dBc/Hz limit.** The
low-frequency noise of the ring bias voltage vbp sets it alone: vbp term -63.4 / -63.4 /
-64.1 dBc/Hz, i.e. **21.6 / 21.6 / 20.9 dB over the limit** (vbp 23 / 36 / 19 nV/rtHz white with a
pole near 30 MHz, df/dvbp -30.7 / -19.9 / -35.4 GHz/V). Everything else is near the limit:
ring-device flicker -85.9 / -86.6 / -86.5 (of which the four ring sources MSRC -86.6 / -88.4 /
-87.3; the 48 inverter and latch transistors only -94.5 / -91.5 / -94.2) and white device noise
-89.1 / -89.1 / -89.3; together -84.2 / -84.7 / -84.7 dBc/Hz, **still 0.3-0.8 dB over -85 with an
ideal bias**. The first method (stationary drain-current flicker x df/dI_DC) gave -79.1 / -80.5 /
-80.0 for the device flicker; a direct transient showed it over-predicts by about 7 dB, while
the gate-referred figure agrees within 0.8 dB (section 5). CORE_PN stays in
`ringvco.brief.PENDING`: the full form (`make pn`) has still not been run.

Earlier figures: core revision 1 (tables of sections 2-4, first method) -62.0 / -61.6 / -63.3;
revision 2 with the first method -63.3 / -63.3 / -64.0.

![L(f)](phase_noise.png)

## 1. Noise mapping (.noise -> trnoise)

- Device classes are read from `.subckt stage` of the xschem netlist (kit model, W/L/ng/m and the
  gate's role: `in` main, `sk` feed-forward, `out` latch, `vbp` the ring source MSRC). A change
  of `design.CORE` is picked up automatically.
- Bias: from a clean transient of the oscillating core, at instance x1. A switching device is
  taken at the two instants when its drain node crosses mid-level (rising and falling), with
  every terminal at its simulated voltage at that instant. In this ring the input is then close
  to a rail: one device conducts about 66-95 uA and the other is off. MSRC (its drain is the rail
  vr) is taken at the mean voltages.
- `.noise` of the drain current (drain held by a voltage source, read out with an H source).
  The stationary equivalent is the **mean of the densities at the two crossings**. The
  assumption is that the impulse sensitivity is concentrated at the node's two transitions with
  equal weight. This is the cyclostationary-to-stationary approximation. It over-injects
  while a node is held at a rail, where the sensitivity is small. The error is estimated at
  +-3 dB per source and has not been measured.
- Fit `S = S_w + K_f/f^a` on 1 kHz-1 GHz (max fit error < 0.02 dB; a = 1.00). At tt: main n 2/0.13
  2.5 pA/rtHz with flicker corner 26 MHz; main p 3/0.13 3.0 pA/rtHz with corner 68 MHz;
  MSRC 7.4 pA/rtHz with corner 3 MHz. The latch devices carry < 1 uA at the crossings.
- Mapping (ngspice `trnoise(NA NT NALPHA NAMP)`, NT = transient step 10 ps):
  `S_w = 2 NA^2 NT`, `K_f/f^a = 2 NAMP^2 NT^(1-a)/(2 pi f)^a` (a = 1: `NAMP^2/(pi f)`).
  The white part was first measured on a resistor (2.0e-17 A^2/Hz expected, 1.93-1.99e-17 A^2/Hz measured). The 1/f part
  matches Kasdin's generator (measured c = 0.29-0.33 vs 1/pi).
- **Check** (`verify_map`, `tests/test_pnbench.py`): the same biased device in a transient
  (noiseless model plus its trnoise source, 2 us, setseed 1), Welch PSD of the drain current vs
  the `.noise` density, in the bands 10-30 MHz, 30-100 MHz, 0.1-0.3 GHz, 1-3 GHz and 3-10 GHz.
  Tolerance 1 dB, applied in the bands whose own statistical spread is <= 0.35 dB
  (dof ~ 2 B T). In the map run every class was within 0.84 dB in every band. In the pytest run
  the 10-30 MHz band (sigma ~0.7 dB for 2 us) came out at -1.01 dB, so that band is only reported.
  The flicker mapping is therefore checked mainly where flicker and white noise are comparable
  (30-100 MHz), and on a resistor.
- **Seeds: trnoise's draws are not fixed.** `setseed` does not fix them in ngspice 45 (measured
  2026-12-18: a resistor with a white trnoise source, two runs of one deck with `setseed 1` gave
  two records; so did `set rndseed=1` in `.spiceinit` and `.option seed=1`, and two transients
  after `setseed 1` in one run). trnoise draws its Gaussians from a pool that ngspice's own source
  code (its Wallace generator and its start-up, read in a version older than 45) fills once at
  start-up, after seeding from the process id; that 45 does the same was not traced, only the
  behaviour was measured. `trrandom(2 NT 0 NA 0)` (a Gaussian held for NT) is drawn from the generator
  that `setseed` seeds: the same deck gave the same record byte for byte. So every transient-noise
  record of sections 1-5 (the revision-2 gate, its map check) is one unseeded draw, and a re-run
  moves its figures within their statistical spread. The revision-3 ring's gate (RING_PN, below)
  uses trrandom for its white sources.
- Bias noise: `.noise` of v(vbp) of the whole core **at its DC operating point**. That is the
  ring's even-mode equilibrium, not the oscillating state, so this is an approximation.
  Fit `(S_w + K_f/f^a)/(1+(f/f_p)^2)` on 10 kHz-3 GHz, within 2.2 dB up to 1 GHz (the fit
  reports up to 5 dB at the band edge, > 30 dB below the low-frequency level). At tt: 28 nV/rtHz
  white plus flicker, f_p = 31 MHz.

## 2. Ring bench and 3. phase-noise estimates

The core netlist is post-processed: one trnoise source drain-source per stage transistor
inside `.subckt stage`, so the four instances get independent streams. Each source has the
density of its class. Then: 20 ns settle, record, the rising mid-level crossing of each of
the 8 phases, and `ringvco.phasenoise`.

Why L(f) is split into two parts. A first run with every source (white + flicker + vbp) gave
successive periods correlated with rho1 = 0.75-0.88: the frequency noise is low-frequency
(flicker corners 25-77 MHz, vbp pole 31 MHz). The white-FM jitter conversion is then wrong (it
underestimated by about 8 dB or more). A Welch estimate needs offsets below about 10 MHz,
i.e. records of >= 4 us, about 1 h of ngspice per run on this machine. So:

- **L_white**: transient with the **white device noise only**. Periods are then nearly
  uncorrelated (rho1 = -0.09 to -0.17), so the jitter conversion `L = f0^3 sigma_T^2/df^2`
  applies; the slightly negative rho1 shows a small white-PM part, which makes this estimate
  a little pessimistic.
- **L_qs**: quasi-static FM of the slow sources, valid for f << f0:
  `L(f) = sum_x n_x (df/dx)^2 S_x(f) / (2 f^2)`. The sources x are the flicker part of each stage
  transistor (n_x = 4 stages x members of the class) and v(vbp). The sensitivities come from
  central differences of clean transients: +-4 uA DC drain-source on one device, and
  +-2 mV in series with the ring's vbp pin. (This was the first device-flicker method; since
  2026-12-16 the short form uses the gate-referred density with +-2 mV in series with one
  device's gate instead, section 5.) At tt: df/dI = -1.45 MHz/uA (n side),
  +1.46 MHz/uA (p side), -2.9 MHz/uA (MSRC); df/dvbp = -29 GHz/V.
- `L(1 MHz) = L_white (+) L_qs` (power sum).

| corner (devices, T, VDD) | f0 [GHz] | L_white(1 MHz), jitter | L_white, Welch | L_qs(1 MHz) (vbp / devices flicker) | **L(1 MHz)** | P_core [mW] | FoM [dB] | 165 - FoM |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.20 V | 2.461 | -89.0 | not resolved | -62.0 (-62.1 / -77.4) | **-62.0** | 0.865 | 130.3 | 34.7 |
| ss, 125 C, 1.08 V | 2.468 | -88.8 | not resolved | -61.7 (-61.7 / -78.0) | **-61.6** | 0.813 | 130.4 | 34.6 |
| ff, -40 C, 1.32 V | 2.457 | -89.7 | not resolved | -63.3 (-63.5 / -78.3) | **-63.3** | 0.925 | 131.5 | 33.5 |

FoM = -L(1 MHz) + 20 log(f0/1 MHz) - 10 log(P/1 mW), where P = VDD x CORE_IDD (from `make sim`).
With the white device noise alone the FoM is 157.4/157.6/157.9 dB. That is 7-8 dB from the
~165 dB ring limit, a plausible figure for a current-starved ring, and it agrees with the hand
model (the ring expression of *Jitter and phase noise in ring oscillators*, white only: -86 dBc/Hz at tt). The device flicker column sums the
six inverter classes (all 48 inverter transistors) plus the four MSRC.

**Welch method**: not available in the short form. With 245 edges per phase (100 ns), the RBW
is 230 MHz, above the 300 MHz top of the fit band. The full form (600 ns x 2 seeds, RBW
about 29 MHz, fit band 86-300 MHz) is written but was not run. Note that above the vbp pole
(31 MHz) the all-sources spectrum is no longer 1/f^2, so a Welch figure from 86-300 MHz may only
confirm the white part.

## 4. Short and full forms, linearity, uncertainty

- Noise scale K: the white-only transient was run at K = 1 and K = 3 (tt). L - 20 log K agreed
  within **0.35 dB** (tolerance 1 dB), so the run is linear at K = 1 and 3. The reported figure
  uses K = 1. Scaling buys nothing here: the numerical floor is far below the signal (a run with
  every source at zero amplitude gave sigma_T = 0.05 ps, -104 dBc/Hz equivalent, 15 dB below
  L_white). With every source at K = 10, f0 moved by 1.6 % and the result depended on the step
  (10 vs 5 ps: 1.6 dB), i.e. K = 10 is not linear.
- Uncertainty of L_white (jitter, 8 phases x 245 periods): statistical about +-0.4 dB; small
  white-PM bias pessimistic. The step (10 ps) dependence at K = 1 is **not measured** (the 5 ps
  run was stopped for time).
- Uncertainty of L_qs: vbp density at the even-mode DC point (unknown, probably a few dB);
  quasi-static sensitivity of a switching device's flicker (the DC-injection sensitivity times
  the crossing-averaged density; +-3 dB); vbp fit +-0.6 dB near 1 MHz. None of these comes close
  to the 23 dB gap to the limit.
- Short form (`make pn-short`): mapping at the op bias (no transient check), 48 sensitivity runs,
  white-only ring 100 ns at K = 1 per corner plus K = 3 at tt. **Measured 6 min 41 s wall on 3
  processes (400 s in the module), on a machine shared with about 16 other ngspice processes.
  That is over the 5 min / 2 core target**: about 10-13 min on 2 cores. Options: one-sided
  sensitivities (half the 48 runs), sensitivities only for the n side, p side and vbp (3
  classes are enough: df/dI is the same for every device on a node, as measured), t_set 15 ns.
- CI form (`make test`, LEVEL=ci, form `ci`): the short form with its 48 sensitivity runs at a
  10 ps step instead of 5 ps (central differences: the step's own frequency error is common to
  the + and - runs). Measured on 2 cores, 2026-12-16: the short form took 698 s in the module
  (mapping 488 s, of it 451 s sensitivity runs; ring runs 210 s). `tests/test_pnbench.py`
  holds the ci form's df/dv(vbp) at tt, the dominant term, against a 5 ps pair within 2 %
  (0.17 dB of L).
- The mapping test (`tests/test_pnbench.py`): one class at tt, 2 us, about 1 min.

## Not done / open

- (2026-12-16) The device-flicker method is now validated against a direct transient only at
  tt and only at 15-600 MHz offsets (section 5.3); ss/ff use the same method without a direct
  run. The white part keeps the drain-source injection (1.3-2.4 dB pessimistic vs the
  gate-referred injection, section 5.4).
- (2026-12-16) With the vbp term removed, the ring alone is -84.2 / -84.7 / -84.7 dBc/Hz
  (tt/ss/ff): the MSRC flicker (-86.6 at tt; 4.3 nV/rtHz at 1 MHz on a 144/0.2 um device) and
  the white noise (-89.1) must also come down by about 2-3 dB for margin (e.g. longer MSRC;
  not simulated).

- The full form (`make pn`) was not run, so the short form is not yet validated against a direct
  Welch measurement at a resolvable offset. Needed: one all-sources run of >= 4 us at tt,
  about 1 h per seed, with the Welch L(f) at 3-10 MHz compared with L_white (+) L_qs at the same
  offsets.
- vbp noise in the oscillating state (instead of the even-mode DC point), e.g. from the
  all-sources transient (PSD of v(vbp)).
- The 1/f^3 part below the flicker corner and L(f) above about -20 dBc/Hz at low offsets
  (10-100 kHz in the plot) are outside small-angle validity. The plot's low-offset end is
  illustrative only.
- Design consequence (for the core owner, not changed here): filter the ring's vbp (RC pole
  << 1 MHz, e.g. a series rhigh and a MOS capacitor, a 20 dB gain needs a pole at about 100 kHz)
  and/or reduce the bias-chain noise. (Revision 1, first method: "longer L on the ring
  inverters, the devices' flicker gives about -77 dBc/Hz". Superseded by section 5: the
  device flicker is -85.9 dBc/Hz at tt, set by the ring sources; the vbp term is what fails.)

## Bias-noise remedies

Study module `ringvco/pnbias.py` (run-time netlist post-processes of
`build/netlist/vco_core.spice`; `ringvco/design.py` and `cells.py` are unchanged). Results in
`build/pnb/*.json`. Unless stated otherwise: **tt, 27 C, 1.20 V**, code 7, Vtune 0.5345 V
(the `make sim` centring point). "L_bias" is the quasi-static bias part,
`L = sum_g (df/dv_g)^2 S_g(1 MHz) / (2 (1 MHz)^2)`. S_g is the `.noise` density of each
ring-source gate node at the DC point. df/dv_g comes from +-2 mV series steps in clean
transients of the same netlist.

### B1. Validation of the -62 dBc/Hz figure (task 1)

**Bench.** Only the fitted vbp noise is injected: trnoise, then an RC at f_p = 31 MHz, in series
with the ring's vbp pin, exactly as `pnbench.noisy_netlist(bias_noise=True)` does it. No device
noise. The record is 2 us after 20 ns of settling, step 10 ps, seed 1, 4918 periods
(tt, 27 C, 1.20 V, f0 = 2.460 GHz). The run took 21 min.

**Method.** The instantaneous frequency is taken once per period and averaged over the 8
phases. It is compared with the injected voltage v(nzbf) sampled at the same instants
(Welch, RBW 3.6 MHz).

| band | measured df/dv (cross-spectrum) | coherence | S_f measured / (df/dv)^2 S_v,fit | injected S_v measured / fit |
|---|---|---|---|---|
| 1-3 MHz (1 bin) | -29.6 GHz/V | 0.999 | -0.67 dB | -0.80 dB |
| 3-10 MHz | -29.2 GHz/V | 0.999 | +0.99 dB | +0.95 dB |
| 10-30 MHz | -27.4 GHz/V | 0.999 | -0.06 dB | +0.06 dB |
| 30-100 MHz | -15.7 GHz/V | 0.997 | -1.42 dB | +0.50 dB |

- The transfer matches the sensitivity run (-29.2 GHz/V) within 0.4 GHz/V up to 10 MHz. Above
  30 MHz it rolls off: the ring has its own response to vbp, through the rail vr and MCR.
- The S_f deviations follow the random deviations of the injected realisation (right-hand
  column). They are statistical, not a model error.
- **L(1 MHz) from the measured S_f** (1-10 MHz, carried to 1 MHz along the fitted S_v shape) is
  **-61.5 dBc/Hz**. The quasi-static figure is **-62.1 dBc/Hz**, so the two **agree within
  0.6 dB**.
- **Single-period jitter conversion: -79.6 dBc/Hz, wrong by 18 dB.** Successive periods are
  correlated (rho1 = 0.994). The FM noise is white only up to about 31 MHz, so its correlation
  time (about 5 ns) is much longer than one period (0.41 ns). The white-FM jitter relation holds
  only for the jitter accumulated over tau >> 1/(2 pi f_p). At N = 200 periods (81 ns) the
  apparent S_f is 9.3e5 Hz^2/Hz, i.e. -63.3 dBc/Hz, 1.2 dB from the quasi-static value. For
  bias noise, the period-jitter form of `pnbench` must not be used; the quasi-static form is
  right.

**vbp density, oscillating vs DC point** (`pnbias oscdc`, tt). The chain's noise (reference,
DAC, V-to-I) reaches vbp as a current into the replica node. Its low-frequency transfer
dvbp/dI was measured with a +-0.5 uA DC sink at vbp:

- oscillating: -1782 Ohm; DC even-mode point: -1985 Ohm. That is **-0.94 dB** in density when
  oscillating.
- vbn (the DAC gate) is the same in both states (0.2967 V), so the chain devices sit at the same
  bias and have the same noise.
- The ring rail differs a lot: vr = 0.836 V oscillating vs 1.129 V at the DC point. x follows
  it only partly (0.886 vs 1.081 V).
- So the oscillating bias part is about **-62.9 dBc/Hz** (tt) instead of -62.0. This is
  quasi-static (valid at 1 MHz, well below the 31 MHz pole). The MREF and OTA sources were
  not measured separately.

### B2. Hand analysis (task 2)

**Requirement.** At tt the ring-source gm/I is 13.8 /V (4 x 125 uA, 6.9 mS). df/dvbp is
-29.2 GHz/V, so d ln f / d ln I_ring = 0.86.

- L_bias <= -95 dBc/Hz at 1 MHz needs S_f <= 632 Hz^2/Hz, i.e. a relative ring-current noise
  **delta_I/I <= 1.19e-8 /rtHz**, which is 0.86 nV/rtHz at vbp.
- Today it is 5.4e-7 (38.9 nV x 13.8 /V). The gap is **33 dB**.

**Per device.** A device k of the chain with branch current I_k contributes

    (delta_I/I)_k^2 = a_k^2 [ 4kT gamma_k (gm/I)_k / I_k  +  (gm/I)_k^2 K_F,k / (C'ox W_k L_k f) ]

- a_k is the current gain of that device's noise into the replica node, divided by the gain
  of its signal:
  - 1 for a simple mirror;
  - 1.44 for vref's PMOS mirror, because MND carries MP3 - MNC2 = 6.0 - 1.8 uA;
  - the path's share of the ring current (DAC 0.82, V-to-I 0.18).
- The white part falls with current only as 1/I, at fixed gm/I.
- The flicker part does not depend on current at all. It falls only with lower gm/I or a
  larger gate area.
- Check against `.noise` for MP1 (5.8 uA, gm/I 9.7): 1.44 x sqrt(4kT gm)/I = 2.4e-7 sqrt(gamma).
  The simulated channel-thermal part is 2.33e-7 (gamma about 0.94). The kit's PSP also
  reports a flat `igig` term of about half that amplitude, plus flicker (12 nV of the 22 nV at
  vbp).

Contributors at vbp, tt, 1 MHz (nV/rtHz, and the L they would give alone):

| group | nV/rtHz | L alone | largest devices (nV/rtHz) |
|---|---|---|---|
| vref | 34.6 | -62.9 | MP1 22.3, MP3 17.2, MND 13.3, RREF 9.5, MNC2 8.6 |
| repbias | 16.5 | -69.3 | MREF 13.6, MLB 7.1, MLA 4.6 |
| trimdac | 5.6 | -78.7 | MB 4.0, ML2 3.0 |
| vtoi | 3.0 | -84.2 | RT 1.4, OTA 1.1-1.3 each |

**Sizing alone cannot reach -95.**

- One device at gm/I = 5 /V (strong inversion, about the practical limit at 1.2 V) carrying
  the whole reference needs **I >= 4kT (gm/I) / (1.19e-8)^2 = 0.59 mA** of white noise
  alone, before flicker and with a single device in the chain.
- The replica MREF by itself (37.6 uA, gm/I 14.8, white 9.4e-8) is 18 dB above the target.
- CORE_IDD leaves 0.78 mA. Reference, DAC and replica would each need this current, so
  the -95 target is out of reach by current and sizing.
- What sizing can do is remove the excess of the reference: vref branches at 5.8 uA with
  gm/I up to 18 (MND), and the subtraction gain of 1.44. This is worth about 5-7 dB (see
  B3, V1). After that the replica MREF (-72 dBc/Hz alone) sets a floor.

**RC filter between the replica and the ring gates.**

- With series R and shunt C (C includes about 0.8 pF of MSRC gates), at f >> f_p:
  `S_vbpf = S_chain/(w R C)^2 + 4kT/(R w^2 C^2) + 4kT R_esr`.
- For -95 dBc/Hz with df/dv about 24 GHz/V, the budget is S <= 1.1e-18 V^2/Hz:
  - chain term: RC >= 8 us (f_p <= 20 kHz);
  - resistor term (half the budget): **R C^2 >= 8e-16 s F**, e.g. 10 MOhm with 9 pF, or
    50 MOhm with 4 pF;
  - capacitor ESR <= about 25 Ohm. The channel of a MOS capacitor is that ESR: a 20 x 20 um PMOS
    capacitor gave 12 nV/rtHz at vbpf, and 0.5 um fingers were needed.
- **Capacitance and leakage.** A thin-oxide PMOS capacitor at |Vgs| = 0.45 V gives about
  10 fF/um^2 (W = L = 10 um device; the 0.5 um-finger device of V2 measured 4.2 fF/um^2) and
  leaks 1.2 pA/um^2 (kit PSP). The MSRC gates leak about 57 pA each. The triode MOS resistor's
  own gate leaks 0.36 nA.
- The leakage flows through R and offsets the ring gate: `dV = I_leak R`. Roughly
  **dV x A_cap >= 10 V um^2 for -95**, e.g. 1000 um^2 with 10 mV, i.e. about -250 MHz (-10 %).
  The offset moves with temperature and corner.
- **Start-up.** The bias must settle within 100 periods (about 40 ns) while tau is microseconds.
  R therefore needs a bypass, and a timer must open it. A bypass that conducts only at large
  |v| (anti-parallel diodes) leaves up to about |Vt| of error that then decays with tau; it does
  not meet the spec.
- **The tune path.** The V-to-I sinks its current at the same vbp node. A filter in front of
  the ring gates would put a pole of a few kHz into the PLL's VCO gain, so the V-to-I must
  bypass the filter (V2 gives it its own diode MREFT and ring source MSRCT).
- That tune path then carries its own noise, about -83 to -84 dBc/Hz (V-to-I plus MREFT, tt).
  It is proportional to its share of the ring current (about 18 %).
- So **even with an ideal filter the bias part is limited to about -83 dBc/Hz**, unless the
  tune share or the V-to-I noise is cut by about 12 dB.

### B3. Simulated variants (task 3)

The codes are chosen so that f0 is near 2.44 GHz (the filter variants were not re-centred).
Start-up uses `ringvco.benches.deck_start` (mismatch seed 1, Vtune 0.6 V, short form 50 ns);
in the filter variants the bypass opens at 30 ns. The pushing is `benches.op_point`, with
15 ns VDD steps of +-50 mV.

| variant | corner (T, VDD) | code | f0 [GHz] | I_core [mA] | L_bias(1 MHz) | start ramp / even [periods] | push [GHz/V] |
|---|---|---|---|---|---|---|---|
| today (base) | tt (27 C, 1.20 V) | 7 | 2.461 | 0.721 | -61.9 | 78.2 / 16.5 | 0.35 |
| today (base) | ss (125 C, 1.08 V) | 8 | 2.468 | 0.752 | -61.6 | 81.2 / 18.6 | 1.00 |
| **V1 vref4_ota** | tt | 4 | 2.444 | 0.793 | **-67.4** | **44.2 / 18.6** | -0.06 |
| **V1 vref4_ota** | ss | 5 | 2.432 | 0.807 | **-68.3** | **48.2 / 16.8** | 1.07 |
| today (base) | ff (-40 C, 1.32 V) | 4 | 2.457 | 0.700 | -63.3 | - | 0.70 |
| **V1 vref4_ota** | ff | 2 | 2.486 | 0.803 | **-67.9** | 39.3 / 19.8 | 0.26 |
| V1 without the OTA change (vref4) | tt / ss | 4 / 5 | 2.456 / 2.483 | 0.797 / 0.829 | -66.2 / -65.2 | (code 7/8: 50.0 / 18.8, 49.3 / 17.1) | - |
| V1 + ratio 16 -> 8 (vref4_ota_r8) | tt | 4 | 2.460 | 0.836 | -68.4 | not run | not run |
| V1 + MP1-3 16/2 (vref4_ota_lp) | tt | 4 | 2.435 | 0.789 | -67.9 | not run | not run |
| V2 filt (filter + bypass + split tune) | tt | 7 | 2.250 | 0.650 | -80.3 (vbpf -83.1, tune -83.6) | 58.9* / 62.5 | **2.62 (fails 1.5)** |
| V2 filt | ss | 8 | 2.225 | 0.663 | -82.1 (vbpf -85.8, tune -84.5) | **FAILED** / 48.5 | - |
| V2 filt_big (capacitor 1600/0.5 um = 800 um^2 of gate, R 0.3/200 um) | tt | 7 | 1.958 | 0.557 | -82.5 (vbpf -91.7, tune -83.0) | **FAILED** / 52.7 | - |

\* The tt ramp "58.9 periods" is not a pass. The frequency at 50 ns was still 1.50 GHz against
2.25 GHz in steady state, because vbpf had not reached its target when the bypass opened.
The criterion measures against the end of the record.

**V1 "vref4_ota"** (reference currents x4 at the same DAC output, plus the replica-OTA loads).
It uses only kit devices. Every change is a CORE key, or a multiplier m that `cells.py` must
expose: MR1/MR2, MND and MNC2 have no m key today.

- vref:
  - RREF `rref_l` 16 -> 4 um;
  - MR1, MR2 m = 4 (same 4/1 finger; `wr1`/`wr2` cannot be used: a 16 um single finger
    shifted the kit Vth and the DAC ratio by -20 %);
  - MP1-MP3 `wpr` 4 -> 8 um;
  - MND m = 3 (4/1 finger). Its current rises only 3.2x, because MR1's Vgs falls;
  - RC `rc_l` 35 -> 8.75 um;
  - MNC1 m 4 -> 16 (`ncm` 4 -> 16) and MNC2 m 1 -> 4. MNC2 has no m key today; `wnc`
    cannot be used, for the same Vth-vs-W reason.
- vtoi: tail MTL `wtail` 8 -> 4 um (same tail current, since `wpr` doubled).
- repbias: MLA, MLB `wrld` 2 -> 4 um, `lrld` 0.5 -> 2 um.
- Centring code 7 -> 4 at tt, 8 -> 5 at ss, 4 -> 2 at ff: the trim DAC then sits lower in its
  range, only 2 codes from the bottom at ff. Lowering `nbase` (7 -> about 4) should
  re-centre it. That was not simulated, and the band and overlap rows must be re-run
  (`make sim`).
- Cost:
  - current: +72 uA at tt (0.793 mA; limit 1.5 mA);
  - area: gate area about +50 um^2, i.e. about +100 um^2 with the x2 routing factor of the
    CORE_AREA estimate (2503 -> about 2600 um^2; limit 3000).
- Start-up improves (ramp 78 -> 44 periods at tt).
- L_bias gains **5.5 dB at tt, 6.7 dB at ss, 4.6 dB at ff**. The total at 1 MHz, power sum with the
  unchanged ring terms (white -89.0, device flicker -77.4 at tt), is about **-67.0 dBc/Hz at
  tt** (today -61.8). That is still 18 dB from -85.
- Going further by sizing gives little: ratio 8 buys +1.0 dB for +43 uA, and a 4x PMOS mirror
  area +0.5 dB. The floor is now the replica MREF plus the vref mirror (both about -70 to
  -72 dBc/Hz).

**V2 "filt"** (not recommended in this form). The ring gates vbpf are fed from vbp through:

- a triode PMOS resistor (0.3/120 um, gate at VSS, about 10.8 MOhm from the simulator's gds);
- a PMOS start-up bypass (2/0.13 um, gate `en`);
- a PMOS capacitor to VDD (600/0.5 um, 60 fingers, 300 um^2 of gate, about 2.5 pF).

The V-to-I has its own diode MREFT (4/1 um) and a 16x ring source MSRCT (64/1 um). Findings:

- **Noise.** The chain's noise is removed: vref, replica and DAC fall below -99 dBc/Hz at
  vbpf. What is left is the MOS resistor's own thermal noise (-83, and -92 with filt_big) and
  the unfiltered tune path (-83.6).
- **DC offset.** Gate leakage through the resistor offsets vbpf by **+6.9 mV (tt), +10.5 mV
  (ss), +22 mV (filt_big)**. That is about -8 % to -20 % in f0. After the bypass opens, the
  offset builds up with tau = R C, about 30 us.
- **Start-up.** Fails.
  - Ramp: the capacitor to VDD follows the supply ramp, and only the reference current
    (about 37 uA) slews it back down, over about 60 ns.
  - Slew assist: a 1/0.5 um NMOS sink for the first 12 ns ("filt_sk") over-shot. vbpf was left
    far off target (f = 5.7-6.0 GHz at 50 ns).
- **Pushing.** 2.6 GHz/V at tt. The simple tune diode has no Vds replica.

### B4. Recommendation and what was not verified

- **Adopt V1 (vref4_ota) now.** The exact changes are listed above. It gives 5.5-6.7 dB on
  L_bias (tt/ss/ff) for +72 uA (tt). Start-up and pushing stay within limits at tt, ss and ff.
  It does **not** close the gap: about -67 dBc/Hz total vs -85.
- **The -95 dBc/Hz bias target is not reachable within CORE_IDD by sizing.** The white noise
  of a single 37 uA replica already exceeds it by 18 dB. It needs a filter after the replica,
  and the filter as simulated fails on several counts:
  - the leakage offset (10-20 mV, i.e. 8-20 % of f0);
  - the capacitor area (1000 um^2 class for -95);
  - start-up (ramp FAILED);
  - pushing (2.6 GHz/V);
  - the tune path, which stays at about -83 dBc/Hz unless the Vtune share of the ring current
    or the V-to-I noise drops by about 12 dB.
- A workable filter needs:
  - a low-leakage capacitor (thick oxide or MIM, at 2-3x the area);
  - a resistor without gate leakage (rhigh, at 10 MOhm it is too large; or a thick-oxide
    MOS);
  - an active pre-charge to the replica voltage during start-up (a unity-gain buffer that is
    switched off afterwards).
  None of this was simulated.
- **Even with an ideal bias, the ring devices' own flicker (-77.4 dBc/Hz at tt) fails -85.**
  Longer L on the ring inverters and sources remains necessary (section "Not done").
  *Superseded by section 5:* the first method over-stated the inverters' flicker; by the
  validated gate-referred method the device flicker is -85.9 dBc/Hz at tt, set by the ring
  sources MSRC, not by the inverters (which give -94.5). Longer inverter L is no longer needed
  for flicker.
- **Not verified:**
  - V1 at the sf/fs corners and at other temperatures or supplies;
  - V1's band coverage, overlap and fine range (`make sim` with the change);
  - Monte Carlo of the new m-scaled mirrors;
  - the layout area (estimate only);
  - V1 with device noise in a transient (only the quasi-static L_bias);
  - the oscillating-state density for MREF/OTA sources (only the current transfer was
    measured);
  - the filter's start-up timer and its layout;
  - the 1-3 MHz point of B1 is one Welch bin (about +-1 dB statistical);
  - ff for the filter variants.

## 5. Ring-device flicker: gate-referred model (2026-12-16, core revision 2)

Study module `ringvco/pngate.py` (`map`, `direct`, `analyse`; results `build/pngate/map.json`,
`build/pngate/direct_tt.json`). Centring points of `make sim`: tt code 3, Vtune 0.716 V;
ss code 5, 0.570 V; ff code 1, 0.612 V. No mismatch.

**Result.** The first method over-estimated the inverter devices' flicker by 10-15 dB. With the
noise referred to each device's gate, the ring devices' flicker at 1 MHz is **-85.9 dBc/Hz at
tt (27 C, 1.20 V), -86.6 at ss (125 C, 1.08 V), -86.5 at ff (-40 C, 1.32 V)**, against -79.1 /
-80.5 / -80.0 by the first method (revision 2 numbers, same map). The four ring sources MSRC
now set it (-86.6 / -88.4 / -87.3); the 48 inverter and latch transistors together give
only -94.5 / -91.5 / -94.2. A direct transient with the flicker injected as gate voltages agrees with the new
quasi-static figure within 0.8 dB (60-600 MHz, tt, K = 10 and 30); the first method over-predicts the
same run by 7.0-7.6 dB. `make pn-short` now uses the gate-referred method (`--device-noise drain`
selects the first one).

### 5.1 Why the first method over-estimates (hand analysis)

- The ring is current-fed: the four sources put I_R = 4 x 157 uA = 0.63 mA into the rail vr
  (tt), and f = I_R / Q_cycle with Q_cycle about 8 C_node vr (1+s). f/I_R = 3.9 MHz/uA.
- **DC current drain-source (first method).** A current dI from a node to ground is drawn
  from the rail through the conducting PMOS whenever the node is high (half the period);
  while the node is low the on NMOS just circulates it. So it is a rail leak of dI/2:
  df/dI ~ -f/(2 I_R) = -2.0 MHz/uA. Measured: -1.40 MHz/uA (tt) for **every** NMOS on the node,
  main, feed-forward and latch alike (same for the PMOS side, +1.35). The DC source measures
  the node's charge balance, not the device: it keeps flowing while the device is off or in
  deep triode, where the real channel carries no noise (off) or its noise circulates in a
  near-zero Vds (held node).
- **Gate-referred source.** A series gate voltage dVg changes the device current by
  gm(t) dVg, i.e. only while the device conducts with gain: during its output transition.
  In a current-fed ring a stronger pull-down does not add charge; it lets the ring run at a
  lower rail, and f rises through Q_cycle only: df/f = -dvr/vr. A threshold-like shift dVg of
  ALL pull-down devices would move vr by about dVg/2 (n and p share the swing); one device
  carries a share w of one node's pull-down out of 8 nodes. Main n: w = (1/8)(135/(135+213)) =
  0.049 -> df/dVg ~ f w / (2 vr) = 70 MHz/V; feed-forward n (w = 0.076): 110 MHz/V.
  Measured 36 and 178 MHz/V (sum 214 vs 180 by hand; the split differs because the
  feed-forward device carries more of the current at the crossing and switches earlier).
- The old model's equivalent, gm x df/dI, is 1155 (main n) and 1418 MHz/V (feed-forward n):
  **the gate sensitivity is 18-30 dB smaller** (15-29 dB for the PMOS) at tt, 10-24 dB at
  ss (slower devices: the transitions take a larger share of the period). Against that, the
  gate-referred density at the conducting crossing is 3 dB above the crossing-averaged drain
  density divided by gm^2 (the first method averaged an on and an off crossing). Net: the
  inverter classes drop by 12-27 dB each at tt (7.5-25 dB at ss, 10-24 dB at ff).
- The ring source MSRC is a true current source (stationary): both methods give the same
  df/dVg = gm df/dI (-7686 vs -7691 MHz/V at tt), a consistency check of the two benches.
- The latch devices conduct < 3 uA at their drain crossings (gm 3-34 uS), so their
  gate-referred density there is a weak-inversion value; they give -104 to -112 dBc/Hz either
  way and do not matter.

### 5.2 Measured sensitivities and densities

`pngate map`: gate-referred density = `.noise` inoise of the drain current referred to the gate
source (S_id/gm^2) at the crossing where the device conducts, fitted S_w + K_f/f^a on
1 kHz-1 GHz (a = 1.00); df/dVg: +-2 mV DC in series with the gate of one device of stage x1
(a copy of `.subckt stage` for x1 only), central difference of clean transients (5 ps step,
25 ns settle, 20 ns measured); repeated with +-10 mV at tt: the two agree within 1.5 %
(largest difference 0.4 MHz/V), so the 2 mV difference is well above the numerical
resolution. n = devices in the ring (4 stages x members).

| class (W/L um) | n | corner | Id at crossing [uA] | gm [mS] | v_g,fl(1 MHz) [nV/rtHz] | i_d,fl(1 MHz), crossing mean [pA/rtHz] | df/dI [MHz/uA] | gm x df/dI [MHz/V] | df/dVg [MHz/V] (+-2 mV) | (+-10 mV) | L drain-QS | L gate-QS |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| p_vbp_144x0.2_ng12 | 4 | tt | 157.3 | 2.794 | 4.3 | 12.0 | -2.752 | -7691 | -7685.9 | -7684.7 | -86.6 | -86.6 |
| p_vbp_144x0.2_ng12 | 4 | ss | 167.6 | 2.299 | 5.4 | 12.4 | -2.166 | -4978 | -4976.4 | - | -88.4 | -88.4 |
| p_vbp_144x0.2_ng12 | 4 | ff | 147.8 | 3.201 | 3.4 | 11.0 | -2.763 | -8845 | -8846.3 | - | -87.3 | -87.3 |
| n_in_2x0.15 | 8 | tt | 135.0 | 0.824 | 21.1 | 12.3 | -1.403 | -1155 | +36.2 | +35.7 | -89.3 | -116.3 |
| n_in_2x0.15 | 8 | ss | 138.3 | 0.683 | 27.2 | 13.1 | -1.137 | -777 | +51.2 | - | -90.5 | -111.1 |
| n_in_2x0.15 | 8 | ff | 135.7 | 0.911 | 16.8 | 10.8 | -1.402 | -1277 | +56.5 | - | -90.3 | -114.4 |
| p_in_3x0.15 | 8 | tt | 129.9 | 0.565 | 53.1 | 21.2 | +1.349 | +762 | -27.8 | -27.4 | -84.8 | -110.6 |
| p_in_3x0.15 | 8 | ss | 133.3 | 0.488 | 68.8 | 23.7 | +1.027 | +501 | -49.7 | - | -86.2 | -103.3 |
| p_in_3x0.15 | 8 | ff | 125.7 | 0.642 | 41.8 | 19.0 | +1.363 | +876 | -40.9 | - | -85.7 | -109.3 |
| n_sk_2x0.15 | 8 | tt | 212.8 | 1.011 | 21.3 | 15.2 | -1.403 | -1418 | +178.2 | +178.2 | -87.4 | -102.4 |
| n_sk_2x0.15 | 8 | ss | 214.0 | 0.805 | 27.9 | 15.9 | -1.137 | -915 | +181.9 | - | -88.9 | -99.9 |
| n_sk_2x0.15 | 8 | ff | 198.2 | 1.097 | 16.8 | 13.1 | -1.402 | -1539 | +231.3 | - | -88.7 | -102.2 |
| p_sk_3x0.15 | 8 | tt | 143.7 | 0.585 | 55.4 | 22.9 | +1.349 | +789 | -139.9 | -139.8 | -84.2 | -96.2 |
| p_sk_3x0.15 | 8 | ss | 149.7 | 0.504 | 73.0 | 26.0 | +1.027 | +518 | -155.0 | - | -85.4 | -92.9 |
| p_sk_3x0.15 | 8 | ff | 141.3 | 0.673 | 43.5 | 20.7 | +1.363 | +918 | -185.7 | - | -85.0 | -95.8 |
| n_out_0.43x0.13 | 8 | tt | 0.1 | 0.003 | 32.9 | 0.1 | -1.403 | -5 | -42.0 | -41.6 | -130.8 | -110.9 |
| n_out_0.43x0.13 | 8 | ss | 0.3 | 0.006 | 41.9 | 0.2 | -1.137 | -7 | -35.3 | - | -125.6 | -110.5 |
| n_out_0.43x0.13 | 8 | ff | 0.2 | 0.004 | 29.1 | 0.1 | -1.402 | -6 | -43.3 | - | -129.1 | -111.8 |
| p_out_0.65x0.13 | 8 | tt | 1.6 | 0.026 | 85.3 | 2.1 | +1.349 | +35 | +36.9 | +36.5 | -104.7 | -104.0 |
| p_out_0.65x0.13 | 8 | ss | 2.9 | 0.034 | 106.5 | 3.4 | +1.027 | +35 | +28.3 | - | -103.1 | -104.4 |
| p_out_0.65x0.13 | 8 | ff | 0.7 | 0.016 | 69.6 | 1.1 | +1.363 | +22 | +41.3 | - | -110.4 | -104.8 |

L columns: quasi-static L(1 MHz) of the class, dBc/Hz; "drain-QS" is the first method
(crossing-averaged drain density x (df/dI)^2), "gate-QS" the new one (gate density at the
conducting crossing x (df/dVg)^2).

| corner (T, VDD) | devices flicker, drain-QS | devices flicker, gate-QS | of which MSRC | inverters + latch, gate-QS |
|---|---|---|---|---|
| tt (27 C, 1.20 V) | -79.1 | **-85.9** | -86.6 | -94.5 |
| ss (125 C, 1.08 V) | -80.5 | **-86.6** | -88.4 | -91.5 |
| ff (-40 C, 1.32 V) | -80.0 | **-86.5** | -87.3 | -94.2 |

### 5.3 Direct validation (tt, 27 C, 1.20 V)

Bench (`pngate direct`): the core with **only the device flicker** injected, one trnoise source
per stage transistor inside `.subckt stage` (the four stages get independent streams), scaled
by K. "gate": a voltage source in series with every ring device's gate (48 inverter/latch
transistors and the 4 MSRC) with its gate-referred flicker; "drain": the first method's
drain-source current sources. Record 500 ns after 20 ns, step 10 ps, seed 1, about 1230 periods,
29 min per run (four in parallel on the shared machine). Per-period frequency averaged over
the 8 phases, Welch (128-period Hann segments, mean removed, RBW 29 MHz), band means of
S_f/K^2 against the two quasi-static predictions. sigma is the statistical spread of a band
mean (0.8 / 0.5 / 0.3 dB for the three bands).

| run | K | f0 [GHz] | 15-60 MHz: measured vs gate-QS / vs drain-QS [dB] | 60-200 MHz | 200-600 MHz |
|---|---|---|---|---|---|
| gate injection | 10 | 2.4700 | +1.4 / -5.4 | **-0.2** / -7.0 | **-0.5** / -7.4 |
| gate injection | 30 | 2.4633 | -2.3 / -9.1 | **-0.6** / -7.4 | **-0.8** / -7.6 |
| drain injection | 3 | 2.4740 | +4.2 / -2.7 | +3.1 / -3.8 | +2.7 / -4.1 |
| drain injection | 10 | 2.4728 | +6.4 / -0.5 | +3.5 / -3.4 | +2.7 / -4.1 |

- **The gate-referred quasi-static prediction matches the direct gate-injection run within
  0.8 dB** in the two well-resolved bands (7 and 21 bins), at both K. The first method
  over-predicts the same direct run by 7.0-7.6 dB there. The total device flicker differs by
  only 7 dB (not 12-27 dB as per class) because MSRC, a stationary source, is the same in both.
- Linearity: K = 10 and 30 agree within 0.4 dB (60-600 MHz). The 15-60 MHz band (3 bins; the
  flicker wander of a 500 ns record moves its bins) differs by 3.7 dB between the two K and is
  only reported. At K = 30 the record's mean f0 is 0.3 % below the K = 10 run; whether that is
  the 1/f wander of a 500 ns record or a large-signal effect was not resolved (the S_f bands
  agree within 0.4 dB).
- The drain-injection runs are predicted by their own (first-method) quasi-static figure only
  within -3.4 to -4.1 dB at 60-600 MHz: the DC-injection sensitivity over-states even a
  stationary drain-current source at these offsets. The first method's -79 dBc/Hz was
  therefore pessimistic twice over.
- The validation is made at 15-600 MHz (a 500 ns record cannot resolve 1 MHz; a 2 us record
  was started and cut at the 50 min run limit). Down to 1 MHz the same sources keep their 1/f
  shape and the quasi-static sensitivity is a DC quantity, so the extrapolation is the
  quasi-static one; the B1 bias study showed the quasi-static transfer holds from 1 to 30 MHz.
  Scaled by the measured ratio (-0.2 to -0.8 dB), the device flicker at 1 MHz would be
  -86.1 to -86.7 dBc/Hz at tt instead of -85.9.


### 5.4 White part under gate-referred injection

Ring transient with white device noise only, 300 ns after 20 ns, step 10 ps, seed 1 (740
periods per phase, 16 min each on the shared machine), jitter conversion as in section 2:

| injection | K | L_white(1 MHz), period jitter | rho1 | var over 5 periods / 5 |
|---|---|---|---|---|
| drain-source current, crossing-mean density (short form) | 1 | -89.3 | -0.16 | 0.066 ps^2 |
| gate voltage, density at the conducting crossing | 1 | -90.6 | -0.27 | 0.042 ps^2 |
| gate voltage | 3 | -90.8 (after -20 log K) | -0.29 | 0.038 ps^2 (/K^2) |

- The gate-referred white injection is linear (K = 1 and 3 within 0.2 dB) and gives 1.3-2.4 dB
  less than the drain-source injection. The successive periods are more anti-correlated (more
  white PM), so its jitter figure is, if anything, pessimistic.
- Neither form is exact for the white part. The gate source misses the channel noise of a
  device in deep triode (gm -> 0 but g_ds0 large), which the stationary drain source
  over-states while the device is off. The short form keeps the **drain-source white
  injection** (the larger, pessimistic figure); the difference is below 2.5 dB, and the white
  part is 25 dB below the total anyway.

### 5.5 Short form with the new method

`make pn-short` (2026-12-16, `--npar 4`, on a machine shared with about 16 other ngspice
processes): 1533 s wall, of which 1152 s mapping and sensitivities (48 runs: per corner 7
classes x +-2 mV gate steps, 20 ns measured, plus +-2 mV on vbp). The gate steps are measured
over 20 ns instead of 10 ns (a 2 mV step moves f by only 0.1-0.5 MHz for the inverter classes),
so the short form is slower than before; it is still over the 5 min / 2 core target (open).
The white-only ring transient (drain-source injection, 100 ns) gives L_white -89.1 / -89.1 /
-89.3 dBc/Hz (tt/ss/ff), K = 1 and 3 within 0.05 dB at tt.

| corner (devices, T, VDD) | code, Vtune | f0 [GHz] | L_white | device flicker (gate-QS) | vbp term | **L(1 MHz)** | over the limit |
|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.20 V | 3, 0.716 V | 2.4725 | -89.1 | -85.9 | -63.4 | **-63.4** | 21.6 dB |
| ss, 125 C, 1.08 V | 5, 0.570 V | 2.4709 | -89.1 | -86.6 | -63.4 | **-63.4** | 21.6 dB |
| ff, -40 C, 1.32 V | 1, 0.612 V | 2.4633 | -89.3 | -86.5 | -64.1 | **-64.1** | 20.9 dB |

What dominates: the bias chain's vbp noise, by 22 dB over every ring term. The first method
would have given -63.3 / -63.3 / -64.0 (the device flicker was 15-17 dB below the vbp term
even then), so the CORE_PN verdict does not change: it fails by about 21-22 dB until the vbp
noise is filtered or reduced (section "Bias-noise remedies"); after that, MSRC flicker and
white noise leave the ring 0.3-0.8 dB short of -85.

## Revision 3: the ring's own floor (RING_PN)

**Row.** RING_PN (added 2026-12-18, limit set once: max -88 dBc/Hz at 1 MHz; reason: the ring's own
floor measured apart from its bias, -88 leaves a bias that adds -88 room under CORE_PN's -85).
**Gate** `make ring-pn` (`ringvco/ringpn.py`, committed deck `sim/ring/tb_ring3_pn.sp`): the
extracted ring3 alone (Magic RC, devices at `pre_layout=0` plus the gate-to-contact fringe,
docs/pex.md "Extracted devices and the kit's pre_layout switch"), every tail gate on one ideal,
noiseless vbp at the centring point of `make ring-pex` (2440 MHz), the divider-input load on every
phase (its own noise not injected: it reaches the phase node only through its gate), device
noise only. One form at both levels (`short`), corners tt / ss / ff.

**Method** (the project's method of sections 1-5, on a flat netlist: Magic writes one instance
per drawn finger):
1. Every finger is put in a class by model, finger W and L, named by its role in the stage3
   schematic: main, ff (feed-forward), latch, tail; an unknown size stops the gate.
2. A clean run (kick start, 15 ns at 10 ps) gives each class's bias: one stage-1 finger at the
   rising and the falling mid-level crossing of the phase node it drives, every terminal at its
   simulated voltage there; the tail at its mean voltages.
3. `.noise` of that finger: drain-current density (mean of the two crossings) fitted
   S_w + K_f/f^a; gate-referred density at the conducting crossing.
4. White noise: one white current source drain-source per finger (128) at its class's white
   density, `trrandom(2 10p 0 NA 0)` with trnoise's NA = sqrt(S_w/(2 NT)) (`pnbench.white_str`;
   trrandom because `setseed` fixes its draws and does not fix trnoise's, section 1); one record
   of 100 ns (243 periods) after 5 ns at 10 ps, noise seed 1. Since issue 35 (2026-12-18) L_white
   is the white-FM part of the accumulated jitter of the 4 differential zero crossings p_k - n_k
   (`ringvco.jitter.white_fm`): var(t_{k+N} - t_k - N T) = a + c' N fitted over N = 3..60 by
   generalised least squares with the model covariance of the overlapping variances, the
   intercept a taking the edge noise that does not accumulate (white PM); L = f0^2 c / df^2 with
   c = c'/T. The single-ended period-jitter figure of the rising edges (the measure before issue
   35) is reported beside it (`L_white_se`), not judged: single-ended edges carry about 107 fs of
   edge noise (rho1 -0.12 to -0.14 there), differential crossings show none (rho1 within +-0.015,
   intercepts within 1.3 standard errors of zero). On a synthetic edge record with known white-FM
   and white-PM parts (`tests/test_jitter.py`, 20000 periods) the fit recovers the white-FM L
   within 0.3 dB with or without the white PM, and the period-jitter figure reads high by exactly
   10 log10((s_w^2 + 2 s_e^2)/s_w^2). At 243 periods the fit's standard error is about 1.1 dB
   (its scatter over 300 synthetic records of that length matches it; the mean reads about
   0.2 dB low). The record is too short for a Welch figure at 1 MHz (3 RBW = 690 MHz); none was
   made, and no longer record was run.
5. Flicker, quasi-static: df/dVg of one finger per class from +-2 mV in series with its gate
   (the tail: +-5 mV on the gates of all 12 fingers of stage 1's tail, divided by 12), central
   differences of clean runs; L_flicker = sum n_fingers (df/dVg)^2 K_f,g/f^a / (2 f^2).
6. RING_PN = L_white (+) L_flicker. The gate also writes df/dvbp (+-2 mV on the ideal vbp) and the
   ring current for the bias budget (`ringvco.budget3` reads `build/results/ring3_pn.json`).

**Results** (`python -m ringvco.ringpn --dut pex --corners ci`, the gate's command, on this
issue's working tree (issue 35), 2026-12-18 11:56-12:02 UTC, JOBS=3, 342 s; the same seeded
records as before, so the single-ended column repeats the earlier run exactly; the form is the
same at both levels, and the committed report takes these lines from it):

| corner | vbp [V] | f0 [GHz] | ring [mA] | df/dvbp [GHz/V] | L_white (differential) | L_white_se (single-ended, reported) | L_flicker | **RING_PN** (max -88) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.664 | 2.442 | 0.953 | -17.05 | -90.96 +- 1.14 | -88.82 | -90.89 | **-87.91 (misses by 0.09 dB)** |
| ss | 0.504 | 2.449 | 0.980 | -6.14 | -91.29 +- 1.08 | -90.36 | -89.07 | **-87.03 (misses by 0.97 dB)** |
| ff | 0.825 | 2.440 | 0.914 | -21.10 | -90.79 +- 1.13 | -89.15 | -91.10 | **-87.93 (misses by 0.07 dB)** |

With the single-ended measure the same records gave -86.72 / -86.65 / -87.01 (the run at 6948170,
04:37 UTC). The misses at tt and ff are inside the white part's fit uncertainty.

Reproducibility: until this run the white sources were trnoise, whose draws ngspice 45 does
not fix (section 1): each run was a new draw. The unseeded records gave L_white -88.7 / -90.2 /
-88.9, -88.9 / -90.3 / -88.4, -89.1 / -90.2 / -88.9 and -89.1 / -90.3 / -88.7 (RING_PN -86.9 /
-86.6 / -86.7 in the report before this one), about +-0.4 dB around the seeded record above. Two
builds of ring3 in two folders had given -86.5 and -86.8 at ff; that was put down to Magic's
capacitor order and the sources' order, and `ringvco.pex` and the gate now write both in a
canonical order. The order was not the cause: it was the unseeded draw. The canonical order
stays, because trrandom's draws follow the order of the sources in the netlist and one layout
now gives one netlist. A CI run (`.ci/run`, 2026-12-18) failed on the trnoise form of the map
check below (10-30 MHz band -2.6 dB against a 2.4 dB bound); re-run once it passed, and three
runs of its deck gave -0.5, +0.2 and +1.3 dB in that band. The check now runs the gate's own
seeded source.

Flicker by class (dBc/Hz at 1 MHz, quasi-static), largest first: tt: tail -93.2, feed-forward p
-98.0, feed-forward n -100.1, latch p -104.3, latch n -105.4, main p -110.5, main n -113.9;
ss: feed-forward p -91.7, main p -96.9, feed-forward n -97.2, tail -99.5, the rest below -105;
ff: tail -93.0, feed-forward p -99.1, feed-forward n -101.0, the rest below -103.

White by device group (`python -m ringvco.ringpn --split tt|ss`, 2026-12-18, a study, not a gate: the
record with the sources of one group at a time, with the unseeded trnoise sources, so each group
a draw of its own; not re-run with the seeded sources): tt: tails -92.8,
feed-forward -93.3, main -94.8, latch -108.2; their power sum -88.7 equals that run's record with
every source (-88.7), so the groups add as independent sources. ss: feed-forward -94.8, main
-95.4, tails -96.6, latch -106.6; power sum -90.7 against -90.2 with every source (0.5 dB:
within the spread of unseeded records).

**Checks.**
- Hand first: the ring expression of "Jitter and phase noise in ring oscillators" (the one
  `ringvco.model` uses), L = 8/(3 eta) kT/P V_DD/V_char (f0/df)^2 with eta 0.75, P = 1.2 V x
  0.953 mA, V_char = (2 Id/gm)/(4/3) at mid-swing of the rail (gm/Id 17.2 /V main n, 19.4 /V main p
  at 0.475 V, tt: V_char 0.082 V) gives **-89.5 dBc/Hz** for the white part at tt, against -88.8
  simulated (the unseeded records: -88.7 to -89.1): 0.7 dB (17 %). The expression counts one inverter per node; ring3 has three device
  pairs per node and its tails (white -92.8 of the -88.7 here).
- `tests/test_ringpn.py`: the row is the power sum of its parts recomputed from the class data;
  the white term recomputed from the raw record by a second crossing routine (within 0.2 dB);
  48 x the tail finger's df/dVg equals df/dvbp from separate runs within 15 % (0.96 / 0.98 /
  0.96 at tt / ss / ff): a wrong finger count or divisor fails; the source the gate writes for a
  tail finger and a feed-forward PMOS finger, alone on that finger at its bias, gives the same
  record in two runs and the density it was sized for within 1 dB + 2 sigma per band from 10 MHz
  to 10 GHz (+0.24 / -0.14 / -0.23 / +0.01 / -0.08 dB in the five bands), and that density with
  the flicker fit is the finger's `.noise` within 1 dB from 10 MHz to 2 GHz; an unknown finger
  size, a netlist without its subcircuit, the centring file or the deck missing, and a garbled
  results row fail. `tests/test_ring3.py` holds the row just inside and just past -88.
- Linearity (`--lin tt`, an earlier run of the same gate on the `pre_layout=1` netlist,
  2026-12-18): every white source x3 moved L_white - 20 log 3 by 0.14 dB.
- What a flat source leaves out: the tail finger's own `.noise` rises above its white fit at
  high frequency (+0.5 dB at 2 GHz, +1.8 dB at 5 GHz, +3.9 dB at 10 GHz, tt; the inverter
  fingers stay flat to 30 GHz), and the white source carries the flat fit. Estimate of the
  effect at tt: the tails' white part is -92.8, of which the quasi-static share (4 rails x
  (1.80 MHz/uA)^2 x 12 x 4.74e-24 A^2/Hz, df/dI of run b3c below) is -94.3; the rest (-98.1)
  comes from higher bands, and +1.8 dB there moves the tails to -92.2, L_white by +0.25 dB and
  RING_PN by about +0.2 dB (worse). Not simulated; the row misses either way.

**Where the floor misses, and what ring3 would need.** RING_PN stands in `spec/unmet.csv` at tt,
ss and ff (1.0-1.4 dB over). At tt and ff the tails set it (white -92.8 and flicker -93.2: -90.0
together), then the feed-forward inverters (white -93.3, flicker -97.0 together: -91.8), then the
main inverters (-94.7); at ss the feed-forward PMOS flicker (-91.7) and the white noise of all
groups. The levers, with their costs (hand estimates from the figures above, not simulated):
- **Current.** The white part falls as 1/P at the same swing and frequency: -1.4 dB needs 1.38x
  the current, with every ring device 1.38x wider to hold 2.44 GHz (node C scales with it):
  0.95 -> 1.31 mA at tt, past RING_IDD's 1.3 mA and leaving 0.19 mA of CORE_IDD's 1.5 mA for the
  bias (candidate B of the next section draws 54-62 uA plus its reference); ring area 1008 -> about
  1390 um2. Speed unchanged by construction.
- **Tail area.** Tail flicker falls as 1/(W L) at the same current density: 2x the tail's gate
  area (W 96 -> 192 um at L 0.5, or L 0.5 -> 1.0 um with W doubled for the same V_SG) takes the
  tail flicker from -93.2 to -96.2 and the total at tt by about 0.9 dB; cost about 190 um2 of
  gate, about 380 um2 drawn, and 2x the tail's gate capacitance on vbp (which the bias filter of
  candidate B wants anyway). The white part of the tails does not move with area.
- **Feed-forward PMOS** (ss): its flicker falls as 1/(W L); 2x its area adds its gate capacitance
  to every node (2 x 2 fingers of 2.19/0.15 um: about 2.4 fF per node at `pre_layout=0`, 18 % of a
  node), which costs about 18 % more current for the same frequency.
- **Tails out of triode at ss.** At the centring point the ss rail sits at about 1.0 V under
  1.08 V (|Vds| about 80 mV): there the tail is a resistor, the ring is voltage-fed, df/dvbp is
  -6.1 GHz/V and the tail's own noise matters little (white -96.6, flicker -99.5); the cost is pushing (2.90 GHz/V at constant V_SG, R3.1 below).
  Keeping the tails in saturation needs V_DSsat below about 80 mV at ss: gm/Id above about 25 /V,
  i.e. 3x the tail's W at the same L (about 290 um2 of gate more) or a lower rail (less swing,
  more phase noise).
Any one of these alone does not close 1.4 dB at every corner; current plus tail area together
would (about -1.4 and -0.9 dB at tt), at about 1.3 mA and +800 um2. The next issue (the bias
built) and step 3 (the whole core) carry the decision; the row stays listed until then.

## Revision 3: noise budget

Study module `ringvco/budget3.py`; the bias candidates are SPICE subcircuits in `sim/bias3/`
(study candidates with kit devices only, not signed-off blocks). Every figure in this section
comes from **run b3c**, unless a line says otherwise:
`JOBS=2 taskset -c 4,5 python -m ringvco.budget3 sim --corners tt,ss,ff` (2026-12-18 00:37 UTC,
108 s wall, corners tt 27 C 1.20 V, ss 125 C 1.08 V, ff -40 C 1.32 V; run folders `build/sim/b3_*`,
result `build/budget3.json`). `python -m ringvco.budget3 model` prints the same tables again from
that file. Run b3c is on the extracted ring3 netlist as the project now runs it: devices at
`pre_layout=0` plus the hand-counted gate-to-contact capacitors ("Parasitic extraction of the
core and the buffer", section "Extracted devices and the kit's pre_layout switch"). "L_bias" is
the quasi-static bias part of L(1 MHz), single sideband, white FM:
`L = (df/dx)^2 S_x(1 MHz) / (2 (1 MHz)^2)`, the form of `pnbench.L_quasistatic`.

The ring floor is the ring's own noise with an ideal, noiseless vbp: RING_PN's result
`build/results/ring3_pn.json` (`make ring-pn`, 2026-12-18 00:23 UTC, same netlist), **-86.7 /
-86.6 / -86.8 dBc/Hz** at tt / ss / ff. That is above RING_PN's own limit of -88 at every corner;
the section "Revision 3: the ring's own floor (RING_PN)" above gives its parts. Run b3c printed
that it used this file; that file was an unseeded trnoise draw (section "Revision 3: the ring's
own floor", reproducibility). The gate's seeded record (-86.7 / -86.7 / -87.0) moves B's total,
with the model's L_bias, to -84.3 / -86.1 / -84.0 dBc/Hz; every other figure of this section is
run b3c's.

The reference current is an ideal source in every bench. Its noise is an input figure, not a
simulated circuit: EPS_REF = 4.77e-7 /rtHz, relative, white at 1 MHz. That is revision 2's
reference group at vbp (34.6 nV/rtHz, B2 above) times revision 2's ring-source gm/I (13.8 /V). The
bench injects it as a 1-Ohm resistor's thermal noise through a VCCS beside IREF, so the
simulation carries it through the same transfer as the model does.

**Run b3, superseded.** Run b3 (2026-12-18, 93 s wall, the same command) used the same netlist
with its devices at the kit's default `pre_layout=1`, which over-counts each phase node's load by
about 7 fF (the section named above). There the ring drew 1.167 / 1.199 / 1.129 mA at
2.44 GHz, df/dvbp was -14.58 / -1.82 / -18.58 GHz/V, and candidate B gave L_bias -89.4 / -105.9
/ -88.1 dBc/Hz. Against the issue's schematic floor (-89.6 / -86.9 / -89.6) B's
total was -86.6 / -86.8 / -85.8, and against an earlier RING_PN result (00:07 UTC, before the
netlist change: -87.8 / -86.4 / -88.1) -85.6 / -86.4 / -85.1: a pass at every corner. None of
those figures stands. The faster ring carries more MHz per uA (tt 1.80 against 1.39 MHz/uA), and
at ss its tails are no longer deep in triode, so B is 1.6 dB worse at tt, 1.2 dB at ff and
10 dB at ss; and the floor is 1.1-1.3 dB above that earlier RING_PN result at tt and ff.

### R3.1 The ring's quasi-static sensitivities (extracted ring3)

The extracted ring `build/pex/ring3_rc.spice` runs in the committed deck `sim/ring/tb_ring3.sp`
(its run.inc from `ringbench.run_inc`). Each corner runs at the centring vbp of
`build/ring3_detail_pex.json`: kick start, no mismatch, 12 ns at 10 ps, f over the last 6 ns.
Central differences give each sensitivity:

- df/dI: +-5 uA DC into each of the four rails (+-20 uA in all);
- df/dvbp: +-5 mV on vbp;
- pushing at constant V_SG: +-50 mV on VDD with vbp moved along, which is the DC pushing of any
  bias that holds the tail gates to VDD.

gm_T is the four tails' gm from a single-device `.noise` run at (vbp, mean rail).

| corner | vbp [V] | f [GHz] | I_ring [mA] | mean rail [V] | df/dI [MHz/uA] | d ln f / d ln I | df/dvbp [GHz/V] | hand: -gm_T df/dI | gm_T [mS] | pushing, constant V_SG [GHz/V] |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.6642 | 2.4400 | 0.953 | 0.907 | 1.803 | 0.704 | -17.04 | -17.01 | 9.44 | 0.31 |
| ss | 0.5040 | 2.4455 | 0.980 | 0.947 | 0.979 | 0.393 | -6.14 | -6.02 | 6.15 | **2.90** |
| ff | 0.8248 | 2.4375 | 0.914 | 0.860 | 1.951 | 0.732 | -21.10 | -21.12 | 10.83 | 0.22 |

The vbp, current and df/dvbp agree with RING_PN's run on the same netlist (0.664 / 0.504 / 0.825
V, 0.953 / 0.980 / 0.914 mA, -17.05 / -6.14 / -21.10 GHz/V).

- **Hand check: df/dvbp = -gm_T df/dI.** It holds within 2 % at every corner (0.2 / 2.0 / 0.1 %).
  A change of vbp and a current into the rails are the same input to the ring, so one df/dI
  carries every bias source, whether it acts through the common gate or as a current of its own.
- **The extracted ring is more sensitive than the issue's schematic** (df/dvbp -14.8 / -1.8 /
  -18.5 GHz/V): by 15 % at tt, 14 % at ff and 3.4x at ss. The allowed vbp noise for -88 dBc/Hz,
  56.3 Hz/rtHz divided by |df/dvbp|, is therefore **3.3 / 9.2 / 2.7 nV/rtHz** (tt / ss / ff),
  against the issue's 3.8 / 31 / 3.0.
- **Hand check of 2.3e-8.** `sqrt(2 (1 MHz)^2 10^(-8.8)) / 2.44 GHz = 2.31e-8 /rtHz` relative
  tail-current noise gives -88 dBc/Hz if d ln f / d ln I = 1. The ring's value is 0.70 at tt, so
  the relative ring-current noise allowed at tt is 2.31e-8 / 0.704 = **3.3e-8 /rtHz**.
- **At ss the tails are still in triode** (rail 0.947 V at VDD 1.08 V, V_SD 0.13 V), less deeply
  than in run b3: d ln f / d ln I is 0.39. Pushing is the cost: **2.90 GHz/V at constant V_SG**
  fails CORE_PUSH (1.5 GHz/V) for every candidate below, since all of them hold V_SG.
- **Bias allowance per corner.** With the RING_PN floor, L_total <= -85 dBc/Hz leaves
  L_bias <= **-90.0 (tt), -90.1 (ss), -89.6 (ff)** dBc/Hz, 1.6-2.1 dB stricter than the issue's -88.
  Were the floor at RING_PN's limit (-88), the allowance would be -88.0 at every corner.

### R3.2 The budget model (hand analysis as code) and its inputs

Each element of a candidate is simulated alone at its terminal voltages in the candidate bench's
DC point (`.noise` of its drain current through an H source, as `pnbench.deck_noise` does it).
The outputs are:

- the density at 1 MHz;
- the fit S_w + K_f/f^a;
- gm = sqrt(S_id / S_vg);
- the gate current and the gate capacitance at 1 MHz;
- for resistors, R from two DC points;
- for the MIM, C at 1 MHz.

The table prints these per element: I, gm/Id, W*L, gamma = S_w / (4kT gm), and the gate-referred
flicker per area Kvg = K_f W L / gm^2. Kit figures at tt in run b3c:

- PMOS, L = 0.5 um (ring tail, diode): gamma 1.43-1.45 and Kvg 6.5-6.8e-10 V^2 um^2 (the fitted
  white part includes the PSP gate-current term);
- PMOS, L = 1 um: gamma 1.51-1.64 and Kvg 9.7-9.9e-10;
- NMOS, L = 1 um: gamma 0.78-0.80 and Kvg 2.6e-10;
- rhigh, 324 kOhm per 100 um segment: 5.11e-26 A^2/Hz, equal to 4kT/R, because it carries no DC
  current beyond the nA of leakage, so it has no flicker.

The model then carries each figure through the candidate's transfer by hand:

- the diode node is 1/gm_D;
- a filter is `|H|^2 = 1 / (1 + (w (R + 1/gm_D) C_vbp)^2)`, where C_vbp is the four tails' and
  the MOS capacitor's gate capacitance, or the MIM's;
- the resistor's noise is in series, times |H|^2;
- gate leakage shot noise is 2 q I_g into vbp, through `(R + 1/gm_D) H`;
- the degenerated V-to-I gives `(gm R i_R + i_d)/(1 + gm R)`;
- the tune mirror gain is `sum gm_tail / gm_diode`;
- the reference current noise enters as (EPS_REF I_ref)^2 at the diode node.

All of this goes to the rails as `gm_T v(vbp)` or as a tune current, times df/dI. The model never
reads the candidate's own `.noise`.

The quasi-static simulation is the candidate's bench `.noise`. The output is
`fm = df/dI (i_tune - gm_T v(vbp))` (an E and an H source, bench only), with the four ring tails
(kit devices) as the load of vbp and their drains at the mean rail. Each bench is centred first:
IREF is set by a DC sweep so that tails plus tune carry the ring's i_c. Vtune is 0.6 V, and the
start switch is open.

**Model against simulation (run b3c), model minus simulation:** A +0.15 / +0.16 / +0.16 dB,
B -0.16 / -0.19 / -0.11 dB, C -0.34 / -0.39 / -0.23 dB (tt / ss / ff). Every case is within
0.4 dB, 10 % in power. No sub-figure differs by more than 20 %; two need a word:

- the ss leakage offset of C is 1.09 mV by hand against 1.29 mV simulated (19 %; B: 1.22 against
  1.29 mV). The hand figure counts only gate leakage. The simulated resistor current exceeds it by
  0.052-0.053 nA in both B and C, which share the open start switch SB but differ threefold in
  resistor. SB's off current at 125 C in its single-device run is 0.054 nA, so the difference is
  most likely SB's leakage into vbp, not the rhigh body (run b3's text named the rhigh body);
- gamma of the ring tail (2.40) and of the tune tails (3.78) at ss is not a channel figure. These
  devices are in triode there, and the fit's white part also holds the drain junction and gate
  terms. The model uses the density at 1 MHz itself, so this does not enter L.

### R3.3 Candidates

All candidates were simulated in run b3c (tt, ss, ff):

- **A "mirror"** (`sim/bias3/b3_mirror.sp`): a plain diode MD (32u/0.5u, four of the tail's
  8u/0.5u fingers, 1:12). The reference and a degenerated NMOS V-to-I (tune, unfiltered) draw
  from vbp. No filter.
- **B "filt_mos"** (`b3_filt_mos.sp` plus the tune path `b3_tune.sp`):
  - diode MD 8u/0.5u (1:48) at vd;
  - rhigh 4 x 100 um x 0.5 um in series (1.30 MOhm) into vbp;
  - a thin-oxide PMOS capacitor MC, 200u/2u in 20 fingers (400 um^2 of gate, gate at vbp,
    source, drain and well at VDD), beside the four tail gates: C_vbp 6.03 pF (MC 4.40 pF),
    pole 20.3 kHz;
  - PMOS start switch SB (1u/0.13u) across the resistor, held open.
  - Tune path: an NMOS V-to-I (4u/1u, rppd 3.2 kOhm) feeding a PMOS diode MTD (8u/1u), and four
    tune tails MT1-4 (each 8u/1u) into the rails vr1..vr4, outside the filter. The tune share is
    14.2 % at tt at Vtune 0.6 V (7.7 % at ss, 19.9 % at ff).
- **C "filt_mim"** (`b3_filt_mim.sp` plus `b3_tune.sp`): as B, but with a cap_cmim of
  37 um x 37 um (2.06 pF) instead of MC, and rhigh 12 x 100 um (3.89 MOhm). C_vbp is 3.69 pF and
  the pole 11.1 kHz.

"Area" is the bias alone, and in brackets the core with ring3's 1008 um^2. The method is
`budget3.area`:

- MOS devices by `model3.footprint` x ROUTING 2.0, the CORE_AREA estimate's method;
- the MOS capacitor x 1.2;
- rhigh as rows of segments of at most 12 um, with the core's 1.5 um row pitch;
- the MIM with a 0.6 um margin, either placed beside the resistor or stacked over it.

The reference, the trim DAC and the period counter are not counted. The leakage offset is the
simulated v(vd) - v(vbp) at the DC point, times df/dvbp. "With the ring floor" adds the model's
L_bias to RING_PN's floor, as the module prints it (the simulated L_bias gives the same to 0.1 dB).

| | L_bias tt, model / sim [dBc/Hz] | L_bias ss / ff (sim) | with the ring floor tt / ss / ff | area [um^2] | leakage offset tt / ss / ff | start-up plan | pushing plan |
|---|---|---|---|---|---|---|---|
| A mirror | -67.2 / **-67.4** | -72.9 / -68.5 | -67.2 / -72.6 / -68.3 (**fails** by 18 dB) | 111 (1119) | none (no series R) | no filter: diode node tau = C/gm_D = 1.79 pF / 0.83 mS = 2.2 ns; starts like revision 2 | constant V_SG: 0.31 / **2.90** / 0.22 GHz/V (ss fails); the V-to-I is referred to VSS |
| **B filt_mos** | -88.0 / **-87.8** | -95.6 / -86.9 | **-84.3 / -86.1 / -83.9 (fails at tt and ff)** | **1490 (2498)** | vbp above vd by 1.84 / 1.29 / 2.17 mV: f lower by 31 / 8 / 46 MHz (sign corrected 2026-12-18, issue 35) | SB shorts R; 16x diode segments and reference during start (same current density, so the same vbp); a period counter drops the boost, then opens SB. Not simulated | as A below the pole; the capacitor to VDD holds V_SG above it; ss needs a replica-rail loop in front of the filter (not simulated) |
| C filt_mim | -88.6 / **-88.2** | -96.8 / -86.8 | -84.5 / -86.2 / -83.9 (fails at tt and ff) | 2198 stacked (3206), 3657 side by side (4665): **over 3000** | 1.45 / 1.29 / 1.83 mV = +25 / +8 / +39 MHz | as B (the MIM has 61 % of B's C: a shorter slew) | as B |

Contributions, candidate B at tt (run b3c, model):

| contribution | L [dBc/Hz] | relative ring-current noise [/rtHz] |
|---|---|---|
| rhigh R (thermal, filtered by its own pole) | -89.7 | 2.69e-8 |
| tune diode MTD | -96.5 | 1.23e-8 |
| reference (EPS_REF figure), through the filter | -99.9 | 8.4e-9 |
| tune tails MT1-4 (own noise) | -102.1 | 6.5e-9 |
| tune V-to-I MV / its rppd | -102.7 / -105.9 | 6.1e-9 / 4.2e-9 |
| gate leakage shot noise into vbp (tails 0.37 + MC 1.05 nA) | -104.2 | 5.1e-9 |
| diode MD, through the filter | -108.5 | 3.1e-9 |
| open start switch SB | -142.8 | 6.0e-11 |
| **total, model / simulation** | **-88.0 / -87.8** | |

The whole tune path (MTD, MT1-4, MV, rppd) is -94.4 dBc/Hz at tt and -92.5 at ff, the second
term after the resistor; everything but the resistor is -92.8 at tt and -91.2 at ff.

**Hand checks, candidate B at tt (by hand from the printed figures of run b3c):**

- **Resistor.** `4kT/(R w^2 C^2)` = 1.658e-20 / (1.297e6 x 3.948e13 x (6.03e-12)^2) = 8.9e-18
  V^2/Hz (2.98 nV/rtHz at vbp). Times the bench's gm_T 8.63 mS that is 2.58e-11 A/rtHz (2.70e-8
  of 0.953 mA), times 1.803 MHz/uA gives 46.4 Hz/rtHz, so **-89.7 dBc/Hz**, as in the table. It
  is the 4kT/(R w^2 C^2) asymptote of R >> 1/(w C) (26 kOhm); the 1/gm_D of 5.25 kOhm in series
  changes it by 0.03 dB.
- **Reference through the filter.** EPS_REF x |H| (20.27 kHz / 1 MHz) x (gm/I)_T / (gm/I)_D
  (10.56 / 10.48) x I_T / I_ring (0.817 / 0.953) = 8.36e-9. Times 1.803 MHz/uA x 0.953 mA that
  is 14.4 Hz/rtHz, so -99.9 dBc/Hz.
- **Tune diode.** sqrt(1.05e-23) = 3.24 pA/rtHz, times 4 gm_t / gm_TD (4 x 189 / 208 uS = 3.63)
  = 11.8 pA/rtHz, which is 1.23e-8 of 0.953 mA and -96.5 dBc/Hz.
- **Leakage offset.** 1.419 nA x 1.297 MOhm = 1.84 mV, and the simulation gives 1.84 mV. The
  gate leakage flows from the PMOS channels (at VDD) into vbp, so vbp sits ABOVE vd: the tails'
  V_SG falls by 1.84 mV and, at -17.04 GHz/V, f falls by 31 MHz (1.3 % of f0), a static shift
  inside the tune range. (This section first wrote "+31 MHz": the sign was wrong; corrected
  2026-12-18, issue 35, from the simulated offset's sign and the revision-3 runs of
  "Revision 3: leakage offset and drift" below.) After SB opens
  it builds up with RC = 7.8 us, slowly enough for the PLL to follow.
- **Plain mirror A.** The reference passes at EPS_REF x (gm/I)_T / (gm/I)_D x I_ref / I_D =
  4.77e-7 x 9.89/9.91 x 60.9/83.3 = 3.48e-7 (-67.5 dBc/Hz). Even with a noiseless reference, MD
  alone gives -79.9 dBc/Hz (8.3e-8). Closing the 8.1 dB to -88 by current alone needs 6.5x MD's
  83 uA, about 0.54 mA: all that CORE_IDD (1.5 mA) leaves beside the ring's 0.95 mA, with the
  reference figure still 20 dB over. No sizing closes it within CORE_IDD.

Every hand figure above agrees with the run within 1 %.

### R3.4 Choice: candidate B (filtered tail gate, rhigh + PMOS capacitor, own tune tails), short at tt and ff

**No candidate meets CORE_PN (-85 dBc/Hz) at tt and ff with the present ring floor.** B's total
is -84.3 / -86.1 / -83.9 dBc/Hz: it misses by 0.7 dB at tt and 1.1 dB at ff and passes at ss by
1.1 dB. Its L_bias (-87.8 / -95.6 / -86.9 simulated) misses the per-corner allowance of R3.1
(-90.0 / -90.1 / -89.6) by 2.2 dB at tt and 2.8 dB at ff. C is no better where it matters
(-84.5 / -86.2 / -83.9), and A fails by 18 dB. Even a noiseless bias would leave only 1.7-1.8 dB
between the floor and -85 at tt and ff.

B stays the pick, for these reasons (run b3c):

1. **It is the best candidate that fits the area.** The bias costs 1490 um^2, so the core
   estimate is 2498 um^2 against CORE_AREA's 3000.
2. **C gains only 0.4 dB at tt and nothing at ff** (-86.8 against B's -86.9), for 1.45
   instead of 1.84 mV of offset. It needs 3206 um^2 even with the MIM stacked over its 1200 um of
   rhigh: 1.5 fF/um^2 against about 11 fF/um^2 of gate makes it too large.
3. **A fails by 18 dB.** Its reference figure and its diode pass unfiltered.
4. **B's leakage offset is small.** It is 1.3-2.2 mV (vbp above vd), f lower by 8 to 46 MHz or at
   most 1.9 % of f0 (sign corrected 2026-12-18), which
   is static and inside the tune range. The resistor has no gate (rhigh). The offset is the gate
   leakage of the tails (0.37 nA at tt) and of MC (1.05 nA) through 1.3 MOhm.
5. **Trim adds no noise.** The 4-bit coarse trim belongs before the filter, as binary diode
   segments (the tail's 8u/0.5u finger) or a DAC in the reference, so it is filtered like the
   reference: -100 dBc/Hz for a source as noisy as revision 2's whole reference.
6. **The tune path never passes the filter**, so the PLL sees no slow pole. Its noise, -94.4
   dBc/Hz at tt and -92.5 at ff for the whole path, is now the second term: the ring's lower
   current raised its share to 14 % at tt and 20 % at ff.

**What closes the gap (model scaling of run b3c's parts, not simulated).** Two levers, both
needed or one of them large:

- **The resistor term, via R C^2.** B's filtered part (resistor, reference, MD, SB, leakage) is
  -89.1 (tt) and -88.4 (ff) dBc/Hz, the resistor -89.7 and -89.0 of it; it falls as 1/C^2, the
  resistor as 1/(R C^2). The tune path (-94.4 / -92.5) does not pass the filter. With the present
  floor the filtered part must come down to -92.0 at tt and -92.7 at ff, 2.9 and 4.4 dB. At ff
  that takes C_vbp 1.68x (6.3 to 10.6 pF): MC 1.93x larger, +567 um^2, a core of about 3065
  um^2, **65 um^2 over CORE_AREA** (tt alone: MC 1.55x, +336 um^2). Doing it with R instead
  takes 2.8x the rhigh, +1234 um^2. The larger C also lengthens the start-up of R3.5 (about
  41 ns, some 100 periods, with the same 16x boost).
- **The ring floor.** It sits 1.3 dB (tt) and 1.2 dB (ff) above RING_PN's own -88; the section
  "Revision 3: the ring's own floor (RING_PN)" discusses what sets it. At -88, B as drawn totals
  -85.0 at tt (model, 0.02 dB short; -84.9 from the simulated L_bias) and -84.4 at ff, still
  short; with MC 1.27x larger (+165 um^2, core about 2663 um^2) B meets -85 at all three
  corners.

So with the ring as it is, B meets CORE_PN only with more capacitance than CORE_AREA allows; with
the ring at its RING_PN limit, a moderate MC increase closes it. Neither was simulated.

Current: diode 18.2 uA + V-to-I 35.8 uA at tt (24.3 + 28.2 uA at ss, 15.8 + 46.2 uA at ff), plus
the reference. The tune tails' current is part of the ring's i_c.

Open points of B that run b3c shows:

- the CORE_PN miss at tt and ff above;
- pushing at ss (2.90 GHz/V at constant V_SG; the plan is a replica-rail loop in front of the
  filter, whose noise the same RC filters);
- the tune share at ss is only 7.7 % (the tune tails are in triode: 19 uA each), against 20 % at
  ff. KVCO max/min and the 0.3-0.9 V range were not examined. An NMOS V-to-I does not conduct at
  Vtune 0.3 V.

### R3.5 Not done

- **No start-up transient.** B's start plan (SB, 16x boost, period counter) is a plan. The
  estimate behind it: with the capacitor to VDD, vbp starts at VDD and must fall 0.52 V. With the
  16x boost (291 uA) that is an 11 ns slew plus 7 tau of 2.0 ns, about 25 ns or 60 periods. With
  only SB, tau = C / gm_D = 32 ns, and that fails the 100-period row. SB as drawn (1u/0.13u) was
  sized only for its off-state; its on-resistance must stay well below 1/(16 gm_D), about 330 Ohm,
  so it needs to be some 17x wider (an estimate, not simulated).
- **No pushing simulation** of bias plus ring. The pushing figures are the ring's at constant
  V_SG.
- **The bias was simulated against DC tails.** Their drains were held at the mean rail, not in
  the oscillating ring. L_bias is quasi-static only and was not checked by a transient with
  noise; the quasi-static form was validated for revision 2 within 0.6 dB (B1).
- **The bench's four tails are schematic devices** at the kit's default `pre_layout=1`, while the
  extracted ring runs them at `pre_layout=0` plus the hand count. By the per-finger figures of
  the pre_layout section named at the top (36.70 against 32.51 fF, less the 0.86 fF of
  hand-count capacitors) their gate capacitance is about 0.16 pF (2.7 % of C_vbp) too high in
  the bench, so the filtered terms may be about 0.2 dB optimistic. An estimate, not run. DC and
  gm are not affected.
- **The reference is a figure.** It is EPS_REF, revision 2's, not a circuit. A quieter
  reference changes only the IREF row (-100 dBc/Hz in B).
- **The MC and R scalings of R3.4 are model arithmetic**, not runs.
- **Not run:** sf and fs corners, other temperatures and supplies, Monte Carlo, layout, the trim
  switches, KVCO and the tune range. The ring floor is RING_PN's as it stands; it was not
  re-derived here.

**Test.** `tests/test_budget3.py` checks:

- B at tt: model against simulation within 3 dB;
- a copy of the model's inputs moved to +-3.1 dB from the simulated figure must fail, and
  +-2.9 dB must pass;
- a `.noise` output with only its header, with garbled data, or missing must raise;
- a missing or empty candidate netlist must raise.

It simulates B at tt once (about 40 runs) on the run b3c netlist. 5 passed in 72 s wall on one
core (`JOBS=1 taskset -c 4 python -m pytest -q tests/test_budget3.py -p no:cacheprovider`,
2026-12-18 00:39 UTC).

## Revision 3: the bias's noise (CORE_PN, source rev3; issue 35)

**Gate** `make core3-pn` (`ringvco/core3pn.py`): at the centring point of `make core3-sim` (code
and Vtune for 2440 MHz, the extracted ring3 driven by bias3), per corner:
- df/dI from two core runs with +-5 uA DC into each rail: 1.78 / 0.89 / 1.92 MHz/uA (tt / ss / ff);
- `.noise` of bias3 (every device of the reference, trim DAC, filter and tuning path) with the
  four ring tails (kit devices) as the load of vbp, the tails' drains and the tune sinks on one DC
  source at the centring run's mean rail voltage, output its current; less the same with vbp
  held by an ideal source and no tuning path (the tails' own noise, which RING_PN holds):
  S_bias at 1 MHz, L_bias = 10 log10(df/dI^2 S_bias / (2 f_m^2)) (white FM, quasi-static, as
  `pnbench.L_quasistatic`);
- CORE_PN = RING_PN's L_ring (seeded, differential crossings) (+) L_bias.

| corner | L_ring | L_bias | filter part | tuning-path part | **CORE_PN** (max -85) | with the single-ended ring white (reported) | hand model |
|---|---|---|---|---|---|---|---|
| tt | -87.91 | -89.77 | -93.17 | -92.42 | **-85.73** | -84.98 | -86.70 |
| ss | -87.03 | -97.28 | -103.49 | -98.47 | **-86.64** | -86.29 | -86.87 |
| ff | -87.93 | -88.39 | -91.01 | -91.80 | **-85.14** | -84.63 | -86.14 |

Run: `python -m ringvco.core3pn --corners ci` on this issue's working tree, 2026-12-18 12:22 UTC,
JOBS=4 (the figures are deterministic: a second run gave the same results file). The parts
("filter": bias3's reference, DAC and filter with an ideal tuning path removed; "tuning path":
the reference and tune3 with vbp ideal) are reported, not judged. Per device at tt (`.noise`
contributions at 1 MHz of rail current, the same decks re-run with ngspice's per-device noise
summary, 2026-12-18 12:27 UTC): the pseudo-resistor's two NMOS set the filter part (ff: 15.0 and
11.5 pA/rtHz of 32.3 with the four tails' own 12.4 each), then MC (7.0: its gate-leakage shot
noise); in the tuning path (tt) MV (10.3 pA/rtHz: its noise reaches all four sinks), R_t (5.9)
and the OTA's load and mirror devices (up to 4.6 each). **CORE_PN passes at tt, ss and ff**; the margin at ff is 0.14 dB,
less than the ring floor's fit uncertainty (+-1.1 dB).

**Hand model** (`core3pn.hand_model`, inputs from the same bias: the pseudo-resistor's R from
+10 nA into vbp, C_vbp from the impedance at vbp at 1 MHz, gm_T from +-1 mV on an ideal vbp, the
sinks' current): filter = gm_T^2 |Z_vbp|^2 (4kT/R + 2 q I_leak), tuning path = 16 x 4kT/R_t +
20 x 4kT gamma (gm/Id) I_sink with gamma 1 and gm/Id 8 /V. Model minus simulation for the whole
core: -0.97 / -0.23 / -1.00 dB (`tests/test_core3.py` holds 3 dB; copies moved 3.1 dB fail). Its
parts differ by more than 20 %: the filter 1.5-2.9 dB low (the pseudo-resistor is a distributed
RC line at 1 MHz, not a lumped 4kT/R), the tuning path 4.1-4.5 dB low (the OTA and every flicker
term are left out).

**Leakage offset.** vbp sits above vd by 5.7 / 5.7 / 6.4 mV (tt / ss / ff, the bias's DC point;
6.4 / 6.4 / 7.0 mV in the gate's centring transients): f is lower by 109 / 33 / 155 MHz than with
the resistor shorted (`python -m ringvco.drift3`; docs/core_design.md "Revision 3: bias and
tuning path").

**One transient-noise run of the whole core at tt** (`ringvco.core3tn`, a study; run 2026-12-18
12:28-12:42 UTC: `JOBS=3 taskset -c 5,6,7 python -m ringvco.core3tn --t-rec 400e-9 --t-set
10e-9 --seed 1`, 13 min 15 s on 3 cores). bias3 drives the extracted ring3 at code 5 and Vtune
0.493 V; the ring carries RING_PN's seeded white per-finger sources (128, tt densities); the
bias's noise is one seeded white current of S_bias = 6.68e-22 A^2/Hz (its 1 MHz density, so the
run checks the quasi-static conversion and the power addition, not the bias's spectral shape),
split equally and fully correlated into the four rails. 400 ns after 10 ns of settling (976
periods per differential pair), 10 ps step, seeds 1, 2, 3; L_white by `jitter.white_fm` (N 3-244):

| record | L_white [dBc/Hz] | single-ended period jitter |
|---|---|---|
| (a) ring sources only | -90.07 +- 0.53 | -89.02 |
| (b) bias source only | -90.66 +- 0.53 | -91.02 |
| (c) both | -87.34 +- 0.53 | -86.72 |
| (a) (+) (b) | -87.34 +- 0.37 | |

(c) equals (a) (+) (b) (0.00 +- 0.65 dB) and CORE_PN's white part, RING_PN's L_white (+) L_bias =
-87.31 (-0.03 +- 0.72 dB). (a) is 0.89 +- 1.26 dB above RING_PN's L_white (the ring runs at vbp
0.646 V in the core, 0.664 V alone). (b) is 0.89 +- 0.53 dB (1.7 sigma) below the quasi-static
L_bias of -89.77: by window of N it reads -90.61 +- 0.53 (N 3-20), -89.96 +- 1.33 (20-80),
-91.84 +- 3.35 (80-244); a conversion that falls at offsets of some 100 MHz (the rails'
capacitance) would put the shortfall at small N, but one seed does not separate that from
scatter, and no second seed was run. At 1 MHz the quasi-static figure is the gate's.
A finding of this run (ngspice 45): a trrandom VOLTAGE source in a deck freezes every trrandom
current source after its first one or two draws (a 60 ns record built that way ran with the
ring's sources held as DC currents; shown on a two-source deck). The bias source is therefore a
trrandom current into 1 ohm; `tests/test_core3tn.py` fails if a trrandom voltage source
reappears.

