* bsw_hop: band hops on mirto_analog, the control word switched by PWL sources (no logic)
*
* Diagnostic deck of the band-switch drive (design review R21, second review case 1), not a
* CI bench: `scripts/ng tb/blocks/bsw_hop.sp` (tt; other corners: swap the kit include for the
* corner's sections and set .temp and vdd). ~0.4 M points, ~1 ms a point.
* The tank starts in the low band (.ic on p, n), the code at the driver inputs is the low
* band's (10) until T_HI = 300 ns, when tail_hi, bsw_on and the code (5, every bit changes) go
* to the high band; at T_LO = 1000 ns all go back; the run ends at 1500 ns. Every control input
* is a PWL source through 1 kohm with 100 ps edges; ibias 50 uA || 1 Mohm || 1 pF; vtune 0.65 V
* through 10 kohm with 1 pF; the outputs load the divider (its own supply and bench current).
* Steps <= 4 ps: >= 50 points a period at 4.9 GHz.
* Prints, for each hop (hi = to the high band, lo = back):
*   settle_ns_hi/lo   from the hop to the last 8-period frequency more than 0.1% from the
*                     final one (the mean over the last 40 ns before the next event)
*   f_final_ghz_hi/lo that final frequency
*   env_min_mv_hi/lo  least per-period peak of outp - outn (the divider input) in the 400 ns
*                     after the hop
* and bank_peak_v, the largest voltage on any bank-switch node (xcore.a0..a3, b0..b3) from
* 100 ns on (after the .ic kick; both hops; the hop_bank_switch_vdg row's quantity, limit 1.65 V).
* That is a node voltage, not the oxide's stress: a switch turning on lifts its own S/D through
* its gate capacitance as its gate rises (ff, -20 C, code 0 -> 14 in the low band: a3 at
* 1.745 V, while no V_DG of that run passed 1.611 V). The drain-to-gate figure,
* V(a_k) - V(sw_k), at the hops' worst codes and at every corner is tb/hop_stress.sp (bench
* hopstress, row hop_stress_vdg; design review R26).
* A hop without enough periods to measure prints an Error line.

.include ../../sim/kit_tt.spice
.include sg13g2_stdcell.spice
.include ../../build/xschem/mirto_core.spice
.include ../../build/xschem/mirto_bias.spice
.include ../../build/xschem/mirto_buf.spice
.include ../../build/xschem/mirto_bsw_drv.spice
.include ../../build/xschem/mirto_drv.spice
.include ../../spice/mirto_analog.spice
.include ../cml_div2.spice
.temp 27
.param vdd=1.2 thi=300n tlo=1000n e=100p

vdd vdd 0 {vdd}
iib 0 ibias dc 50u
rib ibias 0 1meg
cib ibias 0 1p
vvt vts 0 dc 0.65
rvt vts vtune 10k
cvt vtune 0 1p

* control word: low code 10 (1010), high code 5 (0101)
vton tons 0 dc {vdd}
rton tons l_tail_on 1k
vthi this 0 pwl(0 0 {thi} 0 {thi+e} {vdd} {tlo} {vdd} {tlo+e} 0)
rthi this l_tail_hi 1k
vbon bons 0 pwl(0 0 {thi} 0 {thi+e} {vdd} {tlo} {vdd} {tlo+e} 0)
rbon bons l_bsw_on 1k
* bits that are 1 in the low code and 0 in the high code: sw3, sw1 (and swb2, swb0)
vhl hls 0 pwl(0 {vdd} {thi} {vdd} {thi+e} 0 {tlo} 0 {tlo+e} {vdd})
* bits that are 0 in the low code and 1 in the high code: sw2, sw0 (and swb3, swb1)
vlh lhs 0 pwl(0 0 {thi} 0 {thi+e} {vdd} {tlo} {vdd} {tlo+e} 0)
rsw3 hls l_sw3 1k
rsw1 hls l_sw1 1k
rswb2 hls l_swb2 1k
rswb0 hls l_swb0 1k
rsw2 lhs l_sw2 1k
rsw0 lhs l_sw0 1k
rswb3 lhs l_swb3 1k
rswb1 lhs l_swb1 1k

xdut vdd 0 ibias vtune outp outn l_sw3 l_sw2 l_sw1 l_sw0 l_swb3 l_swb2 l_swb1 l_swb0 l_tail_on
+ l_tail_hi l_bsw_on mirto_analog
vddl vddl 0 dc {vdd}
iibd vddl ibd dc 100u
ribd ibd 0 1meg
cibd ibd 0 1p
xdiv vddl 0 ibd outp outn cml_div2

.ic v(xdut.p)=0.75 v(xdut.n)=0.35 v(xdut.bsg)=0
.options method=gear reltol=1e-4
.control
save time v(xdut.p) v(xdut.n) v(outp) v(outn) v(xdut.bsg) v(xdut.ct)
+ v(xdut.xcore.a0) v(xdut.xcore.a1) v(xdut.xcore.a2) v(xdut.xcore.a3)
+ v(xdut.xcore.b0) v(xdut.xcore.b1) v(xdut.xcore.b2) v(xdut.xcore.b3)
altermod @xdut.xcore.xcv1:dsubw[tlevc]=1
altermod @xdut.xcore.xcv2:dsubw[tlevc]=1
tran 4p 1500n 0 4p
let npts = length(time)
echo "points = $&npts"
* bank-switch nodes
let bpk = 0
set bnode = none
foreach nd a0 a1 a2 a3 b0 b1 b2 b3
  meas tran pk max v(xdut.xcore.$nd) from=100n to=1500n
  if pk > bpk
    let bpk = pk
    set bnode = $nd
  end
end
echo "bank_peak_v = $&bpk"
echo "bank_peak_node = $bnode"
* rising zero crossings of the tank voltage and each period's peak at the divider input
let vd = v(xdut.p) - v(xdut.n)
let vo = abs(v(outp) - v(outn))
let tc = vector(12000)
let pk = vector(12000)
let nc = 0
let k = 1
let run = 0
while k < npts
  let a = vd[k-1]
  let b = vd[k]
  if vo[k] > run
    let run = vo[k]
  end
  if a < 0
    if b >= 0
      let tc[nc] = time[k-1] + (time[k] - time[k-1]) * a / (a - b)
      let pk[nc] = run
      let run = 0
      let nc = nc + 1
    end
  end
  let k = k + 1
end
echo "crossings = $&nc"
* each hop: 8-period frequency, final value, settling, least envelope
set hops = ( hi lo )
let thop = vector(2)
let thop[0] = 300n
let thop[1] = 1000n
let tnext = vector(2)
let tnext[0] = 1000n
let tnext[1] = 1500n
let h = 0
foreach name $hops
  let t0 = thop[h]
  let t1 = tnext[h]
  let sf = 0
  let nf = 0
  let j = 0
  while j < nc - 8
    if tc[j] > t1 - 40n
      if tc[j+8] < t1
        let sf = sf + 8 / (tc[j+8] - tc[j])
        let nf = nf + 1
      end
    end
    let j = j + 1
  end
  if nf < 20
    echo "Error: too few periods to measure the final frequency after hop $name"
    let nf = 1
  end
  let ff = sf / nf
  let tlast = t0
  let emin = 10
  let j = 0
  while j < nc - 8
    if tc[j] > t0
      if tc[j+8] < t1
        let fj = 8 / (tc[j+8] - tc[j])
        if abs(fj - ff) > 0.001 * ff
          let tlast = tc[j+8]
        end
      end
    end
    if tc[j] > t0
      if tc[j] < t0 + 400n
        if pk[j+1] < emin
          let emin = pk[j+1]
        end
      end
    end
    let j = j + 1
  end
  let sns = (tlast - t0) * 1e9
  let fg = ff / 1e9
  let emv = emin * 1000
  echo "settle_ns_$name = $&sns"
  echo "f_final_ghz_$name = $&fg"
  echo "env_min_mv_$name = $&emv"
  let h = h + 1
end
.endc
.end
