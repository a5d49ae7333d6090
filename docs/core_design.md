# Core oscillator: design report (schematic level)

All figures below are ngspice 45 simulations of the xschem netlist (`make sim`, short form:
Vtune 0.3/0.6/0.9 V, 5 ps step) unless marked *hand*. Corners (spec/corners.csv):
tt = mos_tt/res_typ/27 C/1.20 V, ss = mos_ss/res_wcs/125 C/1.08 V, ff = mos_ff/res_bcs/-40 C/1.32 V.
No mismatch except where stated (start-up benches: kit `_mismatch` sections, seed 1).
Full per-row numbers: `reports/spec_check.md` (schematic), `reports/model_vs_schematic.md`.

## Topology

A 4-stage differential ring whose eight nodes p1..p4, n1..n4 are 45 deg apart. Each stage
(xschem/stage.sch) drives both outputs with a main inverter from the previous stage, a
negative-skew feed-forward inverter (ratio 1.0) from two stages back, and a cross-coupled
latch (ratio 0.25, at minimum L). The wrap-around is crossed. All inverter PMOS sources and wells sit on one
ring rail `vr`.

The ring is *current-fed*: four PMOS current sources (one per stage, common gate `vbp`) feed
`vr`, and the rail sets its own voltage (0.7-0.95 V). Charge conservation gives
f = I / (8 C_node V_R (1+s)). V_R depends only on device speed, so f(I) hardly moves with the
corner. This is why ss reaches 2.44 GHz, and it gives 60-70 % trim-band overlap at every corner.

Bias chain (xschem/vco_core.sch):

- **Reference** (`vref`): a self-biased I = Vgs/R_ref (rhigh) with a start-up leg, plus a
  supply compensation (VDD-Vgs)/R_c that is subtracted 1:4.
- **Trim DAC** (`trimdac`): a 7-unit base leg plus binary legs 1, 2, 4 and 8 units, each with
  an NMOS switch, under a common cascode.
- **Vtune-to-current** (`vtoi`): Vtune/2 from a resistor divider. A PMOS-input OTA forces it
  across R_t through an NMOS, so I = Vtune/(2 R_t). The divider is there because a PMOS input
  cannot take 0.9 V at VDD = 1.08 V.
- **Replica bias** (`repbias`): the DAC and the V-to-I sink their currents at `vbp`. There the
  reference MREF (the same finger as the ring sources, ratio 16) and a cascode MC form a
  regulated diode. An OTA drives MC's gate so that MREF's drain `x` equals the ring rail `vr`.
  MREF and the ring sources then share Vgs *and* Vds, so the ring current is 16 x I_ref even
  when the sources are in triode at ss (0.15-0.2 V headroom).

### How the topology avoids the failures seen in the first probe

| seen in the naive probe | here |
|---|---|
| f saturated above Vtune ~0.6 V | Tuning is in the current domain: the V-to-I is linear, and the ring's f(I) is only mildly sublinear. KVCO max/min is 1.08-1.14 (short form). |
| trim moved f only +-1-3 % | The trim is a current DAC into the same rail current: about 105 MHz per code, with 16 codes spanning 1.5-3.4 GHz. |
| ss peaked near 2.0 GHz | Feed-forward inverters (ratio 1) plus the self-setting rail: ss reaches 3.0 GHz. |
| even-mode lock with a weak latch | Latch ratio 0.25 together with feed-forward. From the forced even mode, the ring leaves within 22 periods at tt/ss/ff (mismatch seed 1) and within 25.4 periods in every one of 60 Monte Carlo seeds. |
| supply pushing +1.9..+2.7 GHz/V | The replica bias removes the source-conductance term: 0.35 / 1.00 / 0.70 GHz/V at tt / ss / ff. |

Two design steps on the way, measured and dropped:

- **One-sided even-mode breaker.** The first sizing had a 0.15/0.13 NMOS pulling p1 down from
  n1. It skewed the spacings by up to 1.1 deg (43.9 to 46.1 deg at tt); an AND-gated version
  was worse (40 to 50 deg). The nominal ring is now exactly p/n symmetric (spacing error
  0.002-0.005 deg rms). That leaves the even mode to mismatch, as in silicon, so the start-up
  benches use the kit's mismatch models (seed 1) and no kick.
- **Separate trim/tune mirrors without a replica.** These gave a pushing of 1.82 GHz/V at ss
  (source Vds 0.18 V). A first replica with the OTA on the source gate was unstable once the
  OTA was made faster (a second pole at x, near 20 MHz). The regulated-cascode form above has
  its dominant pole at the cascode gate and is stable at every corner run.

## Sizes (ringvco/design.py, the one place)

| block | devices (W/L in um) |
|---|---|
| stage (x4) | main n 2/0.15, p 3/0.15; feed-forward same; latch n 0.43, p 0.65 /0.13 (ratio 0.25 in W/L); source 144/0.2 (12 fingers) |
| ring | rail MOS capacitor 10/5 |
| repbias | MREF 36/0.2 (3 f), MC 26/0.13, OTA in 0.5/1, load 2/0.5, tail 16/1 |
| vref | MR1, MR2 4/1; PMOS 4/1; R_ref rhigh 0.5x16; R_c rhigh 0.5x35 |
| trimdac | unit 2.17/0.7, diode 2.8/0.7 (base 7, legs 1/2/4/8), switches 0.5/0.13, cascode 8/0.3 |
| vtoi | divider rhigh 2 x 0.5x20, R_t rhigh 0.5x11.25, OTA 4/0.5 + 2/0.5, MT 10/0.5, C 4/4 |
| load per phase (bench) | inverter n 0.5/0.13, p 1/0.13 on its own supply (divider/mux input) |

## Results (schematic, short form)

Core revision 2 (ring L 0.15 um, latch 0.25, sources 144 um, DAC at L 0.7; see "Monte Carlo"
and "Start-up" for why). `make sim`, 2026-12-16, with the settled pushing bench (below);
tt = mos_tt/27 C/1.20 V, ss = mos_ss/125 C/1.08 V, ff = mos_ff/-40 C/1.32 V:

| row | tt | ss | ff | limit (brief) |
|---|---|---|---|---|
| codes covering 2400-2480 MHz | 2 | 2 | 3 | >= 1 (1) |
| worst adjacent overlap | 60 % | 56 % | 62 % | >= 30 % (30) |
| fine range, worst usable code | 323 MHz | 211 MHz | 382 MHz | >= 100 (100) |
| KVCO max/min (3 points) | 1.05 | 1.07 | 1.02 | <= 2 (2) |
| core current at 2.44 GHz | 0.73 mA | 0.77 mA | 0.71 mA | <= 1.5 (1.5) |
| pushing (static) | 0.30 GHz/V | 0.52 GHz/V | 0.22 GHz/V | <= 1.5 (1.5) |
| start-up from a 1 ns VDD ramp | 77 | 66 | 66 periods | <= 100 (100) |
| start-up from the even mode | 20.2 | 19.8 | 21.2 periods | <= 100 (100) |
| nominal spacing error rms | 0.002 deg | 0.001 deg | 0.005 deg | <= 1.5 (derived) |

### Pushing: the bench had measured the bias loop's transient, not the static pushing

Until 2026-12-16 the operating-point bench stepped VDD by -50 mV and +50 mV for 15 ns each and
took the frequency in the last 5 ns of each step. That read 0.45 / 1.44 / 0.79 GHz/V at
tt / ss / ff (the figures in older reports). Probing the bias nodes with 4 ns frequency windows and
80 ns steps (revision 2, centring codes, `python -m ringvco.benches` decks, 5 ps step) showed
why:

- A VDD step first moves the ring rail vr with VDD through the sources, and f with it. At ss,
  VDD -50 mV takes f from 2.471 to 2.318 GHz.
- The replica loop then brings the ring current back. It recovers with tau of about 8 ns at ss
  and 5 ns at tt: 2.366, 2.387, 2.399, 2.406 ... 2.421 GHz, settled within 0.1 % after about
  40 ns.
- After 15 ns about 15 % of the excursion is still there. The 15 ns bench therefore read 2.6
  times the static pushing at ss: 1.44 GHz/V against 0.56 GHz/V settled.

The brief's row is the static pushing |df/dVDD|. The bench now holds each VDD step for
`t_push` (50 ns in the short form, 60 ns in the full form). It takes the pushing only when the frequency in
the last 5 ns agrees with the 5 ns before within 0.1 %. Otherwise CORE_PUSH fails by name,
"frequency still moving" (`benches.measure_op`; planted in `tests/test_bench_settling.py`
with a 40 ns recovery). With settled steps the sign at tt and ff is negative (f falls with VDD,
the compensation term (VDD - Vgs)/R_c slightly over-corrects): -0.30 / +0.52 / +0.22 GHz/V.
The row holds |df/dVDD|.

The same tail affected the tuning steps less: after a Vtune step f is within 0.1-0.2 % at
20 ns (15 ns before). The tuning step is now 20 ns. Its settling warning fires above 0.3 %
(it was 1 %). Codes 0-2 at ss still warn at 0.3-0.5 %: the slowest bias current. Code 0 at ss
reads 1.913 GHz at 20 ns against 1.917 GHz settled.

The fast part of the response, the 150 MHz dip in the first nanoseconds after a 50 mV step, is
the VCO's sensitivity to supply noise above the bias loop's bandwidth (about 20-30 MHz). The
brief has no row for it and it is not checked. It matters for the PLL's supply-noise budget,
and that is written down for the PLL issue.

