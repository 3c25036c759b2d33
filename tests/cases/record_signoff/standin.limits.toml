# A stand-in of the locked limits for the record test (tests/test_datasheet.py).
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "coil_q_low"
figure = "coil.q_low"
min = 9.7
max = 10.3
unit = ""
about = "coil Q"

[[spec]]
name = "pushing_low"
figure = "push.low_mhz_per_v"
max = 25
unit = "MHz/V"
about = "low band pushing"

[[spec]]
name = "pushing_low_stretch"
figure = "push.low_mhz_per_v"
max = 5
unit = "MHz/V"
stretch = true
about = "stretch"

[[spec]]
name = "power"
figure = "power.mw"
max = 16
unit = "mW"
about = "supply power"

[[spec]]
name = "startup_high"
figure = "startup.t90_ns"
max = 1000
unit = "ns"
about = "start-up"

[[spec]]
name = "phase_noise_low"
figure = "model.pn_low_dbc"
max = -122
unit = "dBc/Hz"
about = "low band phase noise"

[[spec]]
name = "phase_noise_high"
figure = "model.pn_high_dbc"
max = -115
unit = "dBc/Hz"
about = "high band phase noise"
