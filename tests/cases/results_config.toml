include = "tests/cases/results_limits.toml"

[[cell]]
name = "lna_core"
layout = "build/layout/lna_core.gds"
parasitics = "c"
