* startup: high-band start-up time of the whole MIRTO circuit, from enable
* VDD ramps up in 100 ns; the power-on reset releases the logic (d_cosim). Pins through 1 kohm
* with 100 ps edges: band 1 and trim 15 (1111) from the ramp on; en rises at ten, which writes
* code 15 for the high band and turns the core, its tail filter and the band-switch boost on.
* Vtune 0.15 V through 10 kohm with 1 pF; ibias 50 uA through 1 Mohm || 1 pF; outputs load
* the CML divide-by-two. The only kick is seeded Gaussian noise across the tank, sized from
* the tank's .noise run (tb/blocks/tank_noise.sp: 1.16e-11 A/rtHz; sigma 1.16 uA at 50 ps).
* The post step (mirto.startup) reads the outputs and prints t90_ns from enable, failing unless
* the last 100 ns hold a settled envelope (<= 2%) of >= 0.3 V at a high-band frequency
* (3.9-5.6 GHz: above the low band's 3.5 GHz at this code and Vtune).
* Steps: at most 8 ps (25 points a period at 5 GHz).
.include ../spice/mirto.spice
.include cml_div2.spice
.param ten=1000n tend=2200n tr=100p
vdd vdd 0 pwl(0 0 100n {vdd})
vddl vddl 0 pwl(0 0 100n {vdd})
iib 0 ibias dc 50u
rib ibias 0 1meg
cib ibias 0 1p
vvt vts 0 dc 0.15
rvt vts vtune 10k
cvt vtune 0 1p
ven ens 0 pwl(0 0 {ten} 0 {ten+tr} {vdd})
ren ens en 1k
vband bands 0 pwl(0 0 100n {vdd})
rband bands band 1k
vt3 t3s 0 pwl(0 0 100n {vdd})
rt3 t3s trim3 1k
vt2 t2s 0 pwl(0 0 100n {vdd})
rt2 t2s trim2 1k
vt1 t1s 0 pwl(0 0 100n {vdd})
rt1 t1s trim1 1k
vt0 t0s 0 pwl(0 0 100n {vdd})
rt0 t0s trim0 1k
xdut vdd 0 en band trim3 trim2 trim1 trim0 ibias vtune outp outn mirto
* the divider load's own bench current
iibd vddl ibd dc 100u
ribd ibd 0 1meg
cibd ibd 0 1p
xdiv vddl 0 ibd outp outn cml_div2
* the seeded kick: tank noise current between p and n
inz xdut.xana.p xdut.xana.n dc 0 trrandom(2 50p 0 1.16u 0)
.tran 8p {tend} 0 8p
.control
save v(outp) v(outn)
* the varactors' well diodes: linear temperature update (doc/failures.md 8)
altermod @xdut.xana.xcore.xcv1:dsubw[tlevc]=1
altermod @xdut.xana.xcore.xcv2:dsubw[tlevc]=1
run
set wr_singlescale
set wr_vecnames
wrdata start.txt v(outp) v(outn)
echo startup_run = 1
.endc
