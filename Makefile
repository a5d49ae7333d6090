# ADRO ringvco tile.  `make` runs every gate and checks the table; `make test` is CI.
#
# Every measured figure comes from a gate (ringvco/check.py GATES: the target below that
# measures it, its results file, source and form).  LEVEL picks the forms, by count only:
#   LEVEL=check  (default, `make`, `make check`): every trim code, Monte Carlo 500 runs
#   LEVEL=ci     (`make test`): the codes around 2440 MHz, Monte Carlo 30 runs, shorter
#                 extracted-core and mux forms (ringvco/benches.py, ringvco/muxbench.py)
# A figure that does not meet its limit stands in spec/unmet.csv, nowhere else.
#
# Stamps: a gate that passed leaves build/results/.stamp/<gate>.<LEVEL>, touched by the last line
# of its recipe.  It depends on every ringvco/*.py, the decks under sim/, spec/corners.csv and
# spec/spec.csv, the netlist stamp, the layout stamp (layout gates), rtl/ and digital/trimreg/
# (register gates) and the stamps of the gates whose results it reads: a gate is remade only when
# one of these changed, and a result made at one LEVEL is not taken for the other (a recipe first
# removes its gate's stamps of both levels: the results files are the same).  `make check` and
# `make test` start from rm -rf build/results: every gate runs once.
SHELL := /bin/bash
.DEFAULT_GOAL := all
export PDK := ihp-sg13g2
export PYTHONDONTWRITEBYTECODE := 1
PYTHON_SYS ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
LEVEL ?= check
ifeq ($(filter $(LEVEL),ci check),)
$(error LEVEL=$(LEVEL): use LEVEL=check (make check) or LEVEL=ci (make test))
endif
# the worker count of every parallel runner (ngspice processes, kit DRC --mp, PnR): one place
JOBS ?= $(shell nproc)
export JOBS
# every part of a flow runs through the timer: build/ci_times.txt, "[time] part: N s"
TIMED := $(PYTHON_SYS) -m ringvco.timed
LAYOUT_CELLS := stage ring vref trimdac vtoi repbias vco_core buf50 div4 amux stage3 ring3
GUARD_CELLS := vco_core buf50 div4 amux
REPORT_check := reports/spec_check.md
REPORT_ci := build/reports/spec_check_ci.md

