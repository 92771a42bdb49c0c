# cobtune build, benches and tests

SHELL := bash
CONFIG := signoff/cobtune.toml
CORNER ?= tt
BENCHES := calibrated wake thd stability transconductor comparator sweep agreement logic flow
DESIGN_BENCHES := bias biquad ladder control control_sequences nodes wake_early

.PHONY: all rtl layout extracted layout_png test tests signoff $(BENCHES) $(DESIGN_BENCHES) crossings mismatch offset records noise_records retune_corners clean

all: rtl layout extracted

# Sequencer for the d_cosim runs
rtl: build/rtl/cobtune_fsm.vvp

build/rtl/cobtune_fsm.vvp: rtl/cobtune_fsm.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Drawn blocks, each GDS built from its Magic script
LAYOUTS := transconductor damping bias_driver integrator ladder comparator
layout: $(LAYOUTS:%=build/gds/%.gds)

# The damping transconductor is drawn by the transconductor's script, and the integrator places its GDS.
build/gds/damping.gds: layout/transconductor.tcl
build/gds/integrator.gds: build/gds/transconductor.gds

build/gds/%.gds: layout/%.tcl layout/paint.tcl
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$*.tcl < /dev/null

# Extracted blocks with each device's fingers merged, simulated in the whole-circuit benches
# The CMFB sense strings are joined into one resistor each, because their value only sets the followers'
# load, while each of their segments costs two voltage-dependent resistors a time step. The ladder and the
# comparator keep their segments, whose contact heads set their ratios and gains.
extracted: $(LAYOUTS:%=build/extracted/%_merged.spice)
JOINED := transconductor damping integrator

build/extracted/%_merged.spice: build/gds/%.gds scripts/merge_fingers.py
	signoff extract signoff/$*.toml $*
	python3 scripts/merge_fingers.py $(if $(filter $*,$(JOINED)),--join-strings) build/extracted/$*.spice $@

# Pictures of the drawn blocks for the datasheet
layout_png: layout
	for name in $(LAYOUTS); do $(PYTHON_EXE) scripts/layout_png.py build/gds/$$name.gds doc/$${name}_layout.png || exit 1; done

# One bench at one corner, e.g. make wake CORNER=slow
$(BENCHES): rtl extracted
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Block benches used while designing, kept out of the sign-off run
$(DESIGN_BENCHES): rtl extracted
	signoff sim benches/design.toml $@ --corner $(CORNER)

# Crossings of the specification's ranges, outside CI
crossings: rtl extracted
	bash scripts/crossings.sh

# Long mismatch run at tt, outside CI
mismatch: rtl extracted
	signoff sim $(CONFIG) calibrated --corner tt --samples 30 --out build/mismatch
	python3 -m measure.samples build/mismatch f0_khz offset_mv

# Replica with a deliberate offset at its input, outside CI
offset: rtl extracted
	signoff sim benches/design.toml offset --corner tt --out build/offset

# Background retune at slow and fast, outside CI
# Each step moves a fresh calibration 3.0 to 3.05 codes from that corner's lock code, which nine slots cover.
retune_corners: rtl extracted
	signoff sim signoff/retune.toml retune --corner slow --at step=1.08 --at slots=9 --out build/retune/slow
	signoff sim signoff/retune.toml retune --corner fast --at step=1.076 --at slots=9 --out build/retune/fast

# Model's retune records at tt and fast, one run at a time, outside CI
RECORDS := retune_drift_record retune_steady_record
records: rtl extracted
	for corner in tt fast; do for name in $(RECORDS); do \
	  signoff sim benches/design.toml $$name --corner $$corner --out build/records/$${name}_$$corner || exit 1; \
	done; done

# Model's noise records at the four corners and the fast cold crossing, one run at a time, outside CI
NOISE_CORNERS := tt slow fast slow_hot
noise_records: rtl extracted
	for corner in $(NOISE_CORNERS); do \
	  signoff sim benches/design.toml noise_record --corner $$corner --out build/noise/$$corner || exit 1; \
	done
	signoff sim benches/crossings.toml noise_record --corner ff_cold --out build/noise/ff_cold

# Own tests, then the whole sign-off run
tests: rtl
	python3 -m pytest -q tests

test: rtl
	bash scripts/check.sh

clean:
	rm -rf build
