include = "tests/cases/crossings/absent.toml"
