# bpf260: fully differential switched-capacitor bandpass filter, 260 kHz, SKY130 1.8 V.
#
#   make          the main job: the design script, then the whole filter on transistors at the typical corner
#                 (every transistor bench at tt through signoff sim), printing each bench's table of results
#   make test     the tests: pytest, then `signoff run` on each configuration in signoff/, then the pending list
#   make design   the design script alone (writes cells/tnet.spice and design/units.json, prints the design)
#   make gmid     the gm/ID tables (design/gmid/*.csv) from ngspice sweeps at tt
#   make layout   the drawn integrator from its script (layout/integ.tcl, Magic) into build/layout/integ.gds
#   make layout-png   docs/integ-layout.png from that GDS ($PYTHON_EXE: a Python with the klayout module)
#
# Needs ngspice, Magic, the SKY130 kit under $PDK_ROOT and the project's sign-off tool `signoff` on PATH; `make venv`
# makes the Python environment (.venv with numpy, scipy, matplotlib, pytest).

PY      := .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# the whole-filter and block benches run at tt by the main job, in this order
TT_BENCHES := model_ideal alias clkgen tgate_ron settle ota_gain loop idd startup tone_ideal tone psrr

.PHONY: all main design gmid test venv clean layout layout-png

MAGIC     := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

all: main

venv: $(PY)
$(PY):
	python3 -m venv .venv
	$(PY) -m pip install --quiet numpy scipy matplotlib pytest

design: venv
	$(PY) -m design.ladder

gmid: venv
	$(PY) -m design.gmid --corner tt --out design/gmid

main: design
	@for b in $(TT_BENCHES); do \
	  echo "== $$b (tt, schematic)"; \
	  signoff sim signoff/bpf260.toml $$b --corner tt || exit 1; \
	  cat build/signoff/bpf260.sim.$$b/spec/table.md; \
	done

layout: build/layout/integ.gds
build/layout/integ.gds: layout/integ.tcl
	@mkdir -p build
	$(MAGIC) layout/integ.tcl < /dev/null > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@grep -q '^integ:' build/layout.log || { tail -20 build/layout.log; exit 1; }

# the committed PNG: drawn by this target, 480 px wide
layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/integ.gds docs/integ-layout.png 480

test: venv layout
	$(PY) -m pytest -q
	@for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c || exit 1; \
	done
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending

clean:
	rm -rf build spec
