VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLBACKEND := Agg

CONFIG := signoff/nerveless_lna.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := wakeup tran rf noise power dcout loop startup sleep wake logic flow rx_rf rx_noise rx_dc rx_loop rx_startup rx_sleep rx_wake

# a python with the klayout module: the venv's, else set LAYOUT_PYTHON (for example to $$PYTHON_EXE)
LAYOUT_PYTHON ?= $(PYTHON)

.PHONY: sim budget plots split layout test pytest signoff venv clean

# every bench in one call on the extracted core, SIM_JOBS simulations at a time; signoff exits
# non-zero if any row was missed
SIM_JOBS ?= $(shell nproc)

sim: $(VENV)/ok layout gates
	signoff sim $(CONFIG) $(TT_BENCHES) --corner tt -j $(SIM_JOBS)

# the lna's error budget at tt, then the transconductor's at every corner, with the lna's gain into it
# read from the rx_rf bench at the same corner; runs in build/budget/BENCH.CORNER
BUDGET_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
BUDGET_RUNS := build/budget

budget: $(VENV)/ok layout
	signoff sim $(CONFIG) array --corner tt
	@grep -E '^(share_|sigma_|sys_|systematic_|n_rep|a0 )' build/signoff/nerveless_lna.sim.array/spec/array/tt/post.log
	@for corner in $(BUDGET_CORNERS); do \
		for bench in array rx_rf; do \
			rm -rf $(BUDGET_RUNS)/$$bench.$$corner; \
			signoff sim $(CONFIG) $$bench --corner $$corner -j 1 --out $(BUDGET_RUNS)/$$bench.$$corner > /dev/null || exit 1; \
		done; \
		gain=$$(sed -n 's/^lna_gain_db = //p' $(BUDGET_RUNS)/rx_rf.$$corner/spec/rx_rf/$$corner/post.log); \
		[ -n "$$gain" ] || { echo "make budget: no lna_gain_db in the rx_rf run at $$corner"; exit 1; }; \
		echo "== transconductor at $$corner"; \
		$(PYTHON) -m lna.budget $(BUDGET_RUNS)/array.$$corner/spec/array/$$corner/run.log --lna-gain-db $$gain \
			| grep -E '^(n_gm|gm_|gout_)' || exit 1; \
	done

# curves and the wake-up timing diagram from the runs that `make test` leaves in build/, and the core
# from its gds; `doc/plots.py --only wakeup` redraws the timing diagram alone
plots: $(VENV)/ok layout curves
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

# pytest beside the builds, each target's output printed whole, then the sign-off
test:
	$(MAKE) -j 3 --output-sync=target pytest layout gates
	$(MAKE) signoff

pytest: $(VENV)/ok
	$(PYTHON) -m pytest -q tests

# the configurations side by side, each into its own build/signoff/NAME/, their logs printed once
# all have ended; signoff exits 0 on PASS and OPEN, 1 on FAIL and 2 on ERROR
SIGNOFF_LOGS := build/signoff-logs

signoff: $(VENV)/ok layout gates
	@rm -rf $(SIGNOFF_LOGS); mkdir -p $(SIGNOFF_LOGS); \
	for config in $(CONFIGS); do \
		log=$(SIGNOFF_LOGS)/$$(basename $$config .toml); \
		{ start=$$(date +%s); signoff run $$config > $$log.log 2>&1; echo $$? > $$log.rc; \
			echo $$(( $$(date +%s) - start )) > $$log.seconds; } & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
		log=$(SIGNOFF_LOGS)/$$(basename $$config .toml); \
		echo "== signoff run $$config ($$(cat $$log.seconds 2>/dev/null || echo '?') s)"; \
		cat $$log.log; \
		[ "$$(cat $$log.rc 2>/dev/null)" = 0 ] || status=1; \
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
CROSSING_BENCHES := wakeup rf noise dcout loop startup sleep wake
CROSSING_CORNERS := ss_hot_low ff_cold_high ff_hot_low ss_bcs ff_wcs sf_cold_high sf_hot_low fs_cold_low fs_cold_high
CROSSING_RUNS := build/crossings
CROSSING_DOC := doc/crossings.rst
CROSSING_JOBS ?= $(shell nproc)

