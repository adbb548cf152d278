include = "tests/cases/datasheet/case.limits.toml"
