MIRTO design review of the plan
===============================

The plan (the architecture of the README and of the block files) was reviewed before design
work by working concrete cases through it by hand: headroom, range, stability and start-up at
the worst corner, the logic's sequences, and the CPU time of the longest run. Nothing was
simulated in the review. Each row gives the failing case, its severity, the fix taken into the
plan (or the reason for none), and the test or run of this project that covers it. "Pending"
names the part that is not built yet and the row of ``signoff/pending`` that holds it.

First review (R1-R13)
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - ss, -20 C, VDD 1.08 to 1.32 V: an unregulated pump lifts the band-switch gate with VDD;
       Ron falls 1.5 to 1.0 ohm and the high band moves 23-123 MHz/V against 25.
     - fatal
     - ``mirto_bsw_drv`` regulates bsg - ct to 1.2 V from a reference of ibias through rppd;
       Ron has its own line in the pushing budget.
     - ``push`` bench (rows pushing_low, pushing_high at every corner); it prints
       bsg - ct at each supply (``push.bsg_ct_c*_mv``).
   * - R2
     - CI time: 7.7 ms a point makes the 1.5 us start-up run 19 min; the plan's total was
       325 CPU-min, 163 min on 2 cores.
     - fatal
     - Budget by points; static-code row benches start oscillating on ``mirto_analog``; whole-
       circuit runs only where the logic acts; start-up 1.2 us.
     - The README's table of points and ms a point (measured), and CI's wall time.
   * - R3
     - ss at 85 C: trimming at Vtune 0.6 V leaves only 12% of the varactor's C on one side;
       f(0.15 V) = 4.804 GHz > 4.8.
     - serious
     - Trim at V_trim, the tuning curve's electrical centre (0.65 V, from the first varactor
       run); each side of the tuning range budgeted on its own.
     - ``cover`` bench, 3 corners x 4 supply/temperature points.
   * - R4
     - 20 points a period read f 0.8% low (41 MHz at 4.967 GHz).
     - serious
     - >= 80 points a period in every frequency window; whole-circuit runs state their step.
     - ``mirto.vco`` (tmax = T/80 at 1.15 f), tests/test_wave.py on synthetic sines at 80 and
       25 points a period.
   * - R5
     - Low band, 1.32 V, code 0: an off switch's drain held at VDD sees V_DG up to 1.80 V.
     - serious
     - Tail scaled by band (3 mA low, 8 mA high): current-limited swing.
     - ``swing`` bench prints ``swing.vdg_max_v``, held <= 1.65 V by the project's row
       ``bank_switch_vdg``.
   * - R6
     - ss, -20 C, 1.08 V: Vct 0.70-0.75 V; the tail keeps 0.33 V; the boost must reach 1.95 V.
     - serious
     - Vct window 0.45-0.75 V; one long tail PMOS (L = 0.5 um); the pump's devices where
       bsg can exceed 1.65 V are thick-oxide.
     - ``cover`` and ``startup`` rows at ss_cold.
   * - R7
     - High band: a 1.5 ohm switch costs 18.6% of Q; 15% needs <= 1.15 ohm, ~0.4 pF a tap off.
     - serious
     - Band switch 700 um / 0.13 um; its off capacitance is in the low band's tank.
     - coil rows; ``swing`` high band; phase-noise rows (pending: model).
   * - R8
     - Short high-band runs from an .ic on the tank only: the pump idles, the switch is off,
       both fitting codes read the low band, the trim clamps and steps to -1.
     - serious
     - .ic on bsg; a run fails if bsg - ct is off 1.2 V +-30 mV or still moves 2 mV, or if f
       lies outside its band +-10%; the trim clamps after its step and fails on a miss.
     - ``mirto.vco.measure``; tests/test_trim.py (clamps, final miss, failed run, wrong band).
   * - R9
     - A dead core's t90 reads the kick noise as final amplitude; a stalled boost starts in
       the low band and passes.
     - serious
     - t90 fails unless the last 100 ns hold a settled envelope (<= 2%) of >= 0.3 V at a
       high-band frequency.
     - ``mirto.startup``; tests/test_startup.py (dead trace, low-band trace, moving envelope).
   * - R10
     - Power-up with en high, or a band change to a band never written: stored codes are X.
     - serious
     - ``mirto_por`` presets both codes to 8; ``mirto_ctrl`` takes por_n.
     - ``hop`` and ``osc`` start with a VDD ramp; the Icarus reset test is pending
       (``mirto:spec:logic_reset``).
   * - R11
     - The pair's parasitics reach 0.42-0.55 pF a side; the varactor share falls to 0.5.
     - minor
     - Fixed budget 0.55 pF a side. The first runs put the low band 6.6% high with a 1.8 nH
       coil; the coil model's L was set to 2.05 / 1.08 nH (doc/failures.md).
     - ``cover`` rows.
   * - R12
     - High-band tank Q 4.5 before pair and buffer loss: -120.7 dBc/Hz; the stretch margin was
       overstated.
     - minor
     - Tail 8 mA in the high band; budget restated.
     - phase-noise rows (pending: model).
   * - R13
     - The store takes trim at every enable edge: pins left at the high-band code overwrite
       the low-band code.
     - minor
     - Kept as the write protocol (datasheet).
     - ``hop`` writes both bands in order; the logic bench is pending (``mirto:spec:logic_bench``).

