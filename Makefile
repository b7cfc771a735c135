# Ditvane build and checks

NGSPICE ?= ngspice
PYTHON ?= python3
BUILD := build
COSIM_DIR := $(BUILD)/cosim
COSIM_SOURCES := rtl/encoder_cosim.sv rtl/encoder.sv
PACKAGES := numpy scipy matplotlib pillow pytest gdstk cocotb

.PHONY: all deps cosim bench cosim-smoke test conversion vdsat-table layout extracted layout-picture compensation crossed datasheet-plots clean

all: cosim bench

# Install the Python packages the scripts and tests import
deps: $(BUILD)/.deps

# Reinstall when the package list changes
$(BUILD)/.deps: Makefile
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --root-user-action=ignore $(PACKAGES)
	touch $@

# Build the encoder library for d_cosim
cosim: $(COSIM_DIR)/encoder_cosim.so

# vlnggen names its library after a .v source. With .sv sources it writes a
# bare ".so" into its working folder, so copy that under the encoder's name.
$(COSIM_DIR)/encoder_cosim.so: $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)/_obj_dir $(COSIM_DIR)/.so
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --top-module encoder_cosim \
		$(addprefix ../../,$(COSIM_SOURCES)) > vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/.so || { tail -n 20 $(COSIM_DIR)/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	cp $(COSIM_DIR)/.so $@

# Build the bench-side logic of the offset search
bench: $(BUILD)/bench/offset_sar.vvp

$(BUILD)/bench/offset_sar.vvp: benches/offset_sar.v
	mkdir -p $(BUILD)/bench
	iverilog -g2012 -o $@ $<

# Run the d_cosim smoke deck in plain ngspice
cosim-smoke: cosim
	mkdir -p $(BUILD)/cosim_smoke
	$(NGSPICE) -b tests/cases/encoder_cosim_smoke.sp -o $(BUILD)/cosim_smoke/smoke.log
	@grep -E "^(code|flags|smoke_failures)" $(BUILD)/cosim_smoke/smoke.log
	@grep -q "^smoke_failures = 0" $(BUILD)/cosim_smoke/smoke.log

# Run the unit tests
test: deps all
	$(PYTHON) -m pytest -q tests

# Run the whole converter at typical and plot its codes
# The plot needs the ramp alone, so it is drawn even when the bench fails later (on the
# model's side, say); make still fails with the bench.
conversion: deps all extracted
	signoff sim signoff/ditvane.toml conversion --corner tt; status=$$?; \
	$(PYTHON) benches/plot_conversion.py build/signoff/ditvane.sim.conversion/spec/conversion/tt \
		doc/conversion_tt.png --corner tt && exit $$status

# Sweep the folder devices' saturation voltages for the headroom bench
# sizing/vdsat.csv is committed; run this after the folders' sizes change.
vdsat-table: deps
	$(PYTHON) sizing/vdsat_sweep.py --jobs 2

# Draw the folding amplifiers: device cells from the IHP PCells, then the core
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_DIR := $(BUILD)/layout

layout: $(LAYOUT_DIR)/folders.gds

$(LAYOUT_DIR)/folders.gds: layout/folders.py layout/devices.py $(BUILD)/.deps
	mkdir -p $(LAYOUT_DIR)
	$(PYTHON) layout/folders.py --devices $(LAYOUT_DIR)/devices.json
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -b -r layout/devices.py \
		-rd cells=$(LAYOUT_DIR)/devices.json -rd out=$(LAYOUT_DIR)/devices
	$(PYTHON) layout/folders.py --cells $(LAYOUT_DIR)/devices --out $@

# Extract the drawn folders and merge their fingers for the converter's rows
extracted: $(BUILD)/extracted/folders_merged.spice

$(BUILD)/extracted/folders_merged.spice: $(LAYOUT_DIR)/folders.gds spice/folders.spice layout/merge_fingers.py
	signoff extract signoff/folders.toml folders
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/folders.spice $@

# Redraw the layout pictures in doc/: the core and the attenuator's detail
layout-picture: layout
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/plot_folders.py \
		-rd gds=$(LAYOUT_DIR)/folders.gds -rd png=doc/folders_layout.png
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/plot_folders.py \
		-rd gds=$(LAYOUT_DIR)/folders.gds -rd png=doc/folders_attenuator.png -rd width=900 \
		-rd window=$$(awk '$$1 == "attenuator" {print $$2}' $(LAYOUT_DIR)/folders_regions.txt)

# Sweep the tail-charge compensation capacitors on the model at the five corners
compensation: deps all extracted
	signoff sim signoff/ditvane.toml model_nominal --corner tt,ss_hot,ss_cold,ff_cold,ff_hot \
		-j $(JOBS) --out $(BUILD)/compensation > $(BUILD)/compensation.log 2>&1 || true
	OPENBLAS_NUM_THREADS=1 $(PYTHON) sizing/compensation.py $(BUILD)/compensation

# Run each block's shortest bench once at the crossed corners, outside CI
CROSSED := ss_bcs_hot,ss_bcs_cold,ff_wcs_hot,ff_wcs_cold,ff_low_hot,ss_high_cold
CROSSED_BENCHES := folders_dc headroom folder_ac comparator avgring clkbuf
JOBS ?= 3

crossed: deps all extracted
	for bench in $(CROSSED_BENCHES); do \
		signoff sim sizing/crossed_corners.toml $$bench --corner $(CROSSED) -j $(JOBS) \
			--out $(BUILD)/crossed/$$bench > $(BUILD)/crossed_$$bench.log 2>&1 || true; \
		grep -E "^$$bench |^row " $(BUILD)/crossed_$$bench.log || { echo "crossed: $$bench printed nothing"; exit 1; }; \
	done

# Draw the datasheet's plots into doc/ from a finished run of signoff/ditvane.toml
# RUN is the run folder and RUN_LABEL the commit it ran (by default the commit checked out
# where the run folder lies). The model plots rerun the model on the parameters kept in
# the run, so they need no simulation.
RUN ?= $(BUILD)/signoff/ditvane
RUN_LABEL ?= $(shell git -C $(RUN) rev-parse --short HEAD 2>/dev/null)
PLOT := OPENBLAS_NUM_THREADS=1 $(PYTHON)

datasheet-plots: deps
	@test -d $(RUN)/spec || { echo "datasheet-plots: $(RUN) holds no finished run"; exit 1; }
	@test -n "$(RUN_LABEL)" || { echo "datasheet-plots: give RUN_LABEL, the run's commit"; exit 1; }
	$(PLOT) benches/plot_folding.py $(RUN) doc/folding_tt.png --corner tt --run-label $(RUN_LABEL)
	$(PLOT) benches/plot_linearity.py $(RUN) doc/dnl_inl_tt.png --corner tt --run-label $(RUN_LABEL)
	$(PLOT) benches/plot_linearity.py $(RUN) doc/dnl_inl_slow.png --corner worst-slow --run-label $(RUN_LABEL)
	$(PLOT) benches/plot_sndr_frequency.py $(RUN) doc/sndr_frequency.png --run-label $(RUN_LABEL)
	$(PLOT) benches/plot_yield_scale.py $(RUN) doc/yield_scale.png --run-label $(RUN_LABEL)

clean:
	rm -rf $(BUILD)
