# Design failures met on the way

Each entry: what failed, in which run, its cause and its fix.

1. **Low band 6.6% high with a 1.8 nH coil.** First core run (schematic, tt, code 8, Vtune 0.6 V):
   low band 4.06 GHz against 3.81, high band 4.83 against 4.88, so no code could centre both.
   Cause: the plan's equal-C ratio (L 1.8 / 1.1 nH) ignored that the low band runs at a lower
   centre tap (0.47 V against 0.53 V at 3 mA), where the varactors give less capacitance, and
   at a larger swing. Fix: the coil model was solved for 2.05 nH with all turns and 1.08 nH
   with the inner turn shorted, at the specified Q (10 and 5.8); both bands then centre near
   code 9-10 at V_trim.
2. **Off bank switches over-volted in the low band.** The same run: 1.0 V differential peak at
   3.5 mA in the low band, 0.5 V a side, so V_DG of an off switch reaches 1.32 + 0.74 x 0.5 =
   1.69 V at 1.32 V (R5, limit 1.65 V). Cause: the coil's larger Rp in the low band. Fix: tail
   leg 1 cut to 3 mA (280 um); 0.86 V differential peak.
3. **The divider load did not divide.** `tb/cml_div2.spice` with 500 ohm loads followed its
   input instead of halving it (1 and 3.8 GHz); only near 5 GHz did it divide, with 60 mV of
   swing. Cause: latch gain gm R too low for static operation. Fix: 800 ohm rsil loads (0.45 V
   swing); it divides at 3.8 and 5 GHz.
4. **A balanced divider never starts.** With ideal symmetry the ring sat at its midpoint for
   the whole run (ngspice devices are noiseless). Fix: one slave load 1% longer, a fixed offset
   that stands for the mismatch that starts a real divider.
5. **The high band died after en was toggled.** First whole-circuit run (`tb/osc.sp`, tt,
   schematic, with an ideal band-switch gate): after en fell and rose again in the high band
   the tank stayed dead for 300 ns. Cause: leg 2's gate (2 pF of a 500 um PMOS) was switched
   between VDD and vtg, and each switch-on dumped its charge on the 2 pF tail filter, turning
   both legs off for several filter time constants. Fix: leg 2's gate stays on vtg and a series
   PMOS switch (300 um) in its drain does the switching (also case 1 of the second review).
6. **Short high-band runs did not settle.** With the real band-switch driver the first power
   runs saw bsg - ct drift 60 mV in 20 ns: the pump's filter nodes started at their
   operating point. Starting them from the means of a settling run left the ring at its
   balanced midpoint, and bsg sagged. Fix: settle the driver alone for 600 ns and start the
   short run from its last instant, centre tap included.
7. **The band-switch reference was 15% high.** The bias block's 1u/0.5u PMOS mirror gave 11.5 uA
   for 10 (narrow-width effect), and bsg - ct settled at 1.34 V. Fix: 0.87u, 10.1 uA at tt.
8. **Every run with the varactors stops at 60 °C and above.** `cover`, `swing` (85 °C points):
   "Timestep too small; initial timepoint: trouble with ...xcv1:dsubw". Reproduced with one
   `sg13_hv_svaricap` alone and sine drives (tt models): 27 and 50 °C run, 60, 70, 80 and
   84 °C stop at the first time point. Cause: the varicap's well-to-substrate diode `dsubw` has
   vj = 0.1 V, which ngspice's default temperature update drives through zero near 55 °C. Fix
   (the kit file stays unedited): every deck and command bench gives each varactor's `dsubw`
   the linear update, `altermod @<path>.xcore.xcv1:dsubw[tlevc]=1` (and xcv2) before `run`
   (`mirto.vco.varactor_update`, tb/osc.sp, the whole-circuit decks of `mirto.whole`, the tail
   bench); with tlevc = 1 its junction potential and capacitance, which load only vtune, keep
   their 27 °C values. Every 85 °C run of the CI run of 2026-12-25 completed (cover at ff_hot
   85 °C: 3.672-5.067 GHz, met).
9. **Pushing 54-84 MHz/V at tt** (`push`, schematic, codes 0 and 15, Vtune 0.6 V), against 25.
   One run pair (low band, code 0, schematic, tt, 1.08 and 1.32 V): 3938.4 and 3925.2 MHz,
   55 MHz/V; the macro's current rose 4.29 to 5.14 mA (+20%) and the tank's amplitude 0.853 to
   0.885 V. With the bank switches' S/D bias held at a fixed 1.2 V (bench stand-in) the shift
   was the same, so the junctions are not the cause. Cause: the tail's 0.5 um PMOS mirror
   follows VDD through channel-length modulation (its Vds is VDD - Vct), and the amplitude it
   sets moves the varactors' mean capacitance. Next: a longer or cascoded tail. Pending with
   its figure.
10. **The divider did not divide in the low band's window** (`osc`, tt, schematic: ratio 1.18).
    A rerun that wrote the waveforms showed the core starting some 300 ns after en, and the
    divider free-running near 4.5 GHz while idle, then taking ~150 ns to lock once the carrier
    grew; the window at en + 420 ns caught the pull-in. Fix: the band changes 800 ns after en;
    the hop bench waits 580 ns in the low band before hopping.
11. **The hop still over-volts the bank switches** (`hop`, tt, CI): 1.722 V against 1.65 V once the
    low band runs before the hop. The leg-2 series switch's NAND flipped near bsg = 0.8 V, while the
    band switch only conducts near ct + 0.9 V. Fix: the NAND takes bsw_rdy, which mirto_bsw_drv
    raises once its drive, sensed against ct, is near its final value (entry 35): 1.585 V over the
    hop (CI 2026-12-25, tt, met).
12. **The divider load does not divide at ss, -20 °C** (`osc`, ss_cold: ratio 1.000 in both bands).
    Cause and fix in entry 18: it divides at every corner (CI 2026-12-25: osc 2.0000 / 2.0001).

## Power-on reset (mirto_por)

13. **The RC-delay POR released on a slow ramp as soon as its trigger could switch** (design
    review R14; first build's `tb/blocks/por.sp`, checked only on 100 ns and 1 us ramps at 0.9 V).
    Fix: a level detector (Mn1 against a 2 Mohm pull-up, on a divider of VDD) with hysteresis and
    a delay that starts only once VDD is above the threshold (`tb/por.sp`).
14. **A detector compared with a long PMOS pull-up tripped at 0.24 V** (block run, tt, 10 us
    ramp). Both devices were below threshold at low VDD, and the NMOS's larger W/L won. Fix: a
    resistor pull-up (rhigh, 2 Mohm), whose current is linear in VDD.
15. **A long-channel detector spread 0.60-1.03 V** (rhigh divider, 1u/1u NMOS; tt, ss -20 C,
    ff 85 C, 10 us ramp): the lv NMOS threshold at 1 um length moves 0.21/0.30/0.11 V over
    those corners, at 0.13 um 0.38/0.47/0.28 V. Then with a 0.3u/0.13u NMOS on an all-rhigh
    divider, 0.60/0.82/1.03 V (ff/tt/ss). Fix: rppd above the tap and rhigh below, so that the
    ratio falls with temperature and at the fast resistor corner: 0.64/0.74/0.83 V.
16. **The detector did not snap** (tt, 10 us ramp): with Mh driven from n1 itself, n1 took
    600 ns (VDD 0.70-0.79 V) to fall, and the delay started anywhere in that span. Fix: Mh and the
    delay are driven from n1 squared by two inverters (okb); the hysteresis then closes the loop.
17. **A deep dip left the delay capacitor charged** (dip to 0 V, 100 ns edges, 300 ns at 0 V;
    Cd to ground): c kept 0.16-0.34 V, and por_n rose again 50 ns (ss -20 C) after VDD passed
    the threshold. With Cd tied to VDD instead, e came back up with VDD, but n1 (2 Mohm against
    the resistor's own capacitance to ground) lagged the return, ok read high, and por_n reached
    VDD/2 at VDD = 0.48 V. Fix: Rpu drawn over an n-well at VDD (body vdd), a stronger NMOS in
    the first inverter, a NAND of ok with the delayed signal (por_n can't rise while the detector
    is low), and 14 fF from VDD to the NAND output. Dips then miss 0 at every corner (`por`).

## Divider load (tb/cml_div2.spice)

18. **The divider load did not divide at ss, -20 C** (`osc`, ss_cold: ratio 1.000 in both
    bands; case 12). In its own bench (`tb/div.sp`, tt) it also failed at 3.6 GHz, 300 mV
    (ratio 1, 15 mV of output): its ring did not start. Cause: weak regeneration. With the
    bench's 100 uA mirrored 6 x into 800 ohm loads and equal data and hold pairs, the ring sat
    at its midpoint when idle at ss, -20 C (no free-running), and at tt it only free-ran at
    90 mV. At ss, -20 C, 1.08 V the tails also sit in triode (tm 85 mV: 0.35 mA, not 0.6).
    Fix: hold pairs 1.5 x the data pairs (12u) and 1.05 kohm loads; clock pairs and tails as
    before. It then free-runs at 5.0-5.1 GHz input-referred (tt, ss_cold, ff_hot) and divides
    at every corner and crossing, at 3.6 and 5.1 GHz, 300 and 700 mV (`div`), also with a 30 ns
    envelope ramp. Tails 8 x the diode gave more margin (it free-runs at ss, -20 C with fast
    resistors, where the chosen one does not) but raised the input load from 35.4 to 38.1 fF a
    side (tt, AC at the operating point); a wider, lower-density tail (12u diode, 72u tails)
    did not free-run at ss with fast resistors either.
19. **A long-channel detector lost its gain** (Mn1 0.15u/10u on an all-rhigh divider, k = 0.71;
    `por`, ss_cold and ff_hot): near its zero-TC point its V_GS at 0.3 uA moves only 0.45-0.63 V
    over tt, ss/ff and both temperatures (0.3u/0.13u: 0.32-0.54 V), but gm Rpu fell to ~2, n1
    crept down over 0.2 V of VDD, and the first inverter set the trip: 0.67 V at ss -20 C
    (falling 0.48 V), a 1 ms delay of 880 ns and a missed dip. Back to the short device.
20. **The 1 ms ramp stopped at the detector's snap** ('Timestep too small ... xpor.r1', ff,
    -20 C, 1.32 V block run; then tt and ff_hot once 2 fF wire loads to ground were added on the
    inner nets). Mh shorts R1a in one step and r1 jumps to VDD. Fix: r1's wire load to VDD (its
    route runs beside the rail); every corner and crossing then completes at steps <= 1 us.
