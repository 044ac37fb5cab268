# Makefile: knurl's two commands (README.md). `make` writes the views of every cell;
# `make test` runs the tests. Painting and `signoff run` join `all` and `test` as they
# are built.

TCLSH ?= tclsh

# Every cell that has a sizing dict, cells/CELL/CELL.dict.tcl.
CELLS := $(patsubst cells/%/,%,$(sort $(dir $(wildcard cells/*/*.dict.tcl))))

.PHONY: all cdl test test-unit

all: cdl

# cells/CELL/CELL.cdl from each cell's sizing dict (bin/knurl validates the dict first).
cdl:
	@test -n "$(CELLS)" || { echo "make: no cells/*/*.dict.tcl to build"; exit 1; }
	@for cell in $(CELLS); do $(TCLSH) bin/knurl cdl $$cell || exit 1; done

test: test-unit

# The tcltest suites, tests/*.test; the last line is `N passed, N failed`.
test-unit:
	$(TCLSH) tests/all.tcl
