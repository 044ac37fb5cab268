# ------------------------------------------------------------------------------
# tests/cases/garbled.limits.toml
# A corner whose vdd is garbled.
# ------------------------------------------------------------------------------
kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8.0
temp = 25