### Start-up: the slow pole was the DAC diode

With the DAC at L = 1 um (unit 3.1 um), the full-form ramp start at ss was 123 periods (FAIL;
the short form's shorter record had shown 97.6, because its "final" window sat inside a slow
tail). The frequency settled exponentially with tau about 10 ns after the reference started
(about 11 ns). Probing the bias nodes (ss, code 5) showed every node settling with that tau,
led by the DAC gate vbn; changing the replica OTA, the rail decap or the vtoi compensation
moved it by under 5 %. vbn drives 22 unit gates (about 0.6 pF at L = 1) from a diode of small
gm. The DAC at L = 0.7 (unit 2.17, diode 2.8, MNC 0.7: same W/L, half the gate area) starts
in 64 periods at ss in the full form, for codes 3 to 6 alike.

Full form (`make sim-full`: seven Vtune points 0.3..0.9 V, 20 ns tuning steps, 50 ns pushing
steps held to 0.1 % settling, 5 ps step, all five corners, revision 2; rerun 2026-12-16 after the
pushing-bench fix, `build/reports/spec_check_full.md` (not committed; the figures are here), 45 passed, 0 failed, 71 min (4284 s) on 2 cores of a loaded
machine): every bench row passes at every corner.

| row | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| codes covering the band | 2 | 2 | 3 | 2 | 2 |
| overlap [%] | 60.8 | 58.0 | 62.9 | 56.1 | 65.2 |
| fine range [MHz] | 331 | 223 | 387 | 325 | 332 |
| KVCO max/min (7 points) | 1.08 | 1.26 | 1.05 | 1.08 | 1.10 |
| core current [mA] | 0.730 | 0.763 | 0.707 | 0.735 | 0.725 |
| pushing, static [GHz/V] | 0.31 | 0.49 | 0.22 | 0.22 | 0.40 |
| start-up, ramp [periods] | 79.3 | 64.4 | 66.3 | 76.3 | 83.0 |
| start-up, even mode [periods] | 20.2 | 19.8 | 21.2 | 19.5 | 22.0 |
| nominal spacing error [deg rms] | 0.001 | 0.001 | 0.004 | 0.003 | 0.001 |

Against the first full-form run (15 ns pushing steps, 15 ns tuning steps): the pushing column
was the bias loop's transient (0.53 / 1.43 / 0.87 / 0.51 / 0.60 GHz/V), and the 7-point KVCO
ratio was 1.16-1.35: with 15 ns steps the upper Vtune points had not settled, which bent the
curve. With 20 ns steps it is 1.05-1.26.

The plots below are from the first full-form run. Centring codes (full form) are 3 / 5 / 1 / 2 / 5 at
tt / ss / ff / sf / fs, with Vtune 0.67 / 0.51 / 0.58 / 0.66 / 0.52 V (rerun; 0.68 / 0.53 / 0.59 / 0.67 / 0.53 V before); the op bench's frequency
is 2.449-2.453 GHz (the fit through the tuning points misses 2.44 GHz by up to 0.5 %). The
band now sits in the lower trim codes (the ring current grew with the wider sources), and at
ss the codes above 8 crowd together near 3.0 GHz (source headroom): the upper half of the
trim range is spare at every corner except ff, where code 1 centres and code 0 still covers
2.10-2.50 GHz. Start-up is counted until the amplitude is within 5 % and the period within 1 % of their
final values. The ramp count is dominated by the reference starting, 6-11 ns after the ramp,
and by the 1 % settling of the mirror gates (tau about 5 ns). The amplitude itself is up within
about 3 periods (docs/core_startup.png).

![tuning](core_tuning.png)
![start-up](core_startup.png)

## Hand analysis vs simulation (reports/model_vs_schematic.md)

- **Ring speed and current at a fixed rail** (tests/test_model_vs_ngspice.py, the xschem
  `ring` with its sources off and V_R = 0.9 V from a bench source, no mismatch): the model is
  +16 / +13 / +20 % on f and +11 / +8 / +14 % on I at tt / ss / ff. An earlier, smaller
  sizing (wn 0.5 um) agreed to +8..+11 %; why the error grows with the present sizes (wn 2 um)
  is not yet found. ff sits at the 20 % tolerance. A first model that used the saturated drive for all three inverters came out
  71 % fast; the ramped-input average current fixed it.
- **Trim step.** The model first used Vt(L = 0.13 um) = 0.55 V for the reference and predicted
  I_ref 4x too high. The 4/1 um reference device sits at Vgs = 0.30 V: in this process the
  long-channel threshold is far lower (the halo implants raise it only at short L). The model
  now solves I = Vgs/R on the extracted 4/1 um curve. It still puts the band about 0.5 GHz
  high (code 0 at 0.3 V: 2.06 GHz by hand vs 1.52 GHz simulated at tt), because the DAC
  output sits at vbp (~0.6 V) and the compensation diode's Vgs differs; not yet resolved.
- **Current at 2.44 GHz**: 0.62 mA by hand vs 0.72 mA simulated (+17 %). The hand figure omits
  the OTAs and the reference branches beyond a 15 % overhead.
- **Pushing**: the hand model assumes the replica leaves a tenth of the source-conductance
  term (0.03 GHz/V); the simulation gives 0.35-1.0 GHz/V. The residual is the triode matching
  of MREF vs the ring sources at ss, the x-vr offset of the OTA (about 50 mV at ss) and the
  reference's own VDD term. The hand model does not capture it.
- **Start-up**: the ring's linear growth (4-7 periods by hand) is not what limits start-up.
  The bias and mirror settling is (tens of periods), and the hand model has no term for it.
- **Phase noise and phase spacing in Monte Carlo**: hand figures only so far. Phase noise is
  -86 dBc/Hz by the ring expression of *Jitter and phase noise in ring oscillators* at 0.55 mA, only 1 dB of margin, so this row sets the current.
  Spacing is 1.0-1.3 deg rms by the area law of *Matching properties of MOS transistors*. Both are to be measured by the methods of issue 4.

## Monte Carlo (`ringvco.mc`; CI: `make mc-sim LEVEL=ci`, 30 seeds; `make mc`, 500 seeds)

Kit `_mismatch` sections (`setseed N; reset`, one ngspice process per seed), start from the
forced even mode, centring code and Vtune of each corner, spacing measured 25-30 ns. Row
CORE_PHASE_RMS = rms over all runs and all 8 spacings of (spacing - 45 deg). Revision 2,
seeds 1-30, 2026-12-16:

| corner | spacing error rms | worst | 99th pct | f mean / sd | I mean | even-mode start, worst |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.20 V | **1.42 deg** (PASS, limit 1.5, margin 5 %) | 4.06 deg | 3.56 deg | 2.420 GHz / 91 MHz | 0.72 mA | 22.9 periods |
| ss, 125 C, 1.08 V | 1.24 deg (PASS) | 3.40 deg | 3.08 deg | 2.431 GHz / 66 MHz | 0.76 mA | 22.5 periods |
| ff, -40 C, 1.32 V (a row corner since 2026-12-17; this line: run once, revision 2a) | **1.64 deg (FAIL)** | 4.99 deg | 4.24 deg | 2.419 GHz / 76 MHz | 0.69 mA | 23.9 periods |

Revision 1 (L 0.13 um) gave 1.81 deg at tt (FAIL) and 1.48 deg at ss.

**500 seeds (`make mc`, seeds 1-500, 2026-12-16): the row FAILS at tt.** The 30-seed figure
was optimistic: an rms from 30 x 8 spacings carries about +-9 % (one sigma), one from
500 x 8 about +-2 %.

| corner | spacing error rms | worst | 99th pct | f mean / sd | I mean | even-mode start, worst |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.20 V | **1.548 deg (FAIL, limit 1.5)** | 6.73 deg | 4.01 deg | 2.415 GHz / 100 MHz | 0.718 mA | 23.3 periods |
| ss, 125 C, 1.08 V | 1.351 deg (PASS) | 5.97 deg | 3.46 deg | 2.419 GHz / 78 MHz | 0.752 mA | 23.5 periods |
| ff, -40 C, 1.32 V (`make check` at 76f0108, 2026-12-17, seeds 1-500) | **1.767 deg (FAIL)** | 7.58 deg | 4.57 deg | 2.415 GHz / 109 MHz | 0.696 mA | 23.8 periods |

Spur forecast from the same runs (`ringvco.spur`): worst in-band fractional spur at tt has a
median of -37.8 dBc, a 99th percentile of -28.8 dBc and a worst case of -28.2 dBc. At ss:
-39.1 / -29.8 / -29.0 dBc. `reports/spec_check.md` (row CORE_PHASE_RMS, form runs500). The histogram below is from these
500-seed runs. CI keeps 30 seeds, and at tt it passes a row that the 500-seed run fails.
The next core revision needs the phase error down by at least 5 % at tt, and by more for
margin: more gate area, or more Vov in the ring inverters (docs/core_rev3_study.md).

![mc](core_mc_phase.png)

### Which devices the phase error comes from (mismatch by device group)

`python -m ringvco.mcgroups` (study, no row reads it) runs the Monte Carlo deck of
`ringvco.mc` with the kit's mismatch switched off (`mm_ok=0`) on every instance outside one
group. Revision 2, tt (mos_tt_mismatch, 27 C, 1.20 V), code 3, Vtune 0.680 V (the full-form
centring point), seeds 1-24 per group, forced even-mode start, 2026-12-16, 29 min on 2 cores:

| group (per stage; all four stages) | spacing error rms [deg] | 16-84 % (bootstrap over seeds) | share of the summed variance |
|---|---|---|---|
| all devices | 1.440 | 1.35-1.53 | - |
| main inverter NMOS MN1/MN2 (2/0.15 um) | 0.362 | 0.34-0.38 | 5 % |
| main inverter PMOS MP1/MP2 (3/0.15 um) | 0.548 | 0.51-0.58 | 12 % |
| feed-forward NMOS MN3/MN4 (2/0.15 um) | 0.846 | 0.79-0.90 | 28 % |
| **feed-forward PMOS MP3/MP4 (3/0.15 um)** | **1.154** | 1.07-1.23 | **52 %** |
| latch MN5/MN6, MP5/MP6 (0.43/0.65 x 0.13 um) | 0.290 | 0.27-0.31 | 3 % |
| everything else (ring sources, bias, DAC, V-to-I, resistors) | 0.092 | 0.08-0.10 | 0 % |
| sqrt of the sum of the parts' squares | 1.604 | | |

At ss (mos_ss_mismatch, 125 C, 1.08 V, code 5, Vtune 0.514 V, seeds 1-24, 10 min on 4 cores)
the split is the same: all devices 1.248 deg (1.17-1.32); main NMOS 0.310 (5 %), main PMOS
0.505 (13 %), feed-forward NMOS 0.709 (25 %), **feed-forward PMOS 1.025 (53 %)**, latch 0.263
(4 %), bias 0.078 (0 %); parts together 1.407 deg.

The parts add up to 1.60 deg against 1.44 deg (tt) with every device on: within the two
intervals' spread (each rms of 24 x 8 spacings carries about 6 %). The all-devices figure
agrees with the 500-seed `make mc` result (1.548 deg, code and Vtune of the short form).
The kit's draws with `mm_ok=0` elsewhere are not the same sample as the all-devices run of
the same seed (the per-seed sum of the parts misses the all-devices errors by 2.6 deg rms),
so the groups are independent samples and only their variances are compared.

**The feed-forward inverters carry 80 % of the variance, and their PMOS alone half; the
main inverters 17 %, the latch 3 %, the bias nothing** (the ring sources feed one shared
rail, as the planted-fault note below says). The hand expectation had been the opposite
(the area law on all inverters alike, main and feed-forward the same size). Why, qualitatively:
the feed-forward input comes from two stages back, 90 deg ahead of the output. It crosses
its threshold while the output still sits at its rail, so the feed-forward device is the
one that starts each output transition, and it does so near threshold, where its current
(and so the start of the edge) is most sensitive to a Vt or mobility offset. The main
inverter's input arrives 45 deg later, when the edge is already under way and that device
is in stronger inversion. The PMOS feed-forward device starts every rising edge from 0 V
with the lowest overdrive in the ring (its source sits on the rail vr, 0.8-0.9 V).

For the next revision this moves the budget: area spent on the main inverters or the latch
buys little; the feed-forward pair, and its PMOS first, is where gate area (or a larger
overdrive at its switching moment) reduces the error.

Two probes of the feed-forward strength (tt, 27 C, 1.20 V, `python -m ringvco.rev3`):

- **Ratio 1.2** (feed-forward W x 1.2, same L): code 7 gives 2.695 / 2.841 / 2.994 GHz at
  Vtune 0.3 / 0.6 / 0.9 V and 0.84-0.97 mA, against 2.730 / 2.859 / 3.011 GHz for revision 2.
  The extra gate capacitance eats the extra drive: no speed is gained.
- **Ratio 1.5: the ring oscillates in the even mode.** p1 and n1 swing together (both
  0.02-0.86 V, differential amplitude 0.0 mV) at every code of every CI corner; the short
  bench fails every row by name ("no oscillation ... differential amplitude 0.0 mV").
  The feed-forward paths skip a stage, so a dominant feed-forward makes the two 2-stage
  loops through them the ring that oscillates, and the 0.25 latch cannot hold the
  differential mode against it.

So the feed-forward cannot be made stronger to average its mismatch. Its error can only
come down at a constant strength: the same W/L at a larger area (longer L and wider W),
which adds its gate capacitance to the node two stages back. By the area law, feed-forward
devices at 1.78x the area (L 0.2 um, W x 1.33) would take their share from 80 % to 45 %
and the tt rms from 1.55 to about 1.25 deg (hand, from the table above), for about
+5-6 fF per node of gate capacitance (hand: 0.75 um^2 of feed-forward gate at roughly
10 fF/um^2). That is the trade the next revision has to measure with the layout's wire load.

**Probe: feed-forward at L 0.2 um, W x 1.33 (2.67 / 4.0 um; `lff=0.2`, same strength, 1.78x the
area).** Short form, CI corners, no wire load (`python -m ringvco.rev3 bench ffl20 --set lff=0.2`,
20 min on 2 cores), then the Monte Carlo deck at tt (seeds 1-30, its own centring point, code 6,
Vtune 0.508 V):

- Bench rows: band 2 / 1 / 2 codes at tt / ss / ff (revision 2: 2 / 2 / 3); ss fine range
  145 MHz (223); ss band top 2.70-2.77 GHz at code 15 (about 3.0); IDD 0.84 / 0.91 / 0.79 mA
  (+15 %); pushing 0.33 / 1.04 / 0.15 GHz/V. **Start-up from the supply ramp FAILS at every
  corner** ("oscillation did not settle within the run"); from the even mode 17-20 periods.
- Monte Carlo: **17 of 30 seeds settle in a wrong mode** from the forced even-mode start:
  all eight spacings 236-316 deg, differential amplitude 0.7-1.0 V instead of 1.65 V. The 13
  seeds that oscillate in the wanted mode give 0.93 deg rms (revision 2: 1.42 deg over seeds
  1-30), so the larger area does cut the error about as the area law says.
- Not adoptable as it is: the slower feed-forward (more gate capacitance at the same W/L)
  lets a higher ring mode compete at start-up. A larger-area feed-forward needs a stronger
  mode-selection (latch) or a start-up aid, and its cost at ss (band, fine range) has to be
  paid back elsewhere. The key `lff` stays at the ring's L (0.15 um) in `design.CORE`.

### What sets the phase error, and the trade-off study

The first explanation (revision 1 report: the kit's absolute per-instance dL of 2 nm, not
area-scaled) was **wrong**: drawing each main and feed-forward inverter as two separate
devices (two independent dL draws, same area) left it at 1.80 deg (16 seeds). What does move
it is the ring rail: the delay error of a node is about sigma(Vt)/Vov of its inverters, and
in a current-fed ring Vov is set by how high the rail must sit to pass the current at
2.44 GHz. Longer channels (or narrower devices at the same frequency) raise the rail and
cut the error almost 2x; they also eat the ss corner's headroom (VDD 1.08 V minus the
source's Vdsat), which shows up as pushing and as a band that no longer reaches 2.48 GHz.

Variants (tt MC over seeds 1-16 unless noted; benches short form; ss = 125 C, 1.08 V; their
pushing column is from the 15 ns steps, i.e. the bias loop's transient, not the static
pushing; see "Pushing"):

| variant | ring L | inverters n/p | latch | sources | MC tt rms | ss pushing | ss codes covering | ss ramp start | I tt |
|---|---|---|---|---|---|---|---|---|---|
| rev. 1 | 0.13 | 2/3 | 0.30 | 104 | 1.81 (30 seeds) | 1.00 | 2 | 81 | 0.72 |
| split inverters x2 | 0.13 | 2x(1/1.5) | 0.30 | 104 | 1.80 | 1.19 | 2 | 79 | 0.74 |
| latch at L 0.26 | 0.13 | 2x(1/1.5) | 0.30 @0.26 | 104 | 1.43 | 2.11 | 0 | 58 | 1.06 |
| L 0.18, W scaled | 0.18 | 2.77/4.15 | 0.30 | 104 | 0.95 | - | 0 (top 2.05 GHz) | 55 | 1.00 |
| L 0.18 | 0.18 | 2/3 | 0.30 | 150 | 0.98 | 3.76 | 0 | 63 | 0.92 |
| L 0.18, W scaled | 0.18 | 2.77/4.15 | 0.30 | 170 | 0.91 | 3.56 | 0 | 70 | 1.19 |
| L 0.18, narrow | 0.18 | 1.5/2.25 | 0.30 | 135 | 1.12 | 3.41 | 1 | 76 | 0.67 |
| L 0.18, source L 0.13 | 0.18 | 2/3 | 0.30 | 150/0.13 | 1.04 | 2.86 | 1 (fine 96 MHz) | 71 | 0.82 |
| L 0.15 | 0.15 | 2/3 | 0.30 | 125 | 1.36 | 1.63 | 2 | 85 | 0.75 |
| L 0.15, DAC up | 0.15 | 2/3 | 0.30 | 156 | 1.36 | 1.50 | 1 | 95 | 0.76 |
| rev. 2a (DAC at L 1) | 0.15 | 2/3 | 0.25 @0.13 | 144 | 1.38 (1.42 over 30) | 1.33 | 2 | 97.6 (full form 123) | 0.73 |
| **rev. 2** (DAC at L 0.7) | 0.15 | 2/3 | 0.25 @0.13 | 144 | 1.42 over 30 | 1.44 | 1 | 66 (full form 64) | 0.74 |