21. **The threshold misses at the resistor crossings** (`tb/por.sp` run outside CI with the
    crossing's models): ff, 85 C, res/cap wcs, 1.32 V: rising 0.494 V, falling 0.434 V, below
    the 0.55 V at which the logic keeps its preset; ss, -20 C, res/cap bcs, 1.08 V: rising
    0.972 V (release VDD 0.992 V, delay 62 ns: rows met). Cause: the divider's ratio (rppd over
    rhigh) and Rpu's current follow the resistor corner; in the locked corners that corner
    moves with the process and cancels part of Mn1's spread, at the crossings it adds to it
    (k 0.494 at bcs, 0.571 at wcs; Rpu's current 0.6x, -22 mV at the gate). An all-rhigh divider
    (k 0.53) gave 0.546 (ff, wcs) to 1.018 V (ss, bcs), and half-rppd 0.521 to 0.983 V: the
    spread of a short NMOS threshold over ss cold and ff hot with either resistor corner is
    ~1.9x, against a window of 0.55-1.0 V (1.8x). Open; next: a pull-up current that does not
    follow the resistor corner (rppd), or a threshold sensed against a second device type.

## Tail bias and output buffer (mirto_bias, mirto_buf, tail legs MT1/MT2)

22. **Reference switch moved the replica loop's reference.** First replica-regulated bias (block DC
   deck: bias block, MT1 + MT2 into a centre tap held at 0.45 V, tt): the tail moved 3.4% over
   1.08-1.32 V. The reference mirror's 10u/0.13u series switch (gate at VDD) dropped 85 mV at
   1.08 V and less at 1.32 V, moving the reference's V_DS by 67 mV (1.5%). Fix: the switch moved to
   the mirror's gate; the reference's V_DS is then V(rb) alone: 0.10-0.35% at tt (code-free DC).
23. **OTA offset drift.** Same deck, two replica units (k = 2): the OTA's input offset moved 1 mV
   over the supply range and the tail 0.9%; every mV of offset is ~1% of the replica diode's
   current at k = 2. Fix: k = 4 (the error divided by k - 1 = 3) and the OTA's PMOS load at the
   tail unit's L and density (balanced output where vtg must be): 0.1-0.9% at tt, ss_cold and
   ff_hot with Vct 0.45-0.57 V.
24. **Start-up overshoot and dead time.** tail bench start-up (tt, schematic): with every mirror
   gate switched and a 300 uA OTA, nothing moved for 18 ns after tail_on (the gates shared their
   charge with ibias) and the tail current overshot 23%: node rb sits at ground until the replica
   outgrows the reference, then recharges its 0.4 pF (OTA input gates) while vtg still slews.
   Fix: OTA tail drain-switched with its gate on ibias, 150 uA, 20u/0.5u inputs: settled in 67 ns,
   3.6% overshoot.
25. **Drain switch on the reference at ss_cold.** Trying a 40u/0.13u drain switch on the reference
   instead (block DC deck, ss_cold): 2.7-3.3% move; V(rb) = 0.64 V there left the switch 0.44 V of
   V_GS at 1.08 V. Fix: the reference's gate switched (entry 1), the OTA's drain switched.
26. **Buffer gate bias still followed VDD.** First VDD-free vbb (a 2u/2u PMOS mirror into a 1u
   replica diode and 12.5 kohm, block DC deck, tt): vbb = 0.90-1.02 V, the mirror in triode at
   1.08 V. Fix: 20u/2u mirror, diode at the bottom (no body effect), 12 kohm: vbb 0.704-0.718 V
   over 1.08-1.32 V (tt, DC), against 0.58 VDD (139 mV) before.
27. **High-band tail current moves 2.0%** (`tail`, tt, schematic: low band 0.11%, high band 2.04%).
   MT1 holds (+0.35%), MT2 moves +2.6%: the leg-2 series switch MSW (300u/0.13u, gate at 0 V)
   has only V(d2) = 0.73 V (tt) of V_SG, drops 0.2 V at 5 mA (0.27 V at ss_cold) and leaves MT2
   0.29-0.36 V of V_DS at 1.08 V, where its current still follows V_DS. With MSW replaced by a
   short in a diagnostic copy the high band moves 0.55% (tt). Tried within the tail: twice the
   tail and replica width at the same currents (block DC deck with MSW): 0.8% but 22% less
   current, MSW then limiting it. Open: MSW (not this block) needs more V_SG or width.
28. **Off bank switch at 1.663 V** (`swing`, ff_hot 85 C, 1.32 V, schematic, MT1 280u = 2.9 mA
   regulated): over the 1.65 V rating; the regulated tail holds its current at every corner and
   supply, where the old mirror's fell with the corner. Fix: MT1 250u
   (2.6 mA low band): 1.642 V (same run settled 30 ns, low band code 0, Vtune 1.05 V; 516 mV
   at the divider).
29. **Buffer's share 2.0-2.1 MHz/V in the high band** (push shares, tt: -2.06 at code 0, -2.03
   at code 15; low band -1.0), against 2 MHz/V: vbb still moves 16 mV over 1.08-1.32 V. Tried
   MBR 4u/4u and a 40u/4u mirror (buffer DC deck, tt): 13 mV, with vbb 45 mV higher; not
   taken. Open, at the budget.
30. **Short runs' envelope creeps past the 0.2% guard** (`swing`, ff_hot 85 C and ss_cold 85 C,
   low band code 15, Vtune 0.15 V: 0.7917 then 0.7900 V). The bank switches' S/D nodes, kicked
   by the run's .ic, recover through their 20.8 kohm rppd for ~20 ns (node a3: -64 to -10 mV);
   the same run of the previous design crept 0.14% (less amplitude). A faster buffer bias (6 kohm)
   changed nothing; the tail loop's UGF 23 MHz settles in ~7 ns. Open: the short runs' 10 ns
   settle (mirto/vco.py) is short for the bank nodes.

## Band-switch driver (mirto_bsw_drv) and the tail leg-2 gate

31. **bsg - ct followed VDD.** First cut (one-stage amplifier M1-M4 driving the shunt MSH):
   driver alone (tb/blocks deck, tt, ct 0.53 V) 1196.6 mV at 1.08 V and 1217.7 mV at 1.32 V;
   `push`, tt: +20.6 mV (code 0) and +23.1 mV (code 15) from 1.08 to 1.32 V, high band 48 and
   84 MHz/V. Cause: a DC loop gain of 13: the amplifier's output g had to move 0.27 V (MSH's
   current rises 7 -> 25 uA with the pump's) against its VDD-referred balance. Fix: a second
   stage (MQ) that keeps the first stage balanced; loop gain 470-970 (`bswloop`).
32. **Miller slew at enable.** Two-stage, Miller cap 0.49 pF, o1 held at 0 while off (tt,
   1.32 V, driver alone): o1 crawled up at 4.5 mV/ns, bsg - ct overshot to 1.69 V, settled at
   398 ns. Fix: 0.34 pF, 10 uA first stage, L = 1u loads (mirror pole above 50 MHz), o1 held at
   VDD while off, clamp MCL on o1.
33. **x followed bi's ramp.** With CBP 0.6 pF across RREF (or RREF's body on bi) x rose with bi
   before RREF's 1.2 V drop existed: the loop regulated early, bi sagged and crept (tt,
   1.32 V: 1.094 V at 475 ns), and the ready tap fired 25 ns early, at bsg - ct = 0.28 V.
   Fix: CBP 0.05 pF, RREF's body on vss.
34. **Resistor load in the second stage.** MQ into 120 kOhm: 2.4 mV from 1.08 to 1.32 V at
   ff, 85 C (driver alone, ct 0.40 V); `push` ff_hot 1154.6/1158.3/1161.0 mV (code 0).
   Cause: MQ's current followed g (2-9 uA), so o1 left d1. Fix: a 10 uA sink (MQL) as
   MQ's load: 0.6 mV there, 0.2 mV at tt.
