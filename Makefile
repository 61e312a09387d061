# isophase-ring: every build, bench and test of the project.
#   make lock-tt   the closed loop on transistors at the typical corner, and docs/plots/lock_tt.png
#   make test      the tests, the whole sign-off run and the datasheet's check (what .ci/run calls)
#   make plots-from-signoff RUN=build/signoff/ilcm NAME="..."   docs/plots/lock_tt.png, step_tt.png,
#                  phase_noise_by_source.png and tuning_curves.png from a sign-off run (no simulation)
# All three start with `setup`, which installs what the project imports.
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: setup test datasheet-check unit rtl-test signoff lock-tt lock-start lock-seq plots-from-signoff ring model inj-block quadrature quadrature-sensitivity slips block datasheet selftest selftest-short power standby clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

unit: setup
	$(PYTHON) -m pytest -q tests

rtl-test:
	bash tests/rtl/run.sh

# The sign-off run, whole; it prints its verdict last. The pending list is printed after it.
# The sign-off run, and beside it the short self-test bench at tt (benches/selftest.py short: the band
# search cannot find its target; one ngspice process, about 10.5 core-minutes) at the lowest CPU
# priority, so that it runs on the cores that the sign-off's eight jobs leave idle (from about 90
# minutes in on 8 cores, while the last jobs end) and does not slow the jobs that set CI's time; it
# fails this target when any of its conditions fails. Its log: build/selftest/short_tt.log.
signoff:
	mkdir -p build/selftest
	nice -n 19 $(PYTHON) benches/selftest.py short tt > build/selftest/short_tt.log 2>&1 & st=$$!; \
	$(SIGNOFF) run signoff/ilcm.toml; status=$$?; \
	wait $$st; sst=$$?; echo "---- self-test bench, short form, tt (exit $$sst)"; tail -n 25 build/selftest/short_tt.log; \
	if [ $$sst -ne 0 ]; then echo "self-test bench (short form, tt) FAILED"; status=1; fi; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

# The published datasheet checked without its run (benches/datasheet.py --check with no --run, its
# --check-doc: every derived number and word of docs/datasheet.md recomputed from the figures it
# publishes and the tree, docs/notes/datasheet-check.md; a second or so); it runs after the
# sign-off, so that a stale datasheet does not keep the sign-off from running, and fails the target
# as the sign-off does.
datasheet-check:
	$(PYTHON) benches/datasheet.py --check

test: unit rtl-test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory datasheet-check || status=1; exit $$status

# The main job: the loop at tt outside the sign-off command (build/loop/tt), then its plots (the lock,
# and the reference step on transistors and the model). It prints one line a reference cycle while
# it runs (cycle, DAC code, phase) and its cost in core-minutes at the end. The plots' titles and
# PNG text fields name the run: LOCK_NAME, the tree's commit (COMMIT, read when make starts; DIRTY
# says when the tree differs from it outside docs/plots). It fails before the loop runs when there
# is no commit to name.
COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null)
DIRTY := $(if $(COMMIT),$(shell git diff --quiet HEAD -- . ':!docs/plots' || echo ' plus uncommitted changes'))
LOCK_NAME = standalone run build/loop/tt, tree of commit $(COMMIT)$(DIRTY)
lock-tt: setup
	@test -n "$(COMMIT)" || { echo "lock-tt: no git commit to name the plots' run by"; exit 1; }
	$(PYTHON) benches/loop.py tt
	$(PYTHON) benches/plot_lock.py build/loop/tt docs/plots/lock_tt.png --run-name "$(LOCK_NAME)"
	$(PYTHON) benches/plot_step.py build/loop/tt docs/plots/step_tt.png --run-name "$(LOCK_NAME)"

