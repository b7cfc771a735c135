# Ditvane build

NGSPICE ?= ngspice
PYTHON ?= python3
COSIM_DIR := build/cosim
COSIM_SOURCES := rtl/encoder_cosim.sv rtl/encoder.sv

.PHONY: cosim cosim-smoke test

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

# Run the d_cosim smoke deck in plain ngspice
cosim-smoke: cosim
	mkdir -p build/cosim_smoke
	$(NGSPICE) -b tests/cases/encoder_cosim_smoke.sp -o build/cosim_smoke/smoke.log
	@grep -E "^(code|flags|smoke_failures)" build/cosim_smoke/smoke.log
	@grep -q "^smoke_failures = 0" build/cosim_smoke/smoke.log

# Run the unit tests
test: cosim
	$(PYTHON) -m pytest -q tests
