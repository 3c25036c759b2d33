# MIRTO — dual-band LC VCO hard macro on IHP SG13G2

MIRTO is the voltage-controlled oscillator of a DECT and 2.4 GHz ISM radio whose synthesizer
runs at twice the carrier: **3.76–3.86 GHz** with all turns of its centre-tapped coil, and
**4.8–4.967 GHz** with the coil's inner turn shorted by a switch. A 4-bit capacitor trim is
stored per band; it runs from **1.08–1.32 V** over **−20 to 85 °C** and drives a CML
divide-by-two. What sets it apart is the reconfigurable coil: one symmetric inductor serves
both bands, a wide NMOS across the inner-turn taps closing that turn on itself, its gate held
1.2 V above the centre tap by a regulated charge pump so that the high band's pushing does not
follow the supply.

```
 ibias ──► BIAS ─ vtg (RC-filtered to VDD), vbn, vref_bsw          en, band, trim[3:0]
               │                                                          │
               ▼            ┌────────── CORE (drawn) ──────────┐   POR ─► CTRL (2 × 4-bit store)
             tail_hi ─────► │ PMOS tail (two legs) ─► ct ──┐   │          │ sw swb tail_on tail_hi bsw_on
                            │ varactors (well = vtune)     │   │          ▼
                            │ 4-bit MIM bank, rppd bias    │   │   DRV (kit cells) ─► CORE gates, bias nets
                            │ NMOS cross-coupled pair      │   │
                            │ band switch t1–t2 ◄──── bsg ◄┼───┼── BSW_DRV (regulated gate boost)
                            └──── p  n ───────── t1 t2 ────┘   │
                                  │  │   COIL (lumped model: p n ct t1 t2)
                                  ▼  ▼
                   BUF (AC-coupled CML pair, rsil loads) ─► outp, outn ─► CML ÷2 (bench load)
```

## Results

