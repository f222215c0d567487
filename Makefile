# ============================================================================
# Makefile                          CENSA builds, benches and tests
# ============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CORNER  ?= typical
RUNS    ?= build/runs

.PHONY: all install test logic fits model noise mismatch loop loop-deck table ring gm-check swap signoff crossings plots rtl reset-test clean

all: install

# ----------------------------------------------------------------------------
# Package
# ----------------------------------------------------------------------------

install: build/.installed

$(PYTHON):
	python3 -m venv $(VENV)

build/.installed: pyproject.toml $(wildcard model/censa/*.py) | $(PYTHON)
	$(VENV)/bin/pip install --quiet --no-cache-dir -e ".[test]"
	@touch $@

test: install
	$(PYTHON) -m pytest -q

# ----------------------------------------------------------------------------
# Benches by hand
# ----------------------------------------------------------------------------

logic: install
	$(PYTHON) -m censa.logic_bench --dir $(RUNS)/logic

# Model fits at typical, slow and fast kept in model/censa/fits/ for the
# logic bench, which is committed.
fits: install
	$(PYTHON) -m censa.snapshot --dir $(RUNS)/fits

model: install
	$(PYTHON) -m censa.model_bench --corner $(CORNER) --dir $(RUNS)/model/$(CORNER)

# The noise estimate of the model bench alone, on the kept fit of CORNER.
noise: install
	$(PYTHON) -m censa.noise --corner $(CORNER) --dir $(RUNS)/noise/$(CORNER)

mismatch: install
	$(PYTHON) -m censa.detector_mismatch --corner $(CORNER) --dir $(RUNS)/mismatch/$(CORNER)

loop: install
	$(PYTHON) -m censa.loop_bench --corner $(CORNER) --dir $(RUNS)/loop/$(CORNER)

loop-deck: install
	$(PYTHON) -m censa.loop_bench --whole-deck --corner $(CORNER) --dir $(RUNS)/loop-deck/$(CORNER)

# The loop setting table: model fits at typical, slow and fast, written to
# model/censa/loop_setting.py, which is committed.
table: install
	$(PYTHON) -m censa.loop_table --dir $(RUNS)/table

ring: install
	$(PYTHON) -m censa.ring_bench --corner $(CORNER) --dir $(RUNS)/ring/$(CORNER)

# The transconductor's charge per volt at each gm code against the kept fit
# (the planted fault fault_circuit_gm of signoff/censa.toml runs it).
gm-check: install
	$(PYTHON) -m censa.gm_check --corner $(CORNER) --dir $(RUNS)/gm_check/$(CORNER)

swap: install
	$(PYTHON) -m censa.swap --corner $(CORNER) --dir $(RUNS)/swap/$(CORNER)

# ----------------------------------------------------------------------------
# Crossings: the block benches at the project's own extra corners
# ----------------------------------------------------------------------------
# make -j8 crossings writes one record a bench and corner, with the bench's
# exit status as its last line, so that a failed run stays on record. The
# model bench there fits the blocks at the crossing and starts the model
# cold with censa_ctrl around it (about 35 minutes of CPU each).

CROSSINGS      := slow_cold fast_hot_low typical_passive_hi typical_passive_lo slow_passive_lo fast_passive_hi
CROSS_BENCHES  := model ring detector helper divider bias_cgm window_comparator ref_buffer out_buffer loop_filter
CROSS_RECORDS  := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSS_BENCHES),$(RUNS)/crossings/$(b).$(c).txt))

crossings: install $(CROSS_RECORDS)

$(RUNS)/crossings/%.txt:
	@mkdir -p $(dir $@)
	@bench=$(word 1,$(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); \
	if [ $$bench = ring ]; then cmd="$(PYTHON) -m censa.ring_bench"; \
	elif [ $$bench = model ]; then cmd="$(PYTHON) -m censa.model_bench"; else cmd="$(PYTHON) -m censa.ngspice benches/$$bench.sp"; fi; \
	$$cmd --corner $$corner --dir $(RUNS)/crossings/$*.run > $@ 2>&1; echo "exit status $$?" >> $@; tail -n 1 $@

# ----------------------------------------------------------------------------
# Control logic: lint and synthesis
# ----------------------------------------------------------------------------
# Every warning must be listed, with its reason, in rtl/waivers.txt. The
# loop table must match what its generator writes from the model's table.

RTL_BUILD := build/rtl
RTL_FILES := rtl/sync2.sv rtl/reset_sync.sv rtl/cdc_bundle.sv rtl/sliding_count.sv \
             rtl/pulse_catch.sv rtl/divider_count.sv rtl/loop_table.sv rtl/band_search.sv \
             rtl/handover.sv rtl/lock_monitor.sv rtl/selftest.sv rtl/sequencer.sv \
             rtl/regs.sv rtl/censa_ctrl.sv

rtl: install
	@for tool in python3 verilator yosys; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@mkdir -p $(RTL_BUILD)
	$(PYTHON) -m censa.rtl_table --output $(RTL_BUILD)/loop_table.sv
	@cmp -s $(RTL_BUILD)/loop_table.sv rtl/loop_table.sv || \
	    { echo "rtl/loop_table.sv differs from python3 -m censa.rtl_table"; exit 1; }
	verilator --lint-only -Wall -Wno-fatal --top-module censa_ctrl $(RTL_FILES) \
	    > $(RTL_BUILD)/lint.log 2>&1; echo "exit status $$?" >> $(RTL_BUILD)/lint.log
	yosys -q -l $(RTL_BUILD)/synth.log \
	    -p "read_slang --top censa_ctrl $(RTL_FILES); synth -top censa_ctrl; stat" \
	    > $(RTL_BUILD)/yosys.out 2>&1 || { tail -n 20 $(RTL_BUILD)/yosys.out; exit 1; }
	$(PYTHON) rtl/check_logs.py --waivers rtl/waivers.txt \
	    --lint $(RTL_BUILD)/lint.log --synth $(RTL_BUILD)/synth.log

# ----------------------------------------------------------------------------
# Control logic: reset test
# ----------------------------------------------------------------------------
# The log must hold exactly one line x_outputs = 0 and a nonzero sample
# count. Anything else, including a crash, fails the target. The RTL carries
# no timescale and takes the testbench's, which is listed first.

TB_BUILD := build/tb

reset-test:
	@for tool in iverilog vvp; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@mkdir -p $(TB_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -s reset_test -o $(TB_BUILD)/reset_test.vvp \
	    tb/reset_test.sv $(RTL_FILES) > $(TB_BUILD)/reset_test.compile.log 2>&1 || \
	    { cat $(TB_BUILD)/reset_test.compile.log; exit 1; }
	vvp -n $(TB_BUILD)/reset_test.vvp > $(TB_BUILD)/reset_test.log 2>&1 || \
	    { tail -n 20 $(TB_BUILD)/reset_test.log; echo "vvp failed"; exit 1; }
	@cat $(TB_BUILD)/reset_test.log
	@log=$(TB_BUILD)/reset_test.log; \
	lines=$$(grep -c '^x_outputs = [0-9][0-9]*$$' $$log); \
	[ "$$lines" = 1 ] || { echo "$$log: expected one x_outputs line, found $$lines"; exit 1; }; \
	grep -q '^samples = [1-9][0-9]*$$' $$log || { echo "$$log: no samples were checked"; exit 1; }; \
	grep -qx 'x_outputs = 0' $$log || { echo "$$log: unknown outputs after reset"; exit 1; }

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

signoff: install
	signoff run signoff/censa.toml

clean:
	rm -rf build spec