# stamps (see above); netlist, layout and the set-up check have one each, not one per level
STAMPS := build/results/.stamp
ENV_OK := $(STAMPS)/setup-check
PY_SRC := $(wildcard ringvco/*.py)
DECKS := $(wildcard sim/*/*.sp sim/*/*.inc)
SPEC_IN := spec/corners.csv spec/spec.csv
# what the netlist reads: ringvco.cells and its imports (the xschem/ files it reads, it writes)
NETLIST_IN := $(addprefix ringvco/,__init__.py cells.py design.py xschem.py env.py paths.py)
LAYOUT_IN := $(wildcard layout/*.py layout/*.tcl layout/ring3/*.mag)
REG_IN := $(wildcard rtl/*.v digital/trimreg/*)
GATE_IN := $(PY_SRC) $(DECKS) $(SPEC_IN) $(STAMPS)/netlist
# first and last line of a stamped recipe: a failed or cut run leaves no stamp
stamp_clear = @mkdir -p $(STAMPS) && rm -f $@ $(STAMPS)/$(firstword $(subst ., ,$(notdir $@))).*
stamp_set = @touch $@

# the gates: measurements (ringvco.check GATES), then layout and register verification
MEASURE := sim pn-short mc-sim area pex reg-func buf-sim buf-pex-sim div-sim div-pex-sim mux-sim mux-pex-sim ring-sim ring-pex ring-mc ring-pn core3-sim core3-start core3-pn
VERIFY := drc lvs guard-check reg-drc reg-lvs reg-gl-routed

.PHONY: all help venv setup-check devices model spec netlist sim sim-full pn-short pn mc-sim mc-ci mc \
        layout pictures drc lvs guard-check area area-check pex-extract pex pex-check \
        rtl-sim synth gl-sim reg-func reg-check reg-pnr reg-drc reg-lvs reg-gl-routed \
        buf-sim buf-pex-sim buf-pex div-sim div-pex-sim div-pex mux-sim mux-pex-sim mux-pex \
        mix-sim mix-short ring-sim ring-pex ring-mc ring-pn ring-views core3-sim core3-start core3-pn gates check unmet test release clean

help:           ## list the targets
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  make %-12s %s\n", $$1, $$2}'

all: check ## every gate (benches, Monte Carlo 500 runs, phase noise, layout DRC/LVS/guard, extraction, register) and the table check -> reports/spec_check.md

$(STAMP): requirements.txt
	@$(PYTHON_SYS) -c 'import sys; assert sys.version_info[:2] >= (3, 11), "Python >= 3.11 needed"' \
	  || { echo "ERROR: $(PYTHON_SYS) is not Python >= 3.11" >&2; exit 1; }
	$(PYTHON_SYS) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

venv: $(STAMP)  ## create .venv from the pinned requirements.txt (numpy ... and klayout/docopt for the kit decks)

setup-check: $(STAMP) ## check tools, $PDK_ROOT/ihp-sg13g2, FLOW_HOME, the kit-deck Python, JOBS (stops naming what is missing)
	@$(PY) -m ringvco.env

# the same check as a file: an order-only prerequisite of the stamps (a new check remakes no gate)
$(ENV_OK): $(STAMP)
	$(stamp_clear)
	@$(PY) -m ringvco.env
	$(stamp_set)

devices: setup-check   ## extract device parameters per corner from the kit models
	$(PY) -m ringvco.devices

model: setup-check     ## hand analysis: prints assumptions, writes build/results/model.csv (compared with simulation, never with the table)
	$(TIMED) model $(PY) -m ringvco.model

spec: model     ## (re)write spec/spec.csv (brief figures, frozen limits, model predictions)
	$(TIMED) spec $(PY) -m ringvco.spec

netlist: $(STAMPS)/netlist ## write xschem schematics from ringvco.design and netlist them
$(STAMPS)/netlist: $(NETLIST_IN) $(STAMP) | $(ENV_OK)
	$(stamp_clear)
	$(TIMED) netlist $(PY) -m ringvco.cells
	$(stamp_set)

# ---- core benches
sim: $(STAMPS)/sim.$(LEVEL) ## core benches at the CI corners, form by LEVEL -> build/results/schematic.csv, build/bench_detail.json
$(STAMPS)/sim.$(LEVEL): $(GATE_IN)
	$(stamp_clear)
	$(TIMED) sim $(PY) -m ringvco.benches --corners ci --level $(LEVEL)
	$(stamp_set)

sim-full: netlist       ## core benches, full form (7 Vtune points), every corner -> build/results/schematic_full.csv, build/reports/spec_check_full.md
	$(PY) -m ringvco.benches --corners full --form full --out build/results/schematic_full.csv
	$(PY) -m ringvco.check --source schematic --form full --corners full --ids bench \
	  --results build/results/schematic_full.csv --report build/reports/spec_check_full.md

pn-short: $(STAMPS)/pn-short.$(LEVEL) ## phase noise, short form (LEVEL=ci: its sensitivity runs at 10 ps), CI corners -> build/results/schematic_pn.csv
$(STAMPS)/pn-short.$(LEVEL): $(GATE_IN) $(STAMPS)/sim.$(LEVEL)
	$(stamp_clear)
	$(TIMED) pn-short $(PY) -m ringvco.pnbench --corners ci --level $(LEVEL)
	$(stamp_set)

pn: sim         ## phase noise, full form (long records, Welch + jitter, mapping check), CI corners (hours)
	$(PY) -m ringvco.pnbench --corners ci --form full --out build/results/schematic_pn_full.csv

# a run count set by hand (MC_RUNS) is another form: its own stamp
MC_STAMP := $(STAMPS)/mc-sim.$(LEVEL)$(if $(MC_RUNS),.runs$(MC_RUNS))
mc-sim: $(MC_STAMP) ## Monte Carlo mismatch at the row's corners (tt, ss, ff), runs by LEVEL (check 500, ci 30; MC_RUNS=N overrides) -> build/results/mc.csv, spur forecast
$(MC_STAMP): $(GATE_IN) $(STAMPS)/sim.$(LEVEL)
	$(stamp_clear)
	$(TIMED) mc $(PY) -m ringvco.mc --level $(LEVEL) $(if $(MC_RUNS),--runs $(MC_RUNS))
	$(TIMED) spur $(PY) -m ringvco.spur
	$(stamp_set)

mc-ci: ## mc-sim at LEVEL=ci (30 fixed seeds)
	$(MAKE) mc-sim LEVEL=ci

mc: mc-sim      ## mc-sim, then CORE_PHASE_RMS against the table -> build/reports/spec_check_mc.md
	$(PY) -m ringvco.check --level $(LEVEL) --gate mc-sim --report build/reports/spec_check_mc.md

# ---- layout (Magic), verification (kit KLayout decks), area, extraction
layout: $(STAMPS)/layout ## Magic layout of the core cells, buf50, div4 and amux -> build/layout/<cell>.{mag,gds}
$(STAMPS)/layout: $(PY_SRC) $(LAYOUT_IN) $(STAMPS)/netlist
	$(stamp_clear)
	$(TIMED) layout $(PY) -m ringvco.layout
	$(stamp_set)

pictures: setup-check ## redraw the committed pictures from the last run: docs/layout_<cell>.png, core tuning/start-up, extracted tuning, MC histogram (phase noise: pnbench --plot)
	$(PY) -m ringvco.layout --png
	$(PY) -m ringvco.plots

drc: $(STAMPS)/drc.$(LEVEL) ## KLayout DRC (kit deck, full, no density) of each layout cell + Magic DRC; fails on any violation
$(STAMPS)/drc.$(LEVEL): $(GATE_IN) $(STAMPS)/layout
	$(stamp_clear)
	$(TIMED) drc $(PY) -m ringvco.verify drc $(LAYOUT_CELLS)
	$(stamp_set)

lvs: $(STAMPS)/lvs.$(LEVEL) ## KLayout LVS (kit deck, deep) vs the xschem LVS netlist, plus finger counts; fails on mismatch
$(STAMPS)/lvs.$(LEVEL): $(GATE_IN) $(STAMPS)/layout
	$(stamp_clear)
	$(TIMED) lvs $(PY) -m ringvco.verify lvs $(LAYOUT_CELLS)
	$(stamp_set)

guard-check: $(STAMPS)/guard-check.$(LEVEL) ## vco_core, buf50, div4, amux: closed p+ guard ring (contacts, metal1) around the block, tied to vss
$(STAMPS)/guard-check.$(LEVEL): $(GATE_IN) $(STAMPS)/layout
	$(stamp_clear)
	$(TIMED) guard $(PY) -m ringvco.verify guard $(GUARD_CELLS)
	$(stamp_set)

area: $(STAMPS)/area.$(LEVEL) ## CORE_AREA of the drawn core (KLayout bounding box) -> build/results/layout.csv
$(STAMPS)/area.$(LEVEL): $(GATE_IN) $(STAMPS)/layout
	$(stamp_clear)
	$(TIMED) area $(PY) -m ringvco.layout --area
	$(stamp_set)

area-check: area ## area, then CORE_AREA against the table
	$(PY) -m ringvco.check --level $(LEVEL) --gate area --report build/reports/spec_check_area.md

pex-extract: layout ## Magic RC extraction of vco_core (flattened) -> build/pex/vco_core_rc.spice, phase-node capacitances
	$(PY) -m ringvco.pex extract vco_core
	$(PY) -m ringvco.pex extract vco_core --c-only

pex: $(STAMPS)/pex.$(LEVEL) ## extracted core: Magic RC extraction, then the core benches on it (form by LEVEL) -> build/results/pex.csv
$(STAMPS)/pex.$(LEVEL): $(GATE_IN) $(STAMPS)/layout
	$(stamp_clear)
	$(TIMED) pex $(PY) -m ringvco.pex sim vco_core --corners ci --level $(LEVEL)
	$(stamp_set)

pex-check: pex  ## pex, then its rows against the table
	$(PY) -m ringvco.check --level $(LEVEL) --gate pex --report build/reports/spec_check_pex.md

# ---- serial trim register (rtl/, digital/trimreg/; docs/trim_register.md)
REG_GDS := build/treg/orfs/results/ihp-sg13g2/trimreg/base/6_final.gds

rtl-sim: setup-check   ## trim register: RTL simulation of the self-checking bench (Icarus)
	$(PY) -m ringvco.trimreg rtl-sim

synth: setup-check     ## trim register: Yosys onto the kit's sg13g2_stdcell -> build/treg/trimreg_syn.v
	$(PY) -m ringvco.trimreg synth

gl-sim: synth   ## trim register: the same bench on the synthesised netlist
	$(PY) -m ringvco.trimreg gl-sim

reg-func: $(STAMPS)/reg-func.$(LEVEL) ## trim register: rtl-sim + synth + gl-sim -> REG_FUNC in build/results/treg.csv
$(STAMPS)/reg-func.$(LEVEL): $(GATE_IN) $(REG_IN)
	$(stamp_clear)
	$(TIMED) reg-func $(PY) -m ringvco.trimreg func
	$(stamp_set)

reg-check: reg-func     ## trim register: REG_FUNC against the table
	$(PY) -m ringvco.check --level $(LEVEL) --gate reg-func --report build/reports/spec_check_treg.md

$(REG_GDS): rtl/trimreg.v $(wildcard digital/trimreg/*) | $(STAMP)
	$(TIMED) reg-pnr $(PY) -m ringvco.trimreg pnr

reg-pnr: $(REG_GDS)     ## trim register: place and route with OpenROAD-flow-scripts (FLOW_HOME) -> build/treg/orfs
	@echo "routed macro: $(REG_GDS)"

reg-drc: $(STAMPS)/reg-drc.$(LEVEL) ## trim register: kit KLayout DRC (full deck + antenna, no density) on the routed GDS
$(STAMPS)/reg-drc.$(LEVEL): $(GATE_IN) $(REG_IN) $(REG_GDS)
	$(stamp_clear)
	$(TIMED) reg-drc $(PY) -m ringvco.trimreg drc
	$(stamp_set)

reg-lvs: $(STAMPS)/reg-lvs.$(LEVEL) ## trim register: kit KLayout LVS of the routed GDS vs its netlist (verdict parsed)
$(STAMPS)/reg-lvs.$(LEVEL): $(GATE_IN) $(REG_IN) $(REG_GDS)
	$(stamp_clear)
	$(TIMED) reg-lvs $(PY) -m ringvco.trimreg lvs
	$(stamp_set)

reg-gl-routed: $(STAMPS)/reg-gl-routed.$(LEVEL) ## trim register: the self-checking bench on the routed netlist 6_final.v (fails when it is missing)
$(STAMPS)/reg-gl-routed.$(LEVEL): $(GATE_IN) $(REG_IN) $(REG_GDS)
	$(stamp_clear)
	$(TIMED) reg-gl-routed $(PY) -m ringvco.trimreg gl-routed
	$(stamp_set)

# ---- periphery: buffer, divider, analog mux (schematic and extracted)
buf-sim: $(STAMPS)/buf-sim.$(LEVEL) ## 50-ohm output buffer: schematic + bench at CI corners -> build/results/buf50.csv
$(STAMPS)/buf-sim.$(LEVEL): $(GATE_IN)
	$(stamp_clear)
	$(TIMED) buf-sim $(PY) -m ringvco.bufbench --corners ci
	$(stamp_set)

buf-pex-sim: $(STAMPS)/buf-pex-sim.$(LEVEL) ## 50-ohm buffer: Magic RC extraction of the layout + bench at CI corners -> build/results/buf50_pex.csv
$(STAMPS)/buf-pex-sim.$(LEVEL): $(GATE_IN) $(STAMPS)/layout
	$(stamp_clear)
	$(TIMED) buf-pex $(PY) -m ringvco.pex sim buf50 --corners ci
	$(stamp_set)

buf-pex: buf-pex-sim ## buf-pex-sim, then its rows against the table
	$(PY) -m ringvco.check --level $(LEVEL) --gate buf-pex-sim --report build/reports/spec_check_buf50_pex.md

div-sim: $(STAMPS)/div-sim.$(LEVEL) ## divide-by-4: schematic, bench at CI corners -> build/results/div4.csv
$(STAMPS)/div-sim.$(LEVEL): $(GATE_IN)
	$(stamp_clear)
	$(PY) -m ringvco.div4 > /dev/null
	$(TIMED) div-sim $(PY) -m ringvco.divbench --corners ci
	$(stamp_set)

div-pex-sim: $(STAMPS)/div-pex-sim.$(LEVEL) ## divide-by-4: Magic RC extraction of the layout (flattened, with tspc_div2) + bench at CI corners -> build/results/div4_pex.csv
$(STAMPS)/div-pex-sim.$(LEVEL): $(GATE_IN) $(STAMPS)/layout
	$(stamp_clear)
	$(TIMED) div-pex $(PY) -m ringvco.pex sim div4 --corners ci
	$(stamp_set)

div-pex: div-pex-sim ## div-pex-sim, then its rows against the table
	$(PY) -m ringvco.check --level $(LEVEL) --gate div-pex-sim --report build/reports/spec_check_div4_pex.md

mux-sim: $(STAMPS)/mux-sim.$(LEVEL) ## analog test mux: schematic + bench with the core at its centring point, CI corners, form by LEVEL -> build/results/amux.csv
$(STAMPS)/mux-sim.$(LEVEL): $(GATE_IN) $(STAMPS)/sim.$(LEVEL)
	$(stamp_clear)
	$(TIMED) mux-sim $(PY) -m ringvco.muxbench --corners ci --level $(LEVEL)
	$(stamp_set)

mux-pex-sim: $(STAMPS)/mux-pex-sim.$(LEVEL) ## analog test mux: Magic RC extraction of the layout + its bench (core at its centring point) -> build/results/amux_pex.csv
$(STAMPS)/mux-pex-sim.$(LEVEL): $(GATE_IN) $(STAMPS)/layout $(STAMPS)/sim.$(LEVEL)
	$(stamp_clear)
	$(TIMED) mux-pex $(PY) -m ringvco.pex sim amux --corners ci --level $(LEVEL)
	$(stamp_set)

mux-pex: mux-pex-sim ## mux-pex-sim, then its rows against the table
	$(PY) -m ringvco.check --level $(LEVEL) --gate mux-pex-sim --report build/reports/spec_check_amux_pex.md

# ---- core revision 3, step 1: the ring alone (issue 14; ringvco/ringbench.py runs the committed
# deck sim/ring/tb_ring3.sp; ringvco/r3layout.py draws stage3 and ring3)
ring-sim: $(STAMPS)/ring-sim.$(LEVEL) ## rev-3 ring (schematic) alone, ideal tail-gate voltage: vbp sweep, 2.44 GHz point, 3 start-ups, CI corners -> build/results/ring3.csv
$(STAMPS)/ring-sim.$(LEVEL): $(GATE_IN)
	$(stamp_clear)
	$(TIMED) ring-sim $(PY) -m ringvco.ringbench sim --dut schematic --corners ci
	$(stamp_set)

ring-pex: $(STAMPS)/ring-pex.$(LEVEL) ## rev-3 ring: Magic RC extraction, the 8 phase-node capacitances (build/pex/ring3_caps.json), the same benches -> build/results/ring3_pex.csv
$(STAMPS)/ring-pex.$(LEVEL): $(GATE_IN) $(STAMPS)/layout
	$(stamp_clear)
	$(PY) -m ringvco.pex extract ring3
	$(PY) -m ringvco.pex ring3-caps
	$(TIMED) ring-pex $(PY) -m ringvco.ringbench sim --dut pex --corners ci
	$(stamp_set)

ring-mc: $(STAMPS)/ring-mc.$(LEVEL) ## rev-3 ring, extracted: Monte Carlo at CI corners (seeds by LEVEL, ringvco.check.RING_MC_RUNS), ramp/even/common-mode start per seed -> build/results/ring3_mc.csv
$(STAMPS)/ring-mc.$(LEVEL): $(GATE_IN) $(STAMPS)/ring-pex.$(LEVEL)
	$(stamp_clear)
	$(TIMED) ring-mc $(PY) -m ringvco.ringbench mc --level $(LEVEL) --corners ci
	$(stamp_set)

ring-pn: $(STAMPS)/ring-pn.$(LEVEL) ## rev-3 ring, extracted, alone: its own phase-noise floor at 2.44 GHz (ideal noiseless vbp; seeded white sources sized from .noise, jitter, quasi-static flicker), CI corners -> build/results/ring3_pn.csv
$(STAMPS)/ring-pn.$(LEVEL): $(GATE_IN) $(STAMPS)/ring-pex.$(LEVEL)
	$(stamp_clear)
	$(TIMED) ring-pn $(PY) -m ringvco.ringpn --dut pex --corners ci
	$(stamp_set)

# ---- core revision 3, step 2b: the bias and tuning path on the extracted ring (issue 35;
# ringvco/core3bench.py runs the committed deck sim/core3/tb_core3.sp; ringvco/core3pn.py)
core3-sim: $(STAMPS)/core3-sim.$(LEVEL) ## rev-3 core (extracted ring3 + bias3 schematic): 16 codes at Vtune 0.3/0.9, 7 points on the usable codes, current at 2.44 GHz, CI corners -> build/results/core3.csv, build/core3_detail.json
$(STAMPS)/core3-sim.$(LEVEL): $(GATE_IN) $(STAMPS)/ring-pex.$(LEVEL)
	$(stamp_clear)
	$(TIMED) core3-sim $(PY) -m ringvco.core3bench sim --corners ci
	$(stamp_set)

core3-start: $(STAMPS)/core3-start.$(LEVEL) ## rev-3 core with its start path (start3 sequencer on div4): supply-ramp and even-mode start-ups (after the hand-over and after the leakage offset), static pushing +-50 mV, a 50 mV supply step, CI corners -> build/results/core3_start.csv, build/core3_start.json
$(STAMPS)/core3-start.$(LEVEL): $(GATE_IN) $(STAMPS)/core3-sim.$(LEVEL)
	$(stamp_clear)
	$(PY) -m ringvco.div4 > /dev/null
	$(TIMED) core3-start $(PY) -m ringvco.core3start sim --corners ci
	$(stamp_set)

core3-pn: $(STAMPS)/core3-pn.$(LEVEL) ## rev-3 core: CORE_PN = RING_PN's floor (+) every bias device's noise (.noise at the centring point, df/dI from two runs), CI corners -> build/results/core3_pn.csv
$(STAMPS)/core3-pn.$(LEVEL): $(GATE_IN) $(STAMPS)/core3-sim.$(LEVEL) $(STAMPS)/ring-pn.$(LEVEL)
	$(stamp_clear)
	$(TIMED) core3-pn $(PY) -m ringvco.core3pn --corners ci
	$(stamp_set)

ring-views: setup-check ## rebuild stage3/ring3 and copy their .mag text views (and device cells) to layout/ring3/
	$(PY) -m ringvco.r3layout --views

# mixed bench register netlist, named explicitly: syn = build/treg/trimreg_syn.v; routed = ORFS 6_final.v (make reg-pnr first)
MIX_NETLIST ?= syn

mix-sim: netlist synth sim ## mixed bench: the trim register (gate level, kit stdcells by reference) shifts codes 3 and 12 into vco_core, CI corners, vs the tuning curves -> build/results/mixbench.json
	$(PY) -m ringvco.amux > /dev/null
	$(PY) -m ringvco.mixbench --corners ci --form full --netlist $(MIX_NETLIST) --ref json --control

mix-short: netlist synth ## mixed bench, CI short form (tt, one frame, 10 ps step)
	$(PY) -m ringvco.amux > /dev/null
	$(PY) -m ringvco.mixbench --corners tt --form short --netlist syn --ref run --out build/results/mixbench_short.json

# ---- the whole check
gates: $(MEASURE) $(VERIFY) ## every gate at LEVEL (measurements, then layout and register verification)

unmet:          ## print spec/unmet.csv (the one list of figures not met) and its row count
	@$(PYTHON_SYS) -m ringvco.check --unmet-only

check: setup-check ## every gate at LEVEL from fresh results, then the table check with spec/unmet.csv -> reports/spec_check.md (LEVEL=check)
	rm -rf build/results
	$(MAKE) --no-print-directory gates LEVEL=$(LEVEL)
	$(TIMED) check $(PY) -m ringvco.check --level $(LEVEL) --report $(REPORT_$(LEVEL))

test: ## CI: every gate at LEVEL=ci, the table check, pytest; prints spec/unmet.csv at start and end, the time of each part, "N passed, N failed"
	@$(PYTHON_SYS) -m ringvco.check --unmet-only
	@rm -rf build/results build/ci_times.txt build/pytest_counts.txt build/pytest_cpu.txt
	@rc=0; \
	 $(MAKE) --no-print-directory venv setup-check spec || rc=$$?; \
	 if [ $$rc = 0 ]; then $(MAKE) --no-print-directory gates LEVEL=ci || rc=$$?; fi; \
	 if [ $$rc = 0 ]; then $(TIMED) check $(PY) -m ringvco.check --level ci --report $(REPORT_ci) || rc=$$?; fi; \
	 if [ $$rc = 0 ]; then $(TIMED) pytest $(PY) -m pytest -q -rA tests --durations=25 || rc=$$?; fi; \
	 if [ $$rc = 0 ]; then $(TIMED) tree-unchanged $(PYTHON_SYS) -m ringvco.release --tree-unchanged || rc=$$?; fi; \
	 $(PYTHON_SYS) -m ringvco.check --unmet-only || rc=$$?; \
	 $(PYTHON_SYS) -m ringvco.timed --summary || rc=$$?; \
	 exit $$rc

release: ## hand-over bundle (netlists, GDS and .mag, extracted netlists, table, reports, docs) -> build/release/; refused while spec/unmet.csv holds a row
	$(PYTHON_SYS) -m ringvco.release

clean:          ## remove built files (build/, .venv stays)
	rm -rf build