Figures from the whole CI run of 2026-12-25 on commit e8a9ca6 (`.ci/run` in a fresh clone on
this machine, `signoff run signoff/mirto.toml`, every corner: tt 1.2 V 27 °C, ss_cold 1.08 V
−20 °C, ff_hot 1.32 V 85 °C, with each row's `at` points). The core is simulated from its
extracted layout (below, "The drawn core"); every other block from its schematic with estimated
wire loads; the coil from its lumped model (signoff prints "met on the schematic" because
those blocks are schematics). The schematic column is the earlier CI run of 2026-12-25 (commit
b864cc6, the whole core as a schematic with estimated loads, before the band-switch driver's
third attempt), or a rerun named beside it. Every deck gives the varactors' well diode the
linear temperature update (`altermod @...xcv1:dsubw[tlevc]=1`, doc/failures.md 8). Rows marked
pending stand in `signoff/pending` with their reasons.

| row (limit) | schematic core | extracted core, worst over corners and `at` points | status |
|---|---|---|---|
| coil Q, all turns, 3.86 GHz (9.7–10.3) | 10.00 | 10.00 (coil model) | met |
| coil Q, inner turn shorted, 4.967 GHz (5.6–6.0) | 5.80 | 5.80 (coil model) | met |
| coverage after trim, low band, bottom / top (≤ 3.76 / ≥ 3.86 GHz) | 3.686 / 3.936 | 3.685 (ss_cold, 85 °C, 1.32 V) / 3.940 (tt, −20 °C, 1.08 V) | met |
| coverage after trim, high band, bottom / top (≤ 4.8 / ≥ 4.967 GHz) | 4.719 / 5.067 | 4.700 (ss_cold, 85 °C, 1.32 V) / 5.068 (tt, 85 °C, 1.08 V) | met |
| start-up t90, high band, code 15, Vtune 0.15 V (≤ 1000 ns; on the tank, R25) | 127 ns (ss_cold, 85 °C; on the divider input, rerun outside CI) | 112.6 ns (ss_cold, 85 °C); 32.3–106.0 ns elsewhere | met |
| pushing, low band (≤ 25 MHz/V; stretch 5) | 13.6 MHz/V | 7.3 MHz/V (ss_cold); 6.7 tt, 5.6 ff_hot | met (stretch missed) |
| pushing, high band (≤ 25 MHz/V; stretch 5) | 53.4 MHz/V | 38.4 MHz/V (ss_cold, code 15); 27.9 tt, 28.2 ff_hot (code 0) | pending |
| swing at the divider input, low / high (≥ 300 mV) | 458 / 384 mV | 448.6 / 389.8 mV (ff_hot, 85 °C; read 1-3 % low, doc/failures.md 74) | met |
| swing, high band, 5 mismatch samples (≥ 300 mV) | 498.5 mV (sample 4) | 480.5 mV (sample 4); 480.5–549.8 mV | met |
| supply power, tt (≤ 16 mW) | 11.81 mW | 11.86 mW (high band; low band 5.56 mW) | met |
| main function at tt: low / high band after the hop (3.76–3.86 / 4.8–4.967 GHz) | 3.8142 / 4.8722 GHz | 3.8035 / 4.8523 GHz (reads 0.22 / 0.42 % low: `make hop-halving`) | met |
| divider ratio, low / high band, code 8, every corner (1.99–2.01) | 2.0000 / 2.0001 | 2.0000 / 2.0000 | met |
| off bank switch V_DG while oscillating (≤ 1.65 V, own row) | 1.647 V | 1.593 V (ff_hot, −20 °C) | met |
| bank-switch node over the hop (≤ 1.65 V, own row) | 1.585 V | 1.590 V (tt) | met |
| band-switch drive bsg − ct over 1.08–1.32 V (≤ 3 mV, own row; 5 samples) | 0.35 mV | 0.20 mV (ff_hot); 0.16 mV over the samples | met |
| band-switch drive settling after bsw_on (≤ 300 ns, own row) | 266 ns | 224.8 ns (ss_cold) | met |
| band-switch regulator phase margin / ringing (≥ 45°, 0; own rows) | no figure at ss_cold 85 °C | 84.6° (ss_cold, 85 °C), 0 rings | met |
| tail current's move over 1.08–1.32 V while oscillating (≤ 1 %, own row; 5 samples) | 1.48 % (ss_cold) | 1.362 % (ss_cold); 0.99 % tt, 0.889 % ff_hot; samples 1.054–1.418 % (±0.1 % with the driver's starting state, doc/failures.md 72) | pending |
| tail replica loop phase margin / start-up settling / overshoot (≥ 45°, ≤ 150 ns, ≤ 5 %; own rows) | 89.8° / 62 ns / 2.5 % | 89.7° / 59.6 ns / 3.3 % | met |
| POR: delay after threshold / release VDD / dips missed / idle / falling threshold (own rows) | 74.7 ns / 0.859 V / 0 / 2.45 µA / 0.571 V | the same (no core in its bench) | met |
| divider load alone, 3.6 and 5.1 GHz, 300 and 700 mV (1.99–2.01, own row) | 2.0000 | 2.0000 | met |
| the core's capacitance across p–n, code 8 (≤ 903 fF, `signoff/mirto_core.toml`) | 887.8 fF (no wire loads) | 890.8 fF (ss_cold) | met |
| phase noise, model agreement; logic bench, reset test, flow | | not built yet | pending |

