# ============================================================================
# Makefile   KUNAR build, tests and sign-off
# ============================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
RTL      := rtl/kunar_digital.sv
COSIM    := build/rtl/kunar_digital_cosim.vvp
CELLS    := build/logic/kunar_digital_cells.spice

.PHONY: all rtl inputs layout plot datasheet tables comparator-offset-table comparator-offset-record redundancy-record wake-10msps-record wake-cmfb-record staircase-10msps-record model-figures model-linearity model-offset-sweep test test-python test-logic check signoff $(SIGNOFF_RUNS) crossings offset-300 clean

# ----------------------------------------------------------------------------
# Whole converter at typical
# ----------------------------------------------------------------------------

all: rtl inputs
	$(SIGNOFF) sim signoff/kunar.toml adc_dc --corner tt | tee build/adc_dc_tt.log
	@cat build/signoff/kunar.sim.adc_dc/spec/adc_dc/tt/post.log

# ----------------------------------------------------------------------------
# Built from source
# ----------------------------------------------------------------------------

rtl: $(COSIM) $(CELLS)

$(COSIM): rtl/kunar_digital_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# The power-down bench takes the logic as kit cells, for its leakage
$(CELLS): scripts/logic_cells.py $(RTL)
	$(PYTHON) scripts/logic_cells.py $@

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

# A record runs one bench of kunar.toml at each of its corners, keeping the
# log, the CPU time and the run folder of each under build/records; every
# corner runs even where one fails. $(1) names the record, $(2) its corners,
# $(3) the bench with its --at options.
record = status=0; for corner in $(2); do \
	  /usr/bin/time -f "cpu_seconds = %U %S" -o build/records/$(1)_$$corner.time \
	    $(SIGNOFF) sim signoff/kunar.toml $(3) --corner $$corner --out build/records/$(1)_$$corner \
	    > build/records/$(1)_$$corner.log 2>&1 || status=1; \
	  cat build/records/$(1)_$$corner.log build/records/$(1)_$$corner.time; \
	done; exit $$status

# The CMFB wake-up case at 10 MS/s, where PRE lasts three 100 ns periods
WAKE_10MSPS_CORNERS := ss_cold ff_hot
WAKE_10MSPS_BENCH   := wake_cmfb --at fclk=10e6 --at rate=1 --at cmfb_level=0,1 -j 2

wake-10msps-record: rtl inputs layout
	mkdir -p build/records
	$(call record,wake_cmfb_10msps,$(WAKE_10MSPS_CORNERS),$(WAKE_10MSPS_BENCH))

# The wake-up rows at 5 MS/s run at ss_cold in CI; this takes the other two
# corners, both CMFB levels.
WAKE_CMFB_CORNERS := tt ff_hot
WAKE_CMFB_BENCH   := wake_cmfb --at cmfb_level=0,1 -j 2

wake-cmfb-record: rtl inputs layout
	mkdir -p build/records
	$(call record,wake_cmfb,$(WAKE_CMFB_CORNERS),$(WAKE_CMFB_BENCH))

# The 10 MS/s staircase runs at ss_cold in CI; this takes tt and ff_hot.
STAIRCASE_10MSPS_CORNERS := tt ff_hot
STAIRCASE_10MSPS_BENCH   := adc_dc --at fclk=10e6 --at rate=1

staircase-10msps-record: rtl inputs layout
	mkdir -p build/records
	$(call record,adc_dc_10msps,$(STAIRCASE_10MSPS_CORNERS),$(STAIRCASE_10MSPS_BENCH))

# The model records take the block figures that the model bench fits at tt;
# FIGURES can name another file, such as tests/cases/model_ideal.txt.
TT_FIGURES := build/records/model_tt_figures.txt
FIGURES    ?= $(TT_FIGURES)