(The L 0.15 and 0.18 variants had the latch at L 0.13 with W scaled to keep its ratio, as
revision 2 has.) Revision 2 is the only point found where every core bench and Monte Carlo row passes at
tt/ss/ff; its margins are thin (MC tt 5 %, ss pushing 4 %, one code covering the band at ss)
and ff fails the phase row. The way out of the trade-off is more headroom for the ring at ss: a regulator
(pass device in triode with loop gain) instead of saturated sources, or the ring's NMOS side
starved too so that the rail can sit higher. Both are topology changes for the next revision.
The phase-switching divider will also want the phases calibrated (*Conception et réalisation de circuits de génération de fréquence en technologie FDSOI 28nm*,
Chapitre II, section 6, Etude de calibration des phases, proposes two calibration schemes), given the spur forecast below.

### Fractional-spur forecast for the phase-switching divider (`ringvco.spur`)

The divider-output method of *Conception et réalisation de circuits de génération de fréquence en technologie FDSOI 28nm* (Chapitre II, section 5): the 8 measured phase positions of each
Monte Carlo run are picked in the order a phase-switching divider with fractional step s/8
picks them (s = 1..7), repeated, Fourier-transformed; a sideband is |X_m| (small-angle PM),
in-band (no loop filtering). Worst spur over s of each run, 30 runs:

| corner | median | 99th pct | worst |
|---|---|---|---|
| tt | -39.8 dBc | -30.9 dBc | -30.8 dBc |
| ss | -40.0 dBc | -32.0 dBc | -31.8 dBc |

These are far above a BLE synthesiser's spur budget (< -70 dBc, Tableau 4 of the same thesis, Chapitre I, section 2.3.3): uncorrected
8-phase switching with these phase errors needs either phase calibration or a loop bandwidth
well below the spur offsets (f_ref/8 .. f_ref/2). This is a forecast for phase 2, not a row
of this tile.

## Known limitations (plainly)

- Monte Carlo phase spacing (CORE_PHASE_RMS, max 1.5 deg; its corners tt, ss, ff since
  2026-12-17) FAILS at tt and ff over 500 seeds (1.548 and 1.767 deg) and passes at ss (1.352 deg)
  (`make check`, 2026-12-17, seeds 1-500). The 30-seed CI run passes tt and ss (1.43 / 1.24 deg)
  and fails ff (1.65 deg). The failing rows stand in spec/unmet.csv.
- Phase noise FAILS by about 20 dB: L(1 MHz) -63.3 / -63.3 / -64.0 dBc/Hz at tt/ss/ff (docs/phase_noise.md),
  set by the bias chain's noise on the ring-source gate vbp. Both `make check` (short form) and
  CI (`ci` form) run it; the rows stand in spec/unmet.csv. No sizing
  fixes it (docs/phase_noise.md, "Bias-noise remedies"); it needs a bias-architecture change.
- Core area FAILS: 7109 um2 against 3000 um2 with the phase bus over the stages (reports/spec_check.md;
  7838 with the shielded bus below the stages, 7101 before the shields; docs/layout.md).
- Margins at ss: pushing 0.52 GHz/V static (limit 1.5; the 1.44 GHz/V quoted before
  2026-12-16 was the bias loop's transient, see "Pushing"); two trim codes cover 2400-2480 MHz
  at ss in the 20 ns tuning bench (limit >= 1).
- `vtoi`'s resistor divider draws Vtune/(40 kohm) from the Vtune node (about 15 uA at 0.6 V).
  A charge-pump loop filter will not accept that. Phase 2 needs a high-impedance Vtune input,
  for example a PMOS-input OTA on a level-shifted copy.
- The planted fault from the brief ("one stage's tail at half width") does not apply literally.
  The four ring sources feed one shared rail, so a stage's own source does not set that
  stage's delay. The CI fault halves one stage's main inverters instead, and the check fails
  it: 3.7 deg rms.
- The ss tuning curves compress at the top codes (source headroom); the codes used at 2.44 GHz
  are unaffected.

## Revision 3: ring, hand analysis (ringvco.model3)

`python -m ringvco.model3` prints every assumption and writes `build/model3.json`. The sizes
come from `design.CORE3` as committed: main 2 x 1.25 / 2 x 1.90 um at L 0.13; feed-forward
2 x 1.44 / 2 x 2.19 um at L 0.15; latch 0.87 / 1.32 um at L 0.15; tail 96 um (12 fingers) at L 0.5.
An earlier CORE3 had the feed-forward and latch at L 0.18 (2 x 1.73 / 2 x 2.63, 1.04 / 1.58 um). Corners: tt = mos_tt, 27 C, 1.20 V;
ss = mos_ss, 125 C, 1.08 V; ff = mos_ff, -40 C, 1.32 V. All figures below are from runs made
on 2026-12-17.

**What is modelled.** The charge and speed equations of `model.Ring`:
I = 8 C V_R f (1 + 0.25) and t_d = C (V_R/2) / I_eff. The model adds:

- kit device curves at each inverter L (the `ringvco.devices` deck);
- the PMOS threshold shift with source-bulk bias VDD - V_R (bulks at vdd);
- node C as the charge per swing 0..V_R of the actual devices, with each C_gd between two
  phase nodes counted (1 - cos dphi) times;
- the tail output curves, with the rail where 4 I_T(vbp, VDD - V_R) = I_ring(V_R).

The wire C is *effective* per node: the ground part plus twice the coupling to the
complementary node.

**Wiring budget.** Each constraint, on its own, allows this much wire:

- (a) ss top >= 2.604 GHz at vbp 0.05 V: up to 14.6 fF;
- (c) tt at 2.44 GHz with ring current <= 1.3 mA: up to 17.5 fF;
- (b) ff down to 2.40 GHz: no limit below 104 fF.

**Largest wire meeting all three: 14.6 fF effective per node**, which is 10.5 fF as the
benches' `c_wire` with k_couple 0.4. With the earlier L 0.18 sizes it would be 11.5 fF
((a) 11.5, (c) 12.8 fF).

The node budget at that wire, per corner, is below. Each column is taken at its corner's
constraint point: tt at 2.44 GHz, ss at its top, ff at 2.40 GHz.

| fF per node | tt, 27 C, 1.20 V, 2.44 GHz | ss, 125 C, 1.08 V, top | ff, -40 C, 1.32 V, 2.40 GHz |
|---|---|---|---|
| drain main / ff / latch | 5.51 / 4.24 / 2.81 | 5.61 / 4.39 / 2.89 | 5.43 / 4.13 / 2.75 |
| gate next main / ff two on / other latch | 9.42 / 9.67 / 4.27 | 9.27 / 9.58 / 4.23 | 9.69 / 9.96 / 4.37 |
| gate divider input | 2.83 | 2.68 | 3.00 |
| devices together | 38.8 | 38.7 | 39.3 |
| wire left (effective) | 14.6 | 14.6 | 14.6 |
| V_R, ring current, vbp | 0.929 V, 1.211 mA, 0.638 V | 1.036 V, 1.438 mA, 0.05 V | 0.865 V, 1.120 mA, 0.807 V |

At 2.44 GHz the ss ring needs 1.308 mA (vbp 0.330 V). The bias must therefore cover
vbp 0.05-0.81 V.

**Model against the schematic ring3.** Setup (the deck of tests/test_model3.py, `model3_cmp_*` runs):

- ideal vbp;
- the divider-input inverter on every phase;
- wire as C to ground;
- kick start, 8 ns, measured over 4-8 ns (the test runs 6 ns, measured over 3-6 ns, and gives
  the same tt row).

"at I" is the model's f at the simulated current; "at vbp" is the model's own operating point.

| corner | vbp [V] | wire [fF] | sim f [GHz] / I [mA] / vr1 mean [V] | model f at I | model at vbp: f / I / V_R |
|---|---|---|---|---|---|
| tt | 0.55 | 0 | 4.643 / 1.871 / 1.057 | 4.565 (-1.7 %) | 4.665 / 1.932 / 1.050 |
| tt | 0.70 | 0 | 2.138 / 0.661 / 0.840 | 2.143 (+0.2 %) | 2.154 / 0.666 / 0.812 |
| ss | 0.05 | 0 | 3.696 / 1.421 / 1.036 | 3.562 (-3.6 %) | 3.590 / 1.438 / 1.036 |
| ss | 0.30 | 0 | 3.499 / 1.310 / 1.014 | 3.371 (-3.7 %) | 3.408 / 1.331 / 1.013 |
| ff | 0.75 | 0 | 4.646 / 1.864 / 1.003 | 4.789 (+3.1 %) | 4.820 / 1.882 / 0.976 |
| ff | 0.85 | 0 | 2.193 / 0.671 / 0.808 | 2.204 (+0.5 %) | 2.210 / 0.674 / 0.786 |
| tt | 0.638 | 14.6 | 2.420 / 1.193 / 0.953 | 2.414 (-0.3 %) | 2.445 / 1.214 / 0.930 |
| ss | 0.05 | 14.6 | 2.718 / 1.416 / 1.036 | 2.577 (-5.2 %) | 2.604 / 1.438 / 1.036 |
| ff | 0.807 | 14.6 | 2.333 / 1.111 / 0.894 | 2.385 (+2.3 %) | 2.405 / 1.123 / 0.865 |

Agreement is within 6 % on f and 4 % on current. At ss the model is 4-5 % slow, so the ss
wire limit is conservative: the simulated ss top at 14.6 fF is 2.718 GHz.

A first version counted each C_gd once (not (1 - cos dphi)). It came out 20-22 % fast at tt,
and it also needed 13 % less charge per period than the simulation. The Miller part of C_gd,
about 6 fF per node (main 135 deg, latch 180 deg apart), closes both gaps.

**Mismatch budget** (2.44 GHz, budget wire, deg rms over the 8 spacings):

- *sch*: one dL/dW draw per instance (the schematic);
- *ext*: one draw per finger (the extracted layout);
- *MC*: Monte Carlo of the schematic ring3 (`python -m ringvco.model3 --mc 24`), kit
  `_mismatch` sections, seeds 1-24, one group's mismatch at a time, 16-84 % bootstrap
  interval in brackets.

The hand rows are shown with two weightings:

- *gm/Id at mid-swing* (|Vgs| = |Vds| = V_R/2, as asked);
- *ramp*: gm/Id current-weighted over the gate range of the speed model.

| group, tt (27 C, 1.20 V) | sigma_I sch | mid-swing sch / ext | ramp sch / ext | MC |
|---|---|---|---|---|
| tail 96/0.5 (12 f) | 0.41 % | 0.30 / 0.22 | 0.30 / 0.22 | 0.28 (0.26-0.30) |
| main n 2.5/0.13 (2 f) | 13.0 % | 0.66 / 0.64 | 0.22 / 0.21 | 0.28 (0.26-0.29) |
| main p 3.8/0.13 (2 f) | 6.5 % | 0.41 / 0.41 | 0.18 / 0.15 | 0.38 (0.35-0.42) |
| ff n 2.88/0.15 (2 f) | 10.1 % | 1.68 / 1.63 | 0.39 / 0.39 | 0.54 (0.52-0.57) |
| ff p 4.38/0.15 (2 f) | 5.5 % | 0.90 / 0.89 | 0.31 / 0.25 | 0.54 (0.50-0.57) |
| latch n / p 0.87, 1.32/0.15 | 17.8 / 9.9 % | 0.31, 0.05 / same | 0.10, 0.02 / same | 0.40 (0.38-0.43), n and p |
| **total tt** | | **2.10 / 2.04** | 0.65 / 0.58 | **1.16 (1.08-1.23)** |
| total ss (125 C, 1.08 V) | | 1.49 / 1.44 | 0.51 / 0.45 | 1.17 (1.09-1.24) |
| total ff (-40 C, 1.32 V) | | 2.62 / 2.55 | 0.84 / 0.74 | 1.23 (1.14-1.31) |

The target of 1.3 deg is met in the Monte Carlo at all three corners: schematic view, 24
seeds, about +-7 % statistical, margin 6-12 %. The hand model only brackets it. Why:

- **gm/Id at mid-swing is too high.** At tt, V_R/2 = 0.46 V is below the thresholds
  (max-gm extrapolation): NMOS 0.51 V at L 0.15 and 0.55 V at L 0.13; PMOS 0.46-0.47 V plus
  about 40 mV of body effect. There gm/Id is 16-20 /V. The
  delay integrates the current over the input ramp, where gm/Id is 4-6 /V (3.7-3.9 for the
  fully-on feed-forward).
- **The P groups weigh as much as the N groups in the MC**, although their sigma_Vt is 2.2x
  smaller. The spacing is measured at rising crossings, which the PMOS pulls up, so the hand
  model's 1/2 rise + 1/2 fall split probably under-weights them (not tested separately).
- **The latch is more than an opposing current.** In the MC it carries 0.40 deg, above both
  hand values. The hand model counts it only as an opposing current (2-9 % of I_eff); its
  offset probably also skews the p_i/n_i crossing (not tested separately).
- **The tail agrees** (0.30 hand, 0.28 MC). A stage's current moves its own rail. The edge
  delay's sensitivities to the own / main-input / feed-forward-input rail are -2.07 / -0.21
  / -0.96 at tt.

Per-finger draws (the extracted view) lower the hand totals by 3 % (mid-swing) to 12 % (ramp).
The kit's per-instance dL moves the L 0.13 NMOS current by 2 %/nm at mid-swing (0.9 %/nm
ramp-weighted); the extracted view was not run in Monte Carlo here.

