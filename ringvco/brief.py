"""The brief's targets, typed once (statement of work, requirement 2 and 5).

Every row here becomes a row of spec/spec.csv and is never dropped. `brief_min/max`
are the customer's figures; rows whose limit the brief does not give carry a
derived limit and its reason in `origin` (written once, from hand analysis).
`sources` lists which measurements the row needs: model (hand analysis),
schematic, mc (Monte Carlo), pex (post-layout), rev3 (the revision-3 core: ring3
as extracted, driven by its bias at schematic level; issue 35). `corners`: 'all' = every corner of
spec/corners.csv, '-' = corner-independent, or an explicit list.
"""
from __future__ import annotations

NA = ""

# id, block, parameter, conditions, unit, brief_min, brief_max, corners, sources, origin
ROWS = [
    ("CORE_BAND", "core", "Trim codes whose tuning band covers 2400-2480 MHz",
     "Vtune 0.3-0.9 V, 16 codes", "codes", 1, NA, "all", "model schematic pex rev3", "brief"),
    ("CORE_OVERLAP", "core", "Adjacent trim-band overlap, worst adjacent pair",
     "overlap=(f_hi(k)-f_lo(k+1))/(f_hi(k)-f_lo(k)), Vtune 0.3-0.9 V", "%", 30, NA, "all",
     "model schematic pex rev3", "brief"),
    ("CORE_FINE", "core", "Fine tuning range f(0.9 V)-f(0.3 V), worst usable code",
     "codes whose band touches 2400-2480 MHz", "MHz", 100, NA, "all", "model schematic pex rev3", "brief"),
    ("CORE_KVCO_RATIO", "core", "KVCO max/min over Vtune 0.3-0.9 V, worst usable code",
     "df/dVtune at 7 points, codes whose band touches 2400-2480 MHz", "ratio", NA, 2, "all", "model schematic pex rev3", "brief"),
    ("CORE_IDD", "core", "Core supply current at 2.44 GHz",
     "centring code, Vtune for 2440 MHz, incl. bias", "mA", NA, 1.5, "all",
     "model schematic pex rev3", "brief"),
    ("CORE_PUSH", "core", "Supply pushing |df/dVDD| at 2.44 GHz",
     "VDD +-50 mV around the corner supply, centring code", "GHz/V", NA, 1.5, "all",
     "model schematic pex rev3", "brief"),
    ("CORE_START_RAMP", "core", "Start-up from a plain supply ramp (no kick)",
     "periods until amplitude within 5 % and period within 1 % of final", "periods", NA, 100,
     "all", "model schematic pex rev3", "brief"),
    ("CORE_START_EVEN", "core", "Start-up from the forced even-mode state (all p=n)",
     "same criterion as CORE_START_RAMP", "periods", NA, 100, "all", "model schematic pex rev3",
     "brief (start-up limit applied to the even-mode start, issue 3)"),
    ("CORE_PHASE_RMS", "core", "Phase-spacing error rms in Monte Carlo",
     "rms over all runs and all 8 spacings of (spacing - 45 deg), mismatch sections", "deg",
     NA, 1.5, "tt,ss,ff", "model mc", "brief"),
    ("CORE_PHASE_NOM", "core", "Phase-spacing error rms without mismatch (deterministic part)",
     "rms of the 8 (spacing - 45 deg) from rising mid-level crossings, centring code, 2.44 GHz",
     "deg", NA, NA, "all", "schematic pex",
     "derived max 1.5 deg: the deterministic part cannot exceed the brief's whole rms budget; "
     "also catches a mis-sized stage without Monte Carlo"),
    ("CORE_PN", "core", "Phase noise at 1 MHz offset",
     "f0 = 2.44 GHz, single-sideband L(f)", "dBc/Hz", NA, -85, "all", "model schematic pex rev3",
     "brief"),
    ("CORE_AREA", "core", "Core area (ring, Vtune path, trim DAC, bias, guard ring)",
     "layout bounding box", "um2", NA, 3000, "-", "model layout pex", "brief"),
    ("DIV_RATIO", "div4", "Divide-by-4 ratio over the whole tuning range",
     "input 2.0-3.0 GHz from one ring phase", "ratio", 4, 4, "all", "schematic pex", "brief"),
    ("DIV_FMAX", "div4", "Divide-by-4 maximum toggle frequency", "one ring phase drive", "GHz",
     NA, NA, "all", "schematic pex",
     "derived min 2.98 GHz: band top 2480 MHz plus 20 % margin for corners and trim overshoot"),
    ("DIV_IDD", "div4", "Divide-by-4 supply current", "at 2.44 GHz input", "mA", NA, NA, "all",
     "model schematic pex",
     "derived max 0.3 mA: hand estimate 4 nodes x 10 fF x 1.2 V x 2.44 GHz = 0.12 mA, x2.5 margin"),
    ("BUF_SWING", "buf50", "Output swing into external 50 ohm", "at the divided frequency, pad C included",
     "mVpp", 200, NA, "all", "model schematic pex", "brief"),
    ("BUF_IDD", "buf50", "Output buffer supply current", "driving 50 ohm", "mA", NA, 6, "all",
     "model schematic pex", "brief"),
    ("MUX_SEL", "amux", "Nodes brought to the test pad and read within 1 %",
     "Vtune, trim DAC output, bias; selected by register bits", "nodes", 3, 3, "all",
     "schematic pex", "brief"),
    ("MUX_FSHIFT", "amux", "Ring frequency shift when the mux is switched onto a node",
     "centring code, 2.44 GHz", "MHz", NA, NA, "all", "schematic pex",
     "derived max 1 MHz: half of one 2 MHz BLE channel; the mux must not pull the loop"),
    # ---- core revision 3, step 1 (issue 14): the ring alone, every tail gate at one ideal
    # voltage vbp (the bias of step 2 is not in these rows), a divider-input load per phase
    ("RING_FMAX", "ring3", "Ring frequency with every tail fully on",
     "vbp = 0.05 V (design.VBP_MIN), no mismatch", "GHz", NA, NA, "all", "schematic pex",
     "derived min 2.604 GHz: band top 2480 MHz + 5 % left for the bias of step 2 (issue 14)"),
    ("RING_FMIN", "ring3", "Lowest ring frequency in the wanted mode with full swing",
     "vbp from 0.05 V up in 0.1 V steps, every phase swinging >= VDD/2", "GHz", NA, NA, "all",
     "schematic pex", "derived max 2.30 GHz: band bottom 2400 MHz - 4 % (issue 14)"),
    ("RING_IDD", "ring3", "Ring current (four tails) at 2.44 GHz",
     "vbp for 2440 MHz, no mismatch", "mA", NA, NA, "all", "schematic pex",
     "derived max 1.3 mA: CORE_IDD's 1.5 mA less 0.2 mA for the bias (issue 14)"),
    ("RING_PHASE_NOM", "ring3", "Ring phase-spacing error rms without mismatch",
     "rms of the 8 (spacing - 45 deg), vbp for 2440 MHz", "deg", NA, NA, "all", "schematic pex",
     "derived max 0.75 deg: leaves 1.06 deg rms of mismatch within RING_PHASE_RMS's 1.3 deg"),
    ("RING_PHASE_RMS", "ring3", "Ring phase-spacing error rms in Monte Carlo, extracted ring",
     "rms over all seeds and all 8 spacings of (spacing - 45 deg), vbp for 2440 MHz",
     "deg", NA, NA, "all", "pex",
     "derived max 1.3 deg: the ring's share of CORE_PHASE_RMS's 1.5 deg, so that the whole core "
     "(500 seeds, bias included) stays under it with margin (issue 14)"),
    ("RING_START", "ring3", "Ring start-up from a supply ramp, the even mode and a common-mode oscillation",
     "periods until amplitude within 5 % and period within 1 % of final, wanted mode; "
     "the most of the three starts (mismatch seed 1, or every Monte Carlo seed)", "periods",
     NA, 100, "all", "schematic pex", "brief (start-up limit, applied to each start state)"),
    # ---- core revision 3, step 2a (issue 24): the ring's own phase-noise floor, extracted
    ("RING_PN", "ring3", "Ring's own phase noise at 1 MHz offset, device noise only",
     "f0 = 2.44 GHz (vbp for 2440 MHz), ideal noiseless vbp, single-sideband L(f), extracted ring",
     "dBc/Hz", NA, NA, "all", "pex",
     "derived max -88 dBc/Hz: leaves the bias its share under CORE_PN's -85 (issue 24)"),
    ("REG_FUNC", "treg", "Serial trim register shift-in, latch and reset tests passed (RTL and gate level)",
     "sg13g2_stdcell netlist", "pass", 1, 1, "-", "schematic", "brief"),
]

