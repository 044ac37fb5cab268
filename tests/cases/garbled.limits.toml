# tests/cases/garbled.limits.toml: a [[corner]] whose vdd is garbled (1.8.0).
kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8.0
temp = 25