**Area.** The gate area is 210 um2, 192 of it the tails. The device footprint is 520 um2
(tails 380 um2), with per finger (L + 0.38) x (w_f + 0.36) and 0.21 um Activ space. Times a
routing factor of 2.0, that gives 1039 um2. The drawn build/layout/ring3.gds is 30.25 x 33.32
um = 1008 um2, a routing factor of 1.94.

## Revision 3: ring (issue 14): layout first, extraction, benches

Core revision 3, step 1: the ring alone, with a tail per stage, drawn before its sizes were
frozen and checked after extraction. The bias (step 2, issue 16) and the whole core (step 3,
issue 17) are not part of it: every bench here drives the four tail gates from one ideal
voltage `vbp`. `vco_core` still holds the revision-2 ring (see "Not done" below).

**Circuit** (`ringvco/cells.py` `stage3`, `ring3`; sizes once in `design.CORE3`, the reason for
each size beside it). The revision-2 stage (main inverters, negative-skew feed-forward from two
stages back, cross-coupled latch), but:

- each stage has its own tail MT (gate `vbp`, 12 x 8 um at L 0.5) feeding its own rail `vr<i>`, a
  port of `ring3`, so a stage's tail sets that stage's delay;
- every PMOS bulk is at vdd: one n-well per stage, shared with the tail (-1 % of ss speed
  against bulk = rail, measured);
- main and feed-forward are 2-finger devices (shared drain, +8 % at ss against one finger);
- feed-forward and latch at L 0.15 with W scaled by 0.15/0.13.

The schematic probes that chose these (ideal `vbp`, a bench wire load, 16 seeds, 2026-12-17):

- L 0.13 everywhere: 1.8-1.9 deg rms, the feed-forward 68 % of the variance;
- feed-forward ratio 1.3: the ring locks into a common-mode oscillation (p_k = n_k);
- latch 0.25: 3 % faster and 12 % worse in matching than 0.3;
- feed-forward and latch at L 0.18: missed the ss speed (-7 %) and the current (+7 %) once the
  extracted wiring was known;
- a per-stage rail decoupling capacitor: +0.5 % in speed, dropped.

**Layout** (`ringvco/r3layout.py`; `docs/layout.md`, "Revision 3 ring"). The stage is drawn
like a standard cell: NMOS and PMOS fingers aligned, one poly line per finger from the NMOS
through a 1 um gate channel into the PMOS, the drain contact column continued in metal1 from the
NMOS to the PMOS drain, one metal2 wire per output over its device row. So a phase node has no
vertical metal2 gate or drain strap: the first drawing of this stage with revision 2's style
(metal2 straps, metal3 channel tracks) put 12.4 fF per node inside the stage, this one 6.4 fF.
The ring is 2 x 2 (stages 1 2 over 4 3, the bottom row flipped about the shared vss rail and
shifted 2.95 um), the phase tracks on metal5 over the centre band in 45-deg order without
shields between them (a 45-deg neighbour loads a track 0.29 x as much as a quiet one), with a vss
shield beyond each end track placed to load it as one neighbour would. With the feed-forward and
latch still at L 0.18, a 1 x 4 row of this stage with revision 2's shielded bus over the stages
gave 18.1 fF effective per node and 2.23 GHz at the ss top, the 2 x 2 10.4 fF and 2.48 GHz; with
L 0.15 and the final track order, 9.6 fF and 2.72 GHz. Ring: 30.25 x 33.32 um = 1008 um2
(KLayout), the hand model's device footprint x 2 routing gave 1039. Kit DRC (full deck, no
density) and Magic DRC clean; LVS with sizes and finger counts clean. The .mag views of stage3,
ring3 and their device cells are committed in `layout/ring3/` and a rebuild writes the same
bytes (tests/test_ring3.py).

![ring3](layout_ring3.png)

**Phase-node capacitance** (Magic, flattened ring3 alone, 2026-12-17; effective = to quiet nets
+ (1 - cos dphi) x to other phases, `pex.effective_wire_cap`):

| node | p1 | p2 | p3 | p4 | n1 | n2 | n3 | n4 |
|---|---|---|---|---|---|---|---|---|
| total wiring C, C-only [fF] | 10.12 | 10.20 | 10.34 | 10.27 | 9.97 | 10.11 | 10.02 | 10.27 |
| effective [fF] | 9.30 | 9.58 | 9.90 | 9.79 | 9.21 | 9.78 | 9.64 | 9.62 |
| total C, RC extraction [fF] | 11.02 | 11.10 | 11.23 | 11.15 | 10.80 | 11.15 | 10.85 | 11.14 |

Spread (max-min)/mean: total 3.7 %, effective 7.3 %, RC 3.9 %. Of the 9.6 fF effective mean,
6.4 fF is inside the stage (stage3 extracted alone, output plus both input roles; about 2.4 fF of
it is the drain contact column beside the source columns within each device) and about 3.2 fF
the ring routing. **The 6 fF effective-wiring target set for step 1 (a design target, not a row of the table) is not met (9.6 fF).**
The hand model's budget (section above) is 14.6 fF; the rows below pass with 9.6.

**Hand vs extracted.** The hand model (`ringvco.model3`) with the mean extracted effective wire
9.6 fF per node as a capacitor to ground, against the extracted ring (RC):

| | tt 27 C 1.20 V | ss 125 C 1.08 V | ff -40 C 1.32 V |
|---|---|---|---|
| f at vbp 0.05 V, model / extracted [GHz] | 4.57 / 4.19 | 2.88 / 2.72 | 6.85 / 6.14 |
| ring current at 2.44 GHz, model / extracted [mA] | 1.06 / 1.17 | 1.13 / 1.20 | 1.01 / 1.13 |

