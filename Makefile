# ==============================================================================
# Makefile : build, main job and tests of denflf
# ==============================================================================

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/test_counter_cosim.so
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS      ?= $(shell nproc)
LOG_DIR   := build/logs

# The drawn biquad's run shares the machine with the whole filter's, whose
# test-mode transients are the longest part of CI, so it takes one core.
JOBS_denflf_biquad ?= 1
jobs_of = $(or $(JOBS_$(basename $(notdir $1))),$(JOBS))
log_of  = $(LOG_DIR)/$(basename $(notdir $1)).log
AC_TT     := build/signoff/denflf.sim.ac/spec/ac/tt
PYTHON_EXE ?= python3
MODEL_DIR  := build/model
MODEL_OSDI := $(patsubst model/%.va,$(MODEL_DIR)/%.osdi,$(wildcard model/*.va))
NOISE_DIR  := build/noise
CORNERS    := tt ss_hot ss_cold ff_cold

.PHONY: all response test pytest signoff results curves cosim model crossings noise mbench records \
        records-montecarlo records-thd records-fullband records-testmode layout layout-picture flow clean

all: response

# ------------------------------------------------------------------------------
# Main job: synthesis and the trimmed response at tt
# ------------------------------------------------------------------------------

response: cosim model
	python3 design/flf.py --plot doc/flf_ideal.png
	signoff sim signoff/denflf.toml ac --corner tt --samples 0
	python3 design/plot_response.py doc/response_tt.png $(AC_TT)/ac_trimmed.txt --title "denflf at tt, trimmed, schematic"

# ------------------------------------------------------------------------------
# Tests: unit tests, then sign-off on every configuration
# ------------------------------------------------------------------------------

test: pytest signoff

pytest: model
	python3 -m pytest -q tests

# the configurations run side by side, each into its own log, which is
# printed whole once all have ended; any that fails fails the target
signoff: cosim model layout
	@mkdir -p $(LOG_DIR)
	@pids=; \
	$(foreach config,$(CONFIGS),\
	    echo "== signoff run $(config) started, -j $(call jobs_of,$(config)), log in $(call log_of,$(config))"; \
	    signoff run $(config) -j $(call jobs_of,$(config)) > $(call log_of,$(config)) 2>&1 & \
	    pids="$$pids $$!"; ) \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	$(foreach config,$(CONFIGS),\
	    echo "== signoff run $(config)"; \
	    cat $(call log_of,$(config)); ) \
	exit $$status

# the README's and datasheet's results tables from the last sign-off runs;
# RUN names them
results:
	python3 design/results.py $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS)) --run "$(RUN)" --readme README.md --datasheet doc/datasheet.rst

# ------------------------------------------------------------------------------
# Records too long for CI
# ------------------------------------------------------------------------------

# block benches at ff 125 C 1.08 V, ss with bcs passives and ff with wcs
# passives, written to doc/crossings.rst
# datasheet curves from the ac bench of the last sign-off run
curves:
	python3 design/plot_response.py doc/response_corners.png \
	    $(foreach corner,tt ss_hot ss_cold ff_cold,build/signoff/denflf/spec/ac/$(corner)/ac_trimmed.txt)
	python3 design/plot_testmode.py doc/testmode_tt.png build/signoff/denflf/spec/testmode/tt/osc_en_first.txt

crossings: cosim
	python3 design/crossings.py

# .noise estimate at the four corners, one corner at a time, written to
# section 6 of the datasheet with the noise density at tt; a corner that
# fails is written as such and the target fails after the table
noise: cosim model
	@status=0; \
	for corner in $(CORNERS); do \
	    echo "== noise at $$corner"; \
	    signoff sim signoff/denflf.toml noise --corner $$corner --samples 0 -j 1 \
	        --out $(NOISE_DIR)/$$corner || status=1; \
	done; \
	python3 design/noise_table.py $(foreach corner,$(CORNERS),$(corner)=$(NOISE_DIR)/$(corner)) \
	    --datasheet doc/datasheet.rst || status=1; \
	python3 design/plot_noise.py doc/noise_tt.png $(NOISE_DIR)/tt/spec/noise/tt/noise_spectrum.txt || status=1; \
	exit $$status

# model bench at the four corners for the model records, 3 to 7 minutes of
# one core each; MBENCH may name earlier runs instead, and MBENCH_RUN then
# says what made them
RECORDS_DIR := build/records
MBENCH      ?= $(RECORDS_DIR)/mbench
MBENCH_RUN  ?= the model bench of make mbench at commit $(shell git rev-parse --short HEAD)
RECORDS     := python3 design/model_records.py --mbench $(MBENCH) --mbench-run "$(MBENCH_RUN)"

mbench: cosim model
	@status=0; \
	for corner in $(CORNERS); do \
	    echo "== model bench at $$corner"; \
	    signoff sim signoff/denflf.toml model --corner $$corner --samples 0 -j 1 \
	        --out $(MBENCH)/$$corner || status=1; \
	done; \
	exit $$status

# records on the model, each written to its section of doc/model_records.rst
# (failures too) and its plot in doc/; the THD record first runs the
# integrator bench at each corner's model code for the tanh limit
records: records-montecarlo records-thd records-fullband records-testmode

records-montecarlo: model
	$(RECORDS) montecarlo

records-thd: model
	@status=0; \
	$(RECORDS) integrator || status=1; \
	$(RECORDS) thd || status=1; \
	exit $$status

records-fullband: model
	$(RECORDS) fullband

records-testmode: cosim model
	$(RECORDS) testmode

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------

model: $(MODEL_OSDI)

$(MODEL_DIR)/%.osdi: model/%.va
	mkdir -p $(MODEL_DIR)
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Layout of the biquad
# ------------------------------------------------------------------------------

layout:
	$(PYTHON_EXE) layout/biquad.py

layout-picture: layout
	klayout -zz -r layout/snapshot.py -rd gds=build/gds/biquad.gds -rd png=doc/biquad_layout.png

# ------------------------------------------------------------------------------
# OpenROAD flow of the test counter
# ------------------------------------------------------------------------------

flow:
	python3 flow/run_flow.py --threads 2

# ------------------------------------------------------------------------------
# Verilated counter for d_cosim
# ------------------------------------------------------------------------------

# vlnggen names its library after the first source ending in .v and leaves
# the name empty for a .sv file, so the source is linked in under a .v name.
cosim: $(COSIM_LIB)

$(COSIM_LIB): rtl/test_counter.sv
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../rtl/test_counter.sv $(COSIM_DIR)/test_counter_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module test_counter_cosim test_counter_cosim.v < /dev/null
	test -f $@

clean:
	rm -rf build