# derived limits (for rows whose brief figure is empty): id -> (min, max)
DERIVED = {"CORE_PHASE_NOM": (NA, 1.5), "DIV_FMAX": (2.98, NA), "DIV_IDD": (NA, 0.3), "MUX_FSHIFT": (NA, 1.0),
           "RING_FMAX": (2.604, NA), "RING_FMIN": (NA, 2.30), "RING_IDD": (NA, 1.3),
           "RING_PHASE_NOM": (NA, 0.75), "RING_PHASE_RMS": (NA, 1.3), "RING_PN": (NA, -88)}

# Rows added after the table was frozen (milestone 1): each takes its limit once, with its
# reason (written into the table's revised/reason columns when the row is first written).
ADDED = {rid: ("added 2026-12-17 (issue 14, core revision 3 step 1): limit set once",
               "the rev-3 ring is designed and checked alone before its bias (step 2); "
               "this row holds it to the part of the core's budget it is given")
         for rid in ("RING_FMAX", "RING_FMIN", "RING_IDD", "RING_PHASE_NOM", "RING_PHASE_RMS",
                     "RING_START")}
ADDED["RING_PN"] = ("added 2026-12-18 (issue 24, core revision 3 step 2a): limit set once",
                    "the ring's own floor is measured apart from its bias: -88 dBc/Hz leaves a bias "
                    "that adds -88 room under CORE_PN's -85 (-88 (+) -88 = -85)")

