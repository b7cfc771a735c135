# Ditvane build and checks

PYTHON ?= python3
BUILD := build

.PHONY: all bench test clean

all: bench

# Bench-side logic of the offset search
bench: $(BUILD)/bench/offset_sar.vvp

$(BUILD)/bench/offset_sar.vvp: benches/offset_sar.v
	mkdir -p $(BUILD)/bench
	iverilog -g2012 -o $@ $<

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