35. **Leg-2 gate sensed in the core without a reference.** An hv NMOS from bsg to ct against a
   PMOS mirror and a weak NMOS load (DC sweep, kit models): switch point bsg - ct = 0.94 V at
   tt, 0.74-0.77 V at ff, 85 C, and none at ss, -20 C up to 1.48 V (leg 2 never on).
   Rejected. Fix: a comparator in the driver on a 90% tap of RREF (bsw_rdy, a new port).
36. **ss, -20 C, 1.08 V: the pump runs out** (old and new driver alike). Driver alone: ct
   0.75 V gives 1164 mV and ct 0.70 V 1213 mV, against 1229 mV at 1.32 V: g sits at VDD. The
   doubler's flying node peaks at 2.055 V, and RF1 + RF2 (15.6 kOhm) drop 91 mV at 5.8 uA.
   Tried: wider pump switches (6u, 10u: 1163.8 and 1147.7 mV, no gain); RF1, RF2 halved
   (1234 mV at ct 0.70 V, but 6.7 mV ripple there, 5.4 mV at ff 1.32 V, 338 ns settling):
   rejected. Open: a pump with more headroom at 1.08 V.
37. **The off state had no operating point.** `push`, ss_cold, low band (driver off): code 0
   and code 15 at 1.08 V: gmin and source stepping failed, ngspice fell back to a transient
   operating point, and the runs read a dead first window (0.8 mV) and 8.48 GHz. Cause: with
   the driver off, g (MSH's gate), the pump input vin and the flying nodes fa, fb were held by
   no device (all off). Fix: MPG holds g at VDD, MPS always on (vin at VDD), MFA/MFB (hv PMOS,
   gate vp) hold fa, fb at VDD while the ring is stopped; the failing deck then converges.
38. **Settling misses the 150 ns target** (met within 300 ns). `bswdc` (schematic): 225 ns at
   ff_hot, 264 ns at ss_cold (1.08 V), 234 ns at tt. Tried: filter caps CR, CM 0.49 -> 0.22 pF
   (tt 1.32 V: 84 ns, but 247 ns at 1.08 V, where the pump's ramp is the limit); o1 held low at
   enable (clean ramp, then o1 climbs at 10 mV/ns through the Miller cap: 290 mV overshoot, 295
   ns); the clamp MCL on o1 (218 -> 178 ns at tt). Cause: the first stage's slew into the
   Miller cap at the end of the ramp (SR/UGF is fixed by the weak-inversion pair) and bi's
   approach with ~2 V of pump drive. Open.
39. **bsw_rdy fires while bsg still lags.** `bswdc`: bsg - ct is 0.85-1.02 V when bsw_rdy rises
   (it senses bi, and bsg follows through RG, ~10 ns). Better than the first cut's ~0.3 V but
   short of the 1.08 V tap. Open: sense on a replica of RG's delay.
40. **Hops through a half-on band switch** (tb/blocks/bsw_hop.sp, tt, PWL control word): the
    least differential peak at the divider input was 0.8 mV after the hop to the high band and
    1.4 mV after the hop back (design review R21: ~10 mV), settling 375 and 358 ns to 0.1%.
    The band switch crosses its lossy region (V_GS 0.4-0.9 V) in ns while the tank decays in
    a fraction of one. Fix for the hop back: MPD 2u -> 20u (bsg below ct + 0.4 V in 1.5 ns
    instead of 4.8 ns, tb/blocks/bsw_drv.sp): least envelope 41 mV, settling 261 ns (same deck
    with the high band held 400 ns). The hop up still falls to 0.8 mV while the pump lifts bsg
    through that region: open. That run's bank-switch peak was 1.659 V (a2, 170 ps after the
    hop to the high band, while the code flips; 1.636 V on b2 in the first run): above
    1.65 V, at the code switching rather than the band switch.
41. **ss, 85 C, 1.08 V: the pump runs out** (`bswloop`, ct 0.6 V): MSH still leaks 2.1 uA with
    g at VDD, the pump gives 6.4 uA, and bsg - ct sits at 1.270 V with g at VDD, so the loop is
    open (no crossover). Tried: MSH 4u/2u (less leakage): still pump-limited (1.302 V, g at
    VDD), and at ff, 85 C, 1.32 V g then hits 0 V (1.248 V, unregulated). Open, with item 6.
42. **bsg - ct follows ct.** tb/blocks/bsw_drv.sp (tt, 1.2 V): 1218.7 mV at ct 0.60 V (with or
    without the 9.8 GHz ripple) against 1200.6 mV at ct 0.53 V (`bswdc`): 0.26 V/V. Cause:
    the reference mirror MSR (1u/2u) has its drain on x, which the loop holds at ct, so its
    V_DS is not pinned. Where ct moves over the supply (tt: ~10 mV) this adds ~2.6 mV. No fix
    tried yet: a cascode on MSR from a fixed bias.
43. **The reference's mismatch moves bsg - ct by tens of mV.** `bswdc`, tt, 5 fixed-seed
    samples: offset from 1.2 V -41.5 to +67.4 mV (sigma 39.9 mV), while the supply flatness
    holds (0.28-0.31 mV) and settling spreads to 223-288 ns. Cause: MSR (1u/2u, weak
    inversion) against the bias block's 10u/2u diode: ~6% current sigma. No row is set on the
    offset; next: MSR of the diode's own finger and larger area.

48. **ss, 85 C, 1.08 V: the pump runs out, third attempt (met).** `bswloop --corner ss_cold --at
    temp=85` (schematic) had no crossover at the pump's 2.03 V: bi must reach 1.93 V there (ct 0.6
    V; the reference gives bsg - ct = 1.33 V at ss, hot: rppd wcs and the mirror's rise with
    temperature), the doubler's hv output switches (Vth ~0.7 V, Vsg = VDD) left it 10.3 uA into
    1.9 V and 5.4 uA into 2.0 V (tb/blocks/bsw_pump.sp), RF1 + RF2 (17.5 kOhm at wcs) dropped
    0.11 V, and MSH leaked 2.1 uA at g = VDD. Tried on the way (driver alone, tb/blocks deck
    forms, ss and ff at 85 C): a half reference current (RREF doubled, MSR stacked): regulates at
    ss, 85 C, but settles in 382 ns at ss_cold and moves bsg - ct there by -32 mV: rejected; lv
    output switches with the filter at a quarter: the pump then carries enough, but one follower
    must span ~3 uA (ss, 85 C, g <= VDD) to 52-58 uA (ff, -20 C, 1.32 V, g >= 0): g sat at
    1.03-1.05 V at ss, 85 C with 4-6u/1u and at 0.26 V at ff, 85 C with 4u/1u; an NMOS
    shunt on a VDD-tracking bias (gate at VDD - a PMOS diode drop): ~0 at ss, hot but only 18 uA
    at ff, -20 C, where the pump is strongest: MSH still at 32 uA, g = 0.17 V. Fix: MPA, MPB lv
    3u/0.13u (their junctions span ~VDD: worst 1.33 V at ff, 1.32 V; pump 16.1 and 7.5 uA into 1.9
    and 2.0 V at ss, 85 C), RF1, RF2 3.9 kOhm with CR 0.88 pF and CM 0.44 pF, MSH 2u/1u with its
    drain into a 10 uA sink MTH and a 1:8 mirror MND/MSN that takes what MSH carries above it
    (shunt range 0 to > 50 uA for g in 0.45-0.93 V), MCL 4u/0.5u. `bswloop` (schematic): 84.6 deg at
    ss_cold, 85 C (0 rings, 6.8 uA pump), 103.9 at -20 C; tt 104.7 / 96.0; ff_hot 100.1 / 92.2;
    0 rings at all six. `bswdc`: supply 0.162 / 0.162 / 0.199 mV (ss_cold / tt / ff_hot), settling
    225 / 194 / 176 ns (266 ns at ss_cold before), 5 mismatch samples at tt 0.149-0.160 mV
    (0.28-0.31 before), 184-213 ns. Left: at ss, 85 C the drive settles in 0.42-0.49 us (o1
    climbs back from the clamp through CC with a few mV of error; no row at 85 C), so that
    bench's 300-350 ns window reads the loop before g has come down (DC loop gain 34 at the
    measured point, 517 at +0.2 V); the pump ripple (ct clean, tb/blocks/bsw_drv.sp)
    rose from 0.57 to 0.93 mV at tt and from 1.02 to 1.44 mV at ff, 85 C, 1.32 V (2.43 and 2.88
    mV with ct's 2f ripple, 2.08 and 2.46 before), and the driver's supply current from 74 to
    101 uA at tt and from 106 to 143 uA at ff, 85 C, 1.32 V (the pump now carries more).

## Whole circuit and benches

44. **The leg-2 switch ate the high band's tail headroom** (`tail`, tt: high band 2.15% over
    1.08-1.32 V, 7.62 to 7.79 mA). MSW's gate goes only to 0 V, so its V_SG is ~0.7 V and the
    300u device dropped ~0.2 V at 5 mA, leaving MT2 ~0.3 V of V_DS at 1.08 V. Fix: MSW 1000u
    (NAND devices 12u for its gate): 0.96% at tt, 1.43% at ss_cold (`tail`, CI 2026-12-25), still
    over 1% there (pending). Pushing at tt, code 15: 41.1 -> 30.6 MHz/V; code 0: 47.6 -> 49.3.
