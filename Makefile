SHELL = /bin/bash
KIT ?= sky130
KITS = sky130
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGICLOG = build/sky130/ring_combined.magic.log

ifeq ($(filter $(KIT),$(KITS)),)
$(error KIT=$(KIT) is not built, the kits built today are $(KITS))
endif

# Recipes are not echoed. Each stage prints its own time, and errors print themselves.
all: build/$(KIT)/ring_combined.gds build/$(KIT)/ring_combined.spice build/doc/model_study.md

build/doc/model_study.md: bin/slarin $(wildcard lib/slarin/*.tcl)
	@TIMEFORMAT='model study: %1R s'; time tclsh bin/slarin model --output $@ >/dev/null

build/sky130/ring_combined.spice: cells/sky130/ring_combined.spice
	@mkdir -p $(@D)
	@cp $< $@

# Magic exits 0 even where the script stops half way, so the GDS itself is checked.
build/sky130/ring_combined.gds: layout/sky130/ring_combined.tcl
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "make: the kit has no Magic startup file $(MAGICRC)"; exit 1; }
	@mkdir -p $(@D)
	@rm -f $@
	@TIMEFORMAT='layout: %1R s'; time magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(MAGICLOG) 2>&1 \
		|| { echo "make: Magic failed, the end of $(MAGICLOG) follows"; tail -n 20 $(MAGICLOG); exit 1; }
	@test -s $@ || { echo "make: Magic wrote no $@, the end of $(MAGICLOG) follows"; tail -n 20 $(MAGICLOG); exit 1; }

# TESTS, THEN THE SIGN-OFF
test: check signoff

check:
	@TIMEFORMAT='tests: %1R s'; time tclsh tests/all.tcl

signoff: all
	@TIMEFORMAT='signoff: %1R s'; time signoff run signoff/slarin_$(KIT).toml

clean:
	rm -rf build

.PHONY: all test check signoff clean
