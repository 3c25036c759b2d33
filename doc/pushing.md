# Pushing shares

Which mechanism moves the carrier with VDD. Push bench conditions (`mirto_analog`, codes 0
and 15, Vtune 0.6 V, both bands, VDD 1.08 / 1.2 / 1.32 V), measured by `mirto/push_shares.py`
(`make push-shares CORNER=...`; a diagnostic, not a CI bench). Each share holds one mechanism
at its 1.2 V value with an ideal source in a diagnostic copy of the netlist and reruns 1.08 and
1.32 V; the share is the design's slope (f(1.32) - f(1.08)) / 0.24 V less the held copy's. The
shares need not add up: the mechanisms interact (amplitude moves every one of them a little).

| mechanism | held how |
|---|---|
| tail | MT1 and MT2 replaced by dc currents at their 1.2 V means (MT2 in the high band only): holds the tail current, hence the amplitude and Vct |
| bank_sd | the bank switches' S/D bias (far end of each rppd, swb) from 1.2 V or 0 V sources |
| bank_gate | the bank switches' gates (sw) likewise; code 15 only (at code 0 they sit at 0 V) |
| bsg_ct | the band switch's gate (and the leg-2 NAND's bsg input) at ct + its 1.2 V bsg - ct |
| buf | the buffer's gate bias (gate resistors' far end) and its tail gate vbn at their 1.2 V values |

## The design before the replica-regulated tail (commit 769414f)

Slopes in MHz/V over 1.08-1.32 V (the push bench's row is the worse of the two 0.12 V steps,
so it reads a little higher). Tail current and tank amplitude at 1.08 / 1.32 V in brackets.

### tt (27 C)

| band, code | design | tail | bank_sd | bank_gate | bsg_ct | buf |
|---|---|---|---|---|---|---|
| low, 0 | -55.1 (2.71/2.90 mA; 853/885 mV) | -63.0 | +14.6 | - | - | -8.9 |
| low, 15 | -50.8 (2.71/2.91 mA; 786/820 mV) | -39.6 | +0.0 | -3.7 | - | -8.3 |
| high, 0 | +38.4 (7.22/7.87 mA; 696/757 mV) | -9.4 | +21.9 | - | +38.3 | -18.6 |
| high, 15 | +67.9 (7.18/7.85 mA; 578/646 mV) | +32.8 | -0.0 | +1.2 | +46.5 | -18.0 |

bsg - ct rose 1186.9 / 1198.0 / 1207.4 mV (high, code 0) and 1181.8 / 1194.6 / 1204.9 mV
(code 15): +20.5 and +23.1 mV over the range. The buffer's gate bias vbb was 0.58 VDD
(618 / 688 / 758 mV).

### ss_cold (-20 C)

| band, code | design | tail | bank_sd | bank_gate | bsg_ct | buf |
|---|---|---|---|---|---|---|
| low, 0 | -49.5 (2.61/2.83 mA; 890/927 mV) | -55.8 | +14.7 | - | - | -9.7 |
| low, 15 | -40.7 (2.62/2.84 mA; 804/847 mV) | -27.6 | +0.0 | -4.0 | - | (a) |
| high, 0 | +84.7 (6.86/7.61 mA; 674/755 mV) | +42.4 | +21.8 | - | +31.3 | -22.6 |
| high, 15 | (b) | | | | | |

(a) the copy with the buffer's bias held found no operating point at 1.08 V (gmin and source
stepping failed; the run started from a transient operating point without the tank's .ic and
did not oscillate). (b) the design's own run did not settle: the tank envelope still moved 0.3%
after 30 ns (0.5231 then 0.5248 V), following bsg - ct, which was still settling.
bsg - ct rose 1177.2 / 1180.7 / 1191.1 mV (high, code 0): +13.9 mV.

### What the table says

- The tail was the low band's whole problem (-56 to -63 MHz/V at code 0): its mirror input's
  V_DS and channel-length modulation moved the tail 7-10% over the range. Held, the low band
  leaves +6 to +8 MHz/V at code 0 (bank junctions +15, buffer -9 to -10) and -11 to -13 MHz/V
  at code 15 (buffer -8, bank gates -4).
