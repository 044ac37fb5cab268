# ------------------------------------------------------------------------------
# tests/cases/key_twice.limits.toml
# A spec table that gives min twice.
# ------------------------------------------------------------------------------
[[spec]]
name = "margin"
min = 0
unit = "mV"
min = 1
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