Second review (cases 1-4)
-------------------------

A second reading of the plan brought four more cases; each was checked with the shortest run
that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A low-to-high hop at 1.32 V: the tail's second leg switches at once while the band-switch
       gate still rises from 0, so 8 mA drives the low-band tank and the off bank switches see
       V_DG up to 1.76 V until the switch conducts.
     - serious
     - Leg 2 of the tail now has a series switch (``MSW`` in ``mirto_core``) driven by
       NAND(tail_hi, bsg): the leg conducts only once bsg is up, and drops at once when
       tail_hi falls. Its gate stays on vtg, so the leg moves no charge on the tail filter.
     - ``hop`` prints the largest bank-switch node voltage over the whole run, held <= 1.65 V by
       the project's row ``hop_bank_switch_vdg`` (tt). Still open: 1.722 V in CI, since the
       NAND flips near bsg = 0.8 V, before the band switch conducts (pending).
   * - 2
     - en high when the power-on reset releases: the only rising edge of en is lost and the
       macro runs on the preset code 8, up to 3.5% off.
     - serious
     - The write strobe is en AND por_n delayed by two kit delay cells (``rtl/mirto_ctrl.sv``):
       the release of the reset writes the pins when en is already high.
     - ``tb/blocks/ctrl_cosim.sp`` case (a): code 3 stored at release (tt, ss cold, ff hot);
       the logic bench is pending (``mirto:spec:logic_bench``).
   * - 3
     - Short runs measure before vtune and bsg settle: Vtune through 10 kohm and 3 pF has tau
       30 ns against a 10 ns settle; bsg starts at its nominal value, not its real one.
     - serious
     - Short runs feed Vtune through 300 ohm; a high-band run first settles the band-switch
       driver alone for 600 ns at the centre tap that the oscillating core gives, and starts
       from that state (its inner nodes, bsg and ct); it fails if bsg - ct ends 10 mV off that state
       (R8), or if f or the envelope moves 0.2% between two windows.
     - ``mirto.vco`` (every cover, push, swing, power run).
   * - 4
     - No bench shows the stability of the band-switch gate regulator.
     - serious
     - ``tb/bsw_loop.sp``: AC loop gain over the pump's current range (phase margin) and a
       20 uA load step on the block's own netlist.
     - project rows ``bsw_loop_phase_margin`` (>= 45 deg) and ``bsw_loop_ringing`` at every
       corner and both temperatures.

Amendments after the first build (R14-R22)
------------------------------------------