45. **An off bank switch at 1.672 V at ff_hot, -20 C** (`swing`, CI 2026-12-25, low band, code 0,
    1.32 V; 1.642 V at 85 C). MT1 had been cut to 250u for the hot point (entry 28); the cold
    point swings more. Fix: MT1 220u (2.3 mA): 1.647 V worst (`swing` at the three corners,
    both temperatures; low band 458 mV least at the divider input).
46. **The start-up reference ran below the band gap** (`startup`, ss_cold, -20 C, a run outside
    CI). The settled short run at code 15, Vtune 0.15 V was run at the whole run's 8 ps step, so
    that both saw the same integration: gear then read 4.288 GHz, ~1.6% low (step tests on the
    short run at tt: 4.4595 GHz at 2.2 ps, 4.4294 at gear's own ~5 ps, 4.3856 at 8 ps; trapezoidal
    at 4 ps 4.4608), below the 4.3 GHz wrong-band guard. Fix: the reference at 80 points a
    period (mirto.bench_startup).
47. **Two bench faults in the CI run of 2026-12-25**: the start-up bench read an empty
    SIGNOFF_SEED as a number and stopped at once at every point, and the tail loop bench's deck
    still instantiated mirto_core without its new bsw_rdy port. Both mended; tailloop then met
    at the three corners (89.8-93.4 deg, 58-62 ns, <= 2.5%).