Each hop's settling time and least envelope (hop bench, tt, extracted core, same run): to the high
band 149.9 ns to 0.1 % with a least envelope of 2.6 mV (the envelope nearly dies while the pump
lifts bsg through the band switch's lossy region); back to the low band 37.3 ns with a least
envelope of 34.4 mV (the first build: ~10 mV, R21). The whole-circuit runs (start-up, hop, osc)
integrate trapezoidally with the step at the plan's 8 ps bound while oscillating (25 points a
period at 5 GHz; doc/failures.md 60); the hop's error from `make hop-halving` (4 ps, a truncation
bound an eighth as large; tt, extracted core): 3.8119 / 4.8727 GHz, settling 150.1 / 37.7 ns,
least envelope 2.9 / 33.9 mV, bank node 1.591 V. The start-up run ends once every period's
peak of the tank has held within 2 % of the bench's own settled amplitude for 300 ns (en +
400-500 ns in this run, en + 1.4 µs at the latest), and reads t90 on the tank (R25; doc/failures.md
73). A short run that has not settled goes on from where it stands (one ngspice run paused and
resumed, `mirto.vco.Session`; a resume that fails is made again from the start, doc/failures.md
72, 77). Short runs (cover, push, swing, power, tail)
start the band-switch driver from a settling of the run's own deck, so that a mismatch sample
draws the same devices (doc/failures.md 62, 70); in the push bench the drive must also have
settled to 1 mV, since the high band moves ~0.5 MHz per mV of it (doc/failures.md 61). The
pushing shares are in doc/pushing.md.

### CI