The first transistor build missed pushing, over-volted a bank switch during a band hop, left the
divider load dead at ss, -20 C, stopped every 85 C run on the varactor's well diode and spent
42 min in CI. The amended plan was reviewed the same way (R14-R18); R19-R22 were found in the
first build's waveforms. Figures below name their run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R14
     - A POR set to release at 0.95 V at tt is made of device thresholds that rise 22-25% at ss,
       -20 C: it would release at 1.16-1.19 V, so at 1.08 V the macro stays off.
     - fatal
     - A level-detecting ``mirto_por`` with its threshold near 0.75 V at tt, hysteresis and a
       delay of its own; a dip below it resets.
     - ``por`` bench (``tb/por.sp``) at every corner: ramps of 100 ns, 10 us, 1 ms and two dips;
       project rows ``por_delay``, ``por_release_vdd``, ``por_dip_resets``, ``por_idle``,
       ``por_threshold_floor`` (CI 2026-12-25: release at 0.666-0.859 V, met); the whole-circuit
       runs at ss_cold 1.08 V (``osc``: divides). A miss at a resistor crossing is listed
       (doc/crossings.md).
   * - R15
     - A pinned reference with the 0.5 um tail still rises 2.5-5.3% over 1.08-1.32 V; no room
       for a cascode.
     - serious
     - Replica-regulated tail gate with a reference that does not follow VDD.
     - ``tail`` and ``tailmm`` (project rows ``tail_current_move``, ``tail_current_move_mismatch``:
       1.43% at ss_cold, pending), ``tailloop`` (``tail_loop_phase_margin``, ``tail_start_settle``,
       ``tail_start_overshoot``: 89.8-93.4 deg, 58-62 ns, met); pushing rows (low band met).
   * - R16
     - bsg - ct at +-30 mV moves the 700 um switch's Ron enough for 8-11 MHz/V.
     - serious
     - Superseded by R22 (+-3 mV).
     - as R22
   * - R17
     - The start-up run ended 0.9 us after en: its settled window fell 16-116 ns after t90.
     - serious
     - The start-up run lasts up to en + 1.4 us, t90 from the en edge, the settled window in
       its last 100 ns; it ends earlier once the tank's envelope has held within 2% of the
       steady amplitude for 300 ns (doc/failures.md 73).
     - ``startup`` (``mirto.bench_startup``) at every corner and both temperatures;
       tests/test_startup.py.
   * - R18
     - CPU: the plan's runs summed to 3.6 M points; the hop at 50 points a period was 26 min.
     - serious
     - Whole-circuit runs from en at 300 ns, ended at their last window, with a step bound of
       8 ps (25 points a period at 5 GHz), integrated trapezoidally at reltol 2.5e-4 and trtol
       8 (ngspice sets trtol to 1 beside d_cosim unless ``set xtrtol`` says otherwise), so
       that the step sits at its bound while oscillating (doc/failures.md 49, 60).
     - ``make hop-halving`` (4 ps bound, reltol 1e-4, trtol 2; tt, extracted core,
       2026-12-25): 3.8119 / 4.8727 GHz against 3.8035 / 4.8523 at the bench's own settings
       (0.22 / 0.42 % low); the README's CI record (wall time, longest run, points of each
       bench).
   * - R19
     - Start-up: nothing grew for 340-540 ns after en; the envelope crept up with tau ~250 ns,
       and a last-100 ns settling test alone took a still-rising envelope as final.
     - serious
     - t90 against the steady amplitude of a settled short run made by the same bench at the
       same point; tail bias and bsg brought up fast at enable.
     - ``startup``; tests/test_startup.py (a still-rising envelope fails against the reference).
   * - R20
     - ngspice writes a breakpoint's time twice; the reader rejected the file (ff, -20 C lost
       its t90).
     - serious
     - ``mirto.wave.read_wrdata`` keeps the later of two rows with the same time, and still
       rejects decreasing time, garbled and truncated data.
     - tests/test_wave.py with tests/cases/repeat_wrdata.txt.
   * - R21
     - Hop back to the low band: the half-on band switch spoils the inner turn's Q and the
       envelope at the divider input fell to ~10 mV for a few ns.
     - minor
     - The band-switch gate's pull-down widened (MPD 2u to 20u): bsg falls below ct + 0.4 V in
       1.5 ns. On the hop back the least envelope is now 34.5 mV (hop, tt, CI 2026-12-25); the hop
       up still falls to 3.0 mV while the pump lifts bsg (open).
     - ``hop`` prints each hop's settling time (to 0.1%) and least envelope
       (``settle_high_ns``, ``settle_low_ns``, ``least_high_mv``, ``least_low_mv``).
   * - R22
     - With the tail held at a fixed current, bsg - ct still rose 22-24 mV from 1.08 to 1.32 V
       and f rose 44-54 MHz/V in the high band.
     - serious
     - bsg - ct within +-3 mV over the supply range; the band-switch reference mirror pinned.
     - ``bswdc`` (project rows ``bsw_drive_supply`` <= 3 mV at every corner and over 5 mismatch
       samples: 0.35 mV worst, met; ``bsw_drive_settle``); ``push`` prints bsg - ct at each
       supply (within 0.9 mV); the pushing-share table doc/pushing.md.

Review of the drawn core (R23-R29)
----------------------------------

