v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirto_buf: AC-coupled CML output buffer of the MIRTO VCO (hand-written schematic).
Drives the CML divide-by-two input (about 40 fF a side). 2 mA into 300 ohm rsil loads:
0.6 V differential peak when fully switched; output common mode VDD - 0.3 V.
The gates' bias vbb is a diode and a resistor fed by a current from vbn: it does not follow VDD.} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=p}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=n}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vbn}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=outp}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=outn}
T {CCP/CCN: 100 fF cap_cmim couplings (8.16 um square): 80% of the tank swing reaches the gates
and each side loads the tank with ~20 fF} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gp}
T {CCN: see CCP} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CCN model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=n}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=gn}
T {RGP/RGN: 20 kohm rppd gate bias from vbb (RC corner 80 MHz, far below the carrier)} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RGP w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=gp}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=vbb}
T {RGN: see RGP} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RGN w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l7 lab=gn}
C {lab_pin.sym} 900 30 0 0 {name=l8 lab=vbb}
T {MBR: ~19 uA from vbn (2u/2u: long L, so that its V_DS, VDD - V_SG(MPD), barely moves it)} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MBR l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=vbd}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=vss}
T {MPD/MPM: 1:1 PMOS mirror, 20u/2u: long L against VDD on MPM's drain, low V_dsat
(MPM keeps 0.3 V at 1.08 V)} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPD l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=vbd}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=vbd}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=vdd}
T {MPM: see MPD} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MPM l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l18 lab=vbd}
C {lab_pin.sym} 320 330 0 1 {name=l19 lab=vbb}
C {lab_pin.sym} 320 300 0 1 {name=l20 lab=vdd}
T {MNR: replica of the pair's V_GS (the pair's L): vbb tracks the pair over corners} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNR l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l21 lab=xr}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=xr}
C {lab_pin.sym} 620 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l24 lab=vss}
T {RR: 12 kohm rppd above MNR: 19 uA x RR ~ 0.23 V over the replica's V_GS is the tail's V_DS;
vbb ~ 0.7 V at tt} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=RR w=0.5e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 0 {name=l25 lab=vbb}
C {lab_pin.sym} 900 330 0 0 {name=l26 lab=xr}
T {CBB: ~10 pF cap_cmim (4 x 40 um square) decouples vbb: with the ~13 kohm that drives it,
a 1.2 MHz corner, so the bias chain's noise at 2.5 and 6.4 MHz reaches the gates 2-5 x lower
(its FM term in the model: -126 dBc/Hz in the high band with 0.5 pF)} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CBB model=cap_cmim w=40e-6 l=40e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l27 lab=vbb}
C {lab_pin.sym} 1200 330 0 0 {name=l28 lab=vss}
T {M1/M2: CML pair 24u/0.13u (6 x 4 um): switches the tail fully with the ~0.6 V a side at the gates} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l29 lab=outn}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=gp}
C {lab_pin.sym} 20 630 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 20 600 0 1 {name=l32 lab=vss}
T {M2: see M1} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M2 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 280 600 0 0 {name=l34 lab=gn}
C {lab_pin.sym} 320 630 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 320 600 0 1 {name=l36 lab=vss}
T {MT: tail 80u/0.5u, 40 x the 2u/0.5u diode MNB at 52 uA} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MT l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 580 600 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 620 630 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l40 lab=vss}
T {RL1/RL2: rsil loads 1u x 41u = 296 ohm} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 600 0 0 {name=RL1 w=1e-6 l=41e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 900 630 0 0 {name=l42 lab=outn}
T {RL2: see RL1} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 600 0 0 {name=RL2 w=1e-6 l=41e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1200 630 0 0 {name=l44 lab=outp}
T {Estimated wire loads: 20 fF on each output (route to the divider)} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 0 930 0 0 {name=l46 lab=vss}
T {CW2: see CW1} 340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 900 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 300 930 0 0 {name=l48 lab=vss}
