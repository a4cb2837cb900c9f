SHELL = /bin/bash
KIT ?= sky130
KITS = sky130
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# DESIGN and LAYOUT build another design file's netlist and layout into another folder,
# and BASIC_DESIGN another design of ring_basic
DESIGN ?= design/sky130/ring_combined.tcl
BASIC_DESIGN ?= design/sky130/ring_basic.tcl
LAYOUT ?= build/sky130
LAYOUTS = ring_combined ring_basic
DRAWING = layout/draw.tcl layout/sky130/kit.tcl

ifeq ($(filter $(KIT),$(KITS)),)
$(error KIT=$(KIT) is not built, the kits built today are $(KITS))
endif

# a failed proof leaves its report behind, which must not count as built
.DELETE_ON_ERROR:

TOOL = bin/slarin $(wildcard lib/slarin/*.tcl lib/slarin/kits/*.tcl)
FITTED = sky130 sg13g2

# Recipes are not echoed. Each stage prints its own time, and errors print themselves.
all: $(LAYOUTS:%=build/$(KIT)/%.gds) build/$(KIT)/ring_combined.spice build/$(KIT)/ring_combined_vctrl.spice \
	build/$(KIT)/ring_combined.sch build/$(KIT)/ring_combined.sym build/doc/model_study.md \
	build/$(KIT)/ring_basic.spice build/$(KIT)/ring_basic.sch build/$(KIT)/ring_basic.sym \
	$(FITTED:%=build/fit/%.tcl) $(FITTED:%=build/doc/proof_%.md)

build/doc/model_study.md: $(TOOL)
	@TIMEFORMAT='model study: %1R s'; time tclsh bin/slarin model --output $@ >/dev/null

# FIT AND PROOF
# signoff compares these with the committed fit/KIT.tcl and doc/proof_KIT.md. The
# proof reads the committed fit and fails the build unless it holds.
build/fit/%.tcl: $(TOOL)
	@TIMEFORMAT='fit $*: %1R s'; time tclsh bin/slarin fit $* --output $@ >/dev/null

build/doc/proof_%.md: fit/%.tcl $(TOOL)
	@TIMEFORMAT='proof $*: %1R s'; time tclsh bin/slarin prove $* --output $@ >/dev/null

# SIZING
# The search runs outside CI. ring_combined starts from the first search's best point
# under the swing bound (Sizing notes for SKY130, Attempts). ring_basic is sized for
# ring_combined's f0 at tt after extraction, in the run that the target names.
CELL ?= ring_combined
SIZE_ring_combined = --scan 36 --seed 2 --count 24 --design studies/sky130/size/attempt6_start.tcl
# Its third search starts from the second one's end with the wiring of that layout, and
# aims above the target by the 5.23% that extraction took off f0 at tt (90.745 MHz
# extracted against 95.75 MHz on the wired decks, Figures of ring_basic in its notes).
SIZE_ring_basic = --scan 2 --seed 1 --descents 1 --count 8 --target 95.95 --offset 5.23 \
	--target-run "signoff run signoff/slarin_sky130.toml at be66f12" --design studies/sky130/size/basic_third_start.tcl
size:
	$(if $(SIZE_$(CELL)),,$(error no sizing for CELL=$(CELL)))
	@TIMEFORMAT='size: %1R s'; time tclsh bin/slarin size sky130 $(CELL) $(SIZE_$(CELL))

# The wiring table of the committed design file, read from the last whole signoff run's
# extraction of its layout
wiring:
	@tclsh bin/slarin wiring sky130 $(CELL) --extracted build/signoff/slarin_sky130/netlists/$(CELL).spice \
		--run "signoff run signoff/slarin_sky130.toml at $$(git rev-parse --short HEAD)"

# the committed fits and proofs, after a change to the model, the fit or a kit table
fit:
	@for kit in $(FITTED); do tclsh bin/slarin fit $$kit || exit 1; done

prove:
	@for kit in $(FITTED); do tclsh bin/slarin prove $$kit || exit 1; done

# The netlist, its VCTRL include and the xschem schematic and symbol are written from the
# design file. signoff compares them with the committed cells/sky130 files.
$(LAYOUT)/ring_combined.spice $(LAYOUT)/ring_combined_vctrl.spice $(LAYOUT)/ring_combined.sch $(LAYOUT)/ring_combined.sym &: $(DESIGN) $(TOOL)
	@tclsh bin/slarin write sky130 ring_combined --design $(DESIGN) --output $(LAYOUT)/ring_combined.spice >/dev/null

# ring_basic has no VCTRL pin, so no include
$(LAYOUT)/ring_basic.spice $(LAYOUT)/ring_basic.sch $(LAYOUT)/ring_basic.sym &: $(BASIC_DESIGN) $(TOOL)
	@tclsh bin/slarin write sky130 ring_basic --design $(BASIC_DESIGN) --output $(LAYOUT)/ring_basic.spice >/dev/null

# LAYOUTS
# Each cell's placement script draws it from its design file with the drawing library
# and the kit table.
$(LAYOUT)/ring_combined.gds: $(DESIGN)
$(LAYOUT)/ring_combined.gds: CELL_DESIGN = $(DESIGN)
$(LAYOUT)/ring_basic.gds: $(BASIC_DESIGN)
$(LAYOUT)/ring_basic.gds: CELL_DESIGN = $(BASIC_DESIGN)

# Magic exits 0 even where the script stops half way, so the GDS itself is checked.
$(LAYOUT)/%.gds: layout/sky130/%.tcl $(DRAWING) $(TOOL)
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "make: the kit has no Magic startup file $(MAGICRC)"; exit 1; }
	@mkdir -p $(@D)
	@rm -f $@
	@TIMEFORMAT='layout $*: %1R s'; time env SLARIN_DESIGN=$(CELL_DESIGN) SLARIN_LAYOUT=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@D)/$*.magic.log 2>&1 \
		|| { echo "make: Magic failed, the end of $(@D)/$*.magic.log follows"; tail -n 20 $(@D)/$*.magic.log; exit 1; }
	@test -s $@ || { echo "make: Magic wrote no $@, the end of $(@D)/$*.magic.log follows"; tail -n 20 $(@D)/$*.magic.log; exit 1; }

# TESTS, THEN THE SIGN-OFF
test: check signoff

check:
	@TIMEFORMAT='tests: %1R s'; time tclsh tests/all.tcl

signoff: all
	@TIMEFORMAT='signoff: %1R s'; time signoff run signoff/slarin_$(KIT).toml

clean:
	rm -rf build

.PHONY: all test check signoff clean fit prove size wiring