Found on the build with the core drawn and extracted. Rows still open stand in
``signoff/pending`` (phase noise, pushing, tail move) or have no run yet, as said.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R23
     - bsg - ct is a second tuning port (~5e8 Hz/V); the regulator passes 0.22 uV/rtHz at
       2.5 MHz: ~-90 dBc/Hz in the high band.
     - fatal
     - Open. Gate filter outside the regulator's loop: two attempts recorded
       (doc/failures.md 92, 93): the switch's gate leaks 4.7-141 nA over the corners, whose shot
       noise asks ~4 pF on the gate and whose drop across the filter's ~1.4 Mohm asks a
       replica to cancel it; the ~7 pC that the gate then needs at enable is more than today's
       pump brings in 300 ns at ss_cold, so the filter comes with R27's pump.
     - The model's FM term for bsg - ct (bench ``model``, every corner): .noise of the
       regulator copy of tb/bsw_loop.sp, loop closed; its slope from two short runs with the
       switch's gate offset +5 and -5 mV from its drive (mirto.bench_model.offset_run), and from
       the coil block. Pending ``phase_noise_high``.
   * - R24
     - The tail's RC filter sits inside the replica loop: the tail copies the reference
       chain's noise (~-113 dBc/Hz at 6.4 MHz, low band).
     - fatal
     - Fixed: the loop holds its own node vreg (the replicas' gates, through a 0.5 pF / 2.4
       Mohm split that keeps the tail gates' leakage out of the loop's error); the tail gate vtg
       takes vreg through ~1.2 Mohm (rhigh) with 5 pF to VDD, corner 9-23 kHz over the corners,
       outside the loop; a one-shot closes a switch across the R from tail_on's rise and from each
       change of the high band's leg (tail_hi and bsw_rdy) for 215-346 ns (doc/failures.md
       94-100).
     - ``tailloop`` at every corner: rows tail_noise_low (<= 0.03 nA/rtHz at 6.4 MHz) and
       tail_noise_high (<= 0.1 nA/rtHz at 2.5 MHz), the loop's phase margin with the bypass open
       and closed, start-up settling and overshoot; the model's FM term of the tail current
       (bench ``model``). The tail's move with VDD grew (pending ``tail_current_move``, R28).
   * - R25
     - t90 and the settled-window guard read after the limiting buffer.
     - serious
     - t90, the last-100 ns guard and the early end read on the tank, v(p) - v(n), against the
       steady tank amplitude of the bench's own short run.
     - ``startup`` at every corner and both temperatures (tank nodes saved);
       tests/test_startup.py. tt, -20 C: tank t90 56.4 ns against 68.5 ns on the divider input
       (doc/failures.md 73); README, "Start-up".
   * - R26
     - The hop's bank-switch stress is judged at tt only; ff, -20 C, 1.32 V may reach ~1.71 V.
     - serious
     - Measured, no change needed: the estimate scaled a node voltage, not V_DG. Both hops of
       mirto_analog at the worst codes (low 0, high 1, Vtune 1.05 V), the code 40 ns ahead of
       the band: 1.5996 V at ff, -20 C; the code's lead changes nothing (1.6050 V either way at
       another code pair), so the logic keeps its order (doc/failures.md 101).
     - Bench ``hopstress`` (tb/hop_stress.sp), row hop_stress_vdg at ff_hot, -20 C in CI; tt,
       ss_cold, 85 C and the resistor crossings outside CI (doc/failures.md 101,
       doc/crossings.md).
   * - R27
     - ss, 85 C, 1.08 V: 27 mV of pump headroom against a reference offset of sigma ~40 mV.
     - serious
     - Open: a pump tripler (spare shunt current 43 uA at ss_cold) and a reference sink of
       twice the area were tried with R23's filter (doc/failures.md 93); they land together.
     - No row yet: bswdc and push with 5 mismatch samples at ss, 85 C, 1.08 V come with the
       pump (``signoff/pending``, bsw_gate_filter_and_pump).
   * - R28
     - High-band pushing 39.4 MHz/V: leg 2 behind its series switch, bank junctions at VDD.
     - serious
     - Open: one always-on tail, bank bodies held off VDD.
     - ``push``, ``tail`` (pending ``pushing_high``, ``tail_current_move``).
   * - R29
     - The push bench's drive guard (windows ~5 ns apart, loop 10-16 ns) passed code 0 at
       1.08 V with bsg - ct 7.7 / 1.5 mV high (tt / ss_cold), so read low.
     - minor
     - Open; the datasheet marks them.
     - ``push`` (``pushing_high``).
