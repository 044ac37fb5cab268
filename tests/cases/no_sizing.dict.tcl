# tests/cases/no_sizing.dict.tcl: sets `size`, not `sizing`.
set size {cell no_sizing drive 1 ports {} devices {}}