$(TT_FIGURES): | rtl inputs layout
	mkdir -p build/records
	$(SIGNOFF) sim signoff/kunar.toml model --corner tt | tee build/records/model_tt.log
	cp build/signoff/kunar.sim.model/spec/model/tt/figures.txt $@

model-figures: $(TT_FIGURES)

model-linearity: $(FIGURES)
	mkdir -p build/records
	$(PYTHON) scripts/model_run.py --figures $(FIGURES) --work build/model linearity \
	  --csv build/records/model_linearity.csv > build/records/model_linearity.log; \
	status=$$?; cat build/records/model_linearity.log; exit $$status

model-offset-sweep: $(FIGURES)
	mkdir -p build/records
	$(PYTHON) scripts/model_offset_sweep.py --figures $(FIGURES) --work build/model \
	  --csv build/records/model_offset_sweep.csv --plot doc/model_offset_sweep.png \
	  > build/records/model_offset_sweep.log; \
	status=$$?; cat build/records/model_offset_sweep.log; exit $$status

# The datasheet's table and curves come from the spec folders of a whole
# sign-off run of kunar.toml and kunar_mdac1.toml; RUN names that run in the
# table.
RUN ?= the last signoff run of kunar.toml and kunar_mdac1.toml

datasheet:
	$(PYTHON) scripts/datasheet.py build/signoff/kunar/spec \
	  --mdac1 build/signoff/kunar_mdac1/spec --run "$(RUN)"

# The model draws every comparator offset from a Gaussian of the sigma that
# 30 samples of the extracted comparator give here, at ff_hot where the
# sigma is largest. The record is written even when the row misses, and only
# a sample without its figure fails it.
OFFSET_CORNER := ff_hot
OFFSET_RUN    := build/records/comparator_offset

comparator-offset-record: layout
	mkdir -p build/records
	/usr/bin/time -f "cpu_seconds = %U %S" -o $(OFFSET_RUN).time \
	  $(SIGNOFF) sim signoff/kunar_comparator.toml comparator_offset --corner $(OFFSET_CORNER) \
	  --samples 30 -j 2 --out $(OFFSET_RUN) > $(OFFSET_RUN).log 2>&1; \
	cat $(OFFSET_RUN).log $(OFFSET_RUN).time
	{ echo "# Generated by make comparator-offset-record (scripts/sample_stats.py): 30 samples of comparator_offset at $(OFFSET_CORNER), kunar_comparator extracted, tree of commit $$(git rev-parse --short HEAD)"; \
	  $(PYTHON) scripts/sample_stats.py $(OFFSET_RUN)/spec/comparator_offset offset_mv --count 30; \
	} > records/comparator_offset.tmp
	mv records/comparator_offset.tmp records/comparator_offset.txt
	cat records/comparator_offset.txt

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

LAYOUTS := $(addprefix build/gds/,kunar_mdac1.gds kunar_mdac2.gds kunar_mdac3.gds \
                                kunar_ota1.gds kunar_ota2.gds kunar_ota3.gds \
                                kunar_comparator.gds)

layout:
	$(PYTHON) layout/kunar_ota1.py build/gds
	$(PYTHON) layout/kunar_mdac1.py build/gds
	$(PYTHON) layout/kunar_comparator.py build/gds
	ls $(LAYOUTS) > /dev/null

plot: layout
	$(PYTHON) layout/plot.py build/gds/kunar_mdac1.gds doc/kunar_mdac1_layout.png
	$(PYTHON) layout/plot.py build/gds/kunar_mdac2.gds doc/kunar_mdac2_layout.png
	$(PYTHON) layout/plot.py build/gds/kunar_mdac3.gds doc/kunar_mdac3_layout.png
	$(PYTHON) layout/plot.py build/gds/kunar_ota2.gds doc/kunar_ota2_layout.png
	$(PYTHON) layout/plot.py build/gds/kunar_ota3.gds doc/kunar_ota3_layout.png
	$(PYTHON) layout/plot.py build/gds/kunar_comparator.gds doc/kunar_comparator_layout.png
	$(PYTHON) layout/area.py build/gds doc/layout_area.rst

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
	mkdir -p build/logic
	$(PYTHON) scripts/logic_bench.py --work build/logic > build/logic/summary.log; \
	  status=$$?; cat build/logic/summary.log; exit $$status
	grep -q "^failures = 0$$" build/logic/summary.log
	grep -q "^reset_unknown_outputs = 0$$" build/logic/summary.log

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

