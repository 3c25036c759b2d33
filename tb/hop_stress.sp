* hop_stress: drain-to-gate stress of the bank switches over both band hops (mirto_analog)
*
* Design review R26: the hop's stress judged where it is worst (ff, 1.32 V, -20 C and the other
* corners and temperatures of row hop_stress_vdg), on the analog top with its drivers, the
* control word set at the driver inputs by PWL sources through 1 kohm with 100 ps edges (no
* logic), in the order of R26's fix: the code changes LEAD = 40 ns before tail_hi and bsw_on in
* each hop. 40 ns is ~6 time constants of a bank node pulled to VDD through its rppd (a3 of an
* MSB switch turned off: ~5 ns at ff, -20 C), and ~6 of the tail loop (~23 MHz): the code's own
* transient (the bank nodes' recharge, the amplitude's new level) is over before the band
* switch starts to move; the band switch then enters its lossy region ~15-20 ns after bsw_on
* and leg 2 only at bsw_rdy, 35 ns or more after it. (The logic today changes code and band
* together: this deck with LEAD = 0 read the same figure at ff, -20 C, 1.6050 V against
* 1.6050 V with low code 1 and high code 0: the code's transient is over before the band's
* begins either way.)
* Codes: low band 0 (every bank switch off: its S/D at VDD, its gate at 0 V; the highest
* frequency in the band and so the largest swing), high band 1 (three switches off, the MSB's,
* whose node takes the largest share of the swing, among them; the LSB's differs so that the
* code does change in each hop). Vtune 1.05 V (top of the tuning range: the largest swing, as
* the swing bench's worst run).
*   0 ns     .ic kick on the tank in the low band (code 0, tail leg 1); settled by 20 ns
*   40 ns    code 0 -> 1 (sw0 rises, swb0 falls)
*   80 ns    tail_hi, bsw_on rise: hop up. bsg rises, the band switch crosses its lossy
*            region (the tank collapses, R21), leg 2 enters at bsw_rdy (35 ns later at ff,
*            -20 C; 133 ns at ss, 85 C, the slowest) and the high band's envelope overshoots
*            and settles (within 1% by 210 ns after the hop at ss, -20 C): the hop's bump
*   320 ns   code 1 -> 0
*   360 ns   tail_hi, bsw_on fall: hop down (leg 2 off at once, bsg falls in ~2 ns)
*   440 ns   end: the low band has regrown (within 1% ~40 ns after the hop at ss, 85 C)
* ibias 50 uA || 1 Mohm || 1 pF; vtune through 10 kohm with 1 pF; outputs load cml_div2 on a
* supply of its own. Trapezoidal, reltol 2.5e-4 and trtol 8 as the whole-circuit runs
* (mirto/whole.py: gear's damping would lower the amplitude), step bound 8 ps: 25 points a
* period at 5 GHz (30 in the low band at 4.14 GHz, 23 in the high band at 5.4 GHz at ff,
* -20 C, code 1, Vtune 1.05 V). 55-59 k points a run, 185-225 CPU-s (3.4-3.8 ms a point).
* Step halving (ff, -20 C; 4 ps, reltol 1e-4, trtol 2; 127 k points): vdg_max_v 1.5973 V
* against 1.5996 V, rdy_ns 35.11 against 35.11.
* Prints (after TK = 20 ns, once the kick has settled):
*   vdg_max_v      largest V(a_k) - V(sw_k) or V(b_k) - V(sw_k), k = 0..3, over the run: the
*                  drain-to-gate voltage of an off switch (an on switch's is negative). Its
*                  gate is the driver's output, so the buffer's own dip below 0 V just before
*                  a rising edge counts (20-29 mV; all four bits rising at 12 phases of the low
*                  band's carrier at code 0, ff, -20 C: up to +22 mV over the static figure,
*                  1.6175 V, where it meets a node's peak); the node's rise through the gate's
*                  capacitance as that gate rises does not (the gate is above it).
*   vdg_max_ns, vdg_max_bit, vdg_max_side   where (side 0 = a_k on p, 1 = b_k on n)
*   vdg_low_v      the same before the first code edge (the low band's static stress)
*   vdg_up_v       from the first code edge to the second (hop up, its bump, the high band)
*   vdg_dn_v       from the second code edge to the end (hop down)
*   rdy_ns         bsw_rdy (leg 2 on) after the hop up
*   env_min_mv_up, env_min_mv_dn   least envelope of outp - outn after each hop (the least,
*                  over blocks of the longest period 1/3.4 GHz, of the block's peak), to the
*                  next code edge and to the end
*   points         time points
* The peaks are read on the time points: at 25 points a period a sampled peak lies up to
* 1 - cos(180/25 deg) = 0.8% of the node's swing (~3 mV) under the true one, and the one
* rising edge of the run meets the carrier at one phase only.
* Error lines (a failed run): a measure that fails, a run cut short, bsw_rdy not risen, or the
* tank's envelope still moving by more than 1% between the last two 10 ns windows before each
* code edge or the end (the run must then be made longer).
* A bench of signoff/mirto.toml (hopstress); signoff supplies models, corner, vdd and cells.

.include ../spice/mirto_analog.spice
.include cml_div2.spice
.param e=100p lead=40n tup=80n tdn=360n tend=440n lo0=0 hi0=1

vdd vdd 0 {vdd}
iib 0 ibias dc 50u
rib ibias 0 1meg
cib ibias 0 1p
vvt vts 0 dc 1.05
rvt vts vtune 10k
cvt vtune 0 1p

* control word: tail_on held; tail_hi, bsw_on the band; bit 0 the code's only change
vton tons 0 dc {vdd}
rton tons l_tail_on 1k
vthi this 0 pwl(0 0 {tup} 0 {tup+e} {vdd} {tdn} {vdd} {tdn+e} 0)
rthi this l_tail_hi 1k
vbon bons 0 pwl(0 0 {tup} 0 {tup+e} {vdd} {tdn} {vdd} {tdn+e} 0)
rbon bons l_bsw_on 1k
vsw0 sw0s 0 pwl(0 {vdd*lo0} {tup-lead} {vdd*lo0} {tup-lead+e} {vdd*hi0} {tdn-lead} {vdd*hi0}
+ {tdn-lead+e} {vdd*lo0})
rsw0 sw0s l_sw0 1k
vswb0 swb0s 0 pwl(0 {vdd*(1-lo0)} {tup-lead} {vdd*(1-lo0)} {tup-lead+e} {vdd*(1-hi0)} {tdn-lead}
+ {vdd*(1-hi0)} {tdn-lead+e} {vdd*(1-lo0)})
rswb0 swb0s l_swb0 1k
* bits 3..1 are 0 in both codes: switches off
vlo los 0 dc 0
rsw3 los l_sw3 1k
rsw2 los l_sw2 1k
rsw1 los l_sw1 1k
vhi his 0 dc {vdd}
rswb3 his l_swb3 1k
rswb2 his l_swb2 1k
rswb1 his l_swb1 1k

xdut vdd 0 ibias vtune outp outn l_sw3 l_sw2 l_sw1 l_sw0 l_swb3 l_swb2 l_swb1 l_swb0 l_tail_on
+ l_tail_hi l_bsw_on mirto_analog
* the divider load has a supply of its own and its own bench current
vddl vddl 0 dc {vdd}
iibd vddl ibd dc 100u
ribd ibd 0 1meg
cibd ibd 0 1p
xdiv vddl 0 ibd outp outn cml_div2

.ic v(xdut.p)=0.75 v(xdut.n)=0.35 v(xdut.bsg)=0
.option method=trap reltol=2.5e-4 trtol=8
.tran 8p {tend} 0 8p
.control
save time v(xdut.p) v(xdut.n) v(outp) v(outn) v(xdut.bsw_rdy) v(l_bsw_on) v(l_sw0)
+ v(xdut.xcore.a0) v(xdut.xcore.a1) v(xdut.xcore.a2) v(xdut.xcore.a3)
+ v(xdut.xcore.b0) v(xdut.xcore.b1) v(xdut.xcore.b2) v(xdut.xcore.b3)
+ v(xdut.sw0) v(xdut.sw1) v(xdut.sw2) v(xdut.sw3)
* the varactors' well diodes: linear temperature update (doc/failures.md 8)
altermod @xdut.xcore.xcv1:dsubw[tlevc]=1
altermod @xdut.xcore.xcv2:dsubw[tlevc]=1
run
let tk = 20n
let npts = length(time)
let tend = time[npts-1]
* the edges, read from the sources' own nodes (one timing, in .param)
let tup = -1
let tdn = -1
let tcu = -1
let tcd = -1
meas tran tup when v(l_bsw_on)=0.5 rise=1 > /dev/null
meas tran tdn when v(l_bsw_on)=0.5 fall=1 > /dev/null
meas tran tcu when v(l_sw0)=0.5 cross=1 > /dev/null
meas tran tcd when v(l_sw0)=0.5 cross=2 > /dev/null
if tup < 0 or tdn < 0 or tcu < 0 or tcd < 0
  echo "Error: a control edge was not found"
  quit 1
end
let bad = 0
* a run cut short (the low band's regrowth needs the 80 ns after the hop down)
if tend < tdn + 79.9n
  echo "Error: the run ended early, at $&tend s"
  let bad = 1
end
* leg 2 enters at bsw_rdy
let trdy = -1
meas tran trdy when v(xdut.bsw_rdy)=0.5 rise=1 from=$&tup > /dev/null
if trdy < 0
  echo "Error: bsw_rdy did not rise after the hop up"
  let bad = 1
end
let rdy_ns = (trdy - tup)*1e9
* settled before each code edge and at the end: the tank's peak in the last two 10 ns windows
let vt = abs(v(xdut.p) - v(xdut.n))
let ends = vector(3)
let ends[0] = tcu
let ends[1] = tcd
let ends[2] = tend
foreach j 0 1 2
  let t2 = ends[$j]
  let t1 = t2 - 10n
  let t0 = t2 - 20n
  let e1 = -1
  let e2 = -1
  meas tran e1 max vt from=$&t0 to=$&t1 > /dev/null
  meas tran e2 max vt from=$&t1 to=$&t2 > /dev/null
  if e1 < 0 or e2 < 0
    echo "Error: no envelope before edge $j"
    let bad = 1
  else
    if abs(e2 - e1) > 0.01*e2
      echo "Error: envelope still moving before edge $j ($&e1 then $&e2 V): run longer"
      let bad = 1
    end
  end
end
* drain-to-gate voltage of each bank switch node against that switch's gate
let segs = vector(4)
let segs[0] = tk
let segs[1] = tcu
let segs[2] = tcd
let segs[3] = tend
let seg = vector(3)
let seg[0] = -10
let seg[1] = -10
let seg[2] = -10
let vdg_max_v = -10
let vdg_max_ns = -1
let vdg_max_bit = -1
let vdg_max_side = -1
let w = time ge tk
foreach k 0 1 2 3
  let side = 0
  foreach s a b
    let d = v(xdut.xcore.$s$k) - v(xdut.sw$k)
    let dm = d*w - 10*(1 - w)
    let pk = vecmax(dm)
    if pk > vdg_max_v
      let vdg_max_v = pk
      let vdg_max_ns = vecmax(time*(dm ge pk))*1e9
      let vdg_max_bit = $k
      let vdg_max_side = side
    end
    foreach j 0 1 2
      let ta = segs[$j]
      let tb = segs[$j+1]
      let m = -10
      meas tran m max d from=$&ta to=$&tb > /dev/null
      if m = -10
        echo "Error: no V_DG in segment $j"
        let bad = 1
      end
      if m > seg[$j]
        let seg[$j] = m
      end
    end
    let side = side + 1
  end
end
let vdg_low_v = seg[0]
let vdg_up_v = seg[1]
let vdg_dn_v = seg[2]
* least envelope at the divider input after each hop, over blocks of the longest period
let vo = abs(v(outp) - v(outn))
let per = 1/3.4e9
let hop = vector(2)
let hop[0] = tup
let hop[1] = tdn
let stop = vector(2)
let stop[0] = tcd
let stop[1] = tend
let emin = vector(2)
foreach j 0 1
  let emin[$j] = 10
  let ta = hop[$j]
  let tz = stop[$j]
  while ta + per <= tz
    let tb = ta + per
    let bm = -1
    meas tran bm max vo from=$&ta to=$&tb > /dev/null
    if bm < 0
      echo "Error: envelope block at $&ta not measured"
      let bad = 1
      break
    end
    if bm < emin[$j]
      let emin[$j] = bm
    end
    let ta = tb
  end
end
let env_min_mv_up = emin[0]*1000
let env_min_mv_dn = emin[1]*1000
echo "vdg_max_v = $&vdg_max_v"
echo "vdg_max_ns = $&vdg_max_ns"
echo "vdg_max_bit = $&vdg_max_bit"
echo "vdg_max_side = $&vdg_max_side"
echo "vdg_low_v = $&vdg_low_v"
echo "vdg_up_v = $&vdg_up_v"
echo "vdg_dn_v = $&vdg_dn_v"
echo "rdy_ns = $&rdy_ns"
echo "env_min_mv_up = $&env_min_mv_up"
echo "env_min_mv_dn = $&env_min_mv_dn"
echo "points = $&npts"
if bad > 0
  quit 1
end
.endc
.end
