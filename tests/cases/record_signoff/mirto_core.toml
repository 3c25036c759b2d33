# A stand-in drawn-core configuration for the record test (tests/test_datasheet.py).
kind = "analog"

[[spec]]
name = "tank_c_diff"
figure = "tank.c_diff_ff"
max = 903
unit = "fF"
about = "core capacitance"
