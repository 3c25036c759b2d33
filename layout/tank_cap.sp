* tank_cap: the core's differential capacitance across p-n, as the coil sees it, at the low band's centre
* The drawn core alone (kind analog: its extracted netlist): tail off (vtg at VDD, leg 2 off), band switch
* off (bsg 0), trim code 8 (sw3 on; swb3 0, the other biases at VDD), Vtune 0.7 V through 10 kohm.
* p and n sit at 0.6 V (the tank's mean) and are driven differentially with 1 V through 1 ohm a side;
* ct, t1 and t2 are held at 0.6 V through 1 ohm (the coil's winding). The pair conducts at this
* bias, so its gate and Miller capacitances are in; its negative conductance is the real part.
* c_diff_ff = Im(I_p / (V_p - V_n)) / omega at 3.81 GHz.
.param f0=3.81e9
vdd vdd 0 dc {vdd}
vpd pd 0 dc 0.6 ac 0.5
vnd nd 0 dc 0.6 ac 0.5 180
rpd pd p 1
rnd nd n 1
vct cts 0 dc 0.6
rct cts ct 1
vt1 t1s 0 dc 0.6
rt1 t1s t1 1
vt2 t2s 0 dc 0.6
rt2 t2s t2 1
vvt vts 0 dc 0.7
rvt vts vtune 10k
vhi vdd_c 0 dc {vdd}
rvtg vdd_c vtg 1k
rthi 0 tail_hi 1k
rrdy 0 bsw_rdy 1k
rbsg 0 bsg 1k
rs3 vdd_c sw3 1k
rs2 0 sw2 1k
rs1 0 sw1 1k
rs0 0 sw0 1k
rb3 0 swb3 1k
rb2 vdd_c swb2 1k
rb1 vdd_c swb1 1k
rb0 vdd_c swb0 1k
xdut vdd 0 p n ct t1 t2 vtg tail_hi vtune sw3 sw2 sw1 sw0 swb3 swb2 swb1 swb0 bsg bsw_rdy mirto_core
.ac lin 1 {f0} {f0}
.control
* the varactors' well diodes: linear temperature update (doc/failures.md 8)
altermod @xdut.xcv1:dsubw[tlevc]=1
altermod @xdut.xcv2:dsubw[tlevc]=1
run
let ip = (v(pd) - v(p)) / 1
let vdiff = v(p) - v(n)
let c_diff_ff = imag(ip / vdiff) / (2 * pi * 3.81e9) * 1e15
let c_diff_ff = real(c_diff_ff)
print c_diff_ff
.endc
.end
