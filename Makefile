# bayneut build and checks
SHELL  := /bin/bash
PY     := .venv/bin/python
KLAYOUT_PY := $(or $(PYTHON_EXE),python3)
CFG    := signoff/bayneut.toml
BENCHES_TYP := sp dc compress codestep cmkick det trim

.PHONY: all venv netlist embed embed-drv tune typ corners mc test check core core-gds core-png trim compress model clean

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

# output stage network
embed: venv netlist
	$(PY) -m bayneut.embed --band 76e9 81e9 --q 15 --stage out

# baluns and tuning capacitors against every corner
tune: venv netlist
	$(PY) -m bayneut.tune -j $$(nproc)

# driver neutralization
embed-drv: venv netlist
	$(PY) -m bayneut.embed --band 76e9 81e9 --q 15 --stage drv

# every bench at tt
typ: venv netlist
	signoff sim $(CFG) $(BENCHES_TYP) --corner tt

# gain and stability at every corner
corners: venv netlist
	signoff sim $(CFG) sp cmkick --corner tt,slow,fast,slow_cold,skew_under

# trim over 20 fixed-seed dies
mc: venv netlist
	signoff sim $(CFG) trim --corner tt,slow,fast,skew_under --samples 20

# compression at slow and fast
compress: venv netlist
	signoff sim $(CFG) compress --corner slow,fast

test: venv
	$(PY) -m pytest -q tests

# tests, sign-off, open rows
check: test netlist core
	set -e; for c in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$c"; signoff run $$c -j $$(nproc); done
	@echo "== open rows (signoff/pending)"; cat signoff/pending

# draw the core, then match and extract it
core-gds: netlist
	$(KLAYOUT_PY) scripts/core_gds.py build/gds/core.gds

core: core-gds
	signoff extract signoff/core.toml core

# picture of the core for the docs
core-png: core
	$(KLAYOUT_PY) scripts/core_png.py build/gds/core.gds doc/core.png

trim:
	@echo "trim: the trim flow (make trim DIE=n, trim sequencer) is not built yet (signoff/pending: trimseq, flow)"; exit 1

model:
	@echo "model: the Verilog-A model is not built yet (signoff/pending: model)"; exit 1

clean:
	rm -rf build
