* por: mirto_por releases after VDD passes its threshold, before 1.05 V, resets on dips, idles
* Load: the logic's reset net as kit cells (8 sg13g2_dfrbpq_1 RESET_B, the delay cell, the AND
* gate) on their own copy of the supply, plus 20 fF of wire, so that the idle current is the
* reset block's alone. Three runs, VDD from 0 to {vdd}:
*  1 ms ramp, held 10 us (steps <= 1 us): the rising threshold vth (VDD where okb, the squared
*    detector output, falls through VDD/2), the release (first rise of por_n through VDD/2 once
*    VDD > 0.3 V), its VDD and its delay after VDD passed vth.
*  10 us ramp, held 5 us, back to 0 in 10 us (steps <= 20 ns): the falling threshold (okb
*    rising), release VDD and delay, idle current (mean over the last 1 us of the hold).
*  100 ns ramp, held; at 1.5 us a dip to 50 mV below the falling threshold (100 ns edges, 300 ns
*    long), at 3.5 us a dip to 0 V (same edges): por_release_ns from the ramp's start, the delay
*    after VDD passed vth; each dip is missed unless por_n falls below 0.1 V during it and rises
*    again >= 50 ns after VDD passes vth on the way back (steps <= 0.5 ns).
* Prints por_delay_ns (smallest of the three ramps), por_release_vdd_v (larger of the 1 ms and
* 10 us ramps; on the 100 ns ramp VDD is at its final value by then), por_dip_misses,
* por_idle_ua, and for information the thresholds, por_release_ns, por_rise_ns (10-90% of the
* first release on the 100 ns ramp) and por_points. A measure that
* fails prints an Error line, which fails the run.
.include ../sim/kit_tt.spice
.include sg13g2_stdcell.spice
.include ../build/xschem/mirto_por.spice
.param vdd=1.2 tr=1m t1=1.02m te=100n tw=300n v1=0 t2=1.04m v2=0
vvdd vdd 0 pwl(0 0 {tr} {vdd} {t1} {vdd} {t1+te} {v1} {t1+te+tw} {v1} {t1+2*te+tw} {vdd}
+ {t2} {vdd} {t2+te} {v2} {t2+te+tw} {v2} {t2+2*te+tw} {vdd})
xpor vdd 0 por_n mirto_por
vload vddl 0 pwl(0 0 {tr} {vdd} {t1} {vdd} {t1+te} {v1} {t1+te+tw} {v1} {t1+2*te+tw} {vdd}
+ {t2} {vdd} {t2+te} {v2} {t2+te+tw} {v2} {t2+2*te+tw} {vdd})
xff0 q0 0 0 por_n vddl 0 sg13g2_dfrbpq_1
xff1 q1 0 0 por_n vddl 0 sg13g2_dfrbpq_1
xff2 q2 0 0 por_n vddl 0 sg13g2_dfrbpq_1
xff3 q3 0 0 por_n vddl 0 sg13g2_dfrbpq_1
xff4 q4 0 0 por_n vddl 0 sg13g2_dfrbpq_1
xff5 q5 0 0 por_n vddl 0 sg13g2_dfrbpq_1
xff6 q6 0 0 por_n vddl 0 sg13g2_dfrbpq_1
xff7 q7 0 0 por_n vddl 0 sg13g2_dfrbpq_1
xdly qd por_n vddl 0 sg13g2_dlygate4sd3_1
xand qa 0 0 por_n vddl 0 sg13g2_and3_1
xwire por_n 0 cparasitic C=20f
.options method=gear reltol=1e-4
.control
save v(vdd) v(por_n) v(xpor.okb) i(vvdd)
let errors = 0
let npts = 0
* --- 1 ms ramp -------------------------------------------------------------
tran 10n 1.01m 0 1u
let npts = npts + length(time)
let dp = v(por_n) - 0.5*v(vdd)
let dk = v(xpor.okb) - 0.5*v(vdd)
let t03 = -1
let tk = -1
let trel = -1
meas tran t03 when v(vdd)=0.3 rise=1
meas tran tk when dk=0 fall=1 td=t03
meas tran trel when dp=0 rise=1 td=t03
if (t03 < 0) | (tk < 0) | (trel < 0)
  echo "Error: por 1 ms ramp: no threshold or no release"
  let errors = errors + 1
