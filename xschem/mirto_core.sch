v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -420 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -390 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=p}
C {iopin.sym} -400 -330 0 0 {name=p4 lab=n}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=ct}
C {iopin.sym} -400 -270 0 0 {name=p6 lab=t1}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=t2}
C {iopin.sym} -400 -210 0 0 {name=p8 lab=vtg}
C {iopin.sym} -400 -180 0 0 {name=p9 lab=tail_hi}
C {iopin.sym} -400 -150 0 0 {name=p10 lab=vtune}
C {iopin.sym} -400 -120 0 0 {name=p11 lab=sw3}
C {iopin.sym} -400 -90 0 0 {name=p12 lab=sw2}
C {iopin.sym} -400 -60 0 0 {name=p13 lab=sw1}
C {iopin.sym} -400 -30 0 0 {name=p14 lab=sw0}
C {iopin.sym} -400 0 0 0 {name=p15 lab=swb3}
C {iopin.sym} -400 30 0 0 {name=p16 lab=swb2}
C {iopin.sym} -400 60 0 0 {name=p17 lab=swb1}
C {iopin.sym} -400 90 0 0 {name=p18 lab=swb0}
C {iopin.sym} -400 120 0 0 {name=p19 lab=bsg}
C {iopin.sym} -400 150 0 0 {name=p20 lab=bsw_rdy}
T {MT1: tail leg 1, 220u/0.5u: 44 x the bias block's regulated 5u/0.5u unit at 53 uA = 2.3 mA (low band); 250u put an off
bank switch at 1.672 V at ff_hot, -20 C, 1.32 V (swing, CI 2026-12-25), 280u 1.663 V at 85 C} 40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT1 l=0.5u w=220u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vtg}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ct}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {MT2: tail leg 2, 500u/0.5u (100 replica units = 5.3 mA more in the high band, total 7.9 mA); its gate stays on vtg,
so switching the leg moves no charge on the tail filter} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MT2 l=0.5u w=500u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vtg}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=d2}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {MSW: leg-2 switch, 1000u/0.13u: its gate goes only to 0 V, so V_SG ~0.7 V; 300u dropped ~0.2 V at 5 mA and left MT2
0.3 V of V_DS at 1.08 V (tail moved 2.1%, tail bench, tt). On only when sgate = 0 (NAND below)} 1240 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MSW l=0.13u w=1000u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=d2}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=sgate}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=ct}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
T {MNA/MNB, MPA/MPB 12u/0.13u: sgate = NAND(tail_hi, bsw_rdy), bsw_rdy sensed against ct in mirto_bsw_drv;
sized for ~1.3 pF of MSW gate: tail_hi falling turns MSW off within ~2 ns (MPA)} 1540 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPA l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=tail_hi}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=sgate}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPB l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=bsw_rdy}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=sgate}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNA l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l111 lab=sgate}
C {lab_pin.sym} 2080 0 0 0 {name=l112 lab=tail_hi}
C {lab_pin.sym} 2120 30 0 1 {name=l113 lab=xn}
C {lab_pin.sym} 2120 0 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MNB l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l115 lab=xn}
C {lab_pin.sym} 2380 0 0 0 {name=l116 lab=bsw_rdy}
C {lab_pin.sym} 2420 30 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l118 lab=vss}
T {M1/M2: 120u/0.13u (24 x 5 um): gm ~35 mS at 4 mA, loop gain ~3 on the high band's 145 ohm tank} 40 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l29 lab=p}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=n}
C {lab_pin.sym} 20 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M2 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l33 lab=n}
C {lab_pin.sym} 280 300 0 0 {name=l34 lab=p}
C {lab_pin.sym} 320 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l36 lab=vss}
T {MBS: 700u/0.13u (70 x 10 um): Ron ~1 ohm at bsg - ct = 1.2 V (<= 15% of the high band's coil loss); ~0.4 pF a tap off} 640 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MBS l=0.13u w=700u ng=70 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l37 lab=t1}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=bsg}
C {lab_pin.sym} 620 330 0 1 {name=l39 lab=t2}
C {lab_pin.sym} 620 300 0 1 {name=l40 lab=vss}
T {CV1-CV2: svaricap 9.74u/0.8u, Nx = 10, ~0.36 pF a side each: ~7.5% tuning (three gave 11%, past the band windows).
Pins in netlist order G1 W G2 bn: p, vtune (well), n, substrate} 900 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_svaricap.sym} 1000 330 0 0 {name=CV1 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {lab_pin.sym} 960 330 0 0 {name=l41 lab=p}
C {lab_pin.sym} 1000 300 0 0 {name=l42 lab=vtune}
C {lab_pin.sym} 1040 330 0 1 {name=l43 lab=n}
C {lab_pin.sym} 1000 360 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_svaricap.sym} 1200 330 0 0 {name=CV2 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {lab_pin.sym} 1160 330 0 0 {name=l45 lab=p}
C {lab_pin.sym} 1200 300 0 0 {name=l46 lab=vtune}
C {lab_pin.sym} 1240 330 0 1 {name=l47 lab=n}
C {lab_pin.sym} 1200 360 0 0 {name=l48 lab=vss}
T {CFA/CFB: 108 fF cap_cmim each (115 fF before the drawn core added its wiring across p-n: failures 58), crossed so that each side gets a top and a bottom plate} 1320 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 330 0 0 {name=CFA model=cap_cmim w=8.48e-6 l=8.48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 300 0 0 {name=l49 lab=p}
C {lab_pin.sym} 1400 360 0 0 {name=l50 lab=n}
C {sg13g2_pr/cap_cmim.sym} 1500 330 0 0 {name=CFB model=cap_cmim w=8.48e-6 l=8.48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 300 0 0 {name=l51 lab=n}
C {lab_pin.sym} 1500 360 0 0 {name=l52 lab=p}
T {Bank: 1:2:4:8 units of a 4.32 um cap_cmim (28 fF) in series with a 16u/0.13u switch (Ron ~40 ohm, Q ~30); off, S/D at VDD
through 20 kohm rppd (swb = 1) leave ~10 fF: LSB ~18 fF a side, ~0.6% in f (40 fF units overshot the band windows)} 0 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CB0A model=cap_cmim w=4.32e-6 l=4.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l53 lab=p}
C {lab_pin.sym} 0 630 0 0 {name=l54 lab=a0}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=CB0B model=cap_cmim w=4.32e-6 l=4.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l55 lab=n}
C {lab_pin.sym} 100 630 0 0 {name=l56 lab=b0}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MS0 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l57 lab=a0}
C {lab_pin.sym} 180 600 0 0 {name=l58 lab=sw0}
C {lab_pin.sym} 220 630 0 1 {name=l59 lab=b0}
C {lab_pin.sym} 220 600 0 1 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=RB0A w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l61 lab=a0}
C {lab_pin.sym} 300 630 0 0 {name=l62 lab=swb0}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RB0B w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l63 lab=b0}
C {lab_pin.sym} 400 630 0 0 {name=l64 lab=swb0}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CB1A model=cap_cmim w=4.32e-6 l=4.32e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l65 lab=p}
C {lab_pin.sym} 600 630 0 0 {name=l66 lab=a1}
C {sg13g2_pr/cap_cmim.sym} 700 600 0 0 {name=CB1B model=cap_cmim w=4.32e-6 l=4.32e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l67 lab=n}
C {lab_pin.sym} 700 630 0 0 {name=l68 lab=b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MS1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l69 lab=a1}
C {lab_pin.sym} 780 600 0 0 {name=l70 lab=sw1}
C {lab_pin.sym} 820 630 0 1 {name=l71 lab=b1}
C {lab_pin.sym} 820 600 0 1 {name=l72 lab=vss}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=RB1A w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 0 {name=l73 lab=a1}
C {lab_pin.sym} 900 630 0 0 {name=l74 lab=swb1}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RB1B w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l75 lab=b1}
C {lab_pin.sym} 1000 630 0 0 {name=l76 lab=swb1}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CB2A model=cap_cmim w=4.32e-6 l=4.32e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l77 lab=p}
C {lab_pin.sym} 1200 630 0 0 {name=l78 lab=a2}
C {sg13g2_pr/cap_cmim.sym} 1300 600 0 0 {name=CB2B model=cap_cmim w=4.32e-6 l=4.32e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l79 lab=n}
C {lab_pin.sym} 1300 630 0 0 {name=l80 lab=b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MS2 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l81 lab=a2}
C {lab_pin.sym} 1380 600 0 0 {name=l82 lab=sw2}
C {lab_pin.sym} 1420 630 0 1 {name=l83 lab=b2}
C {lab_pin.sym} 1420 600 0 1 {name=l84 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=RB2A w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 570 0 0 {name=l85 lab=a2}
C {lab_pin.sym} 1500 630 0 0 {name=l86 lab=swb2}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=RB2B w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l87 lab=b2}
C {lab_pin.sym} 1600 630 0 0 {name=l88 lab=swb2}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=CB3A model=cap_cmim w=4.32e-6 l=4.32e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l89 lab=p}
C {lab_pin.sym} 1800 630 0 0 {name=l90 lab=a3}
C {sg13g2_pr/cap_cmim.sym} 1900 600 0 0 {name=CB3B model=cap_cmim w=4.32e-6 l=4.32e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1900 570 0 0 {name=l91 lab=n}
C {lab_pin.sym} 1900 630 0 0 {name=l92 lab=b3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MS3 l=0.13u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l93 lab=a3}
C {lab_pin.sym} 1980 600 0 0 {name=l94 lab=sw3}
C {lab_pin.sym} 2020 630 0 1 {name=l95 lab=b3}
C {lab_pin.sym} 2020 600 0 1 {name=l96 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=RB3A w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 570 0 0 {name=l97 lab=a3}
C {lab_pin.sym} 2100 630 0 0 {name=l98 lab=swb3}
C {sg13g2_pr/rppd.sym} 2200 600 0 0 {name=RB3B w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 570 0 0 {name=l99 lab=b3}
C {lab_pin.sym} 2200 630 0 0 {name=l100 lab=swb3}
T {Drawn (layout/mirto_core.tcl): wire loads come from the extracted layout (build/layout/mirto_core_ext.spice)} 0 780 0 0 0.2 0.2 {}