# The closed loop at tt from a start beside the preset's (benches/loop.py START_VARIANTS; the sign-off
# runs far and early beside the tt loop, rows lock_tt_far_start and lock_tt_early_start): START=far (the frequency search's worst code below lock) or
# START=early (the first edge on the lock point's early side); build/loop/tt_START
lock-start: setup
	$(PYTHON) benches/loop.py tt --start $(or $(START),far)

# The closed loop on transistors with the product's whole logic from presets at one start phase
# (benches/loop_seq.py PHASES; build/loop_seq/CORNER_PHASE): the rows lock_tt_seq_a and _b, which the
# sign-off takes from the loop bench's tt run (it starts both phases beside its transient)
lock-seq: setup
	$(PYTHON) benches/loop_seq.py $(or $(CORNER),tt) --phase $(or $(PHASE),a)

# One bench at one corner, standalone, while designing (build/ring/CORNER_TEMP, build/model_bench/CORNER)
ring: setup
	$(PYTHON) benches/ring.py $(or $(CORNER),tt) $(or $(TEMP),25)

model: setup
	$(PYTHON) benches/model.py $(or $(CORNER),tt)

# The injection block bench standalone (benches/inj_block.py; build/inj_block/CORNER_TEMPc): the pulse's
# share of the period, beta early / late, clk_bb's place, the detector's null code on the trim and its
# margin to each end in sigma of the detector's offset (SIGMA_PS, or SIGMA_LOG: the detector bench's
# log; else 3 ps), at CORNER's -20 and 105 C and its own temperature (TEMPS="-20 105 nominal"); one
# ngspice process at a time; exits 1 on a condition that cannot be measured or whose null is off the trim
inj-block: setup
	$(PYTHON) benches/inj_block.py --corners $(or $(CORNER),tt) --temps $(or $(TEMPS),-20 105 nominal) $(if $(SIGMA_PS),--sigma-ps $(SIGMA_PS)) $(if $(SIGMA_LOG),--sigma-log $(SIGMA_LOG))

# The quadrature bench standalone (32 fixed mismatch seeds, one ngspice process a seed, one at a
# time; build/ring/CORNER_TEMP_quadrature); the sign-off run runs it at every corner (bench
# "quadrature"); QUAD_JOBS=2 runs two seeds side by side in a design run
quadrature: setup
	$(PYTHON) benches/quadrature.py $(or $(CORNER),tt)

# Its sensitivity run: mismatch on one group of devices at a time, a few seeds each
quadrature-sensitivity: setup
	$(PYTHON) benches/quadrature.py sensitivity $(or $(CORNER),tt)

# Each recorded slip (deliberate test bugs in the logic, the benches and the model: the list in
# tests/rtl/slips.py and the patches in tests/slips/) planted one at a time in a copy
# (build/slips/NAME), and the check that catches it; prints N caught, M missed and the CPU time: 81
# slips now; the last whole run, of 64, took 5.4 CPU minutes of the checks, 5.5 minutes on one core
# with setup, about 4 of them the logic bench's two Verilator builds (docs/notes/test-slips.md)
slips: setup
	$(PYTHON) tests/rtl/slips.py

# The self-test where the band search cannot find its target: the whole macro on transistors with
# the whole logic (ilcm_ctrl) from cold, a 1 GHz reference (16 GHz, above the ring's range); passes
# on the logic's end state FAIL (benches/selftest.py; build/selftest/CORNER). Not in the sign-off.
selftest: setup
	$(PYTHON) benches/selftest.py $(or $(CORNER),tt)

# Its short form, for CI: the ring with its bands, tail DAC and bias, the dividers and the logic's
# boundary cells (benches/selftest_core.sp), the whole logic co-simulated, a 2 GHz reference (32 GHz,
# above the ring's range), SRCH_WIN 4; the same end-state and soundness checks (build/selftest/short_CORNER)
selftest-short: setup
	$(PYTHON) benches/selftest.py short $(or $(CORNER),tt)

