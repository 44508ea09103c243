# ============================================================================
# Makefile  build, benches and tests of the ring PLL
# ============================================================================

PYTHON  ?= python3
CORNER  ?= tt
BLOCKS  := refbuf dtline pulser ring sampler divider pfd cp dac bias outbuf
RTL     := $(sort $(wildcard rtl/*.sv))

.PHONY: all build deps kit rtl synth test test-measure test-logic blocks block-% \
        ring loop loop-behavioural phase-check plots jitter phase-noise-plot signoff pending clean

all: build

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

build: deps kit rtl synth

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy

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

test: build test-measure test-logic

test-measure:
	$(PYTHON) -m pytest -q tests

test-logic: build/rtl/smoke.vvp
	vvp -n build/rtl/smoke.vvp | tee build/rtl/smoke.log
	@grep -Eq '^[0-9]+ passed, 0 failed' build/rtl/smoke.log

# ----------------------------------------------------------------------------
# Benches at one corner
# ----------------------------------------------------------------------------

blocks: $(addprefix block-,$(BLOCKS))

block-%: kit
	$(PYTHON) bench/sim.py bench/tb_$*.sp --corner $(CORNER) --dir run/$*-$(CORNER)

ring: kit
	$(PYTHON) bench/sim.py bench/ring.sp --corner $(CORNER) --dir run/ring-deck-$(CORNER)

loop: deps kit
	$(PYTHON) bench/loop.py --corner $(CORNER)

loop-behavioural: kit
	$(PYTHON) bench/loop.py --corner $(CORNER) --behavioural

phase-check: kit
	$(PYTHON) bench/phase_check.py $(CORNER)

plots:
	$(PYTHON) scripts/plots.py run/loop-$(CORNER)

jitter: kit
	$(PYTHON) bench/jitter.py --corner $(CORNER) --dir run/jitter-$(CORNER)

phase-noise-plot:
	$(PYTHON) scripts/phase_noise_plot.py run/jitter-tt doc/plots/phase_noise.png

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

signoff: build
	signoff run signoff/pll.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build run