# one run for each bench and corner, each in a folder of its own, CROSSING_JOBS at a time with the
# wakeup runs first; mismatch rows are left to `make mismatch`, and the record is written before a
# crashed or empty run fails the target
crossings: $(VENV)/ok layout gates
	@rm -rf $(CROSSING_RUNS); mkdir -p $(CROSSING_RUNS); \
	for bench in $(CROSSING_BENCHES); do \
		for corner in $(CROSSING_CORNERS); do \
			run=$(CROSSING_RUNS)/$$bench.$$corner; \
			echo "{ signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 -j 1 --out $$run; echo \$$? > $$run.rc; } > $$run.log 2>&1"; \
		done; \
	done | xargs -d '\n' -P $(CROSSING_JOBS) -I{} sh -c '{}'; \
	$(PYTHON) -m lna.crossings $(CROSSINGS) --runs $(CROSSING_RUNS) --out $(CROSSING_DOC) \
		--benches "$(CROSSING_BENCHES)" --corners "$(CROSSING_CORNERS)"

# output DC sigma over 300 fixed-seed samples at tt, one simulation at a time, then gain and noise
# figure over the same seeds at tt and ss_cold (the lowest gain), as in section IV of "Replica-Based
# Automatic Bias Circuit for a Low-Voltage LNA"; each of these four runs into build/mismatch/BENCH.CORNER
# with .rc, .log and .seconds beside it, and a failed run or a missed row (dc_sigma) fails the target at the end;
# then the output and the well over 100 seeds at sf_cold and fs_hot, each beside a wellrange run at its corner
mismatch: $(VENV)/ok layout
	@status=0; \
	if [ -n "$(filter tt,$(MISMATCH_SETS))" ]; then \
		signoff sim $(CONFIG) dcout --corner tt --samples $(MISMATCH_SAMPLES) -j 1 || status=1; \
	fi; \
	mkdir -p $(MISMATCH_RUNS); \
	for pair in $(if $(filter spread,$(MISMATCH_SETS)),$(MISMATCH_FIGURES)); do \
		bench=$${pair%%:*}; \
		for corner in $(MISMATCH_CORNERS); do \
			run=$(MISMATCH_RUNS)/$$bench.$$corner; rm -rf $$run; start=$$(date +%s); \
			{ signoff sim $(CONFIG) $$bench --corner $$corner --samples $(MISMATCH_SAMPLES) -j 2 --out $$run; \
				echo $$? > $$run.rc; } 2>&1 | tee $$run.log; \
			echo $$(( $$(date +%s) - start )) > $$run.seconds; \
			[ "$$(cat $$run.rc)" = 0 ] || status=1; \
		done; \
	done; \
	for corner in $(if $(filter ends,$(MISMATCH_SETS)),$(MISMATCH_ENDS)); do \
		run=$(MISMATCH_RUNS)/wellrange.$$corner; rm -rf $$run; \
		{ signoff sim $(CONFIG) wellrange --corner $$corner --samples 0 -j 1 --out $$run; echo $$? > $$run.rc; } > $$run.log 2>&1; \
		[ "$$(cat $$run.rc)" = 0 ] || status=1; \
		run=$(MISMATCH_RUNS)/dcout.$$corner; rm -rf $$run; start=$$(date +%s); \
		{ signoff sim $(CONFIG) dcout --corner $$corner --samples $(MISMATCH_END_SAMPLES) -j $(MISMATCH_END_JOBS) --out $$run; \
			echo $$? > $$run.rc; } 2>&1 | tee $$run.log; \
		echo $$(( $$(date +%s) - start )) > $$run.seconds; \
		[ "$$(cat $$run.rc)" = 0 ] || status=1; \
	done; \
	exit $$status

BIAS := runs/bias.toml
BIAS_RUNS := build/bias
BIAS_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
JUNCTION_CORNERS := tt fs_hot ff_hot
MISMATCH_RUN ?= build/signoff/nerveless_lna.sim.dcout
MISMATCH_SAMPLES := 300
LOOPOFF_SAMPLES := 300
MISMATCH_PARTS := replica_mv divider_mv replica_to_main_mv
MISMATCH_RUNS := build/mismatch
MISMATCH_RECORD := doc/mismatch.csv
MISMATCH_FIGURES := rf:gain_db noise:nf_db
MISMATCH_CORNERS := tt ss_cold
# the corners where NW idles nearest each end of its range, each with a wellrange run for the range
MISMATCH_ENDS := sf_cold fs_hot
MISMATCH_END_SAMPLES := 100
MISMATCH_END_JOBS := 3
MISMATCH_END_FIGURES := vout_off_mv nw_below_vdd_mv replica_mv
# which of the runs make mismatch and make mismatch-record take: the output at tt (tt), gain and
# noise figure (spread) and the ends of the well range (ends)
MISMATCH_SETS ?= tt spread ends

