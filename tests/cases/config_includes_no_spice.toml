# A configuration whose limits set no simulator options.
include = "tests/cases/limits_no_spice.toml"
