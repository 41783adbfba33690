PDK ?= sky130A
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON ?= python3

PRIMITIVES = pair_interdigitated pair_common_centroid mirror_row mirror_row_counts guard_ring guard_ring_n_pfet guard_ring_n_minimum resistor_array mim_array mim_shield_tied mim_m3_2 mim_stacked device_off device_capacitor device_capacitor_bare
BLOCKS = bias_generator envelope_detector
LIBRARY = $(wildcard tcl/wake/*.tcl)
PRIMITIVE_LAYOUTS = $(PRIMITIVES:%=build/gds/%.gds)
LAYOUTS = $(PRIMITIVE_LAYOUTS) $(BLOCKS:%=build/gds/%.gds)

RINGED = $(patsubst layout/%.rings,%,$(wildcard layout/*.rings))

.PHONY: all sizing bias layouts primitives abstracts model test signoff clean check-kit check-rings

all: sizing layouts abstracts

sizing: | check-kit
	$(PYTHON) -m sizing

bias: | check-kit
	$(PYTHON) -m sizing.bias weights

layouts: $(LAYOUTS)

primitives: $(PRIMITIVE_LAYOUTS)

# abstracts of the blocks that a team places, from their built layouts
ABSTRACTS = envelope_detector
abstracts: $(ABSTRACTS:%=build/lef/%.lef)

build/lef/%.lef: build/gds/%.gds layout/abstract.tcl
	WAKE_CELL=$* $(MAGIC) layout/abstract.tcl </dev/null > build/$*.abstract.log 2>&1 || (cat build/$*.abstract.log; exit 1)
	@test -f $@ || (cat build/$*.abstract.log; echo "$@ was not written"; exit 1)

build/gds/%.gds: layout/%.tcl $(LIBRARY) sizing/sizes.tcl | check-kit
	@rm -f $@
	$(MAGIC) $< </dev/null > build/$*.layout.log 2>&1 || (cat build/$*.layout.log; exit 1)
	@test -f $@ || (cat build/$*.layout.log; echo "$@ was not written"; exit 1)

model: build/models/envelope_detector.osdi

build/models/envelope_detector.osdi: models/envelope_detector.va
	@mkdir -p build/models
	openvaf $< -o $@

# The block places the generator's built cell, read from build/mag.
build/gds/envelope_detector.gds: build/gds/bias_generator.gds

check-kit:
	@test -n "$(PDK_ROOT)" || (echo "PDK_ROOT is not set"; exit 1)
	@test -f $(MAGICRC) || (echo "no Magic set-up at $(MAGICRC)"; exit 1)
	@mkdir -p build

check-rings: layouts
	@for cell in $(RINGED); do \
		WAKE_CELL=$$cell $(MAGIC) layout/check_rings.tcl </dev/null > build/$$cell.rings.log 2>&1; \
		status=$$?; grep "^guard rings" build/$$cell.rings.log || cat build/$$cell.rings.log; \
		test $$status -eq 0 || exit 1; \
	done

test: | check-kit
	$(PYTHON) -m pytest -q tests

signoff: layouts
	signoff run signoff/primitives.toml
	signoff run signoff/wake.toml

clean:
	rm -rf build
