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

The POR and divider figures are from their schematics; the core figures below are from the drawn
core's extraction with every other block's schematic (ngspice 45, this machine).

## POR and divider load

Bench `por` (tb/por.sp) and `div` (tb/div.sp), run with each crossing's models.

| block | bench | point | figure |
|---|---|---|---|
| mirto_por | por | ss, -20 C, 1.32 V (wcs) | threshold rising 0.821 V, falling 0.728 V; rows met |
| mirto_por | por | ff, 85 C, 1.08 V (bcs) | rising 0.642 V, falling 0.573 V; rows met |
| mirto_por | por | ss, -20 C, 1.08 V, fast R/C | rising 0.972 V, falling 0.880 V; release VDD 0.992 V, delay 62 ns; rows met |
| mirto_por | por | ff, 85 C, 1.32 V, slow R/C | rising 0.494 V, falling 0.434 V: **misses** the 0.55 V floor (row por_threshold_floor; doc/failures.md 21); listed in signoff/pending (crossings) |
| cml_div2 | div | every crossing above | divides (ratio 2) at 3.6 and 5.1 GHz, 300 and 700 mV; output 511 mV (ss, fast R/C) to 1070 mV (ff, slow R/C) differential peak-to-peak |

## Core, buffer and band-switch drive

Runs of `signoff sim tb/crossings/mirto_crossings.toml BENCH --corner POINT -j 1`,
2026-12-25, on the drawn core's extraction (the configuration's `[[cell]]` entry, as in
signoff/mirto.toml) with every other block's schematic: the band-switch driver of its third
attempt (doc/failures.md 48) and the short runs' settling of this build (doc/failures.md
61-63). `bswdc` runs the driver at 1.08, 1.2 and 1.32 V itself, so a crossing's supply matters
only to `power` and `swing`.

| block | bench | point | figure |
|---|---|---|---|
| whole analog top | power | ss_cold_hi / ff_hot_lo / ss_fastrc / ff_slowrc | 13.77 / 10.04 / 10.64 / 12.75 mW (high band; low band 6.78 / 4.45 / 5.24 / 5.87) |
| core, buffer | swing | ss_cold_hi | low 662.8 mV, high 592.8 mV; off bank switch V_DG 1.638 V (limit 1.65 V; 1.726 V in the earlier run, tail leg 1 at 250u) |
| core, buffer | swing | ff_hot_lo | low 429.3 mV, high 357.7 mV; V_DG 1.328 V |
| core, buffer | swing | ss_fastrc | low 480.6 mV, high 392.4 mV; V_DG 1.385 V (the earlier run had no figure: its code-15 run read 4.286 GHz, below the 4.3 GHz guard) |
| core, buffer | swing | ff_slowrc | low 598.8 mV, high 502.0 mV; V_DG 1.582 V |
| band-switch drive | bswdc | ss_cold_hi / ff_hot_lo | bsg - ct 1182.5-1182.8 / 1186.7-1187.0 mV over the supplies; settling 225 / 176 ns at 1.08 V |
| band-switch drive | bswdc | ss_fastrc | bsg - ct **967.9-968.9 mV**: the drive follows the resistor corner (its reference is a mirrored current into rppd): **miss** against 1.2 V, listed |
| band-switch drive | bswdc | ff_slowrc | bsg - ct **1398-1447 mV**, supply move **48 mV** (1.08 V against 1.2 V): at the slow resistor corner the reference asks more than the pump gives at 1.08 V: **miss**, listed |
| band-switch drive | bswloop | ss_cold_hi / ff_hot_lo / ss_fastrc / ff_slowrc | worst phase margin 113.0 / 83.1 / 90.8 / 106.6 deg, 0 rings (rows: >= 45 deg, 0) |
| tail bias | tail | ss_cold_hi / ss_fastrc | high band move **1.411% / 1.531%** (over 1%, as at the locked ss_cold corner: pending row tail_current_move); low band 0.238 / 0.245%. With the tail filter outside the replica loop (design review R24; signoff sim, 2026-12-26): high band **1.456% / 1.487%**, low band 0.163 / 0.208% |
| tail bias | tail | ff_hot_lo / ff_slowrc | high band 0.913 / 0.953%, low band 0.313 / 0.344%. With the tail filter outside the loop: high band **1.004% / 1.032%** (over 1%: doc/failures.md 100), low band 0.365 / 0.420% |
| core, buffer | swing | ss_cold_hi | with the tail filter outside the loop and the buffer's 10 pF bias decoupling (2026-12-26): low 670.7 mV, high 590.6 mV; off bank switch V_DG 1.639 V (limit 1.65 V) |
| core, drivers | hopstress | ss_fastrc / ff_slowrc | largest bank-switch V_DG over both band hops 1.386 / 1.588 V (limit 1.65 V; signoff sim of the crossings' configuration, 2026-12-26, extracted core, the tail filter of design review R24 in; the row hop_stress_vdg runs in CI at ff_hot, -20 C: 1.5996 V there) |

The misses above stand in `signoff/pending` (key `crossings`, and tail_current_move for the
tail). Next: a band-switch reference that does not follow the resistor corner (a bandgap-like
reference or the ratio of two resistors).
