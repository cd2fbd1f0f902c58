include = tests/cases/results_limits.toml
