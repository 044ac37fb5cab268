# ------------------------------------------------------------------------------
# tests/cases/cells/knurl_forms/knurl_forms.columns.tcl
# Column order of the case cell of the painter's forms.
# ------------------------------------------------------------------------------
# {n finger, p finger} by index into knurl::place::fingers, left to right, -1 where
# a row has none: NAND2, the hvt line over an n break, the L 1.0 nfet's columns,
# the nfet line over a p break, the L 0.25 nfet, the L 0.25 pfet line over an n break.

set columns {{0 2} {1 3} {-1 4} {5 -1} {6 7} {8 9} {10 -1} {11 12} {-1 13} {14 -1}}
