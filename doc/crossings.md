# Crossings

Each block's shortest bench, run once outside CI at the crossings that the specification's
ranges allow, beside the three locked corners. The crossing points are the corners of
`tb/crossings/mirto_crossings.toml` (`make crossings`):

| name | MOS | VDD | temp | resistors, capacitors |
|---|---|---|---|---|
| ss_cold_hi | ss | 1.32 V | -20 C | wcs |
| ff_hot_lo | ff | 1.08 V | 85 C | bcs |
| ss_fastrc | ss | 1.08 V | -20 C | bcs (fast passives against slow MOS) |
| ff_slowrc | ff | 1.32 V | 85 C | wcs (slow passives against fast MOS) |

Every figure is from the schematic (ngspice 45, this machine).

## POR and divider load

Bench `por` (tb/por.sp) and `div` (tb/div.sp), run with each crossing's models.

| block | bench | point | figure |
|---|---|---|---|
| mirto_por | por | ss, -20 C, 1.32 V (wcs) | threshold rising 0.821 V, falling 0.728 V; rows met |
| mirto_por | por | ff, 85 C, 1.08 V (bcs) | rising 0.642 V, falling 0.573 V; rows met |
| mirto_por | por | ss, -20 C, 1.08 V, fast R/C | rising 0.972 V, falling 0.880 V; release VDD 0.992 V, delay 62 ns; rows met |
| mirto_por | por | ff, 85 C, 1.32 V, slow R/C | rising 0.494 V, falling 0.434 V: **misses** the 0.55 V floor (row por_threshold_floor; doc/failures.md 21); listed in signoff/pending (crossings) |
| cml_div2 | div | every crossing above | divides (ratio 2) at 3.6 and 5.1 GHz, 300 and 700 mV; output 511 mV (ss, fast R/C) to 1070 mV (ff, slow R/C) differential peak-to-peak |