49. **Whole-circuit runs at a third of their step** (CI 2026-12-25: hop 66 min, osc 55 min,
    start-up ~40 min a run; ~580 k points each). Step tests on a whole-circuit deck (tt, low
    band, code 8, en at 300 ns, 700 ns run, schematic): while oscillating gear stepped 2.64 ps
    at reltol 1e-4, the same to the last digit with trtol 1 or 30 (trtol moved the step of a
    short run of mirto_analog alone: 4284 -> 2195 points in 20 ns), 3.79 ps at 3e-4 and 6.0 ps at
    1e-3; the carrier read 3.7624, 3.7571 and 3.7432 GHz. Without the divider load the points
    were the same and each cost 30% less. The hop at tt (schematic, before the band-switch
    driver's third attempt): 3.8077 / 4.8744 GHz at reltol 1e-4 and a 4 ps bound (`make
    hop-halving`, 417 k points), 3.7988 / 4.8559 at 5e-4 (225 k), 3.7902 / 4.8327 at 1e-3
    (184 k); settling, least envelope and bank-node peak moved by under 2 ns, 0.3 mV, 1 mV.
    Fix: each whole-circuit bench sets its own reltol: hop and start-up 5e-4 (the carrier reads
    0.2-0.4% low; start-up's code-15 carrier at ss read 4.3295 GHz at -20 C and 4.3179 at
    85 C, above the 4.3 GHz guard, t90 115.8 / 127.3 ns), osc 1e-3 (a ratio read within one
    run: 2.0000 / 2.0001 at ss_cold and ff_hot); the hop and osc windows drawn in to the
    settling they need (the hop ends 870 ns after its first enable, osc at 1030 ns); the step
    bound stays 8 ps (25 points a period at 5 GHz). Each bench process also settles the
    band-switch driver alone once for each corner header and centre tap, not once a run.


## Core layout (layout/mirto_core.tcl)

50. **The gate stubs notched the kit bar's contact bumps** (first `signoff run --only drc` of
    the drawn core, M2.b): a 0.3 um Metal2 stub up from a gate bar left 0.005 um to the bar's
    Via1 bumps beside it (pair, MSW, MT1/MT2). Fix: each stub is a finger pitch plus 0.32 um
    wide and swallows the bumps next to it.
51. **The kit's PMOS at l = 0.5 um, w = 10 um breaks M2.b by itself** (same run, 80 of the 88
    M2.b markers): its S/D Metal2 strips end 0.15 um below the gate bar's Metal2 (0.21 um
    needed). Fix: MT1 and MT2 are generated with viasrc = viadrn = 90 (strips end 0.64 um off);
    the Metal2 drops to the buses overlap the strips 1 um.
52. **The two varicaps' nBuLay 1.0 um apart** (same run, NBL.b 1.5 um). Fix: CV2 1 um further
    up; their wells are joined by a patch of NWell (both on vtune).
53. **Half of each bank switch on floating nets** (first LVS): the a_k bus was drawn only to
    the switch's first strip. Fix: the bus spans all even strips (and the b_k bus all odd
    ones); an extra Via2 at the B resistor's lower end (left over, M3.d) went too.
54. **signoff extracts no cell that holds a varicap** ('Magic can't extract the
    sg13_hv_svaricap', `signoff extract signoff/mirto_core.toml`), and Magic on the whole layout
    sees each varicap as two two-pin devices, so a copy of the schematic without them does not
    match either. Fix: layout/extract_core.py extracts a copy of the GDS without the two
    SVaricap cells against the schematic without the varicaps, and adds the two kit instances
    back (1302.6 fF of wiring; signoff checks it matches and holds over half of Magic's).
55. **The drawn tank is 6x heavier than its estimated wire loads** (`tank`, layout/tank_cap.sp,
    code 8, 3.81 GHz): 952.5 fF across p-n at tt against 864.6 fF on the schematic without
    loads (979.3 / 887.8 at ss_cold, 925.7 / 841.3 at ff_hot); the estimate was 30 fF a side
    (15 fF across p-n). Of the +88 fF, 12 fF are device parameters (the extraction without its
    wiring capacitors: 876.9 fF) and 76 fF wiring: p and n 70.5 / 77.2 fF to vss (the TopMetal1
    spines ~20 fF a side, the pair's interleaved drain and source strips, the buses), 16.4 fF
    p-n. The band switch's interleaved S/D strips put 225 fF between t1 and t2 (Metal1 and
    Metal2 ~100 fF each, 0.25 / 0.31 um apart over 70 fingers), the tail switch's 323 fF between
    ct and d2. Mend: every wide device's Via1/Metal2 on the lower 30% of its fingers only
    (Metal1 full length): wiring 1303 -> 1029 fF, t1-t2 155 fF, p 90.4 / n 96.7 fF in all,
    942.2 fF across p-n at tt (968.7 ss_cold, 915.5 ff_hot). Row tank_c_diff (budget 903 fF,
    the schematic's worst corner plus its estimate) still fails; the sizes stay as signed off.
56. **The extracted core misses the band windows** (`cover` and `swing`, tt, extracted core,
    signoff/mirto.toml with mirto_core's layout). First layout: the low band's trim ends at
    code 0 with 3.7319 GHz, 78 MHz short of f_c = 3.81 GHz (codes 4 / 12: 3.6664 / 3.5451 GHz
    against 3.9118 / 3.7221 on the schematic, tt), so cover fails at every point; the swing
    bench's high band at code 15 runs at 4.284-4.296 GHz, under the 4.3 GHz wrong-band guard.
    After the mend of entry 55: code 0 3.7685 GHz, 41 MHz short (codes 4 / 12: 3.6972 /
    3.5660 GHz, -5.5% / -4.2%). Cause: entry 55. The band switch's t1-t2 coupling is a small
    share: without that one capacitor (a diagnostic copy of the extraction, cover at tt, -20 C,
    1.08 V) code 4 reads 3.7096 GHz (+0.34%). The rest is the p-n load and the off bank
    switches' own strip coupling (a3-b3 33.7 fF, a2-b2 16.8 fF), which raises the bank's off
    capacitance. Not mended here (sizes kept): the fixed caps CFA/CFB (115 fF each, 230 fF
    across p-n) are the place to give back ~0.1 pF across p-n, the amount to be found with the
    cover bench on the extracted core.
57. **signoff sim runs every point of a bench at once** (`signoff sim signoff/mirto.toml swing`
    and `cover` at tt started 11 ngspice runs side by side, over the two-process share). Killed
    by id and rerun with `-j 1`; `signoff run -j 1` for the core's configuration (32 s).
58. **The drawn core's tank re-centred** (entries 55-56). With Magic's netlist as extracted,
    the wiring added ~76 fF across p-n at the low band's centre and cut the bank's step by ~20%
    (the off switches' strip coupling): 1/f^2 = a + b code gave a 11.6% higher a and a 20%
    smaller b than the schematic with its estimated loads (trim runs at tt: codes 4 / 12 at
    3.6972 / 3.5660 GHz, extracted, against 3.8769 / 3.6914). CFA/CFB 8.76 -> 7.16 um put
    f_c back at code 7 at tt (`cover`, tt and ss_cold, both temperatures and supplies:
    3.638-3.939 and 4.651-5.088 GHz, met). That extraction wrote each finger as a device of its
    own (358 MOS for the schematic's 24), and a CI run on it ran at ~10 ms a point beside seven
    others (12 cover runs still in their high band after 17 min): it was stopped. The project's
    extraction now merges parallel fingers back into one device with ng fingers and each net's
    junction areas summed (layout/extract_core.py), as the schematic and the kit's LVS deck
    have them. The model then gave 62 fF less across p-n than with one PSP instance a finger
    (`tank`, tt: 864.5 fF per finger, 802.6 merged with the extracted junctions, 802.2 merged
    with the kit's own junction formula): the per-finger netlist had overstated the tank. Fix:
    CFA/CFB 8.48 um (108 fF each): `tank` 840.3 / 865.6 / 890.8 fF at ff_hot / tt / ss_cold
    (extracted, at most 903).
59. **A mismatch sample's high-band short run stops on the drive guard** (`swing`, tt, sample 5,
    extracted core, CI run of 2026-12-25 on the driver's third attempt, entry 48): bsg - ct
    read 1.1845 then 1.1816 V in the run against 1.1922 V settled with the driver alone, and
    again 10.6 mV off after the driver was settled once more at the centre tap the run found
    (R8 guard: 10 mV). The driver alone settles with ct held still; in the core ct carries the
    2f ripple, which the third attempt's faster pump and smaller filter follow more (its ripple
    2.4-2.9 mV with ct's ripple, entry 48). Samples 1-4 met (481.8-552.0 mV). Not mended in this
    build: row swing_high_mismatch stood in signoff/pending. The ripple was not the cause: entry
    70 (two draws of one sample) and its fix, entry 62.

## CI time

60. **Whole-circuit runs at trtol 1** (start-up deck, tt, code 15, Vtune 0.15 V, extracted core,
    run to 350 ns after en, one ngspice each): ngspice sets trtol to 1 for the whole circuit
    wherever an XSPICE device sits (d_cosim: "Reducing trtol to 1 for xspice 'A' devices"),
    which is why trtol never moved the whole runs' step (entry 49). The runs' points and carrier:
    gear, reltol 5e-4, trtol 1 (the setting of entry 49): 129.7 k points (21.4 k rejected),
    4.4833 GHz; gear 1e-3: 112.9 k, 4.4674; gear 1e-4 with `set xtrtol=7`: 120.9 k, 4.4768;
    trap 5e-4: 108.8 k (7.7 k rejected), 4.4938; trap 1e-3: 100.8 k, 4.4909; trap 2e-3: 81.4 k
    (36 rejected), 4.4871; trap, reltol 2.5e-4, `set xtrtol=8`: 81.4 k (35 rejected), 4.4871
    GHz, 3.2 Newton iterations a point against 3.6. The envelope 340 ns after en read 0.4827-
    0.4879 V and the time to 0.3 V 61.7-62.2 ns in every case. 37.5 k of each run's points lie
    before en (the 8 ps bound over 300 ns). Fix: every whole-circuit run (start-up, hop, osc)
    integrates trapezoidally at reltol 2.5e-4 and trtol 8 (a truncation bound of 2e-3, with the
    Newton tolerance kept tight): the step then sits at the plan's 8 ps bound while oscillating
    (25 points a period at 5 GHz, R18), and a start-up run takes ~212 k points (373 k before,
    `signoff sim startup --corner tt --at temp=27`). `make hop-halving` takes the error at 4 ps,
    reltol 1e-4, trtol 2.
61. **The high band's pushing read the band-switch drive's start, not the circuit** (`push`,
    ss_cold, extracted core, this build's first runs). Short runs started from a driver settled
    at another run's centre tap read bsg - ct 1173.8 / 1183.0 / 1182.8 mV (code 0) and 1188.1 /
    1173.0 / 1183.7 mV (code 15) at 1.08 / 1.2 / 1.32 V, and pushing_high 97.4 MHz/V (47.7 in the
    CI run of commit 65a57f1, whose runs started from the driver settled at 0.53 V). In the
    1.08 V run the drive rose from 1156.2 to 1170.2 mV between the two windows: the envelope and
    frequency guards (0.2 %) let it through, while the high band moves ~0.5 MHz per mV of drive
    (R22), 14 mV being ~7 MHz, or ~60 MHz/V over a 0.12 V step. ct carries 62-75 mV of 2f ripple
    there (125-152 mV peak to peak). Fix: a high-band run whose drive moves more than 1 mV between
    its windows has not settled and runs longer (10, 30, 70 ns). Then (same corner, same
    settling deck as before entry 62): bsg - ct 1180.9 / 1182.5 / 1182.8 mV (code 0), 1189.3 /
    1188.8 / 1188.9 mV (code 15), pushing_high 50.8 MHz/V (code 0) and 37.9 (code 15); tt 29.4 /
    29.0. The push bench took 356 k points at ss_cold against 230 k (reruns).
62. **The driver's settling deck drew other devices than the run** (entry 70, found with
    tb/blocks/bsw_ripple.sp): the kit draws each device's mismatch in the order the netlist
    expands, so the driver alone (bias block, driver, switch) and the driver inside mirto_analog
    were two draws of one sample, tens of mV apart. Fix: the settling deck is the short run's
    own deck, with the tank held still (10 ohm across p-n), ct held by a source and the divider
    load (after xdut) left out: 13.6 k points, as before. `swing` sample 5's high-band run
    (code 15, Vtune 0.15 V, tt, extracted core) then held its drive guard: bsg - ct 1.1600 V
    against its own settled value, 509.1 mV at the divider input.

## Band-switch driver, ct ripple

70. **The R8 guard of a mismatch sample compares two different draws** (entry 59). `swing --samples
    5`, tt, extracted core, this driver (schematic of entry 48): sample 5, code 15 again read 1.1845
    then 1.1816 V against 1.1922 V settled alone. ct's 2f ripple is not the cause: with 65 mV peak
    at 9.8 GHz through 50 ohm on ct (the runs' ct: 84-133 mV peak-to-peak at 8.98-10.75 GHz),
    tb/blocks/bsw_ripple.sp moves the settled bsg - ct by at most +0.36 mV (ss, 85 C, 1.08 V) and
    by under 0.02 mV at tt, ss -20 C, ff -20/85 C, tt -20/85 C and in 5 samples at tt (the ct sense
    is already filtered, RCT/CCT, and RG keeps bi out of bsg's ripple). Cause: the kit draws each
    device's mismatch in the order the netlist expands, from the sample's seed, so the driver in
    vco.bsw_state's deck (bias block, driver, switch) and the driver inside mirto_analog in the run
    are different draws (sample 5: MSR delvto +0.30 / +2.66 mV, M1 -0.71 / -2.86 mV, M2 -2.24 /
    +0.65 mV, settle deck / run deck). The run starts from another circuit's settled state and
    drifts toward its own: that run redone for 80 ns kept MSR at 4.196 uA and x on ctf while
    bi - x fell from 1.186 to 1.164 V, and bsg - ct from 1.192 to 1.161 V, still falling. The
    driver's mismatch spread is +-55 mV (tb/blocks/bsw_ripple.sp, samples 1-5: 1158.6-1267.5 mV),
    so two draws of one sample differ by tens of mV; samples 1-4 met by chance (drive 0.7 to 8.9
    mV off). Settled instead in the run's own deck (same draws: 1 ohm across p-n, ct held at
    0.5385 V, 600 ns), sample 5's driver sits at 1.1606 V, and the short run from that state read
    1.1598 then 1.1611 V (0.8 mV off). Done so for both high-band runs of samples 1-5 (ct held at
    each run's own ct), all ten met every guard of vco.measure, 0.1-1.3 mV off their settled
    drive; sample 5: swing 506.3 mV (code 15) and 568.6 mV (code 0). Not mendable in the driver:
    the settle must draw what the run draws (mirto/vco.py).
71. **A self-cascode on MSR broke the loop bench** (attempt on entry 42). MCR 8u/2u on MSR
    1.145u/2u, both gates on vref_bsw: bsg - ct followed ct at 0.051 V/V instead of 0.26
    (tb/blocks/bsw_ripple.sp, tt: 1207.6 / 1210.2 mV at ct 0.53 / 0.58 V), ripple shift
    unchanged (tt, 0.002 mV); `bswdc` met (supply 0.134 / 0.138 / 0.172 mV at tt / ss_cold / ff_hot, settling
    205 / 225 / 181 ns; 5 samples 0.124-0.132 mV, 190-250 ns). But `bswloop`: ss_cold, 85 C had
    no crossover at the measured pump point (bsg - ct still 1.208 V in the 300-350 ns window, pump
    6.09 uA against 6.8 uA before; likely the cascode's full 4.3 uA while x is still low in the
    ramp, where MSR alone gives a few % less, at a corner whose pump is at its limit, entry 48),
    and at tt, -20 C the AC operating point did not converge (gmin and source stepping failed
    on the block's pump). Reverted. Open: a cascode on MSR needs the pump headroom at ss, 85 C
    first (entries 41, 48).
63. **The settling deck found no operating point at ss with fast R/C** (`swing` at the crossing
    ss_fastrc, high band, code 0, the second settling at ct 0.5708 V): gmin and source stepping
    and the transient operating point failed in the driver's isolation diode (the first
    settling, at 0.53 V, had converged). The whole analog deck's operating point, with the
    pump's ring running, is harder to find than the driver's alone. Fix: the settling deck
    starts from the state of the last settling (.ic on the driver's nodes, bsg moved with ct),
    and a deck whose operating point still fails starts from the driver settled alone at the
    same centre tap (`mirto.vco.alone_state`); that case then settled at bsg - ct 0.967 V.
64. **The driver's benches loaded bsw_rdy lighter than the core does** (read in review):
    tb/bsw_dc.sp, tb/bsw_loop.sp and tb/blocks/bsw_ripple.sp hung 4u/2u gates on the ready
    output, where mirto_core's leg-2 NAND puts MNB and MPB, 12u/0.13u each. Fix: the benches
    load it with 12u/12u. `bswdc` (all corners, 5 samples) and `bswloop` (six points) read the
    same figures as before to the last digit shown (0.199 mV, 224.8 ns, 0.160 mV; 84.6 deg, 0
    rings).

## CI time, second round

72. **Short runs ran again from their start, and the driver settled for 600 ns** (`cover` one
    point, `push`, `swing` both temperatures, `tail`; tt, extracted core, one process each beside
    five others, 2026-12-25). A run found unsettled ran again from t = 0 with a longer settling
    (10, 30, 70 ns), and every settling of the band-switch driver ran 600 ns at a 50 ps bound
    (13.6 k points, ~37 s), though its drive held within 1 mV from ~100 ns when started from a
    settled state and from ~300 ns when started from the operating point. Fix: a short run is
    one paused ngspice run (`mirto.vco.Session`: pipe mode, `stop when time > T`, `resume`) that
    goes on from where it stands to the next settling time; the driver's settling looks from
    150 ns on, every 50 ns, and ends once the drive's mean over 40 ns moves less than 0.3 mV
    from the 40 ns before (600 ns at most), at a 100 ps bound (to 600 ns: 8.8 k points against
    13.6 k, the drive's 40 ns means within 0.02 mV of the 50 ps run's). The same four benches:
    cover 346 to 273 s, push 686 to 474 s, swing 452 to 326 s, tail 250 to 193 s. Figures that
    moved with the driver's starting state (rows already pending): the tail's high-band move at
    tt 0.941 to 1.061 % (the runs last ~20 ns while the tail filter settles with a time constant
    of up to 150 ns, so the mean current carries its start), pushing_high at tt 27.9 to 30.1
    MHz/V (R29).
73. **The start-up run went on for a microsecond after the tank had settled** (`startup`, tt,
    -20 C, extracted core): t90 68.5 ns on the divider input, the run to en + 1.4 us, 212.6 k
    whole-circuit points, 762 s. Fix (architecture, Benches; R25): the run pauses every 25 ns
    from en + 300 ns and ends once every period's peak of the tank, v(p) - v(n), over the last
    300 ns lies within 2 % of the steady tank amplitude of the bench's own settled short run
    (en + 1.4 us at the latest); t90 and the last-100 ns guard are read on the tank. Same
    point: tank t90 56.4 ns, the run ended at en + 425 ns, 97.7 k points, 360 s. 37.5 k of those
    points lie before en (the 8 ps bound over the ramp and the reset); ngspice has no step bound
    that changes within a run, so they stay.
74. **The divider-input swing still rises in the measured windows** (found, not mended): in the
    runs of entry 72 (36 short runs, tt) outp - outn rises 0.4-1.7 % between the two windows of
    a run settled 10 ns, while the tank's envelope holds within 0.2 %: the buffer's AC coupling
    settles slower than the tank. The swing rows read 1-3 % low (the safe side; met by 89 mV or
    more). A guard on the swing would take most swing runs to 30 ns (+80 % of their points);
    left as it is.
75. **A 5 ns first settling, tried and not kept** (the same 36 runs cut at 5 ns + the windows):
    every low-band run failed the envelope guard (0.3-0.4 % between windows); the high-band runs
    passed it, but read the divider input 1.3-1.9 % and the carrier 0.02-0.03 % below the 10 ns
    reading. The first settling stays 10 ns.
76. **Mismatch samples of the swing bench ran the low band too**: only the high band has a
    mismatch row (swing_high_mismatch). A sample (SIGNOFF_SEED set) now runs the high band alone.
77. **A resumed run stopped at its own pause** (the first whole CI run of this round, commit
    d90571e: `push` at tt, high band, code 0, 1.2 V, and at ff_hot, 1.08 V): ngspice halted at
    20.24 ns as asked, then on `resume` gave 'Timestep too small; time = 2.02388e-08, timestep =
    2.7825e-24' at the pause's own time point, and the bench failed (pushing rows unmeasured at
    two corners). Every other of ~330 pauses in that run went on. Reproduced with `signoff sim
    push --corner tt`. Fix: a resume that fails is made again as a fresh run of the same deck,
    paused past the new time (the cost of the earlier reruns from t = 0), and fails the run only
    if that fails too (tests/test_session.py, a resume whose write fails); the same case then
    ran on.

## The model (mirto.model, bench `model`)

78. **A tank block with its common mode held by a source did not limit** (tt, high band, code 8,
    Vtune 0.6 V; p and n driven with sines about a fixed 0.524 V, the short run's centre tap):
    the pair's mean current rose with the drive (7.4 mA at 0.60 V, 8.2 mA at 0.67 V) and its
    large-signal conductance barely moved (-9.02 and -8.97 mS against the coil's 7.93 mS), so the
    amplitude balance extrapolated to 2.3 V. In the oscillator the tail fixes the pair's mean
    current and the centre tap falls as the swing grows. Fix: the block's common mode floats,
    fed with the tail's current (from the tail block) through a 10 pF node; the balance then
    came at 0.698 V (short run 0.669 V) and f at -0.31 % from the short run. The low band with
    the source held had agreed by chance (-0.29 %).
79. **Parameters changed on one line took no effect**: the tank block's points were set with
    `alterparam a=1 alterparam b=2 ...` on one line; ngspice took the first only, and the second
    point ran at the first one's drive (the block's own check caught it: 'the drive's
    fundamental is 0.7166 sin, not 0.8762 sin'). Fix: one alterparam a line.
80. **The slopes' windows ran past the short run's end** (`model`, tt, high band): the paused run
    stops at its deck's .tran end (settle 70 ns + windows), so the second slope window found no
    data ('empty window'). Fix: the model's copy of the deck ends later; a paused run goes only
    as far as asked, so the runs without slopes cost nothing more.
81. **The band-switch drive drifts while the slopes are measured** (tt, high band, code 0; 95 ns
    of one paused run): bsg - ct fell from 1.195 V at 15 ns to 1.185 V at 95 ns, about 1 mV per
    10 ns at first, whatever was stepped, and a 20 nA step into the regulator's reference node
    read as -12 mV, past the run's 10 mV drive guard. At 0.4-0.55 MHz per mV this drift is worth
    more than the tail current's step (110 uA, ~0.2 MHz). Fix: each slope is a step and back, and
    the change's effect is taken against the mean of the windows before and after it (a linear
    drift cancels); the reference step is 25 nA (8 nA moved it -1.5 mV at tt and -0.8 mV at ss_cold, below the 1 mV the bench asks). Not mended: the drive has not
    settled to 1 mV in the 10 ns short runs of the other benches either (the push bench asks
    1 mV between its two windows, which a slow drift passes: design review R29).
82. **The short run's slope to the tail current in the high band is below the step's
    resolution** (tt, code 8: -0.03 MHz/mA for a 110 uA step; the model's tank block gives
    +1.43 MHz/mA, the first cut's notes +3.5 to +14): scaling the model's slopes to the short
    run's ratio at code 8 would have set every high-band tail term to zero. The FM terms use the
    model's slope at each point, raised (never lowered) to the short run's where that is steeper
    at code 8, V 0.6 V: low band x1.33 (-36.8 against -27.7 MHz/mA), high band x1 for both the
    tail and bsg - ct (0.385 against the model's 0.437 MHz/mV).
83. **The model fault ran the whole model three times** (planned cost: the fault reruns its row
    at every corner, ~7 CPU-min a corner). The fault (a slipped label in the driver, swb3 from
    l_sw3) puts the low band 3.6-4.8 % off the model at code 8, and a model that far off can
    estimate nothing else. Fix: the bench stops once a band's model lies more than 3 % from a
    short run, after printing f_err_pct; the rows it leaves are not measured, and so fail. In CI
    the fault's three runs then took about 2.5 min each. The design's own runs agree within
    0.40 % and never come near it.
84. **CI went from 29.7 to 41.8 min** (commit 6c8b7c5, fresh clone, 8 cores): the model (0.65 M
    points, 25 CPU-min in its three runs), the flow (one CPU-minute), and two more faults (the
    model fault's three runs beside buf_tail_tenth's six swing runs: 477 s of faults against
    164 s). The spec's benches gave the same points as before (4.69 M besides the model), but
    took 1959 s against 1566 s. The run of commit 19e964b (the same benches and figures) took
    37.9 min (spec 1740 s, faults 468 s, 230 CPU-min in the spec). Not mended in this build: `ci_time` stays open, with the CPU
    budget of the next issues.

## The logic's flow (flow/, bench `flow`)

85. **por_n as a clock from the start**: the clock-tree builder balanced the flops' reset pins
    against their clock pins and put 14 buffers on the reset net, which undid the release delay of
    the two kit delay cells; recovery failed by -0.135 ns at the slow corner. Fix: por_n is data
    until the tree is built (flow/cts_post.tcl), then a second clock, asynchronous to en, whose
    recovery at the reset pins is checked against the write through the delay cells.
86. **A same-edge check on every por_n path** gave a false -994 ns on flop-to-flop and input paths.
    Fix: the check is limited to por_n to the flops' reset pins (flow/mirto_ctrl.sdc).
87. **The placer removed the two delay cells as buffers** (timing-driven placement): recovery slack
    fell to +0.02 ns and the routed design no longer matched the RTL. Protecting them from the start
    stopped the tree builder ('cannot disconnect term A of dont_touch u_pordly0') and then the
    resizer (RSZ-3006). Fix: placement by wire length only, the cells fixed after the placement's
    repair (flow/keep_delay.tcl), and flow/sta.tcl fails unless both cells are there unchanged.
88. **The platform's own tracks and layer adjustment** routed clean but took 11 + 13 s against
    4 + 6 s: flow/tracks.tcl and flow/fastroute.tcl use the pitches of `signoff help closing`.

## Phase noise: the bias networks inside their loops (design review R23, R24)

89. **Phase noise before any change: attempt 0** (model on the extracted core, CI run of commit
    19e964b, the same figures as the run of 6c8b7c5). Low band at 6.4 MHz: -119.26 dBc/Hz at tt
    (tail current's FM term -119.4, tank -135.8; tail noise 0.21 nA/rtHz), -123.13 at ss_cold,
    -115.27 at ff_hot (Vtune 1.05 V: tank term -119.5 with the varactors' channel noise ahead,
    tail -117.3); limit -122. High band at 2.5 MHz: -90.76 at tt, -88.72 at ss_cold, -92.13 at
    ff_hot; limit -115: bsg - ct's FM term is the whole of it (215-220 nV/rtHz inside the
    regulator's 10-17 MHz loop, 0.35-0.58 MHz/mV), tank -109 to -121, tail -106 to -123
    (0.85 nA/rtHz). Cause: the tail's RC sits inside the replica loop and the band switch's gate
    sits inside the regulator's loop, so each carries its loop's reference noise to the carrier.
90. **The tank's own term at 85 C: the varactors' noise** (found reading the model's block runs of
    the CI run of 19e964b, then on the varactor pair alone: tb decks in the run folder, not kept).
    At ff_hot the tank noise block gives S_i = 10, 18 and 46 pA/rtHz across p-n at Vtune 0.15,
    0.6 and 1.05 V (code 0, low band; 18-58 in the high band), against 8 pA/rtHz at every Vtune
    at tt and 6 at ss_cold; so the tank term alone reads -119.5 dBc/Hz (low, limit -122) and
    -108.9 (high, limit -115) at Vtune 1.05 V. Removing the buffer and its divider load changes
    nothing; the two varactors alone (sg13_hv_svaricap, w 9.74u l 0.8u nx 10, common mode
    0.377 V, Vtune 1.05 V: V_GW = -0.67 V) give 43 pA/rtHz at 4 GHz at 85 C and 2.6 at 27 C, at
    the ff and the tt corner alike, while the real part of their admittance is 68 uS at both
    temperatures (4kTG = 1.2 pA/rtHz). So the kit's varactor model adds at 85 C, in depletion,
    a noise sixteen times that of its own loss (its model card sets stuac = 40, a temperature
    exponent on the accumulation layer's resistance term uac; not traced further). It falls with the gate length: at 85 C and
    Vtune 1.05 V the pair gives 43 pA/rtHz at l = 0.8 um, 21 at 0.5 um and 9.9 at 0.3 um (w 9.74
    um, nx 10 each), so for the same capacitance (about 2.7 times the fingers at 0.3 um) the
    noise is about 16 pA/rtHz, 8.6 dB less. One varactor (nx 10) at tt, common mode 0.40 V,
    4 GHz: l 0.8 um: 186 / 114 fF at Vtune 0.15 / 1.05 V, 29.4 pA/rtHz at 85 C and 1.05 V (1.9 at
    27 C); l 0.5 um: 123 / 78 fF, 14.6 pA; l 0.3 um: 81 / 54 fF, 6.8 pA. For the same capacitance
    at 0.15 V, 0.5 um takes 1.5 times the fingers (noise -4.3 dB, tuning span -6 %) and 0.3 um
    2.3 times (-9.1 dB, span -14 %). Not mended here: the model takes the kit's .noise
    as it is. The circuit's ways out, both changes of the drawn core: shorter varactors (more
    fingers, a smaller tuning ratio to check against the coverage rows), or a varactor that is
    not held in deep depletion at the top of Vtune (gates AC-coupled and biased apart from the
    tank's common mode). Until then the phase-noise rows stay pending at ff_hot with this term
    named.
91. **The drive offset made inside a paused run stopped it** (bench `model`, tt, high band,
    code 8): after the tail's two windows, the gate offset's first window (+5 mV) ran, and the
    resume for the second (-5 mV) stopped at once with 'Timestep too small', whatever the
    offset was made of (a series voltage source, an ideal controlled source, a current source
    across 10 ohm; with or without a 1 ns RC on the step), and also when the second change was
    left out, and again in Session's fresh run (which replays the changes at the same times)
    and when that fresh run made its changes 0.1 ns later. Not understood. Fix: the two offsets
    are two short runs of their own, each with its offset from the start
    (mirto.bench_model.offset_run), ~50 CPU-s more a corner.
92. **Band switch's gate filter, attempt 1: a plain series R and a capacitor to ct** (block runs of
    mirto_bsw_drv with the bswdc load, schematic, outside signoff). The switch's gate leaks:
    25 nA at tt, 141 nA at ff, 85 C and 4.7 nA at ss, -20 C (700u/0.13u at V_GS 1.2 V; exactly
    4:1 against a 175u copy), and .noise carries that leakage's shot noise: into the gate's own
    1.1 pF it alone gives more than 5 nV/rtHz at 2.5 MHz at ff_hot, so bsg needs ~4 pF to ct in
    all. A corner <= 30 kHz on ~4 pF needs ~1.4 Mohm, whose leakage drop is 10 mV (ss_cold),
    35 mV (tt) and 93 mV (ff_hot), and appears over the RC's ~7 us after the bypass opens; a
    smaller R with a larger capacitor cannot be charged by the pump (25-80 uA) within the
    300 ns start-up budget. Not landed.
93. **Band switch's gate filter, attempt 2: the leakage cancelled by a replica** (block runs as
    in 92): R_F rhigh 0.5u x 412u (1.43 Mohm at tt) into bsg, MIM 2.9 pF from bsg to ct (corner
    22.5 kHz at tt, 18.7 kHz at ss_cold); a half-size copy of the switch (350u/0.13u, gate at
    bi) leaks through the ct sense resistor, made 2 R_F, so that the regulator's target rises by
    the drop that R_F takes (tt: 36 and 35 mV; bsg - ct moves +3 mV after the bypass opens);
    an hv PMOS bypass across R_F and a transmission gate across the ct sense, opened by a
    one-shot from bsw_rdy; a pump tripler (spare shunt current 79 / 43 / 110 uA at tt /
    ss_cold / ff_hot) and a reference sink of twice the area. Settling 286 ns (tt), 233 ns
    (ff_hot) but 368 ns at ss_cold against 300: bi overshoots ~250 mV once it reaches its target,
    the amplifier leaving its clamp 60-75 ns late. Noise at 2.5 MHz estimated 3.4 nV/rtHz at tt
    and 4.8-5.8 at ff_hot (no .noise of the whole regulator run). Not landed: it would break
    bsw_drive_settle, met today. Left: a clamp of the regulator's gate node just above the
    shunt's threshold (or a pump slowed near its target), the ff_hot corner, the schematic and
    its benches (headroom, rails, noise rows), the regulator copy of tb/bsw_loop.sp. The same
    filter, replica and bypass on today's pump and reference (no tripler): bsw_rdy at 332 ns and
    settling 558 ns at ss_cold, 303 ns at ff_hot, 336 ns at tt (the drive's own run, 1.5 us):
    the ~4 pF that the gate needs against its leakage's shot noise takes ~7 pC, which today's pump
    (~20 uA to spare at ss_cold) cannot bring in 300 ns. So the filter and the pump (R27) come
    together, with the regulator's overshoot mended; open for the next build. Two tries at that
    overshoot on attempt 2's block (ss_cold, 1.2 us runs): the regulator's gate node g pulled
    down four times harder (MQL 8u/2u) settled in 447 ns, its Miller capacitor halved in 504 ns,
    both worse than 368 ns; at ss_cold g sits at 0.39 V once regulated, so after bi passes its
    target it slews ~0.7 V down from VDD before the shunt takes the pump's current. Left: g held
    near its working point while the bypass is on, or a pump slowed as bi nears its target.

## The tail's gate filter outside the replica loop (design review R24)

94. **The tail noise before the change** (tailloop's new .noise of the core's supply current,
    run on the build before it, bias block, core and coil at their DC point, code 8): low band
    0.207 / 0.192 / 0.215 nA/rtHz at 6.4 MHz (tt / ss_cold / ff_hot), high band 0.829 / 0.722 /
    0.868 at 2.5 MHz, against 0.03 and 0.1. The tail's own channel noise (its gate held by a
    noiseless source): 0.022-0.024 (low) and 0.047-0.054 (high): most of the low band's budget.
    Cause: RF (1 kohm), CF inside the loop (unity gain 23-26 MHz). Fix: the loop holds vreg; vtg
    takes vreg through RF (rhigh 1.2 Mohm) and CF (5 pF) to VDD; after: 0.022-0.024 and
    0.054-0.078 nA/rtHz.
95. **The bypass switch too weak at ss_cold** (first cut, 2u/4u transmission gate): at 1.08 V,
    -20 C neither device is well on while vtg slews through mid-rail, the NMOS ran saturated at
    ~85 uA and vtg trailed vreg by ~20 ns: start settle 143 ns (limit 150). Fix: 16u/16u, 84-97
    ns at the three corners; it leaves ~0.5 mV on vtg as it opens (+0.2% of the tail, undone
    over RF's time constant).
96. **The tail gates' leakage across RF** (long start-up runs, 12 us): the core's tail gates leak
    1.3-4.5 nA (ss_cold to ff_hot) into vtg, 1.5-5.4 mV across RF, 0.8-2.7% of the tail, which
    crept in with RF's time constant after each opening of the bypass: a start settled within 1%
    at 90 ns was 1.5% off 10 us later. Fix: the replicas' gates (vrep) take vtg at DC through RR
    (2.4 Mohm) and vreg at the loop's frequencies through CR (0.5 pF); the drop is left to the
    loop's gain: within 0.5% over 12 us at ff_hot. RR = RF/2 (first try) added its noise current
    to vtg: 0.096 nA/rtHz (high, ff_hot); RR = 2 RF: 0.078.
97. **CR kept the start-up's charge** (RR, CR without a bypass of their own): at enable vrep
    followed vreg through CR only in part, the loop settled with 38 mV across CR, and the tail ran
    18% high, bleeding off over RR's microseconds. Fix: MRN/MRP across RR, closed with the
    bypass; at 1u they let vrep trail (4.6% start overshoot), at 4u 0.1-0.4%.
98. **A one-shot that remembers** (first cut: hin and tail_on each delayed by an RC, XNOR against
    the delayed copy): the bypass time after a band change depended on the one before (312 ns up,
    156 ns for the change back 700 ns later, the RC not yet settled). Fix: one timing node (RT,
    CT) held empty while off and emptied by a 2 ns pulse at each change of hi_eff: 268-272 ns at
    tt for start, up and down alike (215-346 ns over the corners).
99. **The tank oscillating in the tail bench's transients** (hop run, ff_hot): the core started
    from its balanced point, its 4.9 GHz beat against the 200 ps step and the current never
    settled in its window. Fix: 20 ohm across p-n in the start and hop decks (the pair's -2/gm is
    ~-60 ohm); the AC and noise runs are unchanged.
100. **The tail's move with VDD, worse: open** (tail bench, after the change; before in
    parentheses, CI record of 6c8b7c5): high band 1.044% at tt (0.99), 1.458% at ss_cold (1.362),
    1.003% at ff_hot (0.889); low band 0.061 / 0.162 / 0.363% (0.024 / 0.238 / 0.313). Two causes
    seen: the leakage drop across RF left to the loop's DC gain, which falls at 1.08 V (13 against
    19): +0.04% in a DC sweep, growing with RF; and, oscillating, the old loop moved vtg by -0.18 /
    -0.17 / -0.05 mV at 1.08 / 1.2 / 1.32 V (ff_hot) as its replicas, then on vtg, saw the core's
    ripple there, which the new replicas on vrep do not (vreg moves < 0.07 mV). Not mended: the
    row is pending for the loop's gain at 1.08 V (entries 22-27).

## The hops' bank-switch stress (design review R26; bench hopstress, tb/hop_stress.sp)

101. **The hop's stress read at one corner, as a node voltage.** The hop row takes the largest
    bank-switch node voltage at tt alone (1.590 V), and R26 carried that excursion to ff, -20 C,
    1.32 V (~1.71 V, estimate). A node is not the oxide's stress: a switch turning on lifts its
    own S/D through its gate capacitance as its gate rises (a draft of the deck, ff, -20 C, code
    0 -> 14 in the low band: a3 at 1.745 V while no V(a_k) - V(sw_k) of the run passed 1.611 V).
    Measured as V_DG over both hops of mirto_analog (low code 0, high code 1, Vtune 1.05 V, the
    code 40 ns ahead of the band): ff_hot 1.5996 / 1.5758 V at -20 / 85 C, tt 1.4982 / 1.4750,
    ss_cold 1.3930 / 1.3820, crossings ss_fastrc 1.386 and ff_slowrc 1.588. At ff, -20 C the
    largest is the low band at code 0 (1.597 V) plus 2 mV as the band switch starts to move; the
    leg-2 entry after the tank's collapse (R21) gave 1.609 V with high code 0 before the bias
    block's filter bypass at band changes, 1.592 V since (tail peak 13.4 -> 12.0 mA: d2's charge
    lifts ct 0.12 V for ~2 ns while the tank regrows). The drivers dip 20-29 mV below 0 V just
    before a code bit rises: at the worst of 12 carrier phases that adds 22 mV (1.6175 V, ff,
    -20 C, all bits rising at low code 0). The code's lead changes nothing here (lead 0, as the
    logic does today: 1.6050 V against 1.6050 V), so the drivers stay as they are. Fix: row
    hop_stress_vdg (V_DG over both hops), met; CI runs it at ff_hot, -20 C, the worst (the
    figures above at the other corners and crossings are from runs outside CI, signoff sim).

## CI time

102. **The trim made once per corner, but not in CI** (whole CI run of 7286883): every one of the
    cover bench's twelve points trimmed both bands again (1.20 M points, 75.6 CPU-min), because
    the trim's cache key hashed the run's header, whose first line is signoff's comment naming the
    point ('* tt temp=-20 vdd=1.08'), so no two points shared a key; the bench's own tests had
    used one header. Fix: the key leaves the header's comment lines out (mirto.bench_cover,
    tests/test_cover_trim_once.py); at tt the four points then made one trim (215 k points
    against 355 k).
103. **CI took 55.1 min** (commit 7286883, fresh clone, 8 cores): spec 2268 s, faults 970 s, 301
    CPU-min in the spec's runs for 5.20 M points, about a third more a point than the run of
    19e964b (230 CPU-min for 5.34 M points) on this machine, and the cover bench's trims above.
    With the trim key mended (commit f6ea62d): 50.8 min, cover 0.67 M points, the spec 4.61 M
    points and 284 CPU-min by run times (the cover points' waits on their corner's trim count
    there). Not mended: `ci_time` stays open.

## The push bench's drive guard (design review R29)

104. **The push bench read code 0 at 1.08 V before the band-switch drive settled** (high band;
    records of the CI runs of 19e964b and f6ea62d). bsg - ct at 1.08 V stood 7.7 mV (tt) and
    1.5 mV (ss_cold) above its 1.2 V value in the same corner's runs (7.9 / 2.1 mV for 19e964b),
    where the driver alone moves 0.2 mV at most (bswdc). Cause: the 1.08 V run starts the driver
    from a settling with ct held at 0.53 V, while the oscillating core puts ct near 0.517 V (tt),
    so bsg - ct starts 15-20 mV high and relaxes over ~100 ns; the guard (under 1 mV between two
    windows ~5 ns apart, within 10 mV of the driver's settled value) passes a pair of windows
    near the relaxation's turning point. The later supplies start from the centre tap that this
    run found; in f6ea62d's record only code 0 at 1.08 V is off. At 0.457 MHz per mV (tt, model
    bench) 7.7 mV is ~3.5 MHz, ~29 MHz/V off the lower 0.12 V step: code 0's 29.6 (tt) and 37.8
    MHz/V (ss_cold) read low. Fix, in the documents: the datasheet's generator marks each high-band
    step whose 1.08 V drive stands more than 1 mV above its 1.2 V value (scripts/datasheet.py,
    push_unsettled), and the README and pending say so. Not mended: the guard (R29 open).
105. **The high band's coverage depends on which point of a corner made the trim** (CI runs of
    f6ea62d and 589418c, same circuit, same trim codes). In f6ea62d the 85 C points at 1.08 V
    (ss_cold) and 1.32 V (tt) made their corner's high-band trim; in 589418c the 1.32 V
    (ss_cold) and 1.08 V (tt) points did. The four points whose role swapped moved by 1.2-5.6
    MHz (ss_cold, 85 C, 1.08 V: top 5.07389 -> 5.06833 GHz); the -20 C points, which read the
    trim in both runs, and every other bench's figure stayed the same. Cause: a short run starts
    the band-switch driver from the centre tap of the last high-band run in its process
    (mirto.vco, 0.53 V before any), so the point that trims starts its own runs from the trim's
    1.2 V, 27 C state, and the drive guard passes runs before they have settled (entry 104,
    R29). Every figure met with margin (top >= 5.063 GHz against 4.967). Not mended: the fix is
    R29's (a start that does not depend on the process's history); pending `cover_start_state`.
