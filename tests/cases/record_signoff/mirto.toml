# A stand-in configuration of the record test (tests/test_datasheet.py): a few rows of the project's.
include = "signoff/standin.limits.toml"

[[spec]]
name = "por_delay"
figure = "por.por_delay_ns"
min = 50
unit = "ns"
about = "power-on reset delay"
