* bsw_loop: stability of the shunt regulator in mirto_bsw_drv (bsg - ct loop)
*
* 1. Load step, on the block's own netlist: bsw_on rises at 20 ns, ct is a clean 0.6 V through
*    50 ohm (no 9.8 GHz ripple, which would hide the ringing), and 20 uA is pushed into bsg at
*    350 ns (1 ns edge). The loop holds bi; bsg sits behind RG (10.4 kohm), which carries no DC
*    current in use, so the step moves bsg - ct by about 20 uA x RG for good: step_mv is that
*    move (mean over 500-550 ns minus mean over 300-350 ns). overshoot_mv is how far bsg - ct
*    goes past its new final value; ring_count counts the swings past +-10% of step_mv around
*    the final value after bsg - ct first reaches it. The same on bi, the loop's own node:
*    bi_bump_mv is its rise above its final value, bi_shift_mv its static move,
*    bi_undershoot_mv how far it then swings below its final value, and bi_ring_count the swings
*    past +-10% of the bump after it (0 = no ringing); that band is widened to bi's pump ripple
*    (pk-pk over 300-350 ns) where the ripple is larger. The run also gives the pump's mean
*    output at this corner and supply, ipump_ua (shunt MSH and MSN plus reference MSR, 300-350 ns).
* 2. AC loop gain at that operating point. A switching pump has no operating point, so this part
*    holds a copy of the block's regulator (devices and sizes as in xschem/mirto_bsw_drv.sch:
*    CR, RF1, CM, RF2, RG, MPD, MPD2, MSH, MND, MSN, MTH, MTHE, RREF, RREFB, CBP, MSR, RCT, CCT,
*    MST, MSS, M1-M4, MOU, MPG, MCL, MQ, MQL, MSL, RZ, CC, the ready comparator's input MC1 on xt
*    and the wire loads on vp, bi, x, g, o1, nd; tests/test_bsw_loop_copy.py checks the copy
*    against the netlist), with
*    the pump replaced by its Thevenin equivalent: 7.3 kohm (1/(2 f C) of the 0.49 pF flying
*    caps at ~140 MHz) from an open-circuit voltage that reproduces the block's mean vp and
*    pump current (vp + ipump x 7.3 kohm), so the copy sits where the block regulates. The loop is broken at M1's gate (the
*    amplifier input on x): x drives the gate through 1 kH and the test signal enters through
*    1 F, so the operating point is the closed loop's and the AC loop is open. Loop gain
*    T = -v(x)/v(x at M1's gate); phase margin = 180 deg + phase(T) where |T| = 1. The pump's
*    open-circuit voltage is taken as measured and 0.1 and 0.2 V above (a stronger pump: more
*    shunt current, the follower pole moves), so each corner and temperature is judged where
*    its pump really runs.
*
* Prints: step_mv, overshoot_mv, ring_count, bi_bump_mv, bi_shift_mv, bi_undershoot_mv,
* bi_ring_count, ipump_ua; phase_margin_deg, ugf_mhz (worst over the three currents), per-point
* lines pm_deg_<k> and ugf_mhz_<k> (k = 1, 2, 3 for the three open-circuit voltages), dc_loop_gain (at that worst point).
* A measurement that cannot be taken fails the run (an Error line).
* Points: one transient of ~28 k points (steps <= 20 ps, ~350 a pump period; at 10 ps, 55 k
* points, every figure above agreed to 0.02 %: tt, 2026-12-26) and three AC sweeps of 321
* points; ~40 CPU-s a run.
*
* A bench of signoff/mirto.toml (bswloop): signoff supplies the corner's models, temperature,
* vdd and the cells' netlists; `signoff sim signoff/mirto.toml bswloop --corner tt` runs it.

.include ../build/xschem/mirto_bsw_drv.spice
.param vdd=1.2 voc=2.2

vdd vdd 0 {vdd}

* bias stand-in: mirto_bias's vref_bsw leg (its input diode, 10u/2u at 50 uA; gates only)
iref 0 vref 50u
xmref vref vref 0 0 sg13_lv_nmos w=10u l=2u ng=2 m=1

**** 1. the block itself for the load step ****
vct ctsrc 0 0.6
rct ctsrc ct 50
xsw t1 bsg t2 0 sg13_lv_nmos w=700u l=0.13u ng=70 m=1
rt1 t1 ct 1
rt2 t2 ct 1
xwbsg bsg 0 cparasitic C=10f
von onsrc 0 pulse(0 {vdd} 20n 100p 100p 1u 2u)
ron onsrc bsw_on 1k
istep 0 bsg pulse(0 20u 350n 1n 1n 1u 2u)
x1 vdd 0 bsw_on ct vref bsg rdy mirto_bsw_drv
* the leg-2 NAND's inputs in mirto_core on the ready output (MNB, MPB 12u/0.13u)
xrdyload rdyl rdy 0 0 sg13_lv_nmos w=12u l=0.13u ng=1 m=1
xrdyloadp rdyl rdy vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 m=1

**** 2. regulator copy for the AC loop gain (bsw_on = VDD, en_b = 0) ****
vact actsrc 0 0.6
ract actsrc act 50
xasw at1 absg at2 0 sg13_lv_nmos w=700u l=0.13u ng=70 m=1
rat1 at1 act 1
rat2 at2 act 1
xawbsg absg 0 cparasitic C=10f
* pump: its Thevenin equivalent, the open-circuit voltage behind the flying caps' 1/(2 f C)
vap avoc 0 {voc}
rap avoc avp 7.3k
xacr avp 0 cap_cmim w=24u l=24u m=1
xarf1 avp avm 0 rppd w=0.5u l=7.5u m=1 b=0
xacm avm 0 cap_cmim w=17u l=17u m=1
xarf2 avm abi 0 rppd w=0.5u l=7.5u m=1 b=0
xarg abi absg 0 rppd w=0.5u l=20u m=1 b=0
xampd2 abi 0 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xampd absg 0 0 0 sg13_hv_nmos w=20u l=0.45u ng=1 m=1
* first stage, with the ct sense filter
xarct act actf 0 rppd w=0.5u l=96u m=1 b=0
xacct actf 0 cap_cmim w=8.2u l=8.2u m=1
xam3 ad1 ad1 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xam4 ao1 ad1 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xamou ao1 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xampg ag vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xamcl vdd ad1 ao1 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xam1 ad1 axb atn 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xam2 ao1 actf atn 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xamst atn vref ats 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xamss ats vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* second stage and its Miller compensation
xamq ag ao1 vdd vdd sg13_lv_pmos w=16u l=1u ng=1 m=1
xamql ag vref ags 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xamsl ags vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xarz ag agz 0 rppd w=0.5u l=100u m=1 b=0
xacc agz ao1 cap_cmim w=15u l=15u m=1
* shunt (follower MSH, its current above MTH's into the mirror MND/MSN) and reference
xamsh and ag abi abi sg13_hv_pmos w=2u l=1u ng=1 m=1
xamnd and and 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
xamsn abi and 0 0 sg13_hv_nmos w=8u l=1u ng=1 m=1
xamth and vref aths 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xamthe aths vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xarref abi axt 0 rppd w=0.5u l=491u m=1 b=0
xarrefb axt ax 0 rppd w=0.5u l=55u m=1 b=0
xacbp ax abi cap_cmim w=6u l=6u m=1
xamsr ax vref 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
* the ready comparator's input on xt (its tail from vref, enabled)
xamc1 ac1 axt acn 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xamcp1 ac1 ac1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xamct acn vref 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
* wire loads
xawvp avp 0 cparasitic C=5f
xawbi abi 0 cparasitic C=5f
xawx ax 0 cparasitic C=2f
xawg ag 0 cparasitic C=2f
xawo ao1 0 cparasitic C=2f
xawnd and 0 cparasitic C=2f
* loop break at M1's gate
lbrk ax axb 1k
cbrk axb ainj 1
vinj ainj 0 dc 0 ac 1

.options method=gear reltol=1e-4
.control
* --- 1. load step, and the pump's mean output ---
save v(bsg) v(ct) v(x1.bi) v(x1.vp) @n.x1.xmsh.nsg13_hv_pmos[ids] @n.x1.xmsn.nsg13_hv_nmos[ids] @n.x1.xmsr.nsg13_lv_nmos[ids]
tran 10p 550n 0 20p
let npts = length(time)
echo "points = $&npts"
let vgs = v(bsg) - v(ct)
meas tran vpre avg vgs from=300n to=350n
meas tran vfin avg vgs from=500n to=550n
meas tran bifin avg v(x1.bi) from=500n to=550n
meas tran bipre avg v(x1.bi) from=300n to=350n
meas tran birmax max v(x1.bi) from=300n to=350n
meas tran birmin min v(x1.bi) from=300n to=350n
meas tran bimax max v(x1.bi) from=350n to=450n
meas tran ish avg @n.x1.xmsh.nsg13_hv_pmos[ids] from=300n to=350n
meas tran isn avg @n.x1.xmsn.nsg13_hv_nmos[ids] from=300n to=350n
meas tran vpm avg v(x1.vp) from=300n to=350n
meas tran isr avg @n.x1.xmsr.nsg13_lv_nmos[ids] from=300n to=350n
let stp = vfin - vpre
if abs(stp) < 1m
  echo "Error: the load step moved bsg - ct by less than 1 mV, no step to refer to"
end
let sgn = stp/abs(stp)
let thr = 0.1*abs(stp)
let e = (vgs - vfin)*sgn
let bump = bimax - bifin
if bump < 1m
  echo "Error: bi did not rise after the load step"
end
let bthr = 0.1*bump
let brip = birmax - birmin
if brip > bthr
  let bthr = brip
end
let eb = v(x1.bi) - bifin
let k = 0
let crossed = 0
let last = -1
let count = 0
let ovs = 0
let bpeaked = 0
let blast = 1
let bcount = 0
let bund = 0
while k < npts
  if time[k] > 350n
    let ek = e[k]
    if ek > 0
      let crossed = 1
    end
    if crossed > 0
      if ek > ovs
        let ovs = ek
      end
      if last < 0
        if ek > thr
          let count = count + 1
          let last = 1
        end
      else
        if ek < -thr
          let count = count + 1
          let last = -1
        end
      end
    end
    let ebk = eb[k]
    if ebk > 0.9*bump
      let bpeaked = 1
    end
    if bpeaked > 0
      if -ebk > bund
        let bund = -ebk
      end
      if blast > 0
        if ebk < -bthr
          let bcount = bcount + 1
          let blast = -1
        end
      else
        if ebk > bthr
          let bcount = bcount + 1
          let blast = 1
        end
      end
    end
  end
  let k = k + 1
end
if crossed < 1
  echo "Error: bsg - ct never reached its final value after the load step"
end
let step_mv = stp*1000
let overshoot_mv = ovs*1000
let ring_count = count
let bi_bump_mv = bump*1000
let bi_shift_mv = (bifin - bipre)*1000
let bi_undershoot_mv = bund*1000
let bi_ring_count = bcount
let ipump = ish + isn + isr
let ipump_ua = ipump*1e6
if ipump < 1u
  echo "Error: the pump's mean output is below 1 uA: no operating point for the loop"
end
echo "step_mv = $&step_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "ring_count = $&ring_count"
echo "bi_bump_mv = $&bi_bump_mv"
echo "bi_shift_mv = $&bi_shift_mv"
echo "bi_undershoot_mv = $&bi_undershoot_mv"
echo "bi_ring_count = $&bi_ring_count"
echo "ipump_ua = $&ipump_ua"
* --- 2. AC loop gain with the pump's open-circuit voltage as measured, and 0.1, 0.2 V above ---
let voc1 = vpm + ipump*7.3e3
let voc2 = voc1 + 0.1
let voc3 = voc1 + 0.2
set ipl = ( "$&voc1" "$&voc2" "$&voc3" )
save v(ax) v(axb)
set pmmin = 1000
set ugfmin = 0
set dcgmin = 0
set kk = 1
foreach ipv $ipl
  alter vap dc = $ipv
  ac dec 40 10k 1g
  let t = -v(ax)/v(axb)
  let tm = mag(t)
  let tp = 180/pi*cph(t)
  let fu = -1
  let phu = 0
  let dcg = 0
  meas ac fu when tm=1 fall=1
  meas ac phu find tp at=fu
  meas ac dcg find tm at=10k
  if fu < 0
    echo "Error: no loop-gain crossover with the pump at $ipv V open-circuit"
  end
  let pmv = 180 + phu
  let fum = fu/1e6
  echo "pm_deg_$kk = $&pmv"
  echo "ugf_mhz_$kk = $&fum"
  if pmv < $pmmin
    set pmmin = "$&pmv"
    set ugfmin = "$&fum"
    set dcgmin = "$&dcg"
  end
  let kn = $kk + 1
  set kk = "$&kn"
end
echo "phase_margin_deg = $pmmin"
echo "ugf_mhz = $ugfmin"
echo "dc_loop_gain = $dcgmin"
.endc
.end
