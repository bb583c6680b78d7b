# Every target runs from the project's root. PDK_ROOT must name the kit (sky130A under it).

PYTHON ?= python3
CONFIG := signoff/seriesharvester.toml
CORE := signoff/sh_mult.toml

.PHONY: tables size match rebuilt signoff test unit gds extract model sweep-power plots

# ngspice sweeps of nfet_01v8_lvt and pfet_01v8 into gm/ID, on-resistance, capacitance and
# threshold tables under build/tables/ (not committed).
tables:
	$(PYTHON) tools/tables.py

# spice/sh_mult.spice, spice/sh_mult_conv.spice and docs/sizing.md, from the tables; then the twin
# bench's schematic copy spice/sh_mult_sch.spice, with the wells that layout/sh_mult.py draws.
size: tables
	$(PYTHON) tools/size.py
	$(PYTHON) layout/sh_mult.py --copy spice

# The benches' L-match (benches/match.inc), tuned once at tt, -6 dBm, 39 kohm for each multiplier.
match:
	$(PYTHON) tools/tune_match.py

# The committed generated views made again under build/rebuilt/, for signoff's rebuilt check.
rebuilt: tables gds
	$(PYTHON) tools/size.py --out build/rebuilt
	$(PYTHON) layout/sh_mult.py --copy build/rebuilt/spice
	$(PYTHON) tools/tune_match.py build/rebuilt/benches/match.inc
	$(PYTHON) tools/refpg_divider.py --out build/rebuilt

# The multiplier core drawn with gdstk from spice/sh_mult.spice: build/gds/sh_mult.gds and its
# well record build/gds/sh_mult.wells.json.
gds:
	$(PYTHON) layout/sh_mult.py

# The drawn core extracted by Magic (capacitance only): build/extracted/sh_mult.spice.
extract: gds
	signoff extract $(CORE) sh_mult

# The project's sign-off: the drawn core alone and every row at every corner. Only a last line
# SIGNOFF PASS is signed off. The core's run goes beside the macro's, its log printed after it,
# so that its DRC, LVS and extraction overlap the macro's benches.
SIGNOFF_RUNS = mkdir -p build; signoff run $(CORE) > build/signoff_core.log 2>&1 & core_pid=$$!; \
	signoff run $(CONFIG); top=$$?; wait $$core_pid; core=$$?; \
	echo "---- signoff run $(CORE) ----"; cat build/signoff_core.log

signoff: gds
	$(SIGNOFF_RUNS); [ $$core -eq 0 ] && [ $$top -eq 0 ]

# Unit tests of the tools and netlists (no simulation).
unit:
	$(PYTHON) -m unittest discover -s tests -v

# The tests: the drawing, the rebuilt views and the unit tests, then both sign-off runs, then the
# list of what is not met or built yet.
test: gds rebuilt unit
	$(SIGNOFF_RUNS); \
	echo "---- signoff/pending: what is not met or not built yet ----"; cat signoff/pending; \
	[ $$core -eq 0 ] && [ $$top -eq 0 ]

# The model fitted at each corner, the three runs in parallel: signoff's model bench runs the
# blocks, fits the model and compares it with the macro, in build/model/run_CORNER, and its
# parameters are copied to build/model/params_CORNER.json.
MODEL_CORNERS = tt ss_cold ff_hot

model: gds
	@mkdir -p build/model; pids=""; \
	for corner in $(MODEL_CORNERS); do \
	  rm -rf build/model/run_$$corner build/model/params_$$corner.json; \
	  echo "make model: $$corner started, log build/model/run_$$corner.log"; \
	  signoff sim $(CONFIG) model --corner $$corner --out build/model/run_$$corner > build/model/run_$$corner.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	failed=""; set -- $$pids; \
	for corner in $(MODEL_CORNERS); do \
	  if wait $$1 && cp build/model/run_$$corner/spec/model/$$corner/params.json build/model/params_$$corner.json; then \
	    echo "make model: $$corner done, build/model/params_$$corner.json"; \
	  else \
	    echo "make model: $$corner FAILED, see build/model/run_$$corner.log"; failed="$$failed $$corner"; \
	    grep -hs "model bench: failed" build/model/run_$$corner/spec/model/$$corner/command.log || true; \
	  fi; \
	  shift; \
	done; \
	[ -z "$$failed" ] || { echo "make model: failed at$$failed"; exit 1; }

# The model's power sweep and 1 nF charge at every corner, from the parameter files that make model
# writes under build/model/: docs/sweep_power.csv and docs/charge_1nf.csv.
sweep-power:
	$(PYTHON) -m model.sweep --params-dir build/model --out docs/sweep_power.csv

# The datasheet's plots from the recorded sweep (matplotlib, from PyPI): docs/pce_vs_power.png,
# docs/vres_vs_power.png and docs/vres_vs_load.png.
plots:
	$(PYTHON) tools/plots.py --sweep docs/sweep_power.csv --out-dir docs
