# Makefile: knurl's two commands (README.md).
#   make       paint every cell in Magic and write its committed views (CDL, LEF, Verilog)
#   make test  unit tests, paint (the .mag only; committed views are never rewritten),
#              then `signoff run` on the committed views, then the open list
# A cell is every folder cells/CELL with a sizing dict cells/CELL/CELL.dict.tcl.

TCLSH ?= tclsh
SIGNOFF ?= signoff

CELLS := $(patsubst cells/%/,%,$(sort $(dir $(wildcard cells/*/*.dict.tcl))))

.PHONY: all views paint cdl test test-unit test-paint signoff pending

all: views

views: paint
	@for cell in $(CELLS); do $(TCLSH) bin/knurl views $$cell || exit 1; done

# cells/CELL/CELL.mag and build/paint/CELL.lef from each cell's dict and layout script.
paint:
	@test -n "$(CELLS)" || { echo "make: no cells/*/*.dict.tcl to build"; exit 1; }
	@for cell in $(CELLS); do $(TCLSH) bin/knurl paint $$cell || exit 1; done

# cells/CELL/CELL.cdl alone (the views target writes it too).
cdl:
	@for cell in $(CELLS); do $(TCLSH) bin/knurl cdl $$cell || exit 1; done

test: test-unit test-paint signoff pending

# The tcltest suites, tests/*.test; the last line is `N passed, N failed`.
test-unit:
	$(TCLSH) tests/all.tcl

# Paint across each cell's bounds (all minimum, all maximum, four fixed-seed draws),
# each sizing in a worker folder of its own, through `signoff run --only drc,lvs`.
test-paint: paint
	$(TCLSH) tests/paint_bounds.tcl

# The sign-off of the committed views against the freshly painted layout. Its last line
# is the verdict: SIGNOFF PASS, or SIGNOFF OPEN with every open item in signoff/pending.
signoff: paint
	$(SIGNOFF) run signoff/knurl.toml

# The one list of what is not met yet.
pending:
	@echo "== signoff/pending: open items (each with its reason) =="
	@cat signoff/pending
