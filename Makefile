# PLEAT make targets. `make loop` (CORNER=tt by default) is the main job; `make test` is the test command.
CORNER ?= tt
MODE ?= both
ALL_CORNERS := tt ss ff ss_fastrc ff_slowrc
CORNERS ?= $(ALL_CORNERS)
PYTHON ?= python3
LEAVES := $(sort $(basename $(notdir $(wildcard blocks/*.sch))))
NETLISTS := $(addprefix build/netlists/,$(addsuffix .spice,$(LEAVES)))

export CORNER

.PHONY: all loop bands bands-sweep drift bank-cell bank-table bank-procedure logic model budget flow layout-plot wires crossings datasheet test netlists bypass review blocks plots check-corner

all: netlists

check-corner:
	@case " $(ALL_CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make: no corner '$(CORNER)': the corners are $(ALL_CORNERS)" >&2; exit 2;; esac

netlists: $(NETLISTS)

build/netlists/%.spice: blocks/%.sch $(wildcard blocks/%.sym) xschemrc tools/netlist.sh
	@tools/netlist.sh build/netlists $<

# Whole loop on transistors at one corner, N = 16, with the logic in d_cosim (Verilator): from loop close on the codes
# written through the register overrides to the lock flag and 64 cycles more. About 2.5 CPU hours a corner, so it is
# not in CI (sign-off runs benches/loop.py, the settling run and ten whole-deck cycles); its figures are recorded.
loop: check-corner netlists
	$(PYTHON) benches/loop_cosim.py

# Tuning curves, coverage, overlap, gain and step of every band after the trim rule, nominal and seeds 1-4, and the
# start from a supply ramp: MODE=shaped, fallback or both (the default).
bands: check-corner netlists
	MODE=$(MODE) $(PYTHON) benches/bands.py

# The full seed sweep of the bands bench: seeds 1-8, every band and level; recorded, not in sign-off.
bands-sweep: check-corner netlists
	MODE=$(MODE) $(PYTHON) benches/bands.py --full

# One bank cell's large-signal capacitance at its node over plate levels 0.15 to 0.55 V, in (shaped and fallback) and
# out, and each varactor flavour per fin: a design bench for the bank's plates (design review T2), not in sign-off.
# The corners of CORNERS run one after another, each in build/bank_cell/<corner>; BRANCH sets the cell's sizes
# (0 for the base). A corner that fails is reported and the next is run, and make then fails.
BRANCH ?= 7
bank-cell: netlists
	@echo "make bank-cell: branch $(BRANCH) cell at $(words $(CORNERS)) corners ($(CORNERS)), one after another;" \
	  "about 0.2 CPU minutes a corner, 1 in all"
	@failed=""; n=0; for c in $(CORNERS); do n=$$((n + 1)); \
	  echo "--- bank-cell $$n of $(words $(CORNERS)): $$c"; \
	  CORNER=$$c $(PYTHON) benches/bank_cell_cv.py --branch $(BRANCH) || failed="$$failed $$c"; \
	done; \
	if [ -n "$$failed" ]; then echo "make bank-cell: FAILED at$$failed" >&2; exit 1; fi; \
	echo "make bank-cell: $$n corners done"

# Step 0 of the bank's sizing: the ring with its base cells alone and an ideal C on every node, f at 0.20, 0.35 and
# 0.50 V over C (build/bank_table/$(CORNER)/f_of_c.json), then today's eight bands at the same trim and run lengths.
# One ngspice run at a time.
bank-table: check-corner netlists
	@echo "make bank-table: about 2 CPU minutes at $(CORNER), 12 ring runs then 9 of today's bands, one at a time"
	$(PYTHON) benches/bank_table.py --today

# The bank's target table by the four-step procedure on that step-0 table (model/bank_procedure.py).
bank-procedure: check-corner
	$(PYTHON) model/bank_procedure.py build/bank_table/$(CORNER)/f_of_c.json

# The control logic: lint, synthesis, the d_cosim run and the self-checking testbench.
logic:
	$(PYTHON) benches/logic.py

# The full bypass sweep: seeds 1-8, each sweeping 26 select phases a direction then bisecting; about 50 CPU minutes
# a corner, so sign-off runs seed 1 alone and this figure is recorded.
bypass: check-corner netlists
	$(PYTHON) benches/bypass.py --seeds 1-8

# Design benches for the review's findings (doc/design_review.rst): F3 VCO port and loop arithmetic, F4 lock window,
# F5 reference monitor, F9 pump compliance, and the second review's case 1 (the divider at every N).
review: check-corner netlists
	$(PYTHON) benches/vco_port.py
	$(PYTHON) benches/pfd_lockwin.py
	$(PYTHON) benches/refmon.py
	$(PYTHON) benches/cp_sweep.py
	$(PYTHON) benches/divider.py

# The blocks' own design benches at one corner (each prints its figures; see doc/design_review.rst).
blocks: check-corner netlists
	$(PYTHON) benches/bias_startup.py
	$(PYTHON) benches/drive_chain.py
	$(PYTHON) benches/vpreset_settle.py
	$(PYTHON) benches/cp_pulse.py
	$(PYTHON) benches/leaf_supply.py
	$(PYTHON) benches/presc23.py
	$(PYTHON) benches/fcount.py
	$(PYTHON) benches/vco_osc_port.py

plots: netlists
	$(PYTHON) tools/plot_bands.py
	$(PYTHON) tools/plot_lock.py

# Loop model at one corner: blocks measured, bandwidth and margin at every N, cold start and relock, then the model
# benches in Icarus and Verilator on that fit. About 8 CPU minutes. The model benches run on the fit even when the
# bench has missed a row, and make then ends with the bench's status.
model: check-corner netlists
	@echo "make model: about 8 CPU minutes at one corner"
	$(PYTHON) benches/model.py; status=$$?; \
	$(PYTHON) benches/modelsim.py build/work/$(CORNER)/model/pleat_model_params.svh \
	  --work build/work/$(CORNER)/modelsim && exit $$status

# Jitter budget at 4.0 GHz by source, from the model bench's run at the corner (an estimate: see model/README.md).
# The bench writes its lock point before it judges cold start, so a missed row there still leaves the budget.
budget: check-corner netlists
	@[ -f build/work/$(CORNER)/model/lock.json ] || $(PYTHON) benches/model.py \
	  || [ -f build/work/$(CORNER)/model/lock.json ]
	$(PYTHON) model/jitter.py build/work/$(CORNER)/model/lock.json

# The logic through the stock OpenROAD-flow-scripts ASAP7 flow at 250 MHz (flow/), timed at the slow and fast library
# corners one at a time, checked and its power read at typical; about 11 CPU minutes on two threads.
flow:
	$(PYTHON) benches/flow.py

# Picture of the routed logic from the flow's GDS in build/flow (doc/logic_layout.png).
layout-plot:
	$(PYTHON) tools/plot_layout.py

# Every bench with transistor corners at cwire = 0.30 fF, beside a sign-off run at 0.15 fF (BASELINE, named in the
# table as BASELINE_NAME); writes doc/wires.md. It takes about as long as CI's sign-off run.
BASELINE ?= build/signoff/pleat
BASELINE_NAME ?= sign-off run in $(BASELINE)
wires: netlists
	$(PYTHON) tools/wires.py --baseline $(BASELINE) --baseline-name "$(BASELINE_NAME)"

# Each block's shortest bench once at the crossings of the specification's ranges (ss at 0.665 V and -40 C, ff at
# 0.665 V and 125 C, ss at 0.735 V and 125 C) and at ss and ff beside them, three runs at a time; writes
# doc/crossings.md. Not in CI.
CROSSINGS_JOBS ?= 3
crossings: netlists
	$(PYTHON) tools/crossings.py -j $(CROSSINGS_JOBS)

# The drift bench at tt, ss and ff with the supply moves as well: the codes found at each end of the temperature and
# supply ranges, held while one of them moves to its other end, and each lost lock run again in steps to find how far
# it holds. The three corners at once, each in a process of its own with DRIFT_JOBS runs at a time; writes
# doc/drift.md, which the datasheet reads. Not in CI (sign-off runs the temperature moves at ff alone, bench drift).
DRIFT_JOBS ?= 3
drift: netlists
	@echo "make drift: tt, ss and ff at once, $(DRIFT_JOBS) runs at a time in each; about 232 CPU minutes (f0a9982; 141 minutes of wall time at the lowest priority beside a CI run)"
	$(PYTHON) benches/drift.py --record doc/drift.md --corners "tt ss ff" --jobs $(DRIFT_JOBS)

# -j 20: sign-off runs each of the four planted faults with a quarter of -j (its fault runs' command lines read -j 2
# under -j 10), so each reruns its bench at all five corners at once instead of two at a time. Under -j 10
# lf_c2_decade ran the model bench in three rounds, each about as long as the model bench's 24-26 minutes of wall time
# in a clean-clone run on 26 Dec 2026, after the benches, and CI went past its 120 minutes in that phase. The benches
# themselves run 20 at a time on the eight cores, which keeps every core busy until the last of them; their minutes in
# signoff/pleat.toml allow for the sharing.
# The project's tests (about 2 CPU minutes) run beside sign-off, and their log is printed after it; the target fails
# if either fails.
test: netlists
	@mkdir -p build
	@$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	echo "pytest -q tests (beside sign-off; its log follows sign-off's)"; \
	signoff run -j 20 signoff/pleat.toml; signoff=$$?; \
	wait $$tests; passed=$$?; \
	echo "--- pytest -q tests ---"; cat build/pytest.log; \
	echo "--- signoff/pending (open items, each with its reason) ---"; cat signoff/pending; \
	[ $$passed -eq 0 ] && [ $$signoff -eq 0 ]

# The datasheet from a sign-off run's figures (DATASHEET_RUN, named in it as RUN_NAME) and the recorded targets'
# documents; writes doc/datasheet.md. It fails rather than write a datasheet with a hole.
DATASHEET_RUN ?= build/signoff/pleat
RUN_NAME ?= sign-off run in $(DATASHEET_RUN)
datasheet:
	$(PYTHON) tools/datasheet.py --run $(DATASHEET_RUN) --run-name "$(RUN_NAME)"
