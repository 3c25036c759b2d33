* osc: the whole MIRTO circuit with its logic divides cleanly in both bands
* VDD ramps up in 100 ns; the power-on reset releases the logic, which runs in d_cosim.
* Pins through 1 kohm with 100 ps edges: trim = 8 (1000) throughout; band 0 and en rises at
* ten1 (stores 8 for the low band, core on); band rises at ten2 while enabled: the high band
* runs on its code preset at power-up, 8. Vtune 0.6 V through 10 kohm with 1 pf; ibias 50 uA
* through 1 Mohm || 1 pF. Outputs load the CML divide-by-two (own supply copy).
* Each band's window (from ten2 - 50 ns, and from tend - 30 ns) measures the carrier and the
* divider's output from interpolated zero crossings; ratio = carrier / divider. The reset
* releases before en (300 ns); the low band then has 300 ns to start and the divider to lock
* (doc/failures.md 10), the high band 350 ns after the band change (the band-switch drive
* settles within 300 ns, row bsw_drive_settle); the run ends at its last window.
* Integration as every whole-circuit run (mirto/whole.py): trapezoidal, reltol 2.5e-4 and trtol 8
* (set xtrtol: ngspice lowers trtol to 1 beside d_cosim), so that the step stays at its 8 ps
* bound (25 points a period at 5 GHz) while oscillating (doc/failures.md 60); the ratio is read
* from one run and does not depend on it.
.include ../spice/mirto.spice
.include cml_div2.spice
.param ten1=300n ten2=650n tend=1030n tr=100p
.option method=trap reltol=2.5e-4
vdd vdd 0 pwl(0 0 100n {vdd})
vddl vddl 0 pwl(0 0 100n {vdd})
iib 0 ibias dc 50u
rib ibias 0 1meg
cib ibias 0 1p
vvt vts 0 dc 0.6
rvt vts vtune 10k
cvt vtune 0 1p
ven ens 0 pwl(0 0 {ten1} 0 {ten1+tr} {vdd})
ren ens en 1k
vband bands 0 pwl(0 0 {ten2} 0 {ten2+tr} {vdd})
rband bands band 1k
vt3 t3s 0 pwl(0 0 100n {vdd})
rt3 t3s trim3 1k
vt2 t2s 0 dc 0
rt2 t2s trim2 1k
vt1 t1s 0 dc 0
rt1 t1s trim1 1k
vt0 t0s 0 dc 0
rt0 t0s trim0 1k
xdut vdd 0 en band trim3 trim2 trim1 trim0 ibias vtune outp outn mirto
* the divider load's own bench current
iibd vddl ibd dc 100u
ribd ibd 0 1meg
cibd ibd 0 1p
xdiv vddl 0 ibd outp outn cml_div2
.tran 8p {tend} 0 8p
.control
save v(outp) v(outn) v(xdiv.sq) v(xdiv.sqn)
* the varactors' well diodes: linear temperature update (doc/failures.md 8)
altermod @xdut.xana.xcore.xcv1:dsubw[tlevc]=1
altermod @xdut.xana.xcore.xcv2:dsubw[tlevc]=1
set xtrtol=8
run
let vo = v(outp) - v(outn)
let vq = v(xdiv.sq) - v(xdiv.sqn)
meas tran lc1 when vo=0 rise=1 td=600n
meas tran lc2 when vo=0 rise=81 td=600n
meas tran ld1 when vq=0 rise=1 td=600n
meas tran ld2 when vq=0 rise=41 td=600n
meas tran hc1 when vo=0 rise=1 td=1000n
meas tran hc2 when vo=0 rise=101 td=1000n
meas tran hd1 when vq=0 rise=1 td=1000n
meas tran hd2 when vq=0 rise=51 td=1000n
let low_carrier_ghz = 80/(lc2-lc1)/1e9
let low_div_ratio = (80/(lc2-lc1))/(40/(ld2-ld1))
let high_carrier_ghz = 100/(hc2-hc1)/1e9
let high_div_ratio = (100/(hc2-hc1))/(50/(hd2-hd1))
print low_carrier_ghz low_div_ratio high_carrier_ghz high_div_ratio
.endc
