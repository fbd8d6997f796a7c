# ============================================================================
# Makefile   KUNAR build, tests and sign-off
# ============================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
RTL      := rtl/kunar_digital.sv
COSIM    := build/rtl/kunar_digital_cosim.vvp

.PHONY: all rtl inputs layout plot tables comparator-offset-table redundancy-record test test-python test-logic check signoff clean

# ----------------------------------------------------------------------------
# Whole converter at typical
# ----------------------------------------------------------------------------

all: rtl inputs
	$(SIGNOFF) sim signoff/kunar.toml adc_dc --corner tt | tee build/adc_dc_tt.log
	@cat build/signoff/kunar.sim.adc_dc/spec/adc_dc/tt/post.log

# ----------------------------------------------------------------------------
# Built from source
# ----------------------------------------------------------------------------

rtl: $(COSIM)

$(COSIM): rtl/kunar_digital_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

SCHEDULES := benches/adc_dc_input.inc benches/redundancy_input.inc benches/redundancy_full_input.inc

inputs: $(SCHEDULES) benches/kunar_analog_shifted.inc

$(SCHEDULES): scripts/staircase.py
	$(PYTHON) scripts/staircase.py benches

benches/kunar_analog_shifted.inc: scripts/shifted_analog.py spice/kunar_analog.spice
	$(PYTHON) scripts/shifted_analog.py $@

tables:
	$(PYTHON) scripts/gmid.py
	$(PYTHON) scripts/comparator_table.py --skip-offset --jobs 3

comparator-offset-table:
	$(PYTHON) scripts/comparator_table.py --jobs 3

# ----------------------------------------------------------------------------
# Records too long for CI
# ----------------------------------------------------------------------------

redundancy-record: rtl inputs
	mkdir -p build/records
	$(SIGNOFF) sim signoff/kunar.toml redundancy_full --corner ss_cold --at shift_sign=-1,1 \
	  | tee build/records/redundancy_ss_cold.log

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout:
	$(PYTHON) layout/kunar_mdac1.py build/gds

plot: layout
	$(PYTHON) layout/plot.py build/gds/kunar_mdac1.gds doc/kunar_mdac1_layout.png

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: test-python test-logic

test-python:
	$(PYTHON) -m pytest -q tests

test-logic: rtl
	mkdir -p build/rtl
	set -e; for fclk in 5000 10000; do \
	  iverilog -g2012 -P tb_kunar_digital.FCLK_KHZ=$$fclk -o build/rtl/tb_$$fclk.vvp \
	    tests/rtl/tb_kunar_digital.sv $(RTL); \
	  vvp -n build/rtl/tb_$$fclk.vvp | tee build/rtl/tb_$$fclk.log; \
	  grep -q "^failures = 0$$" build/rtl/tb_$$fclk.log; \
	done

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

check: rtl inputs layout tables test signoff

signoff: rtl inputs layout
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

clean:
	rm -rf build
