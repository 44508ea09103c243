# ============================================================================
# Makefile  build, benches and tests of the ring PLL
# ============================================================================

PYTHON  ?= python3
CORNER  ?= tt
BLOCKS  := refbuf dtline pulser ring sampler divider pfd cp dac bias outbuf
RTL     := $(sort $(wildcard rtl/*.sv))

# A failed recipe leaves no target behind, so a broken synthesis never passes the next make
.DELETE_ON_ERROR:

.PHONY: all build deps kit rtl synth test test-measure test-logic blocks block-% \
        ring fit loop loop-behavioural phase-check step-check model-smoke plots jitter \
        phase-noise-plot jitter-doc signoff pending clean logic-bench reset-test fault-logic \
        dac-steps dac-steps-full offwindow shunt-check

all: build

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

build: deps kit rtl synth

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy matplotlib

kit: build/kit/cells.sp

build/kit/cells.sp: scripts/kitcells.py
	$(PYTHON) scripts/kitcells.py $@

rtl: build/rtl/smoke.vvp

build/rtl/smoke.vvp: tb/tb_logic_smoke.sv $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ tb/tb_logic_smoke.sv $(RTL)

synth: build/rtl/synth.log

build/rtl/synth.log: scripts/synth_check.ys $(RTL)
	@mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -l $@ -s scripts/synth_check.ys

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: build test-measure test-logic reset-test

test-measure:
	$(PYTHON) -m pytest -q tests

test-logic: build/rtl/smoke.vvp
	vvp -n build/rtl/smoke.vvp | tee build/rtl/smoke.log
	@grep -Eq '^[0-9]+ passed, 0 failed' build/rtl/smoke.log

reset-test: build/rtl/reset.vvp
	vvp -n build/rtl/reset.vvp

build/rtl/reset.vvp: tb/tb_reset.sv $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ tb/tb_reset.sv $(RTL)

# ----------------------------------------------------------------------------
# Logic bench and its fault
# ----------------------------------------------------------------------------

logic-bench:
	$(PYTHON) bench/logic.py --dir run/logic-bench

# The patch goes into a copy of the tree, never into rtl/ itself
fault-logic:
	rm -rf run/logic-fault && mkdir -p run/logic-fault/tree
	tar --exclude=./run --exclude=./build --exclude=./.git -cf - . | tar -xf - -C run/logic-fault/tree
	cd run/logic-fault/tree && patch -p1 < tests/faults/logic_early_injection.patch
	cd run/logic-fault/tree && $(PYTHON) bench/logic.py --dir ../bench | tee ../bench.log
	grep -q 'FAIL .*injection only in TRACK' run/logic-fault/bench.log

# ----------------------------------------------------------------------------
# Benches at one corner
# ----------------------------------------------------------------------------

blocks: $(addprefix block-,$(BLOCKS))

block-%: kit
	$(PYTHON) bench/sim.py bench/tb_$*.sp --corner $(CORNER) --dir run/$*-$(CORNER)

ring: kit
	$(PYTHON) bench/ring.py --corner $(CORNER) --dir run/ring-$(CORNER)

fit: deps kit
	$(PYTHON) bench/fit.py --corner $(CORNER) --dir run/fit-$(CORNER)

loop: deps kit
	$(PYTHON) bench/loop.py --corner $(CORNER)

loop-behavioural: kit
	$(PYTHON) bench/loop.py --corner $(CORNER) --behavioural

phase-check: kit
	$(PYTHON) bench/phase_check.py $(CORNER)

# ss is the corner whose loop runs at 4 ps. FROM names an earlier ss loop
# run at that step (FOLDER, with FOLDER.out beside it).
step-check: kit
	$(PYTHON) bench/step_check.py ss $(FROM)
# The loop bench's presets held for 60 injection-off cycles; FROM names an
# earlier loop run at the same corner whose fit and calibration it takes
offwindow: kit
	$(PYTHON) bench/loop.py --corner $(CORNER) --off-cycles 60 --dir run/offwindow-$(CORNER) \
	    $(if $(FROM),--fit $(FROM)/fit/fit.json --calibration $(FROM)/calibration.json)
# The tt deck with the node shunt at 1e12 in place of 1e9, on FROM's fit. The
# free run keeps 1e9: at 1e12 its operating point found no solution.
shunt-check: kit
	$(PYTHON) bench/loop.py --corner tt --deck-rshunt 1e12 --dir run/shunt-tt \
	    $(if $(FROM),--fit $(FROM)/fit/fit.json --calibration $(FROM)/calibration.json)

model-smoke:
	$(PYTHON) model/run.py --dir run/core-smoke

plots:
	$(PYTHON) scripts/plots.py run/loop-$(CORNER)

dac-steps: deps
	$(PYTHON) bench/dac.py --corner $(CORNER) --dir run/dac-$(CORNER)

# Every code of every seed, by hand: the check on the choice of codes above
dac-steps-full: deps
	$(PYTHON) bench/dac.py --corner $(CORNER) --full --dir run/dac-full-$(CORNER)

jitter: kit
	$(PYTHON) bench/jitter.py --corner $(CORNER) --dir run/jitter-$(CORNER)

# JITTER names a run folder holding jitter.json, such as a CI run's
# build/signoff/pll/spec/model/tt/jitter
JITTER ?= run/jitter-tt

phase-noise-plot:
	$(PYTHON) scripts/phase_noise_plot.py $(JITTER) doc/plots/phase_noise.png

jitter-doc: phase-noise-plot
	$(PYTHON) scripts/jitter_table.py $(JITTER) doc/jitter_budget.rst

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

signoff: build
	signoff run signoff/pll.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build run
