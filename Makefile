# GWAPS build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RTL := rtl/cal_sar.sv rtl/cal_sar_cosim.sv

.PHONY: all rtl test pytest signoff pending calibration clean

all: rtl

rtl: build/rtl/cal_sar_cosim.vvp

build/rtl/cal_sar_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

# one bench at the typical corner
calibration: rtl
	signoff sim signoff/gwaps.toml calibration --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# everything that CI runs
test: rtl pytest pending
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
