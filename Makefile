SHELL = /bin/bash
KIT ?= sky130
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: build/$(KIT)/ring_combined.gds build/$(KIT)/ring_combined.spice build/doc/model_study.md

build/doc/model_study.md: bin/slarin $(wildcard lib/slarin/*.tcl)
	tclsh bin/slarin model --output $@

build/sky130/ring_combined.spice: cells/sky130/ring_combined.spice
	mkdir -p $(@D)
	cp $< $@

build/sky130/ring_combined.gds: layout/sky130/ring_combined.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p $(@D)
	time magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/sky130/ring_combined.magic.log 2>&1 \
		|| { tail -n 40 build/sky130/ring_combined.magic.log; exit 1; }
	test -s $@

# TESTS, THEN THE SIGN-OFF
test: check signoff

check:
	time tclsh tests/all.tcl

signoff: all
	time signoff run signoff/slarin_$(KIT).toml

clean:
	rm -rf build

.PHONY: all test check signoff clean
