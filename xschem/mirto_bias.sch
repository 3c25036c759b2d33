v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirto_bias: bias of the MIRTO VCO (hand-written schematic).
The bench's ibias (50 uA into the pin) sets every current and is the band-switch driver's reference.
Replica loop: OTA MIP/MIM drives vreg (its compensation CC) until the drains of two pair replicas agree, so
that a tail unit carries a current set by ibias at its own V_DS. The replicas' gates (vrep) follow vreg through
CR and, at DC, vtg through RR. The core's tail gate vtg takes vreg through the filter RF, CF to VDD (corner
~14 kHz at tt, below 50 kHz at every corner): outside the loop at the phase-noise offsets (design review R24).
The bypass switches (MSN/MSP across RF, MRN/MRP across RR) are closed while tail_on is low, and for a fixed
delay from tail_on's rise and from each change of hi_eff = tail_hi AND bsw_rdy (mirto_core's leg 2 entering
or leaving) while the loop settles: a one-shot whose timing node tm (RT, CT) is held empty while off and
emptied by a ~2 ns pulse at each change of hi_eff (an XNOR of hin and its RP/CP-delayed copy).
tail_on = 0 (off): the OTA and start-up currents are cut, vreg is pulled to VDD and vtg, vrep with it
(bypass closed): the replicas and the tail take no current; vbn to ground.} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=tail_on}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=tail_hi}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=bsw_rdy}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vtg}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vbn}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=vref_bsw}
T {MN0: input diode, 10u/2u at 50 uA (long L: mirror accuracy). Its gate is also vref_bsw, the
band-switch driver's reference: 5 uA/um at L = 2 um, the density its mirrors expect} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {RLINK: rsil 0.5u x 0.5u (~25 ohm) links the input diode's gate to the vref_bsw port} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 0 0 0 {name=RLINK w=0.5e-6 l=0.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=vref_bsw}
T {MNS: the reference, 150 uA (3 x MN0) out of node rb; its V_DS is V(rb), which the loop holds at
the replica's V(ra): pinned, not following VDD. No switch: while off nothing feeds rb (vrep = VDD)} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNS l=2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=rb}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=ibias}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=vss}
T {MRA: pair replica as a diode (the pair's L, ~14 uA/um): V(ra) = 0.56 V at tt, near the
high band's Vct (0.48 V ff_hot .. 0.64 V ss_cold, DC)} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MRA l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=ra}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=ra}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=vss}
T {MRB: second replica diode, equal to MRA: equal drains mean equal currents} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MRB l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=rb}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=rb}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=vss}
T {MPA: one half tail unit (5u/0.5u, the tail's L and density) on vrep into MRA} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPA l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=vrep}
C {lab_pin.sym} 20 330 0 1 {name=l21 lab=ra}
C {lab_pin.sym} 20 300 0 1 {name=l22 lab=vdd}
T {MPU: four half units on vrep into node rb. With V(rb) = V(ra): 4 I(MPA) = I(MNS) + I(MPA) + I(MPST1),
so I(MPA) = (150 + 10) uA / 3 = 53 uA at V_DS = VDD - V(ra), whatever VDD is} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MPU l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l24 lab=vrep}
C {lab_pin.sym} 320 330 0 1 {name=l25 lab=rb}
C {lab_pin.sym} 320 300 0 1 {name=l26 lab=vdd}
T {MNST: 10 uA start-up current (1/5 of MN0)} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNST l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l27 lab=xst}
C {lab_pin.sym} 580 300 0 0 {name=l28 lab=ibias}
C {lab_pin.sym} 620 330 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l30 lab=vss}
T {MNSTS: cuts it while off} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MNSTS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l31 lab=gst}
C {lab_pin.sym} 880 300 0 0 {name=l32 lab=tail_on}
C {lab_pin.sym} 920 330 0 1 {name=l33 lab=xst}
C {lab_pin.sym} 920 300 0 1 {name=l34 lab=vss}
T {MPST0/MPST1: source the 10 uA into ra, so that at enable (vrep = VDD, both replicas off)
V(ra) > V(rb) and the OTA pulls vreg down; 6% of the loop's reference, its drift is diluted} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPST0 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l36 lab=gst}
C {lab_pin.sym} 1220 330 0 1 {name=l37 lab=gst}
C {lab_pin.sym} 1220 300 0 1 {name=l38 lab=vdd}
T {MPST1: see MPST0} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPST1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l40 lab=gst}
C {lab_pin.sym} 20 630 0 1 {name=l41 lab=ra}
C {lab_pin.sym} 20 600 0 1 {name=l42 lab=vdd}
T {MNO: OTA tail, 150 uA (3 x MN0): at enable it slews vreg and, through the closed bypass, vtg (~11 pF
with CC, CF and the tail gates) at ~12 mV/ns; its gate stays on ibias (switched gates shared their charge
with ibias: dead time at enable)} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MNO l=2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l43 lab=xo}
C {lab_pin.sym} 280 600 0 0 {name=l44 lab=ibias}
C {lab_pin.sym} 320 630 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l46 lab=vss}
T {MNOS: cuts the OTA while off} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNOS l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l47 lab=ot}
C {lab_pin.sym} 580 600 0 0 {name=l48 lab=tail_on}
C {lab_pin.sym} 620 630 0 1 {name=l49 lab=xo}
C {lab_pin.sym} 620 600 0 1 {name=l50 lab=vss}
T {MIP/MIM: OTA inputs, 20u/0.5u (rb on the diode side: vreg rises when V(rb) > V(ra)); small gates:
rb, held at ground by MNS until MPU outgrows it, recharges fast at the end of the slew (overshoot)} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MIP l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l51 lab=od}
C {lab_pin.sym} 880 600 0 0 {name=l52 lab=rb}
C {lab_pin.sym} 920 630 0 1 {name=l53 lab=ot}
C {lab_pin.sym} 920 600 0 1 {name=l54 lab=vss}
T {MIM: see MIP; its drain is the loop's own node vreg} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MIM l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l55 lab=vreg}
C {lab_pin.sym} 1180 600 0 0 {name=l56 lab=ra}
C {lab_pin.sym} 1220 630 0 1 {name=l57 lab=ot}
C {lab_pin.sym} 1220 600 0 1 {name=l58 lab=vss}
T {ML1/ML2: OTA load at the tail unit's L and density (6.6u at ~70 uA against 5u at 52 uA):
the balanced output sits where vtg must be, so the OTA needs no input offset to follow VDD} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=ML1 l=0.5u w=6.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l60 lab=od}
C {lab_pin.sym} 20 930 0 1 {name=l61 lab=od}
C {lab_pin.sym} 20 900 0 1 {name=l62 lab=vdd}
T {ML2: see ML1} 340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=ML2 l=0.5u w=6.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 280 900 0 0 {name=l64 lab=od}
C {lab_pin.sym} 320 930 0 1 {name=l65 lab=vreg}
C {lab_pin.sym} 320 900 0 1 {name=l66 lab=vdd}
T {CC: 2 pF cap_cmim (4 x 18.3u square) from vreg to VDD: the loop's dominant pole (unity gain
~60 MHz, phase margin ~100 deg); vreg follows VDD at high frequency} 640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=CC model=cap_cmim w=18.3e-6 l=18.3e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 600 930 0 0 {name=l68 lab=vreg}
T {CR: 0.5 pF cap_cmim (18.3u square) from vreg to vrep: the replicas' gates follow vreg at the
loop's frequencies (2 x their ~0.25 pF of gate: 2/3 of the loop gain passes)} 940 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=CR model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l69 lab=vreg}
C {lab_pin.sym} 900 930 0 0 {name=l70 lab=vrep}
T {MPOFF: holds vreg at VDD while tail_on = 0 (vtg and vrep follow through the closed bypass);
on vreg, not on vtg, where its off current would flow through RF} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPOFF l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l72 lab=tail_on}
C {lab_pin.sym} 1220 930 0 1 {name=l73 lab=vreg}
C {lab_pin.sym} 1220 900 0 1 {name=l74 lab=vdd}
T {RF: the tail filter's R, rhigh 1.2 Mohm (0.5u, 6 x 67.5u): vreg into vtg, CF and the tail gates;
large, so that its own noise current into CF is small: sqrt(4kT/R)/(2 pi f C)} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=RF w=0.5e-6 l=67.5e-6 model=rhigh body=vss spiceprefix=X b=5 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l75 lab=vreg}
C {lab_pin.sym} 0 1230 0 0 {name=l76 lab=vtg}
T {CF: 5 pF cap_cmim (10 x 18.3u square) from vtg to VDD; with the tail gates' ~3.3 pF and RF, RR:
corner 14 kHz at tt, 8-23 kHz over the corners (rhigh spreads 1020-1700 ohm/sq); vtg follows VDD} 340 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=CF model=cap_cmim w=18.3e-6 l=18.3e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 300 1230 0 0 {name=l78 lab=vtg}
T {RR: rhigh 2.4 Mohm (0.5u, 6 x 135u) from vtg to vrep: the replicas' gates take vtg at DC, so that
the loop also removes the drop of the tail gates' leakage (1.3-4.5 nA) across RF (1.5-5.4 mV, 0.8-2.7%
of the tail); 2 x RF, so that its noise current adds half of RF's to vtg} 640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 1200 0 0 {name=RR w=0.5e-6 l=135e-6 model=rhigh body=vss spiceprefix=X b=5 m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l79 lab=vtg}
C {lab_pin.sym} 600 1230 0 0 {name=l80 lab=vrep}
T {MSN/MSP: the bypass across RF, 16u/0.13u each (2 fingers): at ss, -20 C, 1.08 V the NMOS must pass
~1 mA while vtg slews (2u held vtg 20 ns behind vreg: 143 ns to settle); opening, they leave
~0.5 mV on vtg (+0.25% of the tail, undone with RF's time constant)} 940 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MSN l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l81 lab=vreg}
C {lab_pin.sym} 880 1200 0 0 {name=l82 lab=byp}
C {lab_pin.sym} 920 1230 0 1 {name=l83 lab=vtg}
C {lab_pin.sym} 920 1200 0 1 {name=l84 lab=vss}
T {MSP: see MSN} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MSP l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l85 lab=vreg}
C {lab_pin.sym} 1180 1200 0 0 {name=l86 lab=bypb}
C {lab_pin.sym} 1220 1230 0 1 {name=l87 lab=vtg}
C {lab_pin.sym} 1220 1200 0 1 {name=l88 lab=vdd}
T {MRN/MRP: the bypass across RR, 4u/0.13u: vrep equal to vtg while the loop settles (1u let vrep
lag: 4.6% overshoot at start-up); their charge on vrep is undone by the loop} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MRN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l89 lab=vtg}
C {lab_pin.sym} -20 1500 0 0 {name=l90 lab=byp}
C {lab_pin.sym} 20 1530 0 1 {name=l91 lab=vrep}
C {lab_pin.sym} 20 1500 0 1 {name=l92 lab=vss}
T {MRP: see MRN} 340 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MRP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l93 lab=vtg}
C {lab_pin.sym} 280 1500 0 0 {name=l94 lab=bypb}
C {lab_pin.sym} 320 1530 0 1 {name=l95 lab=vrep}
C {lab_pin.sym} 320 1500 0 1 {name=l96 lab=vdd}
T {MP1: one half unit on vtg (52 uA, filtered like the tail) into the buffer's diode MNB} 640 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MP1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 580 1500 0 0 {name=l98 lab=vtg}
C {lab_pin.sym} 620 1530 0 1 {name=l99 lab=vbn}
C {lab_pin.sym} 620 1500 0 1 {name=l100 lab=vdd}
T {MNB: buffer tail's diode, 2u/0.5u at 52 uA (the tail is 40 of it: 2 mA)} 940 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MNB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l101 lab=vbn}
C {lab_pin.sym} 880 1500 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 920 1530 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 920 1500 0 1 {name=l104 lab=vss}
T {MBOFF: holds vbn at ground while off, 2u/0.13u} 1240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MBOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l105 lab=vbn}
C {lab_pin.sym} 1180 1500 0 0 {name=l106 lab=tail_onb}
C {lab_pin.sym} 1220 1530 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=l108 lab=vss}
T {MI1/MI2: tail_onb for the pull-downs, minimum size} 40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l110 lab=tail_on}
C {lab_pin.sym} 20 1830 0 1 {name=l111 lab=tail_onb}
C {lab_pin.sym} 20 1800 0 1 {name=l112 lab=vdd}
T {MI2: see MI1} 340 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 1 {name=l113 lab=tail_onb}
C {lab_pin.sym} 280 1800 0 0 {name=l114 lab=tail_on}
C {lab_pin.sym} 320 1830 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 320 1800 0 1 {name=l116 lab=vss}
T {One-shot. MH1-MH4: hin = NAND(tail_hi, bsw_rdy) = not hi_eff, the same function as mirto_core's
leg-2 NAND; 1u, minimum drive: it loads only RDH and the XNOR} 640 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=MH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 580 1800 0 0 {name=l118 lab=tail_hi}
C {lab_pin.sym} 620 1830 0 1 {name=l119 lab=hin}
C {lab_pin.sym} 620 1800 0 1 {name=l120 lab=vdd}
T {MH2: see MH1} 940 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=MH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 880 1800 0 0 {name=l122 lab=bsw_rdy}
C {lab_pin.sym} 920 1830 0 1 {name=l123 lab=hin}
C {lab_pin.sym} 920 1800 0 1 {name=l124 lab=vdd}
T {MH3: see MH1} 1240 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MH3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l125 lab=hin}
C {lab_pin.sym} 1180 1800 0 0 {name=l126 lab=tail_hi}
C {lab_pin.sym} 1220 1830 0 1 {name=l127 lab=xh}
C {lab_pin.sym} 1220 1800 0 1 {name=l128 lab=vss}
T {MH4: see MH1} 40 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MH4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l129 lab=xh}
C {lab_pin.sym} -20 2100 0 0 {name=l130 lab=bsw_rdy}
C {lab_pin.sym} 20 2130 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l132 lab=vss}
T {MH5/MH6: hib = not hin (= hi_eff), minimum size} 340 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2100 0 0 {name=MH5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 280 2100 0 0 {name=l134 lab=hin}
C {lab_pin.sym} 320 2130 0 1 {name=l135 lab=hib}
C {lab_pin.sym} 320 2100 0 1 {name=l136 lab=vdd}
T {MH6: see MH5} 640 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=MH6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 1 {name=l137 lab=hib}
C {lab_pin.sym} 580 2100 0 0 {name=l138 lab=hin}
C {lab_pin.sym} 620 2130 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 620 2100 0 1 {name=l140 lab=vss}
T {RP: rppd 0.5u, 2 x 20u (~21 kohm) into CP: hin delayed by ~2 ns (hp), the length of the reset pulse} 940 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 2100 0 0 {name=RP w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 900 2070 0 0 {name=l141 lab=hin}
C {lab_pin.sym} 900 2130 0 0 {name=l142 lab=hpr}
T {CP: 0.1 pF cap_cmim (8.2u square) to ground} 1240 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2100 0 0 {name=CP model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 0 {name=l143 lab=hpr}
C {lab_pin.sym} 1200 2130 0 0 {name=l144 lab=vss}
T {MQ1/MQ2: hpb = not hpr, then MQ3/MQ4: hp = not hpb (hin ~2 ns late); minimum size} 40 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MQ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l146 lab=hpr}
C {lab_pin.sym} 20 2430 0 1 {name=l147 lab=hpb}
C {lab_pin.sym} 20 2400 0 1 {name=l148 lab=vdd}
T {MQ2: see MQ1} 340 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=MQ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2370 0 1 {name=l149 lab=hpb}
C {lab_pin.sym} 280 2400 0 0 {name=l150 lab=hpr}
C {lab_pin.sym} 320 2430 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 320 2400 0 1 {name=l152 lab=vss}
T {MQ3: see MQ1} 640 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=MQ3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 580 2400 0 0 {name=l154 lab=hpb}
C {lab_pin.sym} 620 2430 0 1 {name=l155 lab=hp}
C {lab_pin.sym} 620 2400 0 1 {name=l156 lab=vdd}
T {MQ4: see MQ1} 940 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=MQ4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 1 {name=l157 lab=hp}
C {lab_pin.sym} 880 2400 0 0 {name=l158 lab=hpb}
C {lab_pin.sym} 920 2430 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 920 2400 0 1 {name=l160 lab=vss}
T {MX1-MX8: eq = XNOR(hin, hp) as an AOI22 of hin, hpb, hib, hp: low for ~2 ns at each change of
hi_eff, up or down; 1u NMOS, 2u PMOS (two in series)} 1240 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MX1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l161 lab=eq}
C {lab_pin.sym} 1180 2400 0 0 {name=l162 lab=hin}
C {lab_pin.sym} 1220 2430 0 1 {name=l163 lab=xa}
C {lab_pin.sym} 1220 2400 0 1 {name=l164 lab=vss}
T {MX2: see MX1} 40 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MX2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l165 lab=xa}
C {lab_pin.sym} -20 2700 0 0 {name=l166 lab=hpb}
C {lab_pin.sym} 20 2730 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 20 2700 0 1 {name=l168 lab=vss}
T {MX3: see MX1} 340 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2700 0 0 {name=MX3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2670 0 1 {name=l169 lab=eq}
C {lab_pin.sym} 280 2700 0 0 {name=l170 lab=hib}
C {lab_pin.sym} 320 2730 0 1 {name=l171 lab=xe}
C {lab_pin.sym} 320 2700 0 1 {name=l172 lab=vss}
T {MX4: see MX1} 640 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2700 0 0 {name=MX4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2670 0 1 {name=l173 lab=xe}
C {lab_pin.sym} 580 2700 0 0 {name=l174 lab=hp}
C {lab_pin.sym} 620 2730 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 620 2700 0 1 {name=l176 lab=vss}
T {MX5: see MX1} 940 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2700 0 0 {name=MX5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2670 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 880 2700 0 0 {name=l178 lab=hin}
C {lab_pin.sym} 920 2730 0 1 {name=l179 lab=xp}
C {lab_pin.sym} 920 2700 0 1 {name=l180 lab=vdd}
T {MX6: see MX1} 1240 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2700 0 0 {name=MX6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1180 2700 0 0 {name=l182 lab=hpb}
C {lab_pin.sym} 1220 2730 0 1 {name=l183 lab=xp}
C {lab_pin.sym} 1220 2700 0 1 {name=l184 lab=vdd}
T {MX7: see MX1} 40 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MX7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l185 lab=xp}
C {lab_pin.sym} -20 3000 0 0 {name=l186 lab=hib}
C {lab_pin.sym} 20 3030 0 1 {name=l187 lab=eq}
C {lab_pin.sym} 20 3000 0 1 {name=l188 lab=vdd}
T {MX8: see MX1} 340 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3000 0 0 {name=MX8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2970 0 1 {name=l189 lab=xp}
C {lab_pin.sym} 280 3000 0 0 {name=l190 lab=hp}
C {lab_pin.sym} 320 3030 0 1 {name=l191 lab=eq}
C {lab_pin.sym} 320 3000 0 1 {name=l192 lab=vdd}
T {MX9/MX10: pls = not eq, the reset pulse; 2u/1u to drive MR2's gate} 640 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3000 0 0 {name=MX9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2970 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 580 3000 0 0 {name=l194 lab=eq}
C {lab_pin.sym} 620 3030 0 1 {name=l195 lab=pls}
C {lab_pin.sym} 620 3000 0 1 {name=l196 lab=vdd}
T {MX10: see MX9} 940 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3000 0 0 {name=MX10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2970 0 1 {name=l197 lab=pls}
C {lab_pin.sym} 880 3000 0 0 {name=l198 lab=eq}
C {lab_pin.sym} 920 3030 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 920 3000 0 1 {name=l200 lab=vss}
T {RT: rppd 0.5u, 10 x 43.8u (~230 kohm) from VDD into CT: the one-shot's timing node tm; the bypass
stays closed until tm passes MY1/MY2's threshold (~0.45 VDD): RC x 0.6 ~ 270 ns at tt} 1240 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 3000 0 0 {name=RT w=0.5e-6 l=43.8e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1200 2970 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1200 3030 0 0 {name=l202 lab=tm}
T {CT: 2 pF cap_cmim (36.5u square) from tm to ground} 40 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3300 0 0 {name=CT model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3270 0 0 {name=l203 lab=tm}
C {lab_pin.sym} 0 3330 0 0 {name=l204 lab=vss}
T {MR1: holds tm at ground while tail_on = 0, so that the bypass is closed from tail_on's rise; 2u/0.13u} 340 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3300 0 0 {name=MR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3270 0 1 {name=l205 lab=tm}
C {lab_pin.sym} 280 3300 0 0 {name=l206 lab=tail_onb}
C {lab_pin.sym} 320 3330 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 320 3300 0 1 {name=l208 lab=vss}
T {MR2: empties CT during each ~2 ns pulse (8u/0.13u: ~2 mA, 2 pF from VDD in ~1 ns), so that every
change of hi_eff restarts the full delay, whatever came before} 640 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3300 0 0 {name=MR2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3270 0 1 {name=l209 lab=tm}
C {lab_pin.sym} 580 3300 0 0 {name=l210 lab=pls}
C {lab_pin.sym} 620 3330 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 620 3300 0 1 {name=l212 lab=vss}
T {MY1/MY2: first inverter on tm, L = 0.5u: little current through it while tm ramps} 940 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3300 0 0 {name=MY1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3270 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 880 3300 0 0 {name=l214 lab=tm}
C {lab_pin.sym} 920 3330 0 1 {name=l215 lab=ya}
C {lab_pin.sym} 920 3300 0 1 {name=l216 lab=vdd}
T {MY2: see MY1} 1240 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3300 0 0 {name=MY2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3270 0 1 {name=l217 lab=ya}
C {lab_pin.sym} 1180 3300 0 0 {name=l218 lab=tm}
C {lab_pin.sym} 1220 3330 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1220 3300 0 1 {name=l220 lab=vss}
T {MY3/MY4: bypb = not ya, the PMOS switches' gates (MSP, MRP); 2u/1u} 40 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MY3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} -20 3600 0 0 {name=l222 lab=ya}
C {lab_pin.sym} 20 3630 0 1 {name=l223 lab=bypb}
C {lab_pin.sym} 20 3600 0 1 {name=l224 lab=vdd}
T {MY4: see MY3} 340 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3600 0 0 {name=MY4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3570 0 1 {name=l225 lab=bypb}
C {lab_pin.sym} 280 3600 0 0 {name=l226 lab=ya}
C {lab_pin.sym} 320 3630 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 320 3600 0 1 {name=l228 lab=vss}
T {MY5/MY6: byp = not bypb, the NMOS switches' gates (MSN, MRN): high (closed) while tm is low; 2u/1u} 640 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3600 0 0 {name=MY5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3570 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 580 3600 0 0 {name=l230 lab=bypb}
C {lab_pin.sym} 620 3630 0 1 {name=l231 lab=byp}
C {lab_pin.sym} 620 3600 0 1 {name=l232 lab=vdd}
T {MY6: see MY5} 940 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3600 0 0 {name=MY6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3570 0 1 {name=l233 lab=byp}
C {lab_pin.sym} 880 3600 0 0 {name=l234 lab=bypb}
C {lab_pin.sym} 920 3630 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 920 3600 0 1 {name=l236 lab=vss}
T {Estimated wire loads: 30 fF on vtg (route to the tail)} 340 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 3900 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 300 3870 0 0 {name=l245 lab=vtg}
C {lab_pin.sym} 300 3930 0 0 {name=l246 lab=vss}
T {5 fF on ra} 640 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 3900 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 3870 0 0 {name=l247 lab=ra}
C {lab_pin.sym} 600 3930 0 0 {name=l248 lab=vss}
T {5 fF on rb} 940 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 3900 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 3870 0 0 {name=l249 lab=rb}
C {lab_pin.sym} 900 3930 0 0 {name=l250 lab=vss}
T {10 fF on vreg (OTA, CC, CR, RF, bypass)} 1240 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3900 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 3870 0 0 {name=l251 lab=vreg}
C {lab_pin.sym} 1200 3930 0 0 {name=l252 lab=vss}
T {5 fF on vrep} 40 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4200 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 4170 0 0 {name=l253 lab=vrep}
C {lab_pin.sym} 0 4230 0 0 {name=l254 lab=vss}