.PHONY: mismatch-record loopoff junction

# one timed signoff sim into build/bias/NAME, with NAME.rc, NAME.log and NAME.time beside it
bias_sim = start=$$(date +%s); \
	signoff sim $(BIAS) $(2) -j 1 --out $(BIAS_RUNS)/$(1) > $(BIAS_RUNS)/$(1).log 2>&1; \
	echo $$? > $(BIAS_RUNS)/$(1).rc; \
	echo "$(1): exit status $$(cat $(BIAS_RUNS)/$(1).rc), $$(( $$(date +%s) - start )) s" | tee $(BIAS_RUNS)/$(1).time

# records the runs of make mismatch, or a dcout run of the same command in MISMATCH_RUN; the gain and
# noise figure of each sample are printed by the post step, so they are read from its post.log. A sample
# whose well lies outside the usable range of its corner fails the target once the record is written
mismatch-record: $(VENV)/ok
	@status=0; \
	if [ -n "$(filter tt,$(MISMATCH_SETS))" ]; then \
		$(PYTHON) -m lna.mismatch $(MISMATCH_RUN) --out $(MISMATCH_RECORD) --bench dcout --corner tt --samples $(MISMATCH_SAMPLES) \
			--case loop_on --figures vout_off_mv --parts $(MISMATCH_PARTS) --command "make mismatch-record" \
			--about "dcout bench with the loop closed, settled transient at tt, fixed seeds 1 to $(MISMATCH_SAMPLES)" \
			|| status=1; \
	fi; \
	for pair in $(if $(filter spread,$(MISMATCH_SETS)),$(MISMATCH_FIGURES)); do \
		bench=$${pair%%:*}; figure=$${pair##*:}; \
		for corner in $(MISMATCH_CORNERS); do \
			run=$(MISMATCH_RUNS)/$$bench.$$corner; \
			$(PYTHON) -m lna.mismatch $$run --out $(MISMATCH_RECORD) --status $$run.rc --log post.log --bench $$bench --corner $$corner \
				--samples $(MISMATCH_SAMPLES) --case $${bench}_$$corner --figures $$figure --command "make mismatch-record" \
				--about "$$bench bench at $$corner, $$figure from its post step, fixed seeds 1 to $(MISMATCH_SAMPLES)" \
				|| status=1; \
		done; \
	done; \
	for corner in $(if $(filter ends,$(MISMATCH_SETS)),$(MISMATCH_ENDS)); do \
		run=$(MISMATCH_RUNS)/dcout.$$corner; \
		$(PYTHON) -m lna.mismatch $$run --out $(MISMATCH_RECORD) --status $$run.rc --bench dcout --corner $$corner \
			--samples $(MISMATCH_END_SAMPLES) --case dcout_$$corner --figures $(MISMATCH_END_FIGURES) \
			--range $(MISMATCH_RUNS)/wellrange.$$corner --command "make mismatch-record" \
			--about "dcout bench at $$corner with the loop closed, fixed seeds 1 to $(MISMATCH_END_SAMPLES) (signoff sim $(CONFIG) dcout --corner $$corner --samples $(MISMATCH_END_SAMPLES) -j $(MISMATCH_END_JOBS) --out $$run, from make mismatch); the usable well range is from the wellrange bench at $$corner in $(MISMATCH_RUNS)/wellrange.$$corner" \
			|| status=1; \
	done; \
	exit $$status

# the held drop is read from a closed-loop op at tt, then kept at every corner
loopoff: $(VENV)/ok
	@mkdir -p $(BIAS_RUNS); rm -rf $(BIAS_RUNS)/loopoff* $(BIAS_RUNS)/dcout.*; status=0; \
	$(call bias_sim,loopoff_idle.tt,loopoff_idle --corner tt --samples 0); \
	held=$$($(PYTHON) -m lna.bias held $(BIAS_RUNS)/loopoff_idle.tt) || { held=""; status=1; }; \
	for corner in $(BIAS_CORNERS); do \
		$(call bias_sim,dcout.$$corner,dcout --corner $$corner --samples 0); \
		if [ -n "$$held" ]; then \
			$(call bias_sim,loopoff.$$corner,loopoff --corner $$corner --samples 0 --at forward_bias_held_v=$$held); \
		fi; \
	done; \
	if [ -n "$$held" ]; then \
		$(call bias_sim,loopoff_mismatch.tt,loopoff --corner tt --samples $(LOOPOFF_SAMPLES) --at forward_bias_held_v=$$held); \
	fi; \
	$(PYTHON) -m lna.bias loopoff --runs $(BIAS_RUNS) --corners "$(BIAS_CORNERS)" || status=1; \
	$(PYTHON) -m lna.mismatch $(BIAS_RUNS)/loopoff_mismatch.tt --status $(BIAS_RUNS)/loopoff_mismatch.tt.rc \
		--bench loopoff --corner tt --samples $(LOOPOFF_SAMPLES) --case loop_off --figures vout_off_mv \
		--parts $(MISMATCH_PARTS) --command "make loopoff" \
		--about "loopoff bench (op) at tt with NW held at a fixed VDD - NW of $$held V and CTRL on its own node, fixed seeds 1 to $(LOOPOFF_SAMPLES)" \
		|| status=1; \
	exit $$status

junction: $(VENV)/ok
	@mkdir -p $(BIAS_RUNS); rm -rf $(BIAS_RUNS)/wellrange.* $(BIAS_RUNS)/pnp.*; status=0; \
	for corner in $(JUNCTION_CORNERS); do \
		$(call bias_sim,wellrange.$$corner,wellrange --corner $$corner --samples 0); \
		if arguments=$$($(PYTHON) -m lna.bias pnp-args $(BIAS_RUNS)/wellrange.$$corner); then \
			$(call bias_sim,pnp.$$corner,pnp --corner $$corner --samples 0 $$arguments); \
		else \
			status=1; \
		fi; \
	done; \
	$(PYTHON) -m lna.bias junction --runs $(BIAS_RUNS) --corners "$(JUNCTION_CORNERS)" || status=1; \
	exit $$status

SWEEP_RUNS := build/sweep
SWEEP_CORNERS := tt:tt ss_cold:ss ff_hot:ff sf_cold:sf fs_hot:fs
SWEEP_VDD := 1.14 1.2 1.26
SWEEP_TEMP := 0 27 55 85
comma := ,
space := $(empty) $(empty)

.PHONY: sweep

# the model bench at every supply and temperature of each process corner (with its passives),
# two simulations at a time; the record is written before a failed point fails the target
sweep: $(VENV)/ok layout
	@rm -rf $(SWEEP_RUNS); status=0; \
	for pair in $(SWEEP_CORNERS); do \
		corner=$${pair%%:*}; \
		signoff sim $(CONFIG) model --corner $$corner -j 2 --out $(SWEEP_RUNS)/$$corner \
			--at vdd=$(subst $(space),$(comma),$(SWEEP_VDD)) --at temp=$(subst $(space),$(comma),$(SWEEP_TEMP)) \
			> $(SWEEP_RUNS).$$corner.log 2>&1 || status=1; \
		tail -n 2 $(SWEEP_RUNS).$$corner.log; \
	done; \
	$(PYTHON) -m lna.sweep --runs $(SWEEP_RUNS) --corners "$(SWEEP_CORNERS)" --vdd "$(SWEEP_VDD)" \
		--temp "$(SWEEP_TEMP)" --csv doc/sweep.csv --png doc/sweep.png || status=1; \
	exit $$status

CURVE_RUNS := build/curves
CURVE_CORNERS := tt ss_cold ff_hot sf_cold fs_hot

.PHONY: curves datasheet

# noise figure across 2.30 to 2.60 GHz at each corner, for the curves of make plots
curves: $(VENV)/ok layout
	@status=0; \
	for corner in $(CURVE_CORNERS); do \
		rm -rf $(CURVE_RUNS)/$$corner; \
		signoff sim runs/curves.toml noise_sweep --corner $$corner -j 1 --out $(CURVE_RUNS)/$$corner || status=1; \
	done; \
	exit $$status

# from the runs that `make test` leaves in build/ and the records in doc/
datasheet: $(VENV)/ok
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/datasheet.py

RFCHAR := runs/rfchar.toml
RFCHAR_RUNS := build/linearity
LINEARITY_CORNERS := tt ss_cold ff_hot
PSRR_CORNERS := tt
PADCAP_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
TOUCHSTONE_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
TOUCHSTONE_RUNS := build/touchstone

.PHONY: linearity psrr padcap touchstone

# bench $(1) at each corner of $(3), one timed signoff sim into $(2)/BENCH.CORNER with
# BENCH.CORNER.rc, .log and .seconds beside it; the drawn core's gds must already exist
rfchar_sim = @test -f build/gds/lna_core.gds || { echo "build/gds/lna_core.gds is missing, run make layout first"; exit 1; }; \
	mkdir -p $(2); \
	for corner in $(3); do \
		run=$(2)/$(1).$$corner; rm -rf $$run; start=$$(date +%s); \
		{ signoff sim $(RFCHAR) $(1) --corner $$corner --samples 0 -j 1 --out $$run; echo $$? > $$run.rc; } 2>&1 | tee $$run.log; \
		echo $$(( $$(date +%s) - start )) > $$run.seconds; \
	done

linearity: $(VENV)/ok
	$(call rfchar_sim,p1db,$(RFCHAR_RUNS),$(LINEARITY_CORNERS))
	$(call rfchar_sim,im3,$(RFCHAR_RUNS),$(LINEARITY_CORNERS))
	$(PYTHON) -m lna.linearity record --runs $(RFCHAR_RUNS) --corners "$(LINEARITY_CORNERS)" \
		--csv doc/linearity.csv --png doc/linearity.png --command "make linearity"

psrr: $(VENV)/ok
	$(call rfchar_sim,psrr,$(RFCHAR_RUNS),$(PSRR_CORNERS))
	$(PYTHON) -m lna.rfchar psrr --runs $(RFCHAR_RUNS) --corners "$(PSRR_CORNERS)" \
		--csv doc/psrr.csv --command "make psrr"

padcap: $(VENV)/ok
	$(call rfchar_sim,padcap,$(RFCHAR_RUNS),$(PADCAP_CORNERS))
	$(PYTHON) -m lna.rfchar padcap --runs $(RFCHAR_RUNS) --corners "$(PADCAP_CORNERS)" \
		--csv doc/padcap.csv --command "make padcap"

RATING_RUNS := build/rating
RATING_CORNERS := tt ss_cold ff_hot fs_hot
RATING_GRID := $(shell seq -30 2 10)
# the extracted core; RATING_CORE=--schematic runs the schematic one
RATING_CORE ?=

.PHONY: rating

# every power of the grid awake and asleep, one signoff sim a corner into build/rating/rating.CORNER
# with .rc, .log and .seconds beside it; the record is written before a failed run fails the target
rating: $(VENV)/ok
	@mkdir -p $(RATING_RUNS); \
	for corner in $(RATING_CORNERS); do \
		run=$(RATING_RUNS)/rating.$$corner; rm -rf $$run; start=$$(date +%s); \
		{ signoff sim $(RFCHAR) rating --corner $$corner $(RATING_CORE) --samples 0 -j 2 --out $$run \
			--at asleep=0,1 --at pin_dbm=$(subst $(space),$(comma),$(strip $(RATING_GRID))); \
			echo $$? > $$run.rc; } 2>&1 | tee $$run.log; \
		echo $$(( $$(date +%s) - start )) > $$run.seconds; \
		echo "rating.$$corner: exit status $$(cat $$run.rc), $$(cat $$run.seconds) s"; \
	done; \
	$(PYTHON) -m lna.rating --runs $(RATING_RUNS) --corners "$(RATING_CORNERS)" --grid "$(RATING_GRID)" \
		--csv doc/rating.csv --command "make rating"

# the .s2p files stay in build/touchstone and are not committed
touchstone: $(VENV)/ok
	$(call rfchar_sim,touchstone,$(TOUCHSTONE_RUNS),$(TOUCHSTONE_CORNERS))
	$(PYTHON) -m lna.touchstone --runs $(TOUCHSTONE_RUNS) --corners "$(TOUCHSTONE_CORNERS)" \
		--out $(TOUCHSTONE_RUNS) --command "make touchstone"

.PHONY: flow flow-plot

# the stock ORFS flow for lna_wake, on two cores, with all of its output in build/flow
flow:
	bash flow/run.sh

flow-plot: flow
	$(LAYOUT_PYTHON) doc/lna_wake_plot.py build/flow/results/ihp-sg13g2/lna_wake/base/6_final.gds doc/lna_wake.png

GATES_FLOW := build/flow/results/ihp-sg13g2/lna_wake/base

.PHONY: gates

# the routed sequencer on the kit's standard-cell SPICE, for the sleep and wakeup benches
gates: $(VENV)/ok flow
	$(PYTHON) -m lna.gates --verilog $(GATES_FLOW)/6_final.v --odb $(GATES_FLOW)/6_final.odb --out build/gates/lna_wake.sp

WAKEUP_CASES := runs/wakeup.toml
WAKEUP_RUNS := build/wakeup-cases
WAKEUP_DOC := doc/wakeup_cases.rst
# bench:corner pairs: the supply and EN cases at the corners that stress them, and the wakeup bench
# with DVDD at one end of its range against VDD at the other
WAKEUP_CASE_RUNS := wakeup_toggle:tt wakeup_vddlate:ss_cold wakeup_nodvdd:tt wakeup_nodvdd:ff_hot \
	wakeup:tt_dvdd_low wakeup:tt_dvdd_high wakeup:ss_cold_dvdd_high wakeup:ff_hot_dvdd_low
WAKEUP_CASE_JOBS := 7

.PHONY: wakeup-cases

# the pairs that a call runs again; the record always covers every pair
WAKEUP_CASE_ONLY ?= $(WAKEUP_CASE_RUNS)

# every case in a folder of its own, WAKEUP_CASE_JOBS at a time; the record is written before a
# crashed or empty run fails the target
wakeup-cases: $(VENV)/ok layout gates
	@mkdir -p $(WAKEUP_RUNS); \
	for pair in $(WAKEUP_CASE_ONLY); do \
		bench=$${pair%%:*}; corner=$${pair##*:}; run=$(WAKEUP_RUNS)/$$bench.$$corner; rm -rf $$run $$run.rc $$run.log; \
		echo "{ signoff sim $(WAKEUP_CASES) $$bench --corner $$corner --samples 0 -j 1 --out $$run; echo \$$? > $$run.rc; } > $$run.log 2>&1"; \
	done | xargs -P $(WAKEUP_CASE_JOBS) -I{} sh -c '{}'; \
	$(PYTHON) -m lna.crossings $(WAKEUP_CASES) --runs $(WAKEUP_RUNS) --out $(WAKEUP_DOC) --title "Wake-up cases" \
		--command "make wakeup-cases" --pairs "$(WAKEUP_CASE_RUNS)" --benches "$(sort $(foreach pair,$(WAKEUP_CASE_RUNS),$(firstword $(subst :, ,$(pair)))))" \
		--corners "$(sort $(foreach pair,$(WAKEUP_CASE_RUNS),$(lastword $(subst :, ,$(pair)))))"

WAKE_CASES := runs/wake_cases.toml
WAKE_CASE_RUNS := build/wake-cases
WAKE_CASE_BENCHES := wake_drop_charge wake_drop_open
WAKE_CASE_CORNER := ss_cold

.PHONY: wake-cases

# BIAS_EN dropped during the wake-up without the sequencer, each case once as given (restart=0) and once
# with the bypass closed for a whole CHARGE after the last rise, as the sequencer's count would do (restart=1);
# one run a case in build/wake-cases/BENCH.CORNER with .rc and .log beside it, and a crashed run or a missed
# case row fails the target after both have run
wake-cases: $(VENV)/ok
	@test -f build/gds/lna_core.gds || { echo "build/gds/lna_core.gds is missing, run make layout first"; exit 1; }; \
	mkdir -p $(WAKE_CASE_RUNS); status=0; \
	for bench in $(WAKE_CASE_BENCHES); do \
		run=$(WAKE_CASE_RUNS)/$$bench.$(WAKE_CASE_CORNER); rm -rf $$run; \
		{ signoff sim $(WAKE_CASES) $$bench --corner $(WAKE_CASE_CORNER) --samples 0 -j 1 --at restart=0,1 --out $$run; \
			echo $$? > $$run.rc; } 2>&1 | tee $$run.log; \
		[ "$$(cat $$run.rc)" = 0 ] || status=1; \
	done; \
	exit $$status

RX := runs/rx.toml
RX_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
RX_BIAS_RUNS := build/rx-bias

.PHONY: rx-loopoff rx-crossings rx-mismatch rx-linearity

# the front end's records run on the drawn core, whose gds `make layout` must have built
rx_gds = @test -f build/gds/lna_core.gds || { echo "build/gds/lna_core.gds is missing, run make layout first"; exit 1; }

# one timed signoff sim of config $(1) into $(2)/$(3), with $(3).rc, .log and .seconds beside it
rx_sim = run=$(2)/$(3); rm -rf $$run; start=$$(date +%s); \
	signoff sim $(1) $(4) -j 1 --out $$run > $$run.log 2>&1; echo $$? > $$run.rc; \
	echo $$(( $$(date +%s) - start )) > $$run.seconds; \
	echo "$(3): exit status $$(cat $$run.rc), $$(cat $$run.seconds) s"

# GOUT and RFOUT with the loop closed (rx_dc) and open (rx_loopoff) at each corner; the held drop
# is read from the closed loop at tt, then kept at every corner
rx-loopoff: $(VENV)/ok
	$(rx_gds)
	@mkdir -p $(RX_BIAS_RUNS); status=0; \
	for corner in $(RX_CORNERS); do \
		$(call rx_sim,$(RX),$(RX_BIAS_RUNS),rx_dc.$$corner,rx_dc --corner $$corner --samples 0); \
	done; \
	held=$$($(PYTHON) -m lna.bias held $(RX_BIAS_RUNS)/rx_dc.tt --bench rx_dc --figure nw_below_vdd_mv) || { held=""; status=1; }; \
	for corner in $(RX_CORNERS); do \
		if [ -n "$$held" ]; then \
			$(call rx_sim,$(RX),$(RX_BIAS_RUNS),rx_loopoff.$$corner,rx_loopoff --corner $$corner --samples 0 --at forward_bias_held_v=$$held); \
		else \
			rm -rf $(RX_BIAS_RUNS)/rx_loopoff.$$corner*; \
		fi; \
	done; \
	$(PYTHON) -m lna.bias rx-loopoff --runs $(RX_BIAS_RUNS) --corners "$(RX_CORNERS)" --out doc/rx_loopoff.csv || status=1; \
	exit $$status

RX_CROSSING_BENCHES := rx_dc rx_rf rx_noise
RX_CROSSING_RUNS := build/rx-crossings

# the front end's shortest benches at every crossing corner of $(CROSSINGS), each run in a folder
# of its own; the record is written before a crashed or empty run fails the target
rx-crossings: $(VENV)/ok
	$(rx_gds)
	@rm -rf $(RX_CROSSING_RUNS); mkdir -p $(RX_CROSSING_RUNS); \
	for bench in $(RX_CROSSING_BENCHES); do \
		for corner in $(CROSSING_CORNERS); do \
			run=$(RX_CROSSING_RUNS)/$$bench.$$corner; \
			{ signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 -j 1 --out $$run; \
				echo $$? > $$run.rc; } 2>&1 | tee $$run.log; \
		done; \
	done; \
	$(PYTHON) -m lna.crossings $(CROSSINGS) --runs $(RX_CROSSING_RUNS) --out doc/rx_crossings.rst \
		--title "Front-end corner crossings" --command "make rx-crossings" \
		--benches "$(RX_CROSSING_BENCHES)" --corners "$(CROSSING_CORNERS)"

RX_MISMATCH_SAMPLES := 100
RX_MISMATCH_CORNERS := tt sf_cold fs_hot
RX_MISMATCH_RUNS := build/rx-mismatch
RX_MISMATCH_FIGURES := gout_off_mv rfout_off_mv gout_rfout_mv nw_below_vdd_mv

# GOUT, RFOUT and NW over fixed seeds at tt and where NW idles nearest each end of its range,
# three simulations at a time; the record is written before a failed run fails the target
rx-mismatch: $(VENV)/ok
	$(rx_gds)
	@mkdir -p $(RX_MISMATCH_RUNS); status=0; \
	for corner in $(RX_MISMATCH_CORNERS); do \
		run=$(RX_MISMATCH_RUNS)/rx_dc.$$corner; rm -rf $$run; start=$$(date +%s); \
		signoff sim $(CONFIG) rx_dc --corner $$corner --samples $(RX_MISMATCH_SAMPLES) -j 3 --out $$run > $$run.log 2>&1; \
		echo $$? > $$run.rc; echo $$(( $$(date +%s) - start )) > $$run.seconds; \
		echo "rx_dc.$$corner: exit status $$(cat $$run.rc), $$(cat $$run.seconds) s"; \
	done; \
	for corner in $(RX_MISMATCH_CORNERS); do \
		run=$(RX_MISMATCH_RUNS)/rx_dc.$$corner; \
		$(PYTHON) -m lna.mismatch $$run --out doc/rx_mismatch.csv --status $$run.rc --bench rx_dc --corner $$corner \
			--samples $(RX_MISMATCH_SAMPLES) --case rx_dc_$$corner --figures $(RX_MISMATCH_FIGURES) \
			--command "make rx-mismatch" \
			--about "rx_dc bench at $$corner, settled transient with the loop closed, fixed seeds 1 to $(RX_MISMATCH_SAMPLES)" \
			|| status=1; \
	done; \
	exit $$status

RX_LINEARITY_RUNS := build/rx-linearity
RX_LINEARITY_CORNERS := tt ss_cold ff_hot
RX_LINEARITY_JOBS ?= 6

# the chain's compression point and IIP3 at the switch load, one timed run for each bench and corner,
# RX_LINEARITY_JOBS at a time, the compression runs first (50 and 20 minutes a corner on one core);
# the record and its plot are written
# before a failed run fails the target
rx-linearity: $(VENV)/ok
	$(rx_gds)
	@mkdir -p $(RX_LINEARITY_RUNS); \
	for bench in rx_p1db rx_im3; do \
		for corner in $(RX_LINEARITY_CORNERS); do \
			echo '$(call rx_sim,$(RX),$(RX_LINEARITY_RUNS),'$$bench.$$corner','$$bench' --corner '$$corner' --samples 0)'; \
		done; \
	done | xargs -d '\n' -P $(RX_LINEARITY_JOBS) -I{} sh -c '{}'; \
	$(PYTHON) -m lna.linearity record --chain rx --runs $(RX_LINEARITY_RUNS) --corners "$(RX_LINEARITY_CORNERS)" \
		--csv doc/rx_linearity.csv --png doc/rx_linearity.png --command "make rx-linearity"

TOLERANCE := runs/tolerance.toml
TOLERANCE_RUNS := build/tolerance
TOLERANCE_CORNERS := tt ss_cold ff_hot sf_cold fs_hot

.PHONY: tolerance

# the wakeup bench at reltol 1e-3 as it stands and at the 1e-4 of every other bench, at every corner,
# all ten side by side, each timed in its folder's .seconds; a failed run fails the target at the end
tolerance: $(VENV)/ok layout gates
	@mkdir -p $(TOLERANCE_RUNS); \
	grep -q '^\.options reltol=1e-3$$' benches/wakeup.sp || { echo "benches/wakeup.sp has no reltol line"; exit 1; }; \
	grep -v '^\.options reltol=1e-3$$' benches/wakeup.sp > $(TOLERANCE_RUNS)/wakeup_tight.sp; \
	for corner in $(TOLERANCE_CORNERS); do \
		for bench in wakeup wakeup_tight; do \
			echo '$(call rx_sim,$(TOLERANCE),$(TOLERANCE_RUNS),'$$bench.$$corner','$$bench' --corner '$$corner' --samples 0)'; \
		done; \
	done | xargs -d '\n' -P $(TOLERANCE_JOBS) -I{} sh -c '{}'; \
	status=0; \
	for corner in $(TOLERANCE_CORNERS); do \
		for bench in wakeup wakeup_tight; do \
			[ "$$(cat $(TOLERANCE_RUNS)/$$bench.$$corner.rc)" = 0 ] || status=1; \
			grep -h "^wakeup[a-z_]* $$corner:" $(TOLERANCE_RUNS)/$$bench.$$corner.log; \
		done; \
	done; \
	exit $$status

TOLERANCE_JOBS ?= 8