end
meas tran vth find v(vdd) at=tk
meas tran vrel1 find v(vdd) at=trel
let d1 = (trel - tk)*1e9
* figures kept as variables across the runs (a new run's plot hides the old vectors)
set vths = "$&vth"
set d1s = "$&d1"
set vrel1s = "$&vrel1"
* --- 10 us ramp, hold, fall -------------------------------------------------
alterparam tr=10u
alterparam t1=15u
alterparam te=10u
alterparam tw=20u
alterparam t2=60u
reset
tran 1n 25u 0 20n
let npts = npts + length(time)
let dp = v(por_n) - 0.5*v(vdd)
let dk = v(xpor.okb) - 0.5*v(vdd)
let t03 = -1
let tv = -1
let trel = -1
let tkf = -1
meas tran t03 when v(vdd)=0.3 rise=1
meas tran tv when v(vdd)=$vths rise=1
meas tran trel when dp=0 rise=1 td=t03
meas tran tkf when dk=0 rise=1 td=15u
if (t03 < 0) | (tv < 0) | (trel < 0) | (tkf < 0)
  echo "Error: por 10 us ramp: no threshold crossing, release or falling threshold"
  let errors = errors + 1
end
meas tran vrel2 find v(vdd) at=trel
meas tran vthf find v(vdd) at=tkf
let d2 = (trel - tv)*1e9
let ivdd = -i(vvdd)
meas tran iidle avg ivdd from=14u to=15u
let iua = iidle*1e6
set d2s = "$&d2"
set vrel2s = "$&vrel2"
set vthfs = "$&vthf"
set iuas = "$&iua"
* --- 100 ns ramp and two dips ------------------------------------------------
let vd = $vthfs - 0.05
set vds = "$&vd"
alterparam tr=100n
alterparam t1=1.5u
alterparam te=100n
alterparam tw=300n
alterparam v1=$vds
alterparam t2=3.5u
alterparam v2=0
reset
tran 0.1n 5u 0 0.5n
let npts = npts + length(time)
let dp = v(por_n) - 0.5*v(vdd)
let t03 = -1
let tv = -1
let trel = -1
meas tran t03 when v(vdd)=0.3 rise=1
meas tran tv when v(vdd)=$vths rise=1
meas tran trel when dp=0 rise=1 td=t03
if (t03 < 0) | (tv < 0) | (trel < 0)
  echo "Error: por 100 ns ramp: no threshold crossing or no release"
  let errors = errors + 1
end
let d3 = (trel - tv)*1e9
let rel_ns = trel*1e9
let pr = v(por_n)/(v(vdd) + 1e-3)
let t10 = -1
let t90 = -1
meas tran t10 when pr=0.1 rise=1 td=t03
meas tran t90 when pr=0.9 rise=1 td=t03
if (t10 < 0) | (t90 < t10)
  echo "Error: por 100 ns ramp: no por_n edge"
  let errors = errors + 1
end
let rise_ns = (t90 - t10)*1e9
* each dip: por_n below 0.1 V while VDD is down, then a release >= 50 ns after VDD passes vth
let misses = 0
foreach k 1 2
  if $k = 1
    set tdown = 1.6u
    set tup = 1.9u
  else
    set tdown = 3.6u
    set tup = 3.9u
  end
  let pmin = 1
  let tvb = -1
  let trb = -1
  meas tran pmin min v(por_n) from=$tdown to=$tup
  meas tran tvb when v(vdd)=$vths rise=1 td=$tup
  meas tran trb when dp=0 rise=1 td=$tdown
  let db = (trb - tvb)*1e9
  if (pmin > 0.1) | (tvb < 0) | (trb < 0) | (db < 50)
    let misses = misses + 1
  end
  echo por_dip{$k}_delay_ns = $&db
end
let d1 = $d1s
let d2 = $d2s
let vrel1 = $vrel1s
let vrel2 = $vrel2s
let vth = $vths
let vthf = $vthfs
let iua = $iuas
let dmin = d1
if d2 < dmin
  let dmin = d2
end
if d3 < dmin
  let dmin = d3
end
let vrel = vrel1
if vrel2 > vrel
  let vrel = vrel2
end
echo "por_delay_1ms_ns = $&d1"
echo "por_delay_10us_ns = $&d2"
echo "por_delay_100ns_ns = $&d3"
echo "por_vth_rise_v = $&vth"
echo "por_vth_fall_v = $&vthf"
echo "por_release_ns = $&rel_ns"
echo "por_rise_ns = $&rise_ns"
echo "por_points = $&npts"
echo "por_delay_ns = $&dmin"
echo "por_release_vdd_v = $&vrel"
echo "por_dip_misses = $&misses"
echo "por_idle_ua = $&iua"
echo "por_errors = $&errors"
.endc
.end
