# knurl

knurl is a SKY130 standard-cell library of Razor error-detecting flip-flops, after the
Razor flip-flop of "A Self-Tuning DVS Processor Using Delay-Error Detection and
Correction" (Das et al., IEEE JSSC 41(4), 2006), Section III. It sizes and draws the cells
with Tcl around Magic, ngspice and the sign-off command `signoff`; each cell's sizing dict
(`cells/CELL/CELL.dict.tcl`) is the one source of its circuit, and Tcl procedures paint
its layout in Magic from that dict (`knurl/paint.tcl`, `cells/CELL/CELL.layout.tcl`).

## Commands

    make            # paint every cell in Magic and write its views (CDL, LEF, Verilog)
    make test       # unit tests, paint, the paint across the bounds, signoff, the open list

`make test` (the test command that `.ci/run` calls) runs, in order: the tcltest suites
(`tests/all.tcl`, ending on `N passed, N failed`); the paint of every cell (the `.mag`
only: it never rewrites a committed view); `tests/paint_bounds.tcl`, which paints each
cell at its bounds' minimum, maximum and four fixed-seed draws, each in a worker folder
of its own, through `signoff run --only drc,lvs`; `signoff run signoff/knurl.toml` on the
committed views; and last the open list, `signoff/pending`.

The command line is `bin/knurl`:

    bin/knurl check CELL    # load and validate cells/CELL/CELL.dict.tcl
    bin/knurl cdl CELL      # write cells/CELL/CELL.cdl
    bin/knurl paint CELL    # paint cells/CELL/CELL.mag in Magic; its LEF to build/paint/
    bin/knurl views CELL    # write the committed views: CELL.cdl, CELL.v, CELL.lef

## Sign-off

knurl needs `signoff` (on PATH, not part of this project): it is the project's sign-off,
and only its last line `SIGNOFF PASS` signs a release off. `SIGNOFF OPEN` means that
every item that failed is listed, with its reason, in `signoff/pending`, the one list of
what is not met yet (it also holds every cell, spec row and fault of the plan not built
yet); no release is cut while it holds a row. `signoff/knurl.limits.toml` is the locked
copy of the specification's limits and is never edited here.

## Tools

- tclsh (Tcl 8.6) with tcllib (tcltest, json)
- Magic (sky130A's magicrc under `$PDK_ROOT`)
- ngspice
- signoff

`.ci/run` installs tcl, tcllib, rsync and make with apt-get when they are missing, checks
that magic, ngspice and signoff are on PATH, and runs `make test` with an empty HOME.

## Layout

    bin/knurl         command line (a dispatch table; one row a command)
    knurl/            the Tcl packages: config, dict, cdl, limits, paint (with paint_cell.tcl,
                      Magic's batch script), verilog
    config/           slice.tcl (the cell template), corners.tcl (the corners)
    cells/CELL/       a cell's sources (dict, layout script) and committed views (CDL, LEF, Verilog)
    benches/          SPICE decks
    signoff/          knurl.toml, knurl.limits.toml (locked copy), pending (the open list)
    docs/review.md    the design review's findings and what shows each closed
    tests/            tcltest suites (*.test), all.tcl, paint_bounds.tcl; cases/ holds their inputs
