# cobtune build, benches and tests

SHELL := bash
CONFIG := signoff/cobtune.toml
CORNER ?= tt
BENCHES := calibrated wake thd stability transconductor comparator
DESIGN_BENCHES := bias biquad ladder control control_sequences nodes wake_early

.PHONY: all rtl test tests signoff $(BENCHES) $(DESIGN_BENCHES) crossings clean

all: rtl

# Sequencer for the d_cosim runs
rtl: build/rtl/cobtune_fsm.vvp

build/rtl/cobtune_fsm.vvp: rtl/cobtune_fsm.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# One bench at one corner, e.g. make wake CORNER=slow
$(BENCHES): rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Block benches used while designing, kept out of the sign-off run
$(DESIGN_BENCHES): rtl
	signoff sim benches/design.toml $@ --corner $(CORNER)

# Crossings of the specification's ranges, outside CI
crossings: rtl
	bash scripts/crossings.sh

# Own tests, then the whole sign-off run
tests: rtl
	python3 -m pytest -q tests
	bash tests/test_fsm.sh

test: rtl
	bash scripts/check.sh

clean:
	rm -rf build