- In the high band the tail's share was -9 (code 0) and +33 MHz/V (code 15) at tt and +42 at
  ss_cold code 0: it had partly cancelled the band-switch drive's share (+31 to +46 MHz/V) and
  the bank junctions' (+22 at code 0).
- The buffer's 0.58 VDD gate bias cost -8 to -10 MHz/V in the low band and -18 to -23 in the
  high band (its input capacitance follows its bias), against a 2 MHz/V budget.
- The bank junctions at VDD give +15 (low) and +22 MHz/V (high) at code 0, at tt and ss_cold
  alike: more than the plan's 11-13 MHz/V, and at code 15 nothing (every switch on, its S/D at 0).

## With the replica-regulated tail and the buffer's VDD-free gate bias (tt)

Same script on the present schematics (MT1 250u, bias of `xschem/mirto_bias.sch`, buffer of
`xschem/mirto_buf.sch`), tt; shares of the tail, band-switch drive and buffer only.

| band, code | design | tail | bsg_ct | buf |
|---|---|---|---|---|
| low, 0 | +14.7 (2.651/2.654 mA; 843/843 mV) | -1.1 | - | -1.0 |
| low, 15 | -3.1 (2.655/2.656 mA; 775/778 mV) | +0.4 | - | -1.0 |
| high, 0 | +79.6 (7.63/7.79 mA; 729/751 mV) | +16.0 | +38.6 | -2.1 |
| high, 15 | +74.9 (7.61/7.79 mA; 614/640 mV) | +24.4 | +46.7 | -2.0 |

278 k points, ~16 min on one core.

- Low band: the tail current holds to 0.05-0.09% and the amplitude to 0.3 mV; what is left is
  the bank junctions (+15 MHz/V at code 0, as before) and -1 MHz/V of buffer.
- The buffer's gate bias vbb now moves 699-716 mV over the range (16 mV, against 140 mV at
  0.58 VDD): its share is -1.0 (low) and -2.0 to -2.1 MHz/V (high): at the 2 MHz/V budget in the high band.
- High band: the tail still moves 2.1-2.3% (+16 to +24 MHz/V), all of it in leg 2: the leg-2
  switch MSW (gate at 0 V, source ~0.73 V) drops ~0.2 V and leaves MT2 0.29-0.36 V of V_DS at
  1.08 V (with MSW shorted in a copy, the high band's tail moves 0.55%, `tail` bench move, tt).
  The band-switch drive's share is +39 (code 0) and +47 MHz/V (code 15): bsg - ct still rises
  21.9 and 23.5 mV over the range. The bank junctions' +22 MHz/V (code 0) come on top.

## The push bench on the present schematics

Row figures (the worse 0.12 V step, codes 0 and 15), MHz/V; `signoff sim ... push` unless
marked (s): the same runs by `mirto/push_shares.py ... none`, which reruns an unsettled run with
a 30 ns settle (the bench stops at it). The two read the same run within ~2 MHz/V
(ss_cold, low code 0: 17.5 by the bench, 20.1 (s)).

| corner | low, code 0 | low, code 15 | high, code 0 | high, code 15 |
|---|---|---|---|---|
| tt | 15.1 | 3.8 | 89.2 | 89.8 |
| ss_cold | 17.5 | 3.0 | 161.7 (s) | unsettled (b) |
| ff_hot | 11.4 | 7.2 (s) | 73.1 (s) | 114.5 (s) |

(b) bsg - ct still moving after 30 ns. At ss_cold, high band, code 0, bsg - ct read 1177.1 /
1169.1 / 1191.0 mV at 1.08 / 1.2 / 1.32 V: the drive, not the tail (7.56 / 7.75 / 7.81 mA), makes
the 162 MHz/V step. The low band meets 25 MHz/V at every corner; the high band waits for the
band-switch drive (its share +31 to +47 MHz/V and unsettled runs), leg 2's switch MSW (+16 to
+24 MHz/V through MT2) and the bank junctions (+22 MHz/V at code 0).
