# ------------------------------------------------------------------------------
# tests/cases/exec.dict.tcl
# A sizing dict that tries to run a program.
# ------------------------------------------------------------------------------
exec true
set sizing {cell exec drive 1 ports {} devices {}}
