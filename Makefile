# bayneut build and checks
SHELL  := /bin/bash
PY     := .venv/bin/python
KLAYOUT_PY := $(or $(PYTHON_EXE),python3)
CFG    := signoff/bayneut.toml
BENCHES_TYP := sp dc compress codestep cmkick det trim model
JOBS   ?= $(shell nproc)
DIE    ?= 7
ALL_CORNERS := tt,slow,fast,slow_cold,skew_under
COMPRESS_CORNERS := slow,fast
MC_SP_CORNERS := tt,slow,fast,skew_under
RUNS   := build/signoff

# What every signoff run simulates: the leaf netlists, the drawn core's extraction and the
# compiled model, which the configuration loads into every ngspice run
BUILT  := venv netlist core model

# Each block's shortest bench: driver and output stage, bias, trim DAC, detector
CROSSING_BENCHES := sp dc codestep det
CROSSINGS := slow_cold fast_hot_low q13.5_tt q16.5_tt q13.5_slow q16.5_slow q13.5_fast q16.5_fast
cross_slow_cold    := --corner slow_cold
cross_fast_hot_low := --corner fast --at vdd=1.045 --at temp=125
cross_q13.5_tt     := --corner tt --at passive_q=13.5
cross_q16.5_tt     := --corner tt --at passive_q=16.5
cross_q13.5_slow   := --corner slow --at passive_q=13.5
cross_q16.5_slow   := --corner slow --at passive_q=16.5
cross_q13.5_fast   := --corner fast --at passive_q=13.5
cross_q16.5_fast   := --corner fast --at passive_q=16.5

.PHONY: all venv netlist embed window embed-drv tune typ corners mc test check core core-gds core-png trim compress model yield clean crossings plots logic flow

# Run signoff sim into an out folder and keep its command line there. Missed rows (exit 1)
# still make a record; a configuration it can't read (exit 2) stops the target.
define sim
rc=0; signoff sim $(CFG) $(1) -j $(JOBS) --out $(2) || rc=$$?; \
[ $$rc -le 1 ] || { echo "signoff sim stopped with exit $$rc" >&2; exit $$rc; }; \
echo "signoff sim $(CFG) $(1)" > $(2)/command.txt
endef

all: typ

# Python packages
venv: .venv/.done
.venv/.done: requirements.txt
	python3 -m venv .venv
	$(PY) -m pip install -q -r requirements.txt
	touch $@

# leaf cell netlists
netlist:
	bash scripts/netlist.sh

# output stage network on the half circuit, then the whole chain's window with the wiring
embed: venv netlist core
	$(PY) -m bayneut.embed --band 76e9 81e9 --q 15 --stage out
	$(PY) -m bayneut.embed --band 76e9 81e9 --q 15 --window -j $(JOBS)

# the whole chain's stability window alone
window: venv netlist core
	$(PY) -m bayneut.embed --band 76e9 81e9 --q 15 --window -j $(JOBS)

# baluns and tuning capacitors against every corner
tune: venv netlist core
	$(PY) -m bayneut.tune -j $$(nproc)

# driver neutralization
embed-drv: venv netlist core
	$(PY) -m bayneut.embed --band 76e9 81e9 --q 15 --stage drv

# every bench at tt
typ: $(BUILT)
	signoff sim $(CFG) $(BENCHES_TYP) --corner tt

# every bench at every corner
corners: $(BUILT)
	$(call sim,$(BENCHES_TYP) --corner $(ALL_CORNERS) --samples 0,$(RUNS)/corners)
	$(PY) scripts/records.py corners $(RUNS)/corners

# 20 fixed-seed dies: sp at tt, fast and skew_under (the edges of neutralization) and at slow
# (the least gain), every wiring scale that a row names; the trim at its four corners
mc: $(BUILT)
	$(call sim,sp --corner $(MC_SP_CORNERS) --samples 20,$(RUNS)/mc_sp)
	$(call sim,trim --samples 20,$(RUNS)/mc_trim)
	$(call sim,dc --corner slow_cold --samples 20,$(RUNS)/mc_dc)
	$(call sim,codestep --corner tt --samples 20,$(RUNS)/mc_codestep)
	$(PY) scripts/records.py mc $(RUNS)/mc_sp $(RUNS)/mc_trim $(RUNS)/mc_dc $(RUNS)/mc_codestep

# Run the crossings outside CI. Each is its own run, so `make -j 2 crossings JOBS=1` runs two at once.
crossings: $(BUILT) $(CROSSINGS:%=crossing-%)
	$(PY) scripts/records.py crossings $(foreach x,$(CROSSINGS),$(x)=$(RUNS)/crossings/$(x))

crossing-%: $(BUILT)
	$(call sim,$(CROSSING_BENCHES) --samples 0 $(cross_$*),$(RUNS)/crossings/$*)

# P1dB sweeps at slow and fast
compress: $(BUILT)
	$(call sim,compress --corner $(COMPRESS_CORNERS) --samples 0 --at sweep=1,$(RUNS)/compress)
	$(PY) scripts/records.py compress $(RUNS)/compress

test: venv
	$(PY) -m pytest -q tests

# tests, sign-off, open rows
check: test netlist core model
	set -e; for c in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$c"; signoff run $$c -j $(JOBS); done
	@echo "== open rows (signoff/pending)"; cat signoff/pending

# draw the core, then match and extract it
core-gds: netlist
	$(KLAYOUT_PY) scripts/core_gds.py build/gds/core.gds

core: core-gds
	signoff extract signoff/core.toml core
	python3 scripts/merge_mos.py build/extracted/core.spice build/extracted/core_merged.spice

# RF wiring inductance and DC current density of the drawn core, into spice/wiring.spice
.PHONY: wiring wiring-check
# numpy's threads are held to one, so that the estimate takes one core beside other runs
wiring: core
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(KLAYOUT_PY) scripts/wiring_estimate.py

# The same figures without writing, for a sign-off command bench. It reads the GDS that
# make core drew and does not draw it again, since other benches may be reading it.
wiring-check:
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(KLAYOUT_PY) scripts/wiring_estimate.py --no-write

# picture of the core for the docs
core-png: core
	$(KLAYOUT_PY) scripts/core_png.py build/gds/core.gds doc/core.png

# Trim one mismatch die. signoff numbers its samples from 1, so dies 1 to DIE all run.
trim: $(BUILT)
	$(call sim,trim --corner tt --samples $(if $(filter 1,$(DIE)),2,$(DIE)),$(RUNS)/trim_die$(DIE))
	$(PY) scripts/records.py trim $(RUNS)/trim_die$(DIE) --die $(DIE)

# datasheet plots from the records' runs (make corners, make compress)
plots: venv
	$(PY) scripts/plots.py sp $(RUNS)/corners
	$(PY) scripts/plots.py det $(RUNS)/corners
	$(PY) scripts/plots.py codes $(RUNS)/corners
	$(PY) scripts/plots.py compress $(RUNS)/compress $(RUNS)/corners

# Run the trim sequencer's bench and reset test, and its flow
logic:
	bash benches/logic/run.sh

flow:
	bash scripts/flow.sh


# Verilog-A model
model: build/model/bayneut.osdi

build/model/bayneut.osdi: model/bayneut.va
	mkdir -p $(@D)
	openvaf $< -o $@

# 200 model dies a trim corner, recorded in doc/records/yield.rst
yield: venv netlist core model
	$(PY) -m bayneut.trimyield

clean:
	rm -rf build
