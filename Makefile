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

# layouts, one script a block
BLOCKS := $(patsubst layout/draw_%.py,%,$(wildcard layout/draw_*.py))

layout: $(BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/draw_%.py layout/magic_kit.py cells/%.sp
	$(PYTHON) layout/draw_$*.py

# extraction with merged fingers
# Every bench simulates these netlists.
extracted: $(BLOCKS:%=build/layout/%_merged.spice) build/layout/core_fingers.spice

build/layout/%_merged.spice: build/layout/%.gds layout/merge_fingers.py
	signoff extract layout/extract.toml $* --out build/signoff/extract_$*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# Magic's core finger by finger under another name, which the merged_core bench simulates
# beside the merged one
build/layout/core_fingers.spice: build/layout/core_merged.spice
	sed -e 's/^\.subckt core /.subckt core_fingers /' -e 's/^\.ends core$$/.ends core_fingers/' \
	    build/extracted/core.spice > $@
	grep -q '^\.ends core_fingers$$' $@

# The reference's schematic keeps its estimated wire loads while the whole circuit still
# simulates it, so LVS compares a copy without them.
build/layout/bias_ref_merged.spice: build/layout/bias_ref_lvs.sp

build/layout/bias_ref_lvs.sp: cells/bias_ref.sp
	mkdir -p build/layout
	grep -v '^cw_' $< > $@

# calibration bench at tt
calibration: rtl extracted
	signoff sim signoff/gwaps.toml calibration --corner tt --samples 0

# unit tests
pytest:
	$(PYTHON) -m pytest -q tests

# open items
pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# everything CI runs
test: rtl extracted pytest pending
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build

# crossed corners, outside CI
.PHONY: crossed
crossed:
	@status=0; signoff run crossed/crossed.toml -j 2 || status=1; \
	$(PYTHON) crossed/table.py || status=1; exit $$status

# Touchstone files, outside CI
.PHONY: touchstone
touchstone: rtl extracted
	signoff sim signoff/gwaps.toml calibration --corner tt,slow_cold,fast_hot --samples 0 --out build/touchstone/runs
	$(PYTHON) benches/touchstone.py build/touchstone/runs build/touchstone
