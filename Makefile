# bpf260: fully differential switched-capacitor bandpass filter, 260 kHz, SKY130 1.8 V.
#
#   make          the main job: the design script, then the whole filter on transistors at the typical corner
#                 (every transistor bench at tt through signoff sim), printing each bench's table of results
#   make test     the tests: pytest, then `signoff run` on each configuration in signoff/, then the pending list
#   make design   the design script alone (writes cells/tnet.spice and design/units.json, prints the design)
#   make gmid     the gm/ID tables (design/gmid/*.csv) from ngspice sweeps at tt
#   make crossings  each block's shortest bench at three crossings outside the four corners (not in CI)
#   make tone     the tone runs at the four corners (not in CI: design/tone.toml)
#   make ringdown the transistors' poles against the model's at the four corners (not in CI: design/ringdown.toml)
#   make convergence  the whole-filter solver study at the four corners and ff 27 C (not in CI: design/convergence.toml)
#   make overload the overload runs at ss_cold and ss_hot (not in CI: design/overload.toml)
#   make psrr     the stretch row psrr_db, 3 mismatch samples at tt (not in CI: design/psrr.toml)
#   make layout   the drawn integrator from its script (layout/integ.tcl, Magic) into build/layout/integ.gds
#   make layout-png   docs/integ-layout.png from that GDS ($PYTHON_EXE: a Python with the klayout module)
#   make datasheet    docs/datasheet.md and its plots from docs/datasheet.in.md and the runs' values files under
#                 build/ (BUILD=DIR reads another run's build folder)
#
# Needs ngspice, Magic, the SKY130 kit under $PDK_ROOT and the project's sign-off tool `signoff` on PATH; `make venv`
# makes the Python environment (.venv with numpy, scipy, matplotlib, pytest).

PY      := .venv/bin/python
JOBS    := $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# the whole-filter and block benches run at tt by the main job, in this order
TT_BENCHES := model model_ideal alias clkgen tgate_ron ota_ac settle ota_gain loop idd startup offset tone_ideal

# numpy's linear algebra on one thread: the sign-off runs its benches side by side on every core, and a bench's
# fits (model/poles.py) on many threads each would crowd them out
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: all main design design-build crossings tone ringdown convergence overload psrr gmid test venv clean layout layout-png datasheet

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

# The main job: the tt benches side by side, one job a core (each bench may run a few ngspice decks of its own),
# then every bench's table in the order above and the wall time.
main: design
	@mkdir -p build/main; start=$$(date +%s); \
	$(MAKE) --no-print-directory -k -j$(JOBS) $(addprefix tt-,$(TT_BENCHES)); status=$$?; \
	for b in $(TT_BENCHES); do \
	  echo "== $$b (tt, schematic)"; cat build/signoff/bpf260.sim.$$b/spec/table.md 2>/dev/null || echo "(no table)"; \
	done; \
	echo "main job: $(words $(TT_BENCHES)) benches at tt on $(JOBS) cores, wall time $$(( $$(date +%s) - start )) s"; \
	exit $$status

tt-%:
	@echo "   $* (tt) started"; \
	signoff sim signoff/bpf260.toml $* --corner tt > build/main/$*.log 2>&1 \
	  && echo "   $* (tt) done" || { echo "   $* (tt) FAILED:"; tail -5 build/main/$*.log; exit 1; }

# Crossings outside the four corners (design review D5), outside CI: each block's shortest bench once at each
# crossing of design/crossings.toml; the benches side by side, each at the three crossings at once; the rows'
# lines of every run in build/crossings/table.txt
CROSS_BENCHES := clkgen tgate_ron ota_ac settle ota_gain loop idd startup
CROSSINGS     := ff_hot_low,ss_lowrc,ff_highrc
crossings: design layout
	@mkdir -p build/crossings; rm -f build/crossings/table.txt; status=0; \
	$(MAKE) --no-print-directory -k -j$(JOBS) $(addprefix cross-,$(CROSS_BENCHES)) || status=1; \
	for b in $(CROSS_BENCHES); do \
	  echo "== $$b at $(CROSSINGS)" >> build/crossings/table.txt; \
	  grep -E "^row |^$$b |exited|failed" build/crossings/$$b.log >> build/crossings/table.txt || echo "(no figures)" >> build/crossings/table.txt; \
	done; cat build/crossings/table.txt; exit $$status

cross-%:
	@signoff sim design/crossings.toml $* --corner $(CROSSINGS) > build/crossings/$*.log 2>&1 \
	  || { echo "   $* FAILED (build/crossings/$*.log)"; exit 1; }

# The tone runs at the four corners, outside CI (design/tone.toml says why)
tone: design layout
	signoff sim design/tone.toml tone --corner tt,ss_cold,ss_hot,ff_cold

# The ring-down runs (own rows ring_pole_radius, ring_pole_err), outside CI for its time (design/ringdown.toml)
ringdown: design layout
	signoff sim design/ringdown.toml ringdown --corner tt,ss_cold,ss_hot,ff_cold

# The whole-filter solver study (design review E2), outside CI: the ladder of solver sets at the fast corners, then
# the chosen set and the reference at the other three (design/convergence.toml)
convergence: design layout
	signoff sim design/convergence.toml convergence_fast --corner ff_27,ff_cold --out build/convergence/fast
	signoff sim design/convergence.toml convergence --corner tt,ss_cold,ss_hot --out build/convergence/rest
	signoff sim design/convergence.toml transfer_convergence --corner tt,ss_cold,ss_hot,ff_cold --out build/convergence/transfer

# The overload runs (own row recover_us) at ss_cold and ss_hot, outside CI (design/overload.toml says why)
overload: design layout
	signoff sim design/overload.toml overload --corner ss_cold,ss_hot

# The stretch row psrr_db, outside CI (design/psrr.toml says why): 3 mismatch samples at tt
psrr: design layout
	signoff sim design/psrr.toml psrr --corner tt --samples 3

# The design script's generated files, rebuilt apart from the committed ones ([[rebuilt]] compares them)
design-build: venv
	@mkdir -p build
	$(PY) -m design.ladder --out build/design > build/design.log

layout: build/layout/integ.gds
build/layout/integ.gds: layout/integ.tcl
	@mkdir -p build
	$(MAGIC) layout/integ.tcl < /dev/null > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@grep -q '^integ:' build/layout.log || { tail -20 build/layout.log; exit 1; }

# the committed PNG: drawn by this target, 480 px wide
layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/integ.gds docs/integ-layout.png 480

# The datasheet: docs/datasheet.py reads the sign-off runs' values files (and those of make tone, overload and
# psrr) under build/ or BUILD=DIR, writes "not run" for any that is missing, and draws the plots whose inputs
# are there
datasheet: venv
	$(PY) docs/datasheet.py --build $(or $(BUILD),build)

test: venv design-build layout
	$(PY) -m pytest -q
	@for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c || exit 1; \
	done
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending

clean:
	rm -rf build spec
