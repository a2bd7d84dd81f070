# configuration whose limits file is not valid TOML, for the size command tests
include = "tests/cases/size/garbled.limits.toml"
