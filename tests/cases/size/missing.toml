# configuration whose limits file does not exist, for the size command tests
include = "tests/cases/size/absent.limits.toml"
