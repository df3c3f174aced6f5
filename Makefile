VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLBACKEND := Agg

CONFIG := signoff/nerveless_lna.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := tran rf noise power dcout loop startup

# a python with the klayout module: the venv's, else set LAYOUT_PYTHON (for example to $$PYTHON_EXE)
LAYOUT_PYTHON ?= $(PYTHON)

.PHONY: sim budget plots split layout test pytest signoff venv clean

# every bench runs, and the target fails afterwards if any row was missed
sim: $(VENV)/ok
	@status=0; \
	for bench in $(TT_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt || status=1; \
	done; \
	exit $$status

budget: $(VENV)/ok
	signoff sim $(CONFIG) array --corner tt
	@grep -E '^(share_|sigma_|sys_|systematic_|n_rep|a0 )' build/signoff/nerveless_lna.sim.array/spec/array/tt/post.log

# curves from the rf runs that `make test` leaves in build/, and the core from its gds
plots: $(VENV)/ok layout
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plots.py
	$(LAYOUT_PYTHON) doc/layout_plot.py

# supply current of each branch inside the core, on the schematic core
split: $(VENV)/ok
	signoff sim runs/split.toml split --corner tt --schematic

# the gds is never committed; a patched copy rebuilds it with the same rule
layout: $(VENV)/ok
	@$(LAYOUT_PYTHON) -c 'import klayout.db' 2>/dev/null || \
		{ echo "make layout: $(LAYOUT_PYTHON) has no klayout module; set LAYOUT_PYTHON"; exit 1; }
	$(LAYOUT_PYTHON) layout/core.py build/gds/lna_core.gds

test: pytest layout signoff

pytest: $(VENV)/ok
	$(PYTHON) -m pytest -q tests

# signoff exits 0 on PASS and OPEN, 1 on FAIL and 2 on ERROR
signoff: $(VENV)/ok
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

venv: $(VENV)/ok

$(VENV)/ok: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

clean:
	rm -rf build spec

CROSSINGS := runs/crossings.toml
CROSSING_BENCHES := rf noise dcout loop startup
CROSSING_CORNERS := ss_hot_low ff_cold_high ff_hot_low ss_bcs ff_wcs
CROSSING_RUNS := build/crossings
CROSSING_DOC := doc/crossings.rst

# one run for each bench and corner, each in a folder of its own; mismatch rows are left
# to `make mismatch`, and the record is written before a crashed or empty run fails the target
crossings: $(VENV)/ok layout
	@rm -rf $(CROSSING_RUNS); mkdir -p $(CROSSING_RUNS); \
	for bench in $(CROSSING_BENCHES); do \
		for corner in $(CROSSING_CORNERS); do \
			run=$(CROSSING_RUNS)/$$bench.$$corner; \
			{ signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 -j 1 --out $$run; \
				echo $$? > $$run.rc; } 2>&1 | tee $$run.log; \
		done; \
	done; \
	$(PYTHON) -m lna.crossings $(CROSSINGS) --runs $(CROSSING_RUNS) --out $(CROSSING_DOC) \
		--benches "$(CROSSING_BENCHES)" --corners "$(CROSSING_CORNERS)"

# output DC sigma over 300 fixed-seed samples at tt, one simulation at a time
mismatch: $(VENV)/ok layout
	signoff sim $(CONFIG) dcout --corner tt --samples 300 -j 1
