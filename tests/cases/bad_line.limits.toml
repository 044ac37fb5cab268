# tests/cases/bad_line.limits.toml: a line that is no TOML (a header left open).
[[corner]
name = "tt"
