SIGNOFF ?= signoff
CONFIG := signoff/nitpick_zero.toml
BUILD := build
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: all gds pictures crossings two-tone gain-band noisy-cal divider-range sim test test-sar flow signoff clean

all: $(BUILD)/sar.vvp $(BUILD)/sar_late.vvp gds

$(BUILD)/sar.vvp: rtl/sar_cal.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $<

# The settling bench's logic whose first synchroniser flop resolves a period late
$(BUILD)/sar_late.vvp: rtl/sar_cal.sv tb/settle_late.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $^

# LAYOUT
# The drawn cells, mixer_core and dac_array, written into build/gds.
gds:
	$(LAYOUT_PYTHON) layout/draw.py $(BUILD)/gds

# PNG views of the drawn cells for the documents
pictures: gds
	$(LAYOUT_PYTHON) layout/picture.py $(BUILD)/gds doc/figures

# CROSSINGS
# Each block's shortest bench, and the whole channel, at the crossings of tb/crossings.toml.
# Run outside CI; the results are recorded in Crossings.
CROSSINGS := ss_hot,ss_cold_1v9,ff_hot_1v7,ff_cold,ss_rc_low,ff_rc_high
crossings: all
	$(SIGNOFF) sim tb/crossings.toml lna mixer mixer_core bbamp dac_array settle channel \
	  --corner $(CROSSINGS) --samples 0 2>&1 | tee $(BUILD)/crossings.log

# TWO TONES
# The whole channel on transistors with two tones at tt, against the model's intercept. The IM3
# product follows the cubic's 3 dB a dB only at the lower levels, so the run sweeps the level.
# Run outside CI; the result is recorded in Model records.
TWO_TONE_LEVELS := -38,-44,-50,-56
two-tone: all
	$(SIGNOFF) sim $(CONFIG) two_tone --corner tt --at tone_dbm=$(TWO_TONE_LEVELS) -j 4 \
	  --out $(BUILD)/two_tone 2>&1 | tee $(BUILD)/two_tone.log

# GAIN OVER THE BAND
# The gain bench at the band's edges and centre and at three corners, with the LO 5 MHz below the
# tone. With --samples 0 signoff leaves out the mismatch row gain_mismatch and runs the bench once
# a corner without mismatch, so these are nominal figures. The edges need five 5 MHz periods to
# hold whole RF periods, so every run lasts 1.1 us. Run outside CI; make plots draws the result.
GAIN_BAND_RF := 902e6,915e6,928e6
gain-band: all
	$(SIGNOFF) sim $(CONFIG) gain --corner tt,ss_cold,ff_hot --samples 0 --at f_rf=$(GAIN_BAND_RF) \
	  --at t_stop=1.1e-6 -j 3 --out $(BUILD)/gain_band 2>&1 | tee $(BUILD)/gain_band.log

# DIVIDER INPUT RANGE
# The divider runs free until the LO2 arrives, at the ends of the input range and of the band, at
# four levels and at the two extreme corners. Run outside CI; the result is recorded in Divider
# input range.
DIVIDER_RANGE_LO2 := 1.7e9,1.804e9,1.856e9,2.0e9
DIVIDER_RANGE_PEAK := 0.3,0.6,0.9,1.2
DIVIDER_RANGE_JOBS ?= 2
divider-range: all
	$(SIGNOFF) sim $(CONFIG) lo_divider_range --corner ss_cold,ff_hot --at f_lo2=$(DIVIDER_RANGE_LO2) \
	  --at lo2_peak=$(DIVIDER_RANGE_PEAK) -j $(DIVIDER_RANGE_JOBS) --out $(BUILD)/divider_range 2>&1 \
	  | tee $(BUILD)/divider_range.log

# DECISION NOISE ON TRANSISTORS
# The cal bench at ss_cold with a seeded noise current at a mixer output, sized from the .noise
# estimate, beside the model's calibration with the same seeds. Outside CI, recorded in
# Model records; the model's parameters come from make model-parameters.
noisy-cal: all
	python3 tb/noisy_cal.py --parameters $(MODEL_RUN)/spec/model/ss_cold/model_parameters.txt 2>&1 | tee $(BUILD)/noisy_cal.log

