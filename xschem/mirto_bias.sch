v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirto_bias: bias of the MIRTO VCO (hand-written schematic).
The bench's ibias (50 uA into the pin) sets every current and is the band-switch driver's reference.
The tail gate vtg is replica-regulated: OTA MIP/MIM drives vtg (through RF, CF to VDD) until the
drains of two pair replicas agree, so that a tail unit carries a current set by ibias at its own V_DS.
tail_on = 0 (off): the OTA and start-up currents are cut, vtg is pulled to VDD (the replicas then
take no current), vbn to ground.} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=tail_on}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vtg}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vbn}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vref_bsw}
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
the replica's V(ra): pinned, not following VDD. No switch: while off nothing feeds rb (vtg = VDD)} 640 -60 0 0 0.2 0.2 {}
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
T {MPA: one half tail unit (5u/0.5u, the tail's L and density) on vtg into MRA} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPA l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=vtg}
C {lab_pin.sym} 20 330 0 1 {name=l21 lab=ra}
C {lab_pin.sym} 20 300 0 1 {name=l22 lab=vdd}
T {MPU: four half units on vtg into node rb. With V(rb) = V(ra): 4 I(MPA) = I(MNS) + I(MPA) + I(MPST1),
so I(MPA) = (150 + 10) uA / 3 = 53 uA at V_DS = VDD - V(ra), whatever VDD is} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MPU l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l24 lab=vtg}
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
T {MPST0/MPST1: source the 10 uA into ra, so that at enable (vtg = VDD, both replicas off)
V(ra) > V(rb) and the OTA pulls vtg down; 6% of the loop's reference, its drift is diluted} 1240 240 0 0 0.2 0.2 {}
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
T {MNO: OTA tail, 150 uA (3 x MN0): slews the ~10 pF on vtg (tail gates and CF) at ~15 mV/ns at enable;
its gate stays on ibias (switched gates shared their charge with ibias: dead time at enable)} 340 540 0 0 0.2 0.2 {}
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
T {MIP/MIM: OTA inputs, 20u/0.5u (rb on the diode side: vtg rises when V(rb) > V(ra)); small gates:
rb, held at ground by MNS until MPU outgrows it, recharges fast at the end of the slew (overshoot)} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MIP l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l51 lab=od}
C {lab_pin.sym} 880 600 0 0 {name=l52 lab=rb}
C {lab_pin.sym} 920 630 0 1 {name=l53 lab=ot}
C {lab_pin.sym} 920 600 0 1 {name=l54 lab=vss}
T {MIM: see MIP} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MIM l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l55 lab=vo}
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
C {lab_pin.sym} 320 930 0 1 {name=l65 lab=vo}
C {lab_pin.sym} 320 900 0 1 {name=l66 lab=vdd}
T {RF: 1 kohm rppd (1u x 3.7u) into CF and the tail gates: the tail filter, inside the loop
(the OTA's output resistance sets its pole); small, so that the OTA's 300 uA slews vtg at enable} 640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=RF w=1e-6 l=3.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 0 {name=l67 lab=vo}
C {lab_pin.sym} 600 930 0 0 {name=l68 lab=vtg}
T {CF: 2 pF cap_cmim to VDD (with the tails' ~8 pF of gate): the loop's dominant pole;
vtg follows VDD at high frequency} 940 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=CF model=cap_cmim w=18.3e-6 l=18.3e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 900 930 0 0 {name=l70 lab=vtg}
T {MPOFF: holds the tail gate at VDD (tail off) while tail_on = 0} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPOFF l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l72 lab=tail_on}
C {lab_pin.sym} 1220 930 0 1 {name=l73 lab=vtg}
C {lab_pin.sym} 1220 900 0 1 {name=l74 lab=vdd}
T {MP1: one half unit on vtg (52 uA, regulated like the tail) into the buffer's diode MNB} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l76 lab=vtg}
C {lab_pin.sym} 20 1230 0 1 {name=l77 lab=vbn}
C {lab_pin.sym} 20 1200 0 1 {name=l78 lab=vdd}
T {MNB: buffer tail's diode, 2u/0.5u at 52 uA (the tail is 40 of it: 2 mA)} 340 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MNB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l79 lab=vbn}
C {lab_pin.sym} 280 1200 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 320 1230 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 320 1200 0 1 {name=l82 lab=vss}
T {MBOFF: holds vbn at ground while off, 2u/0.13u} 640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MBOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l83 lab=vbn}
C {lab_pin.sym} 580 1200 0 0 {name=l84 lab=tail_onb}
C {lab_pin.sym} 620 1230 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 620 1200 0 1 {name=l86 lab=vss}
T {MI1/MI2: tail_onb for the pull-downs, minimum size} 940 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=l88 lab=tail_on}
C {lab_pin.sym} 920 1230 0 1 {name=l89 lab=tail_onb}
C {lab_pin.sym} 920 1200 0 1 {name=l90 lab=vdd}
T {MI2: see MI1} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l91 lab=tail_onb}
C {lab_pin.sym} 1180 1200 0 0 {name=l92 lab=tail_on}
C {lab_pin.sym} 1220 1230 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l94 lab=vss}
T {Estimated wire loads: 30 fF on vtg (route to the tail)} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l95 lab=vtg}
C {lab_pin.sym} 0 1530 0 0 {name=l96 lab=vss}
T {5 fF on ra} 340 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1500 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 1470 0 0 {name=l97 lab=ra}
C {lab_pin.sym} 300 1530 0 0 {name=l98 lab=vss}
T {5 fF on rb} 640 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l99 lab=rb}
C {lab_pin.sym} 600 1530 0 0 {name=l100 lab=vss}