The model is 6-12 % fast and 6-11 % low in current: the extraction adds the wire and contact
resistance (RC vs C-only: -3 % at the ss top), its drain areas and perimeters per finger, and
couplings that the (1 - cos dphi) weight only approximates. Within the 20 % the team holds hand
analysis to.

**Benches** (`ringvco/ringbench.py` runs the committed ngspice deck `sim/ring/tb_ring3.sp` with
a `run.inc` per run; `sim/ring/run_example.inc` runs it by hand). Per corner: a `vbp` sweep
from 0.05 V in 0.1 V steps up to VDD - 0.2 V (10 ns, the last 5 ns measured), the `vbp` for 2.44 GHz by secant
steps (within 0.5 %), three starts at that `vbp` with mismatch seed 1 (plain supply ramp, every
phase at VDD/3, a forced common-mode oscillation p_k = n_k), and on the extracted ring a Monte
Carlo of 30 seeds, each started the three ways (the even and common-mode starts must end in the
ramp run's mode, spacings within 1 deg). New rows in the table, each with its limit and reason
(`ringvco/brief.py`): RING_FMAX, RING_FMIN, RING_IDD, RING_PHASE_NOM, RING_PHASE_RMS,
RING_START; gates `make ring-sim ring-pex ring-mc`, all in CI.

| row (limit) | schematic tt / ss / ff | extracted (RC) tt / ss / ff |
|---|---|---|
| RING_FMAX, vbp 0.05 V (min 2.604 GHz) | 5.63 / 3.68 / 8.18 | 4.19 / **2.72** / 6.14 |
| RING_FMIN, full swing (max 2.30 GHz) | 1.31 / 1.17 / 2.19 | 0.97 / 0.86 / 1.65 |
| RING_IDD at 2.44 GHz (max 1.3 mA) | 0.79 / 0.80 / 0.77 | 1.17 / 1.20 / 1.13 |
| vbp for 2.44 GHz [V] | 0.684 / 0.548 / 0.839 | 0.641 / 0.398 / 0.805 |
| stage rails at 2.44 GHz [V] | 0.87 / 0.90 / 0.83 | 0.95 / 1.00 / 0.90 |
| RING_PHASE_NOM (max 0.75 deg) | 0.053 / 0.001 / 0.030 | 0.31 / 0.22 / 0.29 |
| RING_START, seed 1, worst of 3 starts (max 100) | 3.6 / 2.8 / 3.9 | 2.5 / 2.6 / 2.2 |
| RING_PHASE_RMS, 30 seeds (max 1.3 deg) | - | **1.03 / 0.92 / 1.10** |
| worst spacing error / 99th percentile [deg] | - | 3.16 / 2.78 / 3.40, 2.48 / 2.43 / 2.69 |
| RING_START, 30 seeds x 3 starts (max 100) | - | 3.5 / 3.1 / 4.8 |
| f spread, 30 seeds, sd [MHz] | - | 5.7 / 7.1 / 6.7 |

At the other two corners of the full set (sf, fs: mos_sf / mos_fs, 27 C, 1.20 V; run once with
the same benches, not a CI gate), extracted: RING_FMAX 4.24 / 4.14 GHz, RING_FMIN 1.25 / 0.73 GHz,
RING_IDD 1.19 / 1.15 mA, RING_PHASE_NOM 0.35 / 0.26 deg, RING_START 2.4 / 2.6 periods,
RING_PHASE_RMS (30 seeds) 1.09 / 0.99 deg: all within the limits.

Every Monte Carlo seed started in the wanted differential mode from all three states at all
five corners. The deterministic error (0.22-0.31 deg) is the layout's: the track order, pitch
and bottom-row shift were chosen among 96 layouts by it (0.30-1.64 deg for the others). At ss the
ring has 4.5 % over 2.604 GHz with the tails fully on; the rail is then 1.04 V at VDD 1.08 V,
so the bias of step 2 must regulate a tail in triode.

![ring3 tuning](ring3_tuning.png)

![ring3 Monte Carlo](ring3_mc.png)

**The brief's acceptance fault, literally** (tests/test_ring3.py, in CI). One stage's (x2's)
tail at half width:

- schematic (the netlist's stage3 copied for x2 with MT at 48 um), tt at the nominal `vbp`
  0.684 V: 125 deg rms. That stage barely conducts, and the ring leaves its 45-deg mode;
- layout (stage x2 in the built GDS given its own stage3 copy, whose tail cell has every
  finger's Activ and the contacts on it cut to the lower half, 8 -> 4 um; extracted from that
  GDS by Magic): 24.7 deg rms at `vbp` 0.641 V.

Both push the phase error past RING_PHASE_NOM's max 0.75 deg (and CORE_PHASE_RMS's 1.5) and fail the table check (RING_PHASE_NOM).
The planted GDS also fails LVS. Sensitivity: the tail at 0.9 x width (schematic, tt) gives
4.66 deg rms. A stage's delay follows its own tail current: 10 % less current is about 10 %
more delay, 4.5 deg of its 45.

**Not done in this step.**

- `vco_core` still holds the revision-2 ring and bias. Switching it to ring3 "with the bias
  adapted as little as needed" means four things:
  - the replica's reference re-drawn at the tail's L and ratio;
  - a new rail for the replica to sense (`vr1`);
  - the vco_core layout re-routed around the 2 x 2 ring;
  - the phase-noise bench's bias-noise model (it names revision 2's ring sources) rewritten.
  It also invalidates the committed check-level report (`make check`, 500 Monte Carlo seeds).
  Step 2 replaces that bias anyway, so the switch is left to it.
- The 6 fF wiring target is not met: 9.6 fF effective. The rows pass with it, with 4.5 % speed
  margin at ss.

## Revision 3: bias and tuning path (issue 35, step 2b)

The bias of ring3, built as xschem cells generated from `design.BIAS3` (one place per size):
`bias3` = revision 2's reference `vref` (unchanged) + `trim3` + `filt3` + `tune3`. Kit devices
only (sg13_lv_nmos / pmos, rhigh, rppd, cap_cmim); no ideal element. It is measured with the
extracted ring3 by two gates of source `rev3` (`make core3-sim core3-pn`, tt/ss/ff, one form at
both levels); `vco_core` still holds revision 2 (its place is issue 39's).

**What the bias must do, by hand first.**
- The ss corner (125 C, 1.08 V) needs the ring rail at about 0.95 V for 2.44 GHz: 0.13 V of
  headroom for the tails (a stage's delay is set by the process there, not by its width). No
  device fits in series with the tails, and a PMOS tune source in parallel with them sits in
  triode (candidate B's 7.7 % tune share at ss). So the tune current is **sunk** from each rail
  by an NMOS (drain at about 0.9 V, saturated at every corner); the sink falls as Vtune rises
  (f rises: CORE_FINE's sign).
- Vtune 0.3-0.9 V at VDD 1.08 V is outside any single input pair's common-mode range (an NMOS
  pair's tail runs out of headroom below about 0.45 V, a PMOS pair's above about 0.55 V), and a
  resistive Vtune input draws DC current from the loop filter. `tune3` is a rail-to-rail
  symmetrical OTA (an NMOS and a PMOS pair, each with diode loads mirrored to one output g, so
  the output swings from about 0.1 V to VDD - 0.1 V whichever pair conducts) that forces Vtune
  onto node nx of R_t (rppd, 17 kOhm, to vdd); MV (gate g) carries (VDD - Vtune)/R_t and MS1-4
  (the same device, gate g) copy it as sinks from vr1..vr4. The loop's gain only has to hold nx
  at Vtune, so the two pairs' gm changing with Vtune does not reach KVCO. The Vtune pin is a gate.
  Exploration (scratch decks, not committed; 2026-12-18 11:45-11:55 UTC, tt/ss/ff, the rails held
  at 0.9 V by a source, a DC sweep of Vtune; an earlier sizing: MV twice a sink, R_t 33 squares of
  rppd, OTA loads 16/1): sink per rail 61 -> 18 uA (tt), 47 -> 10 uA (ss), 79 -> 29 uA (ff) over
  0.3-0.9 V, slope max/min 1.21 / 1.31 / 1.23, nx within 10 mV of Vtune. The same sweep of the
  final sizes was not run; the gate's 7-point curves include the tuning path's linearity.
  Two tries before it, same decks: one 5T OTA of each type with the outputs tied (nx fell 81 mV
  short of 0.9 V at ss: the NMOS OTA's output cannot go below its tail node), and the sinks at
  L 2 with W 4 (MV's drain at 0.3 V put it in triode: ratio 2.3 at ss).
- The filter: the PMOS diode MD (two 8u/0.5u fingers of the tail, tails : diode = 48 : 2), a MOS
  pseudo-resistor (two NMOS 0.15/40 um in series, gate at vdd, triode, no DC current: 5.0 / 7.1 /
  3.7 MOhm at tt / ss / ff), the PMOS capacitor MC (200 um^2 of gate) and a 47 x 47 um MIM from
  vbp to vdd (C_vbp 7.3 / 7.8 / 7.2 pF with the tails, simulated at 1 MHz). A first wiring of the
  pseudo-resistor had gate and source swapped (the net names in the instance line): vbp floated
  to 0.9 V and the ring stopped; the exploration caught it before the cells were written.
- The 4-bit trim (`trim3`): revision 2's DAC structure with its own unit (2.05/0.7, the L of
  vref's diode; about 2.8 uA) and base (15 units), every leg one multi-finger device. A unit at
  L 0.5 (same W/L; a run of `make core3-sim`'s bench on that netlist, 2026-12-18 12:00 UTC) gave
  about 0.67x the current (the mirror's L no longer matched the diode's)
  and left ss without a code at 2440 MHz; it was put back to L 0.7.
- Start: at this step a PMOS switch SB (1u/0.13u) across the resistor, held open; issue 36 replaced
  it with the start path ("Revision 3: start path and pushing" below).
- The reference is revision 2's `vref` circuit (I = Vgs/R with rhigh); its noise is simulated
  with every other bias device in `make core3-pn` (no input figure any more): it reaches the
  rails through the filter and is not among the leading devices.
- The ring's current is decided here as ring3's as drawn (0.95 / 0.98 / 0.91 mA of tails at
  2.44 GHz, tt / ss / ff, RING_IDD): resizing it (1.38x for RING_PN's -88, hand estimate) would
  take about 380 um^2 of the 79 left under CORE_AREA and 0.35 mA of CORE_IDD's margin; ring3,
  its layout and its RING rows are unchanged.

**Results** (`make core3-sim core3-pn` on this issue's working tree, 2026-12-18 12:12-12:22 UTC,
JOBS=4; extracted ring3 at `pre_layout=0` with the gate-to-contact fringe; bias at schematic
level at the kit's default `pre_layout=1`; no mismatch):

| row (source rev3) | tt | ss | ff | limit |
|---|---|---|---|---|
| CORE_BAND [codes] | 2 | 2 | 2 | min 1 |
| CORE_OVERLAP [%] | 67.6 | 65.3 | 68.6 | min 30 |
| CORE_FINE [MHz] | 299.4 | 116.2 | 374.6 | min 100 |
| CORE_KVCO_RATIO (7 points) | 1.268 | 1.479 | 1.293 | max 2 |
| CORE_IDD [mA] (bias, reference and ring) | 1.298 | 1.248 | 1.339 | max 1.5 |
| CORE_PN [dBc/Hz] | -85.73 | -86.64 | -85.14 | max -85 |
| centring code, Vtune [V] | 5, 0.493 | 10, 0.544 | 3, 0.509 | |
| codes whose band touches 2400-2480 MHz | 3-6 | 7-13 | 1-4 | |
| leakage offset vbp - vd at the centring point [mV] | +6.4 | +6.4 | +7.0 | |

Every row passes at tt/ss/ff. KVCO falls steadily with Vtune (tt, code 5: 580 MHz/V at 0.3-0.4 V
to 460 at 0.8-0.9 V): the sink's slope (MV's drain follows Vtune, its copies sit at 0.9 V) and the
ring's f(I) add up; at ss the tails in triode add more (1.48). The band of one code spans 300 /
116-157 / 375 MHz and one code moves f by about 95 / 30 / 115 MHz.

**CORE_PN** (`ringvco.core3pn`, docs/phase_noise.md "Revision 3: the bias's noise"): the ring
floor (RING_PN, -87.91 / -87.03 / -87.93) (+) the bias (-89.77 / -97.28 / -88.39: filter -93.2 /
-103.5 / -91.0, tuning path -92.4 / -98.5 / -91.8). It passes by 0.14 dB at ff; the ring floor's
white part carries +-1.1 dB of fit uncertainty (100 ns record). With the single-ended
period-jitter figure for the ring's white part (the old measure, reported beside) the core reads
-84.98 / -86.29 / -84.63.

**Trades that were made (attempts).** CORE_PN at tt / ss / ff by `ringvco.core3pn` and the area by
`python -m ringvco.area3`, 2026-12-18 between 12:05 and 12:22 UTC:
0. The issue's lever set as first sized (MC 400 um^2, MIM 36 x 36 over the bias only, OTA with
   8/1 pairs and 16/1 loads): 4445 um^2 with the counter inside the core, 1445 over CORE_AREA;
   never run through the gate.
1. MC 150 um^2, MIM 36 x 36 over the bias only, OTA 4/1 pairs and 4/0.5 loads, counter in the
   register macro (2863 um^2): -85.33 / -86.57 / -84.58, ff over by 0.42 dB.
2. The MIM 46 x 46 over the whole core, its Metal5 plate on vdd (2841 um^2): -85.78 / -86.62 /
   -85.14. The same with the OTA's loads at 8/1 and 2/1: -85.93 / -86.68 / -85.28 for about
   150 um^2 more, which leaves no area margin: not taken.
3. MC 200 um^2 and the MIM 47 x 47 (this design, 2921 um^2): -85.94 / -86.63 / -85.38 at the
   centring points of 2; the gate re-run on this netlist re-centred (tt code 4 -> 5, ff 2 -> 3,
   Vtune about 0.66 -> 0.50, more sink current) and reads -85.73 / -86.64 / -85.14.

**Area** (`python -m ringvco.area3`, the project's footprint method: MOS by `model3.footprint` x
2.0, the MOS capacitor x 1.2, resistors as rows, the drawn ring3 box, the guard ring's 1.5 um gap
and 0.8 um width around a square of the sum):

| part | um^2 |
|---|---|
| ring3 (drawn) | 1007.9 |
| vref / trim3 | 216.1 / 224.3 |
| filt3: MD / pseudo-resistor / SB / MC / MIM | 38.9 / 117.8 / 3.2 / 308.3 / 0 (stacked) |
| tune3: OTA / R_t / MV + MS1-4 | 227.5 / 52.9 / 247.7 |
| guard ring | 476.0 |
| **total** | **2920.7 (margin 79.3 under 3000)** |

What it assumes: the MIM sits over the whole core with its bottom plate (Metal5, cap_cmim's
MINUS) on vdd, shielding vbp from the wiring below; ring3's present Metal5 straps must become part
of that plate or move to Metal4 in the core layout (issue 39). The period counter of issue 36 sits
in the trim register's standard-cell macro, counting the divide-by-4 output: with it inside the
core the total is 3516 um^2 (over). The boost of issue 36 is not designed: an allowance of 16 x
the diode and its switch (518 um^2) would put the total at about 3480 um^2, so the boost must
reuse the DAC (all legs on) rather than add diode fingers. The estimate is not a drawing: the
footprint method matched ring3's drawing within 3 % (1039 against 1008), and revision 2's bias
cells were drawn at about 3x their footprint.

**Hand analysis against simulation.** The hand model of the bias noise (`core3pn.hand_model`:
the pseudo-resistor's 4kT/R and the gate-leakage shot noise across C_vbp times gm_T^2; R_t, MV
and the sinks' white noise) gives -86.70 / -86.87 / -86.14 dBc/Hz for the core against -85.73 /
-86.64 / -85.14 simulated: within 1.0 dB (the test holds 3 dB). Its parts differ by more than
20 %: the filter term 2.0 / 2.9 / 1.5 dB low (the pseudo-resistor is a distributed RC line: the
lumped 4kT/R is not its noise at 1 MHz, and MC's and the tails' leakage are not all shot noise of
the DC current) and the tuning term 4.2 / 4.5 / 4.1 dB low (the model leaves out the OTA, whose
ten load and mirror devices at L 0.5 add about as much as MV, and every flicker term).

**Leakage offset and drift** (`python -m ringvco.drift3`, a study, 2026-12-18 12:19 UTC, 89 s,
this netlist): vbp sits ABOVE vd at every corner and temperature (the tails' and MC's gate
leakage flows from their channels at vdd into vbp, through the pseudo-resistor): +5.7 / +5.7 /
+6.4 mV at tt / ss / ff, and f is 109 / 33 / 155 MHz LOWER than with the resistor shorted (df/dvbp
x offset by hand: 104 / 30 / 150). At tt and code 4 from -40 to 125 C the pseudo-resistor goes
from 3.7 to 7.0 MOhm and the offset from 4.0 to 11.5 mV; at every temperature three or four codes
still reach 2440 MHz (-40 C: 4-7; 27 C: 3-6; 125 C: 3-5). The figure is static and inside the
tune range. Not run: sf/fs, other supplies, Monte Carlo of the leakage.

**Not done in this step.** The start path (SB is held open; issue 36), pushing with this bias
(issue 36), Monte Carlo of the bias, the skew corners (listed as not measured), the bias's
layout, the core as one cell (`vco_core` on ring3 and bias3, issue 39), the Vtune input-current
and bandwidth rows (issue 39). The tune loop's stability was seen only as settled transients at
fixed Vtune (every run settled within 0.5 %); no loop-gain or step simulation was run.

## Revision 3: start path and pushing (issue 36, step 2c)

**What was built** (kit devices and the kit's standard cells by reference; sizes in
`design.BIAS3` and `design.START3`, schematics written by `ringvco.cells`):

- In `filt3`, around the pseudo-resistor:
  - **SB**, the switch across the resistor, is now an NMOS, 16u/0.13u in 4 fingers, gated by `st`.
    An NMOS conducts well at vd and vbp (0.4-0.8 V); a PMOS there has only V_SG = vd of drive.
  - **SBD** is the dummy: half of SB's width, drain and source on vbp, gated by `stb` = not st.
    It takes back the half of SB's channel charge that lands on vbp when SB opens.
  - **MBS** is the boost, a 1u/0.5u NMOS sink from vd, gated by `bst`.
  - **MPD** is the power-down pull-up, a 1u/0.13u PMOS from vdd to vbp, gated by `en`.
- **`start3`** is the sequencer. It counts the divide-by-4 output: div4 on phase p1, whose input
  buffer is p1's divider load, gives one clock edge per 4 ring periods.
  - Its parts: a ripple counter of 7 `sg13g2_dfrbp_1`, a boost latch (`dfrbp`), a NOR that gates
    the clock and an AND2; two inverters make `st` and `stb`.
  - While en is low, every flip-flop is held reset.
  - `bst` is high from en until bit 2 first rises (4 edges, 16 ring periods).
  - `st` is high (SB closed) until bit 6 rises (64 edges, 256 periods). Bit 6 also stops the
    clock, so the state holds until en falls.
  - A counter clocked straight from a phase did not count. The std-cell flip-flops do not toggle
    at 2.4-4.8 GHz, and an SR latch on two phase buffers swung only 0.41-1.15 V at 2.9 GHz
    (ss, exploration runs of 2026-12-18).
- **Pins and power-down.**
  - en low: the sequencer is reset, SB is closed, the boost is off and MPD pulls vbp (and vd,
    through SB) to VDD. The tails are off and the ring stops.
  - What the core still draws with en low: the reference, the tune OTA and the trim DAC's current
    through MD/MPD. This is 163 / 145 / 189 uA at tt / ss / ff (the even runs' operating point;
    vbp 1.15 / 0.96 / 1.29 V).
  - The trim bits are not gated by en. A power-down that also stops the DAC needs the register to
    clear the bits or a gate on the DAC's reference; neither is built.
  - en high starts the sequence: boost, hand-over, SB open.
  - The steady-state benches (core3-sim, core3-pn and the studies) drive the pins to the state the
    sequencer ends in: en and stb high, st and bst low.
- **Gate `make core3-start`** (`ringvco.core3start`; decks `sim/core3/tb_start3.sp` and
  `sim/core3/tb_core3.sp`; source `rev3`; tt/ss/ff; one form `short`):
  - Start-up: a 1 ns supply ramp, and a start from power-down with every phase forced to 0 V.
    Each is a 180 ns record at 10 ps.
  - Static pushing: DC operating points at VDD -+50 mV, with the filter and its offset settled.
  - A 50 mV VDD step.
  - Both counts of the table's criterion are taken:
    - after the hand-over, against the record's own final;
    - after the leakage offset has built up, against the final period 1/f of core3-sim's
      centring run, which is the DC operating point with SB open.
  - The row is the worse of the two. When the second count is not reached within the record, its
    figure is the record's length in periods. That is a lower bound, never a pass.

**Results** (`make core3-start`, 2026-12-18 18:32 UTC, the working tree of this issue; the
extracted ring3; bias3 and start3 at schematic level; centring code and Vtune from core3-sim of
the same tree; no mismatch; sequencer times from `core3start.events` on the same runs):

| | tt | ss | ff | limit |
|---|---|---|---|---|
| CORE_PUSH static [GHz/V] (f at -50 / +50 mV) | 0.71 (2.468 / 2.398 GHz) | **2.62** (2.283 / 2.545) | 1.14 (2.494 / 2.380) | max 1.5 |
| pushing above the filter pole, 0.2-3 ns / 3-6 ns after a +50 mV step [GHz/V] | 0.64 / 0.31 | 3.20 / 3.03 | 0.39 / 0.31 | (reported) |
| ramp: boost off / SB open [ns] | 20.3 / 105.4 | 35.7 / 132.8 | 11.8 / 90.3 | |
| ramp: periods after the hand-over | 229 | 98 | 213 | max 100 |
| ramp: f at the record's end vs the steady state | +5.74 % | +1.84 % | +8.64 % | within 1 % |
| even: boost off / SB open [ns] | 12.2 / 132.9 | 28.5 / 127.1 | 6.4 / 126.7 | |
| even: periods after the hand-over | 289 | 154 | 299 | max 100 |
| even: f at the record's end vs the steady state | +3.90 % | +1.76 % | +1.76 % | within 1 % |
| CORE_START_RAMP / _EVEN (lower bound: the record) | 437 / 438 | 437 / 438 | 437 / 438 | max 100 |
| vbp - vd at the record's end (ramp) [mV] | -0.75 | +0.37 | -1.6 | |

All six start-up figures miss, and so does pushing at ss. They stand on spec/unmet.csv, where
each bound is written as a bound.

- **Start-up: the offset.** Once SB opens, f is never within 1 % of the steady state. The
  leakage offset (vbp 6.5 / 7.6 / 7.0 mV above the diode at the centring points, core3-sim of
  this tree) builds over the filter's RC of about 36 us. It moves f by 4-6 % at tt and ff, as
  the issue-35 study (`ringvco.drift3`) predicted: 109 / 33 / 155 MHz.
- **Start-up: the hand-over.** Apart from the offset, the count after the hand-over is 98-299
  periods. SB opens at 256 counted periods, and only then has the diode pulled vbp back
  after the boost. Opening it at 64 periods left vbp 27 / 7 / 39 mV off.
- **Pushing at ss.** The tails sit in triode (0.13 V of headroom) and the diode holds V_SG, so
  the tail current follows VDD. Above the filter pole the capacitor to VDD holds V_SG, which gives
  the same 3 GHz/V at ss.

**Attempts that were made** (exploration decks with extracted ring3, the centring points of
core3-sim, 2026-12-18 16:15-17:40 UTC; none of them kept):

- Pushing:
  1. A wide-swing replica diode: MD's drain held at the ring rails' level by a PMOS cascode whose
     gate is one V_SG below the four rails (four PMOS level-shift diodes, one per rail, onto a
     sink).
     - The DC operating point is wrong for this circuit: the ring's rails are 23 mV lower at the
       non-oscillating operating point than while it oscillates (ss).
     - So vbp was iterated to the oscillating steady state (.ic on vbp, secant, 4 passes).
     - Result: 2.43 GHz/V at ss, against -1.22 / -1.33 at tt / ff (worse there).
  2. The same with the level shift at MD's current density: the rail loop's positive feedback ran
     the core away to 4.8 GHz at tt, 3.1 GHz at ss.
  3. A ground-referenced cascode (gate at vref's vbn, W 2 / 4 / 8 um): +3.2 to +6.1 GHz/V at ss,
     and -2.9 to -11 at tt.
  4. A self-biased replica inverter as the rail replica: +5.6 GHz/V at ss.
- Start-up (boost size; the hand-over after 64 periods unless noted; f at the record's end
  against the steady state):
  1. MBS 2u/0.13u, with the counter clocked from the phase buffer: the counter never counted, the
     boost never ended, and the ring ran at 4.8 / 3.1 / 7.2 GHz.
  2. MBS 0.5u/0.5u: vbp stays above its final value. With SB closed it falls only at I_ref/C,
     about 8 mV/ns. Counts 110 / 138 / 39; f at the end -24 / -12 / -62 %.
  3. MBS 1u/0.5u: counts 100 / 107 / 80; f at the end +26 / +3 / +46 % (vbp 27 / 7 / 39 mV off
     the diode when SB opened).
  4. MBS 1u/0.5u with SB open after 256 periods (this design): the table above.

**Hand analysis against simulation.**

- Time constant: after the boost, vbp returns to the diode with tau = C_vbp / gm_MD.
  - By hand: 7.2 pF over 0.47 mS gives about 15 ns. The 0.47 mS is gm = 2 I / Vov with I = 40
    uA and Vov of about 0.17 V; it was not read from the operating point.
  - In simulation: f's distance from its end value falls by 0.78 every 5 ns, about 20 ns (tt
    ramp, exploration run 4).
  - They are 30 % apart. This was not traced further.
- The slew while SB is closed and the boost is off: I_ref / C_vbp = 56 uA / 7.2 pF = 7.7 mV/ns by
  hand. Attempt 2 gave about 8 mV/ns, so they agree.
- The boost's time budget: a start within 100 periods needs vbp within about 1 mV of its final
  value within 40 ns. Through the diode alone that takes more than 4 tau, about 60 ns. Hence a
  boost that lands on the final value: a boosted diode of matched density, the issue's 16 x MD.
  Its area allowance (`ringvco.area3`, 780 um^2) does not fit under CORE_AREA's 34 um^2 margin.

**Area** (`python -m ringvco.area3` on this tree): 2966.2 um^2, margin 33.8. The start path in
filt3 is counted; start3 (8 dfrbp, 2 inv, and2, nor2; 640 um^2 at 0.7 utilisation) sits outside
the core, in the trim register's macro, and is not counted.

**Changes to what was there.**

- bias3's `enb` pin became `st stb bst en`. The decks of core3-sim, core3-pn, core3tn and drift3
  follow.
- tb_core3 gained `vddl`, `dvdd` and `tsw`: the divider load stays at the corner supply and VDD
  may step.
- core3-sim on this netlist reads CORE_BAND 2 / 1 / 2 (ss fell from 2: the centring code moved
  to 10 at Vtune 0.576). CORE_PN reads -85.74 / -86.64 / -85.15 (core3-pn of this tree).
- drift3's meters do not yet include SBD and MPD; their leakage would show as its KCL residual.
  The study was not re-run.

**Not done.**

- Monte Carlo of the start-up.
- The skew corners (listed).
- The sequencer's layout.
- A core cell holding ring3, bias3, start3 and div4 (issue 39).
- The supply step's slow part: it is set by the 36 us RC, and a 10 ns run shows only the part
  above the pole.