# CHANNEL AT TYPICAL
sim: all
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

# DATASHEET
# The datasheet's plots in doc/figures, from a sign-off run, a schematic run of the channel and
# cal benches (signoff sim $(CONFIG) channel cal --schematic --out build/schematic), the gain-band
# run and the model's calibration record.
.PHONY: plots
PLOTS_RUN ?= $(BUILD)/signoff/nitpick_zero
PLOTS_SCHEMATIC ?= $(BUILD)/schematic
PLOTS_GAIN_BAND ?= $(BUILD)/gain_band
PLOTS_RECORDS ?= $(BUILD)/model_records
plots:
	python3 doc/plots.py --run $(PLOTS_RUN) --schematic $(PLOTS_SCHEMATIC) --gain-band $(PLOTS_GAIN_BAND) \
	  --records $(PLOTS_RECORDS) --out doc/figures

# SEARCH LOGIC TESTS
$(BUILD)/tests/%.vvp: tests/%.sv rtl/sar_cal.sv
	@mkdir -p $(BUILD)/tests
	iverilog -g2012 -o $@ rtl/sar_cal.sv $<

test-sar: $(BUILD)/tests/sar_residual_test.vvp $(BUILD)/tests/sar_timing_test.vvp
	@for t in $^; do vvp -n $$t > $$t.log || exit 1; tail -n 3 $$t.log; \
	  grep -q '^failures = 0$$' $$t.log || { echo "FAIL $$t"; exit 1; }; done

# FLOW
# The search logic through the stock OpenROAD flow into build/flow, timed at slow and fast.
flow:
	bash flow/run.sh

# SIGN-OFF
signoff: all
	$(SIGNOFF) run $(CONFIG)

# The whole sign-off on every configuration, the pending list, then the project's own tests.
# Only SIGNOFF PASS on the last line of a run is signed off; SIGNOFF FAIL fails the target.
test: all
	@mkdir -p $(BUILD)
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "=== signoff run $$config"; \
	  $(SIGNOFF) run $$config > $(BUILD)/$$(basename $$config .toml).signoff.log 2>&1 || status=1; \
	  cat $(BUILD)/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 $(BUILD)/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "=== signoff/pending"; cat signoff/pending; \
	echo "=== project tests"; bash tests/run.sh || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)

# MODEL RECORDS
# Records too long for CI, on the real-number model. The parameters come from a model bench run at
# tt, ss_cold and ff_hot (model-parameters, about 2 minutes a corner on one core); the records read
# them from there and write under build/model_records, with a log of each record's figures.
.PHONY: model-parameters model-records model-linearity model-spectrum model-calibrations
MODEL_RUN := $(BUILD)/model_parameters
MODEL_RECORDS := $(BUILD)/model_records
MODEL_FILES := $(foreach corner,tt ss_cold ff_hot,$(corner)=$(MODEL_RUN)/spec/model/$(corner)/model_parameters.txt)
MODEL_RECORD = @mkdir -p $(MODEL_RECORDS); python3 model/records.py $(1) --parameters $(MODEL_FILES) \
	  --folder $(MODEL_RECORDS) $(2) > $(MODEL_RECORDS)/$(1).log 2>&1; status=$$?; \
	  cat $(MODEL_RECORDS)/$(1).log; exit $$status

model-parameters: all
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 2 --out $(MODEL_RUN)

model-records: model-linearity model-spectrum model-calibrations

# Gain compression and IIP3 over input level, noise off
model-linearity:
	$(call MODEL_RECORD,linearity)

# 131072 points at 1 ns of two -45 dBm tones with the input noise on
model-spectrum:
	$(call MODEL_RECORD,spectrum)

# 10 mismatch draws of 1000 calibrations at each corner, with the search logic, noise on and off.
# The comparator's offset sigma and the LNA shift's sigma come from a sign-off run's mismatch samples.
MISMATCH_RUN ?= $(BUILD)/signoff/nitpick_zero
model-calibrations:
	$(call MODEL_RECORD,calibrations,--draws 10 --per-draw 1000 --mismatch $(MISMATCH_RUN))
