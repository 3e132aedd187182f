# GWAPS build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RTL := rtl/cal_sar.sv rtl/cal_sar_cosim.sv

.PHONY: all rtl layout extracted test pytest signoff pending calibration clean

all: rtl

rtl: build/rtl/cal_sar_cosim.vvp

build/rtl/cal_sar_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

# the drawn core, from the sizes in cells/core.sp
layout: build/layout/core.gds

build/layout/core.gds: layout/draw_core.py cells/core.sp
	$(PYTHON) layout/draw_core.py

# Magic's extraction with each transistor's fingers merged back into one device, which is the
# netlist that every bench simulates
extracted: build/layout/core_merged.spice

build/layout/core_merged.spice: build/layout/core.gds layout/merge_fingers.py
	signoff extract layout/extract.toml core
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice $@

# one bench at the typical corner
calibration: rtl extracted
	signoff sim signoff/gwaps.toml calibration --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# everything that CI runs
test: rtl extracted pytest pending
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build

# each block's shortest bench at the crossed corners, outside CI, then doc/crossed_corners.md
.PHONY: crossed
crossed:
	@status=0; signoff run crossed/crossed.toml -j 2 || status=1; \
	$(PYTHON) crossed/table.py || status=1; exit $$status
