# tests/cases/exec.dict.tcl: a dict file that tries to run a program; the safe
# interpreter that evaluates dict files has no exec.
exec true
set sizing {cell exec drive 1 ports {} devices {}}
