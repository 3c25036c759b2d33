* bsw_dc: mirto_bsw_drv's regulated drive bsg - ct over the supply, from enable
*
* The driver alone, enabled at 20 ns (bsw_on through 1 kohm, 100 ps edges), at VDD 1.08, 1.2
* and 1.32 V in turn (alterparam, same mismatch sample). Load: the band switch (700u/0.13u,
* its taps at ct through 1 ohm) and 10 fF of route; ct is 0.53 V DC through 50 ohm (the tank's
* 2f ripple is left to tb/blocks/bsw_drv.sp: here the regulator's DC balance is judged);
* vref_bsw is the bias block's input diode (10u/2u) at its 50 uA.
* Prints, at each supply v (108, 120, 132):
*   bsg_ct_mv_v    mean of v(bsg) - v(ct) over 500-600 ns
*   settle_ns_v    from bsw_on to the last time bsg - ct is more than 10 mV from that mean
*   rdy_ns_v       from bsw_on to bsw_rdy's rise (the leg-2 gate in mirto_core)
*   rdy_vgs_mv_v   bsg - ct at that instant
* and supply_mv, the largest |bsg_ct(v) - bsg_ct(1.2)| (the +-3 mV budget: design review
* R16, R22), offset_mv = bsg_ct(1.2) - 1200, settle_ns, the slowest of the three.
* A measure that fails, or a drive not settled by 590 ns, prints an Error line.
* Points: ~40 k a run (three transients at 50 ps steps over 600 ns, >= 70 a pump period); ~47 s
* a run (tt). CI: 3 corners + 5 mismatch samples at tt = 8 runs, ~0.32 M points.
* A bench of signoff/mirto.toml (bswdc).

.include ../build/xschem/mirto_bsw_drv.spice
.param vdd=1.2

vdd vdd 0 {vdd}
iref 0 vref 50u
xmref vref vref 0 0 sg13_lv_nmos w=10u l=2u ng=2 m=1
vct ctsrc 0 0.53
rct ctsrc ct 50
xsw t1 bsg t2 0 sg13_lv_nmos w=700u l=0.13u ng=70 m=1
rt1 t1 ct 1
rt2 t2 ct 1
xwbsg bsg 0 cparasitic C=10f
von onsrc 0 pulse(0 {vdd} 20n 100p 100p 1u 2u)
ron onsrc bsw_on 1k
x1 vdd 0 bsw_on ct vref bsg rdy mirto_bsw_drv
* the leg-2 NAND's inputs in mirto_core on the ready output (MNB, MPB 12u/0.13u)
xrdyn rdyl rdy 0 0 sg13_lv_nmos w=12u l=0.13u ng=1 m=1
xrdyp rdyl rdy vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 m=1

.options method=gear reltol=1e-4
.control
save v(bsg) v(ct) v(rdy)
set vlist = ( 1.08 1.2 1.32 )
set tags = ( 108 120 132 )
set npt = 0
let s120 = 0
let res = vector(3)
let sets = vector(3)
let k = 0
foreach v $vlist
  alterparam vdd = $v
  reset
  tran 50p 600n 0 50p
  let vgs = v(bsg) - v(ct)
  let m = -1
  let tset = -1
  let trdy = -1
  meas tran m avg vgs from=500n to=600n
  let err = abs(vgs - m)
  meas tran errend max err from=560n to=590n
  if errend > 0.01
    echo "Error: bsg - ct is still more than 10 mV from its final value at 590 ns (vdd = $v)"
  end
  let errw = err * (time lt 590n)
  meas tran tset when errw=0.01 cross=last
  let half = $v / 2
  meas tran trdy when v(rdy)=half rise=1
  if tset < 0
    echo "Error: no settling time found (vdd = $v)"
  end
  if trdy < 0
    echo "Error: bsw_rdy never rose (vdd = $v)"
  end
  meas tran vrdy find vgs at=trdy
  let idx = k
  let res[idx] = m
  let sets[idx] = tset - 20n
  let mv = m*1000
  let sn = (tset - 20n)*1e9
  let rn = (trdy - 20n)*1e9
  let rv = vrdy*1000
  let tg = 108
  if k = 1
    let tg = 120
  end
  if k = 2
    let tg = 132
  end
  echo "bsg_ct_mv_$&tg = $&mv"
  echo "settle_ns_$&tg = $&sn"
  echo "rdy_ns_$&tg = $&rn"
  echo "rdy_vgs_mv_$&tg = $&rv"
  let np = length(time)
  let npt = $npt + np
  set npt = "$&npt"
  let k = k + 1
end
let d1 = abs(res[0] - res[1])*1000
let d3 = abs(res[2] - res[1])*1000
let supply_mv = d1
if d3 > d1
  let supply_mv = d3
end
let offset_mv = res[1]*1000 - 1200
let settle_ns = sets[0]
if sets[1] > settle_ns
  let settle_ns = sets[1]
end
if sets[2] > settle_ns
  let settle_ns = sets[2]
end
let settle_ns = settle_ns*1e9
echo "supply_mv = $&supply_mv"
echo "offset_mv = $&offset_mv"
echo "settle_ns = $&settle_ns"
echo "points = $npt"
.endc
.end
