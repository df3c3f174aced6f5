VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLBACKEND := Agg

CONFIG := signoff/nerveless_lna.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := tran rf noise power dcout loop startup

.PHONY: sim budget plots test pytest signoff venv clean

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

# curves from the rf runs that `make test` leaves in build/
plots: $(VENV)/ok
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plots.py

test: pytest signoff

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
