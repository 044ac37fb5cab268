# ------------------------------------------------------------------------------
# Makefile
# Paints knurl's cells, writes their views, runs the tests.
# ------------------------------------------------------------------------------

TCLSH   ?= tclsh
SIGNOFF ?= signoff

# Cells with a sizing dict
CELLS := $(patsubst cells/%/,%,$(sort $(dir $(wildcard cells/*/*.dict.tcl))))

.PHONY: all views paint cdl test test-unit test-paint signoff pending

all: views

# --- Views --------------------------------------------------------------------

# Committed views
views: paint
	@for cell in $(CELLS); do $(TCLSH) bin/knurl views $$cell || exit 1; done

# Layout and build/paint LEF
paint:
	@test -n "$(CELLS)" || { echo "make: no cells/*/*.dict.tcl to build"; exit 1; }
	@for cell in $(CELLS); do $(TCLSH) bin/knurl paint $$cell || exit 1; done

# CDL alone
cdl:
	@for cell in $(CELLS); do $(TCLSH) bin/knurl cdl $$cell || exit 1; done

# --- Tests --------------------------------------------------------------------

test: test-unit test-paint signoff pending

# Unit tests
test-unit:
	$(TCLSH) tests/all.tcl

# Paint and sign-off across the bounds
test-paint: paint
	TCLSH="$(TCLSH)" SIGNOFF="$(SIGNOFF)" $(TCLSH) tests/paint_bounds.tcl

# Sign-off of the committed views
signoff: paint
	$(SIGNOFF) run signoff/knurl.toml

# Open items
pending:
	@echo "== signoff/pending: open items (each with its reason) =="
	@cat signoff/pending
