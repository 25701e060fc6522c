SIGNOFF ?= signoff
CONFIG := signoff/nitpick_zero.toml
BUILD := build
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: all gds pictures crossings sim test test-sar signoff clean

all: $(BUILD)/sar.vvp gds

$(BUILD)/sar.vvp: rtl/sar_cal.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $<

# LAYOUT
# The drawn cells, mixer_core and dac_array, written into build/gds.
gds:
	$(LAYOUT_PYTHON) layout/draw.py $(BUILD)/gds

# PNG views of the drawn cells for the documents
pictures: gds
	$(LAYOUT_PYTHON) layout/picture.py $(BUILD)/gds doc/figures

# CROSSINGS
# Each block's shortest bench, and the whole channel, at the crossings of tb/crossings.toml.
# Run outside CI; the results are recorded in doc/crossings.md.
CROSSINGS := ss_hot,ss_cold_1v9,ff_hot_1v7,ff_cold,ss_rc_low,ff_rc_high
crossings: all
	$(SIGNOFF) sim tb/crossings.toml lna mixer mixer_core bbamp dac_array settle channel \
	  --corner $(CROSSINGS) --samples 0 2>&1 | tee $(BUILD)/crossings.log

# CHANNEL AT TYPICAL
sim: all
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

# SEARCH LOGIC TESTS
$(BUILD)/tests/%.vvp: tests/%.sv rtl/sar_cal.sv
	@mkdir -p $(BUILD)/tests
	iverilog -g2012 -o $@ rtl/sar_cal.sv $<

test-sar: $(BUILD)/tests/sar_residual_test.vvp $(BUILD)/tests/sar_timing_test.vvp
	@for t in $^; do vvp -n $$t > $$t.log || exit 1; tail -n 3 $$t.log; \
	  grep -q '^failures = 0$$' $$t.log || { echo "FAIL $$t"; exit 1; }; done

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
