v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -860 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -830 0 0 {name=p2 lab=vss}
C {iopin.sym} -560 -800 0 0 {name=p3 lab=l_sw3}
C {iopin.sym} -560 -770 0 0 {name=p4 lab=l_sw2}
C {iopin.sym} -560 -740 0 0 {name=p5 lab=l_sw1}
C {iopin.sym} -560 -710 0 0 {name=p6 lab=l_sw0}
C {iopin.sym} -560 -680 0 0 {name=p7 lab=l_swb3}
C {iopin.sym} -560 -650 0 0 {name=p8 lab=l_swb2}
C {iopin.sym} -560 -620 0 0 {name=p9 lab=l_swb1}
C {iopin.sym} -560 -590 0 0 {name=p10 lab=l_swb0}
C {iopin.sym} -560 -560 0 0 {name=p11 lab=l_tail_on}
C {iopin.sym} -560 -530 0 0 {name=p12 lab=l_tail_hi}
C {iopin.sym} -560 -500 0 0 {name=p13 lab=l_bsw_on}
C {iopin.sym} -560 -470 0 0 {name=p14 lab=sw3}
C {iopin.sym} -560 -440 0 0 {name=p15 lab=sw2}
C {iopin.sym} -560 -410 0 0 {name=p16 lab=sw1}
C {iopin.sym} -560 -380 0 0 {name=p17 lab=sw0}
C {iopin.sym} -560 -350 0 0 {name=p18 lab=swb3}
C {iopin.sym} -560 -320 0 0 {name=p19 lab=swb2}
C {iopin.sym} -560 -290 0 0 {name=p20 lab=swb1}
C {iopin.sym} -560 -260 0 0 {name=p21 lab=swb0}
C {iopin.sym} -560 -230 0 0 {name=p22 lab=tail_on}
C {iopin.sym} -560 -200 0 0 {name=p23 lab=tail_hi}
C {iopin.sym} -560 -170 0 0 {name=p24 lab=bsw_on}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 0 -860 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 0 -825 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 -825 0 0 {name=l23 lab=l_sw3}
C {lab_pin.sym} 40 -825 0 1 {name=l24 lab=sw3}
C {lab_pin.sym} -40 -860 0 0 {name=l1 lab=l_sw3}
C {lab_pin.sym} 40 -860 0 1 {name=l2 lab=sw3}
T {sw3: two buf_16 in parallel into ~0.33 pF of MSB gates (one gave 212 ps at ss, -20 C, 1.08 V; target < 200 ps)} 140 -880 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 0 -790 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 -790 0 0 {name=l3 lab=l_sw2}
C {lab_pin.sym} 40 -790 0 1 {name=l4 lab=sw2}
T {sw2: buf_16 into ~0.17 pF (4 x 20u/0.13u) (buf_8 gave 218 ps at ss, -20 C, 1.08 V)} 140 -810 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 0 -720 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 -720 0 0 {name=l5 lab=l_sw1}
C {lab_pin.sym} 40 -720 0 1 {name=l6 lab=sw1}
T {sw1: buf_8 into ~0.09 pF (2 x 20u/0.13u) (buf_4 gave 235 ps)} 140 -740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 0 -650 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 -650 0 0 {name=l7 lab=l_sw0}
C {lab_pin.sym} 40 -650 0 1 {name=l8 lab=sw0}
T {sw0: buf_4 into ~0.05 pF (1 x 20u/0.13u) (buf_2 gave 254 ps)} 140 -670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 -580 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 -580 0 0 {name=l9 lab=l_swb3}
C {lab_pin.sym} 40 -580 0 1 {name=l10 lab=swb3}
T {swb3..0: buf_2 each into rppd bias ends (tens of kOhm) + wire, ~20 fF (buf_1 gave 209 ps)} 140 -600 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 -510 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 -510 0 0 {name=l11 lab=l_swb2}
C {lab_pin.sym} 40 -510 0 1 {name=l12 lab=swb2}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 -440 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 -440 0 0 {name=l13 lab=l_swb1}
C {lab_pin.sym} 40 -440 0 1 {name=l14 lab=swb1}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 -370 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 -370 0 0 {name=l15 lab=l_swb0}
C {lab_pin.sym} 40 -370 0 1 {name=l16 lab=swb0}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 0 -300 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 -300 0 0 {name=l17 lab=l_tail_on}
C {lab_pin.sym} 40 -300 0 1 {name=l18 lab=tail_on}
T {tail_on, tail_hi, bsw_on: buf_4 each into a few small gates + wire, < 50 fF (buf_2 gave 255 ps)} 140 -320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 0 -230 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 -230 0 0 {name=l19 lab=l_tail_hi}
C {lab_pin.sym} 40 -230 0 1 {name=l20 lab=tail_hi}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 0 -160 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 -160 0 0 {name=l21 lab=l_bsw_on}
C {lab_pin.sym} 40 -160 0 1 {name=l22 lab=bsw_on}
