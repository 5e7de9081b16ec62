# avegap build and test

PYTHON ?= python3
SIGNOFF ?= signoff

CASES := $(wildcard tests/cases/*.toml)
CELLS := $(basename $(notdir $(CASES)))
GDS := $(CELLS:%=build/gds/%.gds)
NPN_NETLISTS := $(patsubst tests/cases/%.toml,build/netlists/%.spice,$(wildcard tests/cases/npn_array_*.toml))
SOURCES := $(shell find avegap -name '*.py')
CONFIGS := signoff/primitives.toml

.PHONY: all gds netlists test unit signoff clean

all: gds netlists

gds: $(GDS)

netlists: $(NPN_NETLISTS)

# One layout per case file
build/gds/%.gds: tests/cases/%.toml $(SOURCES)
	$(PYTHON) -m avegap.build $< --out build/gds

# Array netlists, typed out from the same case files
build/netlists/npn_array_%.spice: tests/cases/npn_array_%.toml schematics/npn_array.py
	@mkdir -p $(@D)
	$(PYTHON) schematics/npn_array.py $< > $@

# Build, unit tests and sign-off, each timed
test:
	@status=0; for part in all unit signoff; do \
		begin=$$(date +%s); echo "== make $$part"; \
		$(MAKE) --no-print-directory $$part || status=1; \
		echo "== make $$part: $$(( $$(date +%s) - begin )) s"; \
		[ $$part != all ] || [ $$status = 0 ] || break; \
	done; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

# Sign off every configuration, then show what stays open
signoff: all
	@status=0; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
