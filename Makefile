# avegap build and test

PYTHON ?= python3
SIGNOFF ?= signoff

CASES := $(wildcard tests/cases/*.toml)
CELLS := $(basename $(notdir $(CASES)))
GDS := $(CELLS:%=build/gds/%.gds)
NPN_NETLISTS := $(patsubst tests/cases/%.toml,build/netlists/%.spice,$(wildcard tests/cases/npn_array_*.toml))
MOS_CASES := $(shell grep -l '^primitive = "mos_' tests/cases/*.toml)
MOS_NETLISTS := $(patsubst tests/cases/%.toml,build/netlists/%.spice,$(MOS_CASES))
RES_CASES := $(shell grep -l '^primitive = "resistor_array"' tests/cases/*.toml)
RES_NETLISTS := $(patsubst tests/cases/%.toml,build/netlists/%.spice,$(RES_CASES))
SCHEMATICS := build/netlists/bandgap_ref.spice
SOURCES := $(shell find avegap -name '*.py')
CONFIGS := signoff/primitives.toml signoff/bandgap_ref.toml
XSCHEMRC := schematics/xschemrc
TRIM_VIEWS := $(foreach cell,trim_magnitude trim_ratio,$(foreach kind,sch sym,build/schematics/$(cell).$(kind)))
NPN_GDS := $(filter build/gds/npn_array_%,$(GDS))
MOS_GDS := $(MOS_CASES:tests/cases/%.toml=build/gds/%.gds)
RES_GDS := $(RES_CASES:tests/cases/%.toml=build/gds/%.gds)
SHOW_PENDING ?= yes

.PHONY: all gds netlists sizing trim test unit checks signoff clean

all: sizing trim gds netlists

gds: $(GDS)

netlists: $(NPN_NETLISTS) $(MOS_NETLISTS) $(RES_NETLISTS) $(SCHEMATICS)

sizing: build/sizing/bandgap_ref_sizing.toml

trim: $(TRIM_VIEWS) build/schematics/bandgap_ref.sch

# Core sizing from the kit's models; prints its table
build/sizing/bandgap_ref_sizing.toml: avegap/sizing.py avegap/tech.py
	@mkdir -p $(@D)
	$(PYTHON) -m avegap.sizing --out $@

# Trim ladders and tap trees, typed out from the built sizing and held equal
# to the committed ones by signoff's [[rebuilt]] entry
$(TRIM_VIEWS) &: build/sizing/bandgap_ref_sizing.toml schematics/trim_ladders.py
	$(PYTHON) schematics/trim_ladders.py $< --out build/schematics

# The reference's schematic, typed out from its device table and the built
# sizing, and held equal to the committed one by a [[rebuilt]] entry
build/schematics/bandgap_ref.sch: build/sizing/bandgap_ref_sizing.toml schematics/bandgap_ref_sheet.py schematics/trim_ladders.py
	$(PYTHON) schematics/bandgap_ref_sheet.py $< --out build/schematics

# The reference schematic reads the committed ladder symbols and schematics
build/netlists/bandgap_ref.spice: $(wildcard schematics/trim_*.sch schematics/trim_*.sym) $(XSCHEMRC)

# Schematic netlists from xschem in batch. xschem needs a .xschem folder in
# HOME, which an empty CI home lacks.
build/netlists/%.spice: schematics/%.sch
	@mkdir -p $(@D) "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# One layout per case file
build/gds/%.gds: tests/cases/%.toml $(SOURCES)
	$(PYTHON) -m avegap.build $< --out build/gds

# Array netlists, typed out from the same case files
build/netlists/npn_array_%.spice: tests/cases/npn_array_%.toml schematics/npn_array.py avegap/primitives/npn_array.py
	@mkdir -p $(@D)
	$(PYTHON) schematics/npn_array.py $< > $@

# Mirror and pair netlists, typed out from the same case files
$(MOS_NETLISTS): build/netlists/%.spice: tests/cases/%.toml schematics/mos_array.py $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) schematics/mos_array.py $< > $@

# Resistor array netlists, typed out from the same case files
$(RES_NETLISTS): build/netlists/%.spice: tests/cases/%.toml schematics/resistor_array.py $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) schematics/resistor_array.py $< > $@

# Build, unit tests, own checks and sign-off, each timed
test:
	@status=0; for part in all unit checks signoff; do \
		begin=$$(date +%s); echo "== make $$part"; \
		$(MAKE) --no-print-directory $$part || status=1; \
		echo "== make $$part: $$(( $$(date +%s) - begin )) s"; \
		[ $$part != all ] || [ $$status = 0 ] || break; \
	done; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

# Own layout checks on every built layout
checks: gds
	$(PYTHON) -m avegap.checks guard-rings $(GDS)
	$(PYTHON) -m avegap.checks npn-array $(NPN_GDS)
	$(PYTHON) -m avegap.checks mos-array $(MOS_GDS)
	$(PYTHON) -m avegap.checks resistor-array $(RES_GDS)

# Sign off every configuration, then show what stays open. .ci/run sets
# SHOW_PENDING=no and prints the list itself at its end.
signoff: all
	@status=0; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	if [ "$(SHOW_PENDING)" = yes ]; then echo "== signoff/pending"; cat signoff/pending; fi; exit $$status

clean:
	rm -rf build