# Rows the core benches of `make sim` (and `make pex`) measure; CORE_PN has its own bench,
# `make pn-short` (ringvco.check GATES).
# Rows the revision-3 core's bench (`make core3-sim`, ringvco.core3bench) measures; CORE_PN has
# its own gate there too (`make core3-pn`).
CORE3_ROWS = ("CORE_BAND", "CORE_OVERLAP", "CORE_FINE", "CORE_KVCO_RATIO", "CORE_IDD")
CORE3_START_ROWS = ("CORE_PUSH", "CORE_START_RAMP", "CORE_START_EVEN")   # make core3-start
BENCH_ROWS = ("CORE_BAND", "CORE_OVERLAP", "CORE_FINE", "CORE_KVCO_RATIO", "CORE_IDD", "CORE_PUSH",
              "CORE_PHASE_NOM", "CORE_START_RAMP", "CORE_START_EVEN")

# ---- every item the statement of work asks for, built or not (one place).  Each item names
# the evidence that it is built; an item is built when every piece of evidence is there:
#   "path:P"       the file P exists in the repository
#   "make:T"       T is a gate of the Makefile (in MEASURE or VERIFY, so `make gates` runs it)
#   "test:F::N"    the test file F defines the test function N
# An item not built stands in spec/unmet.csv (source 'sow', value 'not built') with why and what
# closes it; a built item must not (ringvco.check.sow_errors).  The evidence of an item not built
# names what its builder is expected to add; whoever builds it may name other evidence, in this
# one place, as long as it shows the item is there.
# key, requirement (statement of work), what, evidence
ITEMS = [
    ("SOW_MODEL", "requirement 1", "hand analysis as code: stage delay, tuning gain, current, phase noise; "
     "writes the first table", ("path:ringvco/model.py", "path:ringvco/spec.py")),
    ("SOW_CORE", "requirement 2", "core oscillator: 4-stage differential current-starved ring, 8 phases, "
     "analog Vtune, 4-bit binary coarse trim", ("path:xschem/vco_core.sch", "make:sim")),
    ("SOW_CORE_REV3", "requirement 2", "the core (vco_core) on the revision-3 ring (a tail per stage) "
     "with its bias, in place of revision 2", ("path:xschem/vco_core3.sch",)),
    ("SOW_PN_METHOD", "requirement 3", "phase-noise method: trnoise transients sized from .noise, "
     "cumulative phase from edge times, Welch PSD, period jitter compared",
     ("path:ringvco/phasenoise.py", "make:pn-short")),
    ("SOW_BENCHES", "requirement 4", "benches: tuning curve per trim code, pushing, start-up, phase "
     "spacing, Monte Carlo (30 runs in CI, 500 by a make target)", ("make:sim", "make:mc-sim")),
    ("SOW_DIV4", "requirement 5", "divide-by-4 for the pads", ("path:xschem/div4.sch", "make:div-sim")),
    ("SOW_BUF50", "requirement 5", "50-ohm output buffer", ("path:xschem/buf50.sch", "make:buf-sim")),
    ("SOW_AMUX", "requirement 5", "analog mux bringing Vtune, the trim DAC output and the bias to one pad",
     ("path:xschem/amux.sch", "make:mux-sim")),
    ("SOW_TREG", "requirement 5", "serial trim register in Verilog, synthesised with Yosys onto "
     "sg13g2_stdcell", ("path:rtl/trimreg.v", "make:reg-func", "make:reg-gl-routed")),
    ("SOW_TILE_PADS", "requirement 5", "the tile: core and periphery with sg13g2_io pads used as peers",
     ("path:ringvco/tile.py",)),
    ("SOW_CORE_LAYOUT", "requirement 6", "core layout in Magic, one cell per file: symmetric ring with "
     "dummies, matched phase routing, guard ring; DRC and LVS", ("make:drc", "make:lvs")),
    ("SOW_GUARD_CHECK", "requirement 6", "a script that checks the guard ring is present",
     ("path:layout/guard_check.py", "make:guard-check")),
    ("SOW_CORE_PEX", "requirement 6", "the extracted RC netlist re-simulated (blocks)",
     ("make:pex", "make:ring-pex")),
    ("SOW_TILE_DRC", "requirement 6", "the tile on the kit's full DRC deck, density and fill included",
     ("make:tile-drc",)),
    ("SOW_TILE_LVS", "requirement 6", "the tile's LVS with pins and device sizes", ("make:tile-lvs",)),
    ("SOW_TILE_PEX", "requirement 6", "the tile's extracted RC netlist re-simulated", ("make:tile-pex",)),
    ("SOW_SYMBOL", "requirement 7", "hand-over view: the tile's symbol", ("path:xschem/tile.sym",)),
    ("SOW_LEF", "requirement 7", "hand-over view: the tile's LEF", ("path:views/tile.lef",)),
    ("SOW_VERILOGA", "requirement 7", "hand-over view: a Verilog-A behavioural model fitted to the "
     "extracted tuning curves", ("path:views/vco_core.va",)),
    ("SOW_DATASHEET", "requirement 7", "hand-over view: the datasheet", ("path:docs/datasheet.md",)),
    ("SOW_MEAS_PLAN", "requirement 8", "measurement plan: per bond pad the instrument, the divided-output "
     "reading per trim code, the jitter-to-phase-noise conversion", ("path:docs/measurement_plan.md",)),
    # built when a recorded clean-clone run meets the budget (ringvco.timed BUDGET_*, defined
    # there once): that record's test is written then (no test times CI)
    ("SOW_CI_TIME", "acceptance", "CI ends within 60 minutes (on two cores: judged by its CPU time)",
     ("test:tests/test_timed.py::test_recorded_two_core_run_within_the_budget",)),
    ("SOW_FAULT_TAIL", "acceptance", "planted: one stage's tail at half width fails the phase-spacing row",
     ("test:tests/test_core_faults.py::test_half_width_stage_fails_and_its_control_passes",
      "test:tests/test_ring3.py::test_tail_half_width_layout_fails")),
    ("SOW_FAULT_VTUNE", "acceptance", "planted: Vtune shorted to VDD in the layout fails LVS; a net "
     "opened fails LVS", ("test:tests/test_layout.py::test_lvs_catches_planted_short_and_open",)),
    ("SOW_FAULT_POLY", "acceptance", "planted: a cut poly spacing fails DRC",
     ("test:tests/test_layout.py::test_drc_catches_poly_spacing",
      "test:tests/test_ring3.py::test_drc_catches_stage3_poly_spacing")),
    ("SOW_FAULT_GUARD", "acceptance", "planted: a deleted guard ring fails the layout check",
     ("test:tests/test_layout.py::test_guard_check_catches_deleted_or_untied_ring",)),
    ("SOW_P2_PHASEMUX", "phase 2", "the resynchronising phase-selection multiplexer",
     ("path:xschem/phasemux.sch",)),
    ("SOW_P2_DIVCTRL", "phase 2", "the divide-ratio controller", ("path:rtl/divctrl.v",)),
    ("SOW_P2_PFD", "phase 2", "the phase-frequency detector", ("path:xschem/pfd.sch",)),
    ("SOW_P2_CP", "phase 2", "the charge pump", ("path:xschem/cp.sch",)),
    ("SOW_P2_LF", "phase 2", "the loop filter", ("path:xschem/loopfilter.sch",)),
    ("SOW_P2_LOOP", "phase 2", "the closed-loop 2 MHz-channel test at transistor level",
     ("make:pll-sim",)),
]
