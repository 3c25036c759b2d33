v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirto_por: power-on reset, a supply-level detector with hysteresis and a delay. Ports: vdd vss por_n.
Mn1 compares a fraction of VDD (divider R1a R1b R2) with its own threshold against the pull-up Rpu;
MPa MNa, MPb MNb square its output (ok high above the threshold) and close Mh (hysteresis).
Below the threshold Mr holds e at VDD; above it Mdis empties Cd through Rd, and e falling through
MNy's threshold releases por_n through MPy MNy, a NAND with ok and MPo MNo. Cd is tied to VDD, so e follows
VDD on any fast ramp or dip and comes back up with it: a dip below the falling threshold resets.
Bench por (tb/por.sp, schematic), tt / ss_cold / ff_hot: threshold rising 0.73 / 0.82 / 0.64 V, falling 0.66 / 0.73 / 0.57 V;
release 196 / 234 / 169 ns after the start of a 100 ns ramp; idle 1.6 / 1.1 / 2.5 uA.} -620 -960 0 0 0.25 0.25 {}
C {iopin.sym} -600 -420 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=por_n}
C {sg13g2_pr/rppd.sym} -440 -560 0 0 {name=R1a w=0.5e-6 l=195e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -440 -590 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -440 -530 0 0 {name=l2 lab=r1}
T {R1a: rppd 0.5u x 195e-6: shorted by Mh once released,\nso the falling threshold is ~9% below the rising one} -420 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -440 -440 0 0 {name=R1b w=0.5e-6 l=883e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -440 -470 0 0 {name=l3 lab=r1}
C {lab_pin.sym} -440 -410 0 0 {name=l4 lab=d}
T {R1b: rppd 0.5u x 883e-6 (rppd above, rhigh below: the ratio falls with\ntemperature and at the fast resistor corner, against Mn1's threshold)} -420 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -440 -320 0 0 {name=R2 w=0.5e-6 l=220e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -440 -350 0 0 {name=l5 lab=d}
C {lab_pin.sym} -440 -290 0 0 {name=l6 lab=vss}
T {R2: rhigh 0.5u x 220e-6: d ~0.54 VDD rising; divider ~1 uA at 1.2 V} -420 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -560 0 0 {name=Mh l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -590 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -220 -560 0 0 {name=l8 lab=okb}
C {lab_pin.sym} -180 -530 0 0 {name=l9 lab=r1}
C {lab_pin.sym} -180 -560 0 0 {name=l10 lab=vdd}
T {Mh: 0.5u/0.13u switch across R1a (hysteresis)} -180 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=Mn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 0 {name=l11 lab=n1}
C {lab_pin.sym} -220 -200 0 0 {name=l12 lab=d}
C {lab_pin.sym} -180 -170 0 0 {name=l13 lab=vss}
C {lab_pin.sym} -180 -200 0 0 {name=l14 lab=vss}
T {Mn1: 0.3u/0.13u, short channel: V_GS at 0.3 uA 0.44 V tt, 0.54 ss -20 C, 0.32 ff 85 C\n(DC sweep; at 1 um length the threshold spreads more): sets the trip at ~0.4 uA} -180 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -180 -380 0 0 {name=Rpu w=0.5e-6 l=676e-6 model=rhigh body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 -410 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} -180 -350 0 0 {name=l16 lab=n1}
T {Rpu: rhigh 0.5u x 676e-6, ~2 MOhm: the current Mn1 must sink; linear\nin VDD, so n1 stays high (reset) at low VDD; its TC lifts the trip when hot;\nover an n-well at VDD (body vdd): its own capacitance lifts n1 with a fast ramp} -160 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -60 -300 0 0 {name=Cn model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -60 -330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -60 -270 0 0 {name=l18 lab=n1}
T {Cn: MIM 2.6u x 2.6u, ~10 fF: n1 follows a fast ramp (reset)} -40 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -480 0 0 {name=MPa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -510 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 180 -480 0 0 {name=l20 lab=n1}
C {lab_pin.sym} 220 -450 0 0 {name=l21 lab=ok}
C {lab_pin.sym} 220 -480 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -360 0 0 {name=MNa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -390 0 0 {name=l23 lab=ok}
C {lab_pin.sym} 180 -360 0 0 {name=l24 lab=n1}
C {lab_pin.sym} 220 -330 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 220 -360 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -480 0 0 {name=MPb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -510 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 380 -480 0 0 {name=l28 lab=ok}
C {lab_pin.sym} 420 -450 0 0 {name=l29 lab=okb}
C {lab_pin.sym} 420 -480 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -360 0 0 {name=MNb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -390 0 0 {name=l31 lab=okb}
C {lab_pin.sym} 380 -360 0 0 {name=l32 lab=ok}
C {lab_pin.sym} 420 -330 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 420 -360 0 0 {name=l34 lab=vss}
T {MPa MNa 0.5u/1u (ok pulled low early on a ramp), MPb MNb 0.5u/0.3u:\nok = not n1, squared} 200 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -480 0 0 {name=Mr l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -510 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 620 -480 0 0 {name=l36 lab=ok}
C {lab_pin.sym} 660 -450 0 0 {name=l37 lab=e}
C {lab_pin.sym} 660 -480 0 0 {name=l38 lab=vdd}
T {Mr: 4u/0.13u: holds e at VDD in reset, and refills it at once on a dip} 660 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 -300 0 0 {name=Cd model=cap_cmim w=21e-6 l=21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -330 0 0 {name=l39 lab=e}
C {lab_pin.sym} 840 -270 0 0 {name=l40 lab=vdd}
T {Cd: MIM 21e-6 x 21e-6, ~0.66 pF to VDD} 860 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 -380 0 0 {name=Rd w=0.5e-6 l=300e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -410 0 0 {name=l41 lab=e}
C {lab_pin.sym} 660 -350 0 0 {name=l42 lab=m}
T {Rd: rppd 0.5u x 300e-6 (low TC): Rd Cd sets the delay, ~100 ns at tt} 680 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -200 0 0 {name=Mdis l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -230 0 0 {name=l43 lab=m}
C {lab_pin.sym} 620 -200 0 0 {name=l44 lab=ok}
C {lab_pin.sym} 660 -170 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 660 -200 0 0 {name=l46 lab=vss}
T {Mdis: 2u/0.13u: lets Cd empty once VDD is above the threshold} 660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -480 0 0 {name=MPy l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -510 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1020 -480 0 0 {name=l48 lab=e}
C {lab_pin.sym} 1060 -450 0 0 {name=l49 lab=y}
C {lab_pin.sym} 1060 -480 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -360 0 0 {name=MNy l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -390 0 0 {name=l51 lab=y}
C {lab_pin.sym} 1020 -360 0 0 {name=l52 lab=e}
C {lab_pin.sym} 1060 -330 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1060 -360 0 0 {name=l54 lab=vss}
T {MPy MNy: 0.3u/1u, NMOS-strong: e trips near MNy's threshold, a\nlarger part of VDD at the slow corner (evens out the delay)} 1040 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -480 0 0 {name=MPg1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -510 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1220 -480 0 0 {name=l56 lab=ok}
C {lab_pin.sym} 1260 -450 0 0 {name=l57 lab=z}
C {lab_pin.sym} 1260 -480 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -480 0 0 {name=MPg2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -510 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1340 -480 0 0 {name=l60 lab=y}
C {lab_pin.sym} 1380 -450 0 0 {name=l61 lab=z}
C {lab_pin.sym} 1380 -480 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -360 0 0 {name=MNg1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -390 0 0 {name=l63 lab=z}
C {lab_pin.sym} 1220 -360 0 0 {name=l64 lab=ok}
C {lab_pin.sym} 1260 -330 0 0 {name=l65 lab=g1}
C {lab_pin.sym} 1260 -360 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -240 0 0 {name=MNg2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -270 0 0 {name=l67 lab=g1}
C {lab_pin.sym} 1220 -240 0 0 {name=l68 lab=y}
C {lab_pin.sym} 1260 -210 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1260 -240 0 0 {name=l70 lab=vss}
T {MPg1 MPg2 MNg1 MNg2: NAND of ok and y: por_n falls at once when the
detector drops, and can't rise while it is low (e lags VDD after a deep dip)} 1240 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -180 0 0 {name=Cz model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -210 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1400 -150 0 0 {name=l72 lab=z}
T {Cz: MIM 3u x 3u, ~14 fF: z follows a fast ramp (por_n low)} 1420 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -480 0 0 {name=MPo l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -510 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1540 -480 0 0 {name=l74 lab=z}
C {lab_pin.sym} 1580 -450 0 0 {name=l75 lab=por_n}
C {lab_pin.sym} 1580 -480 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -360 0 0 {name=MNo l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -390 0 0 {name=l77 lab=por_n}
C {lab_pin.sym} 1540 -360 0 0 {name=l78 lab=z}
C {lab_pin.sym} 1580 -330 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1580 -360 0 0 {name=l80 lab=vss}
T {MPo MNo: 3u/1.5u: drives the reset net (8 dfrbpq RESET_B,\nthe delay cell, the AND gate, ~45 fF + wire)} 1560 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -600 100 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -600 70 0 0 {name=l81 lab=r1}
C {lab_pin.sym} -600 130 0 0 {name=l82 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} -480 100 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -480 70 0 0 {name=l83 lab=d}
C {lab_pin.sym} -480 130 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -360 100 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -360 70 0 0 {name=l85 lab=n1}
C {lab_pin.sym} -360 130 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -240 100 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -240 70 0 0 {name=l87 lab=ok}
C {lab_pin.sym} -240 130 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -120 100 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -120 70 0 0 {name=l89 lab=okb}
C {lab_pin.sym} -120 130 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 100 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l91 lab=e}
C {lab_pin.sym} 0 130 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 100 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l93 lab=m}
C {lab_pin.sym} 120 130 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 100 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 240 70 0 0 {name=l95 lab=y}
C {lab_pin.sym} 240 130 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 100 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 360 70 0 0 {name=l97 lab=z}
C {lab_pin.sym} 360 130 0 0 {name=l98 lab=vss}
T {CW0-CW8: estimated wire loads of the block's inner nets (r1's short route runs beside VDD)} -600 160 0 0 0.2 0.2 {}
