# ------------------------------------------------------------------------------
# tests/cases/no_sizing.dict.tcl
# A dict file that sets no sizing.
# ------------------------------------------------------------------------------
set size {cell no_sizing drive 1 ports {} devices {}}
