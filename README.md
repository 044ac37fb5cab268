# knurl

knurl is a SKY130 standard-cell library of Razor error-detecting flip-flops, after the
Razor flip-flop of "A Self-Tuning DVS Processor Using Delay-Error Detection and
Correction" (Das et al., IEEE JSSC 41(4), 2006), Section III. It sizes and draws the cells
with Tcl around Magic, ngspice and the sign-off command `signoff`; each cell's sizing dict
(`cells/CELL/CELL.dict.tcl`) is the one source of its circuit.

## Commands

    make            # paint and write the views of every cell
    make test       # the tests, then signoff

Today `make` writes each cell's CDL from its sizing dict and `make test` runs the tcltest
suites (`tests/all.tcl`, ending on `N passed, N failed`); painting and `signoff run` join
them as they are built. The command line is `bin/knurl`:

    bin/knurl check CELL    # load and validate cells/CELL/CELL.dict.tcl
    bin/knurl cdl CELL      # write cells/CELL/CELL.cdl

## Sign-off

`signoff` (on PATH, not part of this project) is the sign-off: only its last line,
`SIGNOFF PASS`, signs a release off. `signoff/knurl.limits.toml` is the locked copy of
the specification's limits and is never edited here.

## Tools

- tclsh (Tcl 8.6) with tcllib
- Magic
- ngspice
- signoff

`.ci/run` installs tcl, tcllib, rsync and make with apt-get when they are missing, checks
that magic, ngspice and signoff are on PATH, and runs `make test` with an empty HOME.

## Layout

    bin/knurl         command line (a dispatch table; one row a command)
    knurl/            the Tcl packages: knurl::config, knurl::dict, knurl::cdl, knurl::limits
    config/           slice.tcl (the cell template), corners.tcl (the corners)
    cells/CELL/       a cell's sources and committed views
    signoff/          knurl.limits.toml (locked copy)
    tests/            tcltest suites (*.test), all.tcl; cases/ holds their inputs
