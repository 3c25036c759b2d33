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

## Core, tail, buffer and band-switch drive

Runs of `make crossings`'s benches (`signoff sim tb/crossings/mirto_crossings.toml BENCH
--corner POINT`), 2026-12-25, schematic, with tail leg 1 at 250u (the design of the CI run of
that day; it is 220u now, which lowers the low band's swing and V_DG by ~7%: not rerun). The `tail` bench sweeps 1.08, 1.2 and 1.32 V itself and
`bswdc` runs the driver at 1.08, 1.2 and 1.32 V, so a crossing's supply matters only to `power`
and `swing`.

| block | bench | point | figure |
|---|---|---|---|
| whole analog top | power | ss_cold_hi / ff_hot_lo / ss_fastrc / ff_slowrc | 14.16 / 10.33 / 10.97 / 13.13 mW (high band) |
| core, buffer | swing | ss_cold_hi | low 683 mV, high 597 mV; off bank switch V_DG **1.726 V** (limit 1.65 V: the cold, slow point at 1.32 V swings most): **miss**, listed |
| core, buffer | swing | ff_hot_lo | low 451 mV, high 365 mV; V_DG 1.401 V |
| core, buffer | swing | ss_fastrc | **no figure**: the high band's code-15, Vtune 0.15 V short run reads 4.286 GHz, below the 4.3 GHz wrong-band guard: listed |
| core, buffer | swing | ff_slowrc | low 628 mV, high 511 mV; V_DG 1.646 V |
| tail bias | tail | ss_cold_hi | high band move 1.43% (**over** 1%, as at ss_cold), low band 0.20% |
| tail bias | tail | ff_hot_lo | high band 0.92%, low band 0.69% |
| band-switch drive | bswdc | ss_cold_hi / ff_hot_lo | bsg - ct 1.182 / 1.187 V, supply move 0.24 / 0.35 mV, settling 266 / 226 ns |
| band-switch drive | bswdc | ss_fastrc | bsg - ct **0.968 V** (supply move 0.64 mV): the drive follows the resistor corner (its reference is a mirrored current into rppd): **miss** against 1.2 V, listed |
| band-switch drive | bswdc | ff_slowrc | bsg - ct **1.302-1.446 V**, supply move **143 mV**, settling 342 ns: at the slow resistor corner the reference asks more than the pump gives at 1.08 V: **miss**, listed |

Not run at the crossings: `tail` at ss_fastrc and ff_slowrc (the run was stopped to free the
machine), `bswloop`. The misses above stand in `signoff/pending` (key `crossings`). Next: a
band-switch reference that does not follow the resistor corner (a bandgap-like reference or the
ratio of two resistors), and the bank switches' V_DG at the slow, cold, high-supply point
(tail leg 1, see doc/failures.md 45).