# The supply current by block of the analog macro (benches/power.py): the injected ring at the loop's
# band, trim and held DAC code, each block instance's supply through its own 0 V source, the blocks'
# sum against the whole supply (build/power/CORNER/power.json); one ngspice run, not in the sign-off
power: setup
	$(PYTHON) benches/power.py $(or $(CORNER),tt)

# The static current with en, den and inj_en low, by block: an operating point at each corner at -20
# and 105 C (build/standby/standby.json); CORNERS="tt ff" for fewer
standby: setup
	$(PYTHON) benches/power.py standby $(CORNERS)

# One block deck at one corner: make block NAME=div2 CORNER=ss
block:
	bash benches/run_block.sh $(NAME) $(or $(CORNER),tt)

# The datasheet, docs/datasheet.md, from what a sign-off run leaves (RUN/spec/values.csv), the limits
# and the pending list: make datasheet RUN=build/signoff/ilcm NAME="sign-off run of commit abc1234".
# RUN may name several run folders; PARTIAL=1 for a run of a few benches (signoff sim), whose rows
# without a figure are then written as not run there. It fails on a missing or garbled values.csv and
# on a row with no figure that is not pending. FLOW is the flow run folder (build/flow of the same
# run; FLOW_NAME its name): the logic's power from the flow's own power report, and the layout plot
# docs/plots/logic_layout.png, which must have been drawn from that run's DEF:
#   python3 benches/plot_layout.py build/flow docs/plots/logic_layout.png --run-name "NAME"
# POWER="build/power/tt/power.json ..." and
# STANDBY=build/standby/standby.json add the power bench's tables (power by block, standby current).
RUN ?= build/signoff/ilcm
FLOW ?= build/flow
datasheet:
	$(PYTHON) benches/datasheet.py $(foreach r,$(RUN),--run $(r)) $(if $(NAME),--run-name "$(NAME)") $(if $(PARTIAL),--partial) $(if $(FLOW),--flow $(FLOW)) $(if $(FLOW_NAME),--flow-name "$(FLOW_NAME)") $(foreach p,$(POWER),--power $(p)) $(if $(STANDBY),--standby $(STANDBY))

# The four plots of a sign-off run, drawn from its folders (no simulation), into PLOT_DIR:
#   make plots-from-signoff RUN=build/signoff/ilcm NAME="the CI-style run of commit abc1234"
# lock_tt.png and step_tt.png from RUN/spec/loop/tt (loop.json), phase_noise_by_source.png from
# RUN/spec/model/tt/model.json, tuning_curves.png from the six ends (tt, ss, ff at -20 and 105 C) of
# RUN/spec/ring and RUN/spec/wire2x; each title and PNG text field Source is NAME and the folder.
# Fails on a missing NAME, more than one RUN, and whatever a plot script fails on (a missing file).
PLOT_DIR ?= docs/plots
plots-from-signoff: setup
	@test -n "$(NAME)" || { echo 'plots-from-signoff: give NAME="..." (the run, e.g. the CI-style run of commit abc1234)'; exit 1; }
	@test "$(words $(RUN))" = 1 || { echo "plots-from-signoff: give one RUN folder, not $(words $(RUN))"; exit 1; }
	$(PYTHON) benches/plot_lock.py $(RUN)/spec/loop/tt $(PLOT_DIR)/lock_tt.png --run-name "$(NAME), spec/loop/tt"
	$(PYTHON) benches/plot_step.py $(RUN)/spec/loop/tt $(PLOT_DIR)/step_tt.png --run-name "$(NAME), spec/loop/tt"
	$(PYTHON) benches/plot_noise.py $(RUN)/spec/model/tt/model.json $(PLOT_DIR)/phase_noise_by_source.png --run-name "$(NAME), spec/model/tt"
	$(PYTHON) benches/plot_tuning.py $(PLOT_DIR)/tuning_curves.png --signoff-run $(RUN) --run-name "$(NAME), spec/ring and spec/wire2x"

clean:
	rm -rf build
