# Yoboot: BNCRL standard cells for SKY130 sc_hd rows.
#   make        build the library: venv, every cell, every view, reports (build/)
#   make test   run the tests (builds first)
# The flow: cells/<CELL> sources -> layout (GDS, PNG) -> sign-off (DRC, LVS) -> extraction ->
# characterisation (ngspice on the extracted netlists) -> views (LEF, Liberty, STA) -> reports.

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
STAMP  := $(VENV)/.installed
# the CPUs this make may use; pytest workers (pytest-xdist, one test file per worker at a time): as many,
# at most 4 (the ngspice-heavy files slow each other down past that)
CPUS := $(shell $(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))')
TEST_WORKERS ?= $(shell echo $$(( $(CPUS) < 4 ? $(CPUS) : 4 )))

# run a step's command and keep its wall time in build/steps/<target> (the test summary lists them)
define timed
@echo "$(1)"; mkdir -p build/steps; t0=$$(date +%s); $(1) && echo $$(( $$(date +%s) - t0 )) > build/steps/$@
endef

.PHONY: all venv signoff search charact views reports block static-ref commit test unmet clean sweep compare adder buf-variants
all: reports

# A machine without the kit, the ORFS platform or a tool stops here, in one line naming the fix
# (yoboot.kit, standard library only: it runs before the venv exists); clean and unmet need none of them.
ifneq ($(filter-out clean unmet,$(or $(MAKECMDGOALS),all)),)
SETUP_PROBLEM := $(shell PYTHONPATH=src $(PYTHON) -m yoboot.kit)
ifneq ($(SETUP_PROBLEM),)
$(error $(SETUP_PROBLEM))
endif
endif

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@
venv: $(STAMP)

# layout, extraction, LVS, Magic DRC (tapped and abutment array), kit KLayout deck
signoff: $(STAMP)
	$(call timed,$(PY) -m yoboot.signoff.run)

# the searches (fmax climbs, setup/hold bisections), apart from the build: their answers go beside the
# Liberty (lib/yoboot__<corner>.search.json, with the run that made them), where charact checks each one
# at its boundary; run it after a change to a cell or a bench, then commit lib/
search: signoff
	$(PY) -m yoboot.charact.search --commit

# function benches at every corner and timing tables, on the extracted netlists; the committed search
# answers checked at their boundary
charact: signoff
	$(call timed,$(PY) -m yoboot.charact.run)

# LEF, Liberty per corner, OpenSTA read-back; fails when lib/ differs from the regenerated views
views: charact
	$(call timed,$(PY) -m yoboot.views.build --compare)

reports: views
	$(call timed,$(PY) -m yoboot.reports)

# the routed block (OpenROAD): every cell beside sc_hd cells and taps, PHI0..PHI3 on met2 stripes,
# merged GDS, Magic DRC, KLayout deck, LVS, phase check, OpenSTA with the built Liberty (build/block)
block: views
	$(call timed,$(PY) -m yoboot.block.run)

# the static sc_hd reference adder (Yosys, OpenROAD, sign-off, R+C extraction) with a short bench (4 additions
# at 50 MHz); `make adder` runs its whole bench. tests/test_adder_static.py reads it.
static-ref: $(STAMP)
	$(call timed,$(PY) -m yoboot.adder.static_ref --freqs 50 --count 4)

# the proof block (~40 min): the pipelined 8-bit BNCRL adder routed, signed off, extracted and simulated
# (function against a+b, energy per addition 25-100 MHz, PG2 idle), the static sc_hd reference adder the
# same way, Equation 4 from extracted Cg and simulated Vtn; build/adder/report;
# `$(PY) -m yoboot.adder.report --commit` copies the table, plot and Eq. 4 into reports/adder
adder: views
	$(PY) -m yoboot.adder.run
	$(PY) -m yoboot.adder.static_ref
	$(PY) -m yoboot.adder.eq4
	$(PY) -m yoboot.adder.report

# supply (1.2-1.95 V) and power-clock shape (trapezoid/sine) sweep of the BN stage set at tt and ss on
# the extracted netlists: build/sweep (table, plots, JSON); `$(PY) -m yoboot.sweep.run --commit` copies
# the table and plots into reports/sweep
sweep: signoff
	$(PY) -m yoboot.sweep.run

# BN_BUF_1's circuit variants (the library's, the one before issue 18, the eight-device form, ...) each in a
# 16-stage chain of itself with the extracted cell's parasitics added: build/buf_variants;
# `$(PY) -m yoboot.sweep.buf_variants --commit` copies the table into reports/bn_buf_variants.md
buf-variants: signoff
	$(PY) -m yoboot.sweep.buf_variants

# the paper's comparison on SKY130 (ECRL-type, diode-type, ADCL, BN_BUF_1, kit buf_1): energy per cycle
# against load and supply, build/compare; `$(PY) -m yoboot.compare.run --commit` copies into reports/compare
compare: signoff
	$(PY) -m yoboot.compare.run

# after a deliberate change: copy regenerated views, reports, datasheets and pictures into the tree
commit: charact
	$(PY) -m yoboot.views.build --commit
	$(PY) -m yoboot.reports --commit

# the tests read what the build made, the routed block and the static reference included; the run ends with
# the CI summary and the unmet list.  The build steps run side by side where they do not depend on each other
# (static-ref, one process for most of its time, beside signoff and charact), so no CPU idles while one does.
test:
	$(MAKE) --no-print-directory --jobs=$(CPUS) --output-sync=line all block static-ref
	$(PY) -m pytest -v --durations=15 -n $(TEST_WORKERS) --dist loadfile --no-loadscope-reorder

# the figures not met yet (spec/targets.toml), each with what it measures now and where
unmet: $(STAMP)
	@$(PY) -m yoboot.targets

clean:
	rm -rf build

# thick-oxide variant (cells_hv/, 4.07 um rows, nfet_g5v0d10v5, own tap cell TAP_HV): Magic drc(full)
# between taps and in an abutment array, kit KLayout deck, LVS, extracted chain bench at 3.3 V and 5 V
# (tt, 25 MHz) into build/hv with a summary table (build/hv/summary.md)
.PHONY: hv
hv: $(STAMP)
	$(PY) -m yoboot.signoff.hv --out build/hv