One whole `.ci/run` in a fresh clone on this machine (8 cores), with `../shared` beside it,
2026-12-25, commit e8a9ca6: build (the core drawn and extracted), 206 tests and the layout
rules, then `signoff run signoff/mirto.toml` (spec 1566 s, faults 164 s: buf_tail_tenth
caught; SIGNOFF OPEN, every row that failed on the pending list) and `signoff run
signoff/mirto_core.toml` (SIGNOFF PASS): 1784 s (29.7 min) in all, the 30 minutes asked. Its
spec benches took 205 CPU-min and the fault's six swing runs about 10 more: over the 200
CPU-min that a 2-core machine's 120 minutes allow (pending `ci_time`). signoff starts the
benches in an order of its own: the hop's single run began 17 min into the spec and ended it.
Six push runs resumed badly and were made again from their start (doc/failures.md 77); their
first try's points are not counted below. Points and run times (`scripts/ci_record.py
build/signoff/mirto/spec`; "points" counts every ngspice run under the bench, trims and the
band-switch driver's settling runs included, a paused run's from its wrdata file; a run's time
is from its first file to its last, beside up to seven others):

| bench | runs | points | longest run (min) | CPU (min) |
|---|---|---|---|---|
| cover | 12 | 1,218,629 | 5.5 | 56.8 |
| startup | 6 | 692,562 | 6.8 | 35.5 |
| push | 3 | 502,687 | 9.8 | 27.4 |
| swing | 11 | 389,275 | 3.1 | 20.4 |
| osc | 3 | 387,286 | 6.4 | 18.9 |
| tail | 3 | 197,432 | 3.5 | 10.0 |
| tailmm | 5 | 200,648 | 2.0 | 9.8 |
| hop | 1 | 202,818 | 9.6 | 9.6 |
| bswloop | 6 | 333,808 | 1.3 | 7.5 |
| bswdc | 8 | 324,228 | 0.8 | 6.0 |
| por | 3 | 38,167 | 0.6 | 1.9 |
| power | 1 | 21,688 | 1.0 | 1.0 |
| div | 3 | 163,296 | 0.2 | 0.6 |
| tailloop | 3 | 13,573 | 0.0 | 0.1 |
| coil | 1 | 602 | 0.0 | 0.0 |
| all | | 4.69 M | | 205 |

Against the CI run of commit dd320d7 (46.7 min in all, spec 6.45 M points, 327 CPU-min): the
start-up runs end once the tank has held (~115 k points a run against ~245 k); a short run found
unsettled goes on from where it stands instead of running again from t = 0; the band-switch
driver's settling ends once its drive holds (~150-300 ns against 600 ns, at a 100 ps bound);
and a swing mismatch sample runs only the high band that its row judges (doc/failures.md
72-76). An earlier whole run of this round (commit d90571e, 28.4 min) lost two push runs to a
failed resume, mended in e8a9ca6; its other figures were those above. What is left is spread
over the benches: cover's twelve `at` points each trim both bands again, and every
whole-circuit run spends 37.5 k points before en at its 8 ps bound.

## The drawn core

`mirto_core` (pair, two-leg tail with its leg-2 switch and NAND, varactors, trim bank, band
switch) is drawn by `layout/mirto_core.tcl`, a Magic batch script that places the kit's own
device generators and paints the wiring (`make layout`; `layout/fix_gds.py` then adds the rppd
EXTBlock and the varicap text that Magic leaves out of the GDS). Floorplan, bottom to top: the
band switch on the p/n axis between the TopMetal2 pads t1 and t2; the pair as an ABBA quad with
a dummy at each end; the two varicaps mirrored about the axis; the bank (MIM units in columns
under the TopMetal1 spines p and n, switches on the axis, rppd bias outside, mirrored); CFA and
CFB crossed over the axis; the tail (MSW and its NAND, then MT1 and MT2 in one well) under the
ct pad. 71.2 × 196.0 µm (13,955 µm²). The GDS and the extraction are built, never committed;
`doc/mirto_core_layout.png` is drawn from the GDS by `scripts/layout_png.py` (`make layout-png`).

![mirto_core layout](doc/mirto_core_layout.png)

`signoff run signoff/mirto_core.toml` (kind analog, about 40 s on one core): zero DRC errors in
the kit's KLayout deck, an LVS match (34 devices, 20 ports; signoff extracts with the kit's
KLayout deck because of the varicaps), and the layout fault `core_nand_tap_missing` (the NAND
pull-downs' tap bus left out) caught by LVS. The extraction used by every bench
(`make layout-extract`, `layout/extract_core.py`: Magic's capacitance-only netlist of the core
without its two varicap cells, matched against the schematic without them, its parallel fingers
and MIM units merged back into one device each, and the two kit varicaps added) holds 1029 fF
of wiring: 90 fF on p, 97 on n, 274 on ct, 168 on t1, 173 on t2, against the schematic's
estimated 30/30/20/15/15 fF (most of it strip-to-strip coupling inside the wide switches). The
tank was re-centred for it (CFA/CFB 8.76 → 8.48 µm, doc/failures.md 55, 56, 58). The core's own
row, the capacitance across p–n at code 8 and 3.81 GHz (`layout/tank_cap.sp`, at most 903 fF:
the schematic's worst corner plus its estimated load), reads 865.6 fF at tt, 890.8 at ss_cold,
840.3 at ff_hot (`signoff run signoff/mirto_core.toml`, extracted).

Two of the kit's rules measured on the core's GDS by `scripts/layout_rules.py` (`make
layout-rules`, part of `make check`; signoff's DRC stays the gate): every N+ area outside a well
lies within 14.4 µm of a substrate tie (LU.b: 20 µm); the least space beside a wide line over a
run above 1 µm is 0.290 µm on Metal1 (rule 0.22), 0.300 on Metal3, 0.500 on Metal5 (0.24), over
0.96 on Metal2 and Metal4, 1.800 beside Metal5 lines wider than 10 µm (0.6), and over 20 µm on
TopMetal2 (5). The script stands in where the kit's DRC is blind: its M1.e and Mn.e rules flag
no space under the rule between two wide lines, only between a wide and a narrow one
(`signoff/pending`, kit_drc_wide_space).

## Trim procedure (production)

At 1.2 V and 27 °C, at the part's process, with Vtune held at V_trim = 0.65 V (the tuning
curve's electrical centre at tt: the Vtune at which f is midway between f(0.15 V) and
f(1.05 V), from the first core runs), for each band:

1. measure f at codes 4 and 12;
2. fit 1/f² = a + b·code (the bank adds capacitance, so b > 0) and take
   code = round((1/f_c² − a)/b), clamped to 0–15, with f_c = 3.81 GHz (low) and 4.8835 GHz (high);
3. measure that code; if it misses f_c by more than half an LSB (from the fit), step one code
   toward f_c and clamp again; the trim fails if the final code still misses by more than half
   an LSB + 0.1 %, if a run fails, or if a fitting run lies outside 0.5–2 × f_c (a wrong-band or
   dead run, design review R8).

The code is written through the pins: at each rising edge of en (and at the release of the
power-on reset while en is high), trim[3:0] is stored for the band on `band`; the pins must hold
the selected band's code at that edge (design review R13). Both codes are preset to 8 at power-up.
The procedure is `mirto.trim.trim`; the `cover` and `hop` benches run it on the transistors.

## Set-up and the two commands

Tools this project needs, found on the machine's PATH: ngspice 45, xschem, Magic, Yosys, Icarus
Verilog, Python 3.11 with `venv`, the IHP SG13G2 kit under `$PDK_ROOT`, and **`signoff`**, the
project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

    make main     # builds everything, then runs the whole circuit at the typical corner
    make check    # builds everything, runs the tests, then `signoff run` on every configuration

`make main` runs three benches at tt side by side and says when each starts and ends: `hop`
(power-up, both bands trimmed and written through the logic, a hop to the high band and back:
both bands' frequencies, each hop's settling time and least envelope), `swing` (differential
peak at the divider input, both bands) and `power` (the macro's supply power). The hop is the
longest: its trims and a whole-circuit run of 146.5 k points (trapezoidal at the plan's 8 ps
step, doc/failures.md 60). `make main` took 11.1 min on 2026-12-25 (commit e4403bd, extracted
core), the hop its longest bench, beside about ten other ngspice runs on the eight cores (the
swing then also ran its five mismatch samples, which `make main` now leaves to `make check`);
it was not timed on an idle machine.
`make check` is what CI runs (`.ci/run`); it prints `signoff/pending` at the end.

Outside CI: `make hop-halving` (the hop at half its step bound and an eighth of its truncation
bound, for its integration error), `make push-shares CORNER=tt` (the pushing-share table, doc/pushing.md) and `make crossings`
(each block's shortest bench at the crossings, doc/crossings.md); `make layout-png` (the core's
picture, doc/mirto_core_layout.png).

## Layout of the repository

| path | what |
|---|---|
| `xschem/*.sch` | the leaf cells, one a file: `mirto_core`, `mirto_bias`, `mirto_buf`, `mirto_bsw_drv`, `mirto_por` (typed out by `xschem/mirto_por.py`), `mirto_drv` |
| `spice/` | the levels above them: `mirto_analog.spice`, `mirto.spice` (top), and the coil model `mirto_coil.spice` |
| `rtl/` | `mirto_ctrl.sv` (the control logic), its Yosys script and make rules |
| `tb/` | plain-deck benches: `coil.sp`, `osc.sp`, `por.sp`, `div.sp`, `bsw_loop.sp`, `bsw_dc.sp`, the bench load `cml_div2.spice`; `tb/blocks/` block decks; `tb/crossings/` the crossings configuration |
| `mirto/` | Python: measurements (`wave`, `coil`, `tank`, `trim`, `startup`), short runs (`vco`), whole-circuit decks (`whole`), the command benches (`bench_*`: cover, short, startup, hop, tail) and the pushing-share diagnostic (`push_shares`) |
| `layout/` | `mirto_core.tcl` (the core drawn in Magic), `fix_gds.py`, `extract_core.py` (the core's extraction with its varicaps), `tank_cap.sp` (the core's own row) |
| `tests/` | pytest tests of the measurements; inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `signoff/` | `mirto.toml` (every row), `mirto_core.toml` (the drawn core, kind analog), `mirto.limits.toml` (locked copy), `pending` |
| `doc/` | `design_review.rst`, `failures.md`, `pushing.md` (pushing shares), `crossings.md`, `mirto_core_layout.png` (made by `scripts/layout_png.py`) |
| `scripts/` | `ng` (one deck with the kit), `ci_record.py` (points and run times of each bench of a signoff run), `layout_rules.py` (LU.b and wide-line space figures of a GDS), `layout_png.py` (a PNG of a GDS in the kit's colours) |