# The tables, the tests and each configuration's sign-off run beside one
# another, each configuration in its own build/signoff folder; -k lets every
# one finish and report before make fails on any of them.
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)

check: rtl inputs layout
	$(MAKE) -k -j4 tables test signoff

signoff: rtl inputs layout
	$(MAKE) -k -j$(words $(CONFIGS)) $(SIGNOFF_RUNS)

# The converter's configuration takes every core; the drawn cells' own
# configurations, which start beside it, take two each, so that its long
# staircases are not starved at the start.
$(SIGNOFF_RUNS): signoff-%:
	$(SIGNOFF) run signoff/$*.toml $(if $(filter kunar,$*),,-j 2)

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------

OFFSET_JOBS ?= 2

# Supply and temperature crossings are the locked corners at another supply
# or temperature. Rows with a temperature sweep would otherwise repeat the
# crossing at every temperature, so each crossing names its own.
CROSSINGS := slow_hot_low fast_cold_high fast_hot_low tt_passives_high \
             tt_passives_low ss_passives_low ff_passives_high

AT_slow_hot_low     := --corner ss_cold          --at temp=85
AT_fast_cold_high   := --corner ff_hot           --at temp=-40
AT_fast_hot_low     := --corner ff_hot           --at temp=85 --at vdd=1.7
AT_tt_passives_high := --corner tt_passives_high --at temp=27
AT_tt_passives_low  := --corner tt_passives_low  --at temp=27
AT_ss_passives_low  := --corner ss_passives_low  --at temp=-40
AT_ff_passives_high := --corner ff_passives_high --at temp=85

CROSSING_BENCHES := bias_startup clockgen refladder comparator ota1_loop ota2_loop \
                    ota3_loop mdac1_gain wake_cmfb

AT_wake_cmfb := --at cmfb_level=0

CROSSING_RUNS := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),build/crossings/$(c)/$(b).log))

# A run that misses a row or fails still leaves its log, so that every run
# is made; the record script then fails on any run that did not finish.
build/crossings/%.log: | records/crossings.toml
	mkdir -p $(dir $@)
	/usr/bin/time -f "cpu_seconds = %U %S" -o $@.time \
	  $(SIGNOFF) sim records/crossings.toml $(notdir $*) $(AT_$(patsubst %/,%,$(dir $*))) \
	  $(AT_$(notdir $*)) -j 1 --out build/crossings/$* > $@.tmp 2>&1; \
	echo "exit = $$?" >> $@.tmp; mv $@.tmp $@

crossings: rtl inputs layout $(CROSSING_RUNS)
	$(PYTHON) scripts/crossings_record.py build/crossings records/crossings_figures.csv \
	  records/crossings_rows.csv --crossings "$(CROSSINGS)" --benches "$(CROSSING_BENCHES)" \
	  --document doc/crossings.rst

offset-300: rtl inputs layout
	mkdir -p build
	nice -n 10 $(SIGNOFF) sim signoff/kunar.toml mdac1_offset --corner tt --samples 300 \
	  -j $(OFFSET_JOBS) --out build/offset-300 > build/offset-300.log 2>&1; \
	status=$$?; cat build/offset-300.log; \
	$(PYTHON) scripts/sample_stats.py build/offset-300/spec/mdac1_offset offset_mv --count 300 \
	  > build/offset-300.stats || status=1; cat build/offset-300.stats; exit $$status

clean:
	rm -rf build
