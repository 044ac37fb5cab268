# ------------------------------------------------------------------------------
# tests/cases/bad_line.limits.toml
# A corner header left open.
# ------------------------------------------------------------------------------
[[corner]
name = "tt"
