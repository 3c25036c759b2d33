v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirto_bsw_drv: band-switch gate driver. Ring clock -> cross-coupled doubler -> RC filter -> bi -> RG -> bsg.
A shunt regulator (two-stage error amplifier M1-M4, MQ/MQL; hv PMOS follower MSH, its current above 10 uA
multiplied by MND/MSN) holds x = bi - 4.3 uA * RREF at ct,
so bsg - ct = 1.2 V. bsw_on = 0: ring stopped, pump input open, amplifier cut, bsg and bi pulled to vss.
Figures in the comments are from tb/blocks/bsw_drv.sp and tb/bsw_loop.sp (schematic).} -600 -1560 0 0 0.3 0.3 {}
C {iopin.sym} -600 -1400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -1360 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -1320 0 0 {name=p3 lab=bsw_on}
C {iopin.sym} -600 -1280 0 0 {name=p4 lab=ct}
C {iopin.sym} -600 -1240 0 0 {name=p5 lab=vref_bsw}
C {iopin.sym} -600 -1200 0 0 {name=p6 lab=bsg}
C {iopin.sym} -600 -1160 0 0 {name=p7 lab=bsw_rdy}

T {Enable inverter} -60 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1100 0 0 {name=MEN_P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1130 0 1 {name=lMEN_P_s lab=vdd}
C {lab_pin.sym} -20 -1100 0 0 {name=lMEN_P_g lab=bsw_on}
C {lab_pin.sym} 20 -1070 0 1 {name=lMEN_P_d lab=en_b}
C {lab_pin.sym} 20 -1100 0 1 {name=lMEN_P_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=MEN_N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=lMEN_N_d lab=en_b}
C {lab_pin.sym} -20 -900 0 0 {name=lMEN_N_g lab=bsw_on}
C {lab_pin.sym} 20 -870 0 1 {name=lMEN_N_s lab=vss}
C {lab_pin.sym} 20 -900 0 1 {name=lMEN_N_b lab=vss}
T {MEN_P/MEN_N 0.6u/0.3u: en_b drives only
the gates of MPD, MPD2, MCO, MOL (~30 fF)} -60 -820 0 0 0.2 0.2 {}

T {Ring clock: NAND (bsw_on, r4) + 4 inverters, pull-downs starved by vref_bsw mirrors} 340 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1100 0 0 {name=MR0C l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1130 0 1 {name=lMR0C_s lab=vdd}
C {lab_pin.sym} 380 -1100 0 0 {name=lMR0C_g lab=bsw_on}
C {lab_pin.sym} 420 -1070 0 1 {name=lMR0C_d lab=r0}
C {lab_pin.sym} 420 -1100 0 1 {name=lMR0C_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1100 0 0 {name=MR0D l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -1130 0 1 {name=lMR0D_s lab=vdd}
C {lab_pin.sym} 680 -1100 0 0 {name=lMR0D_g lab=r4}
C {lab_pin.sym} 720 -1070 0 1 {name=lMR0D_d lab=r0}
C {lab_pin.sym} 720 -1100 0 1 {name=lMR0D_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -900 0 0 {name=MR0A l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -930 0 1 {name=lMR0A_d lab=r0}
C {lab_pin.sym} 380 -900 0 0 {name=lMR0A_g lab=bsw_on}
C {lab_pin.sym} 420 -870 0 1 {name=lMR0A_s lab=rm}
C {lab_pin.sym} 420 -900 0 1 {name=lMR0A_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -700 0 0 {name=MR0B l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=lMR0B_d lab=rm}
C {lab_pin.sym} 380 -700 0 0 {name=lMR0B_g lab=r4}
C {lab_pin.sym} 420 -670 0 1 {name=lMR0B_s lab=s0}
C {lab_pin.sym} 420 -700 0 1 {name=lMR0B_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -500 0 0 {name=MR0S l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=lMR0S_d lab=s0}
C {lab_pin.sym} 380 -500 0 0 {name=lMR0S_g lab=vref_bsw}
C {lab_pin.sym} 420 -470 0 1 {name=lMR0S_s lab=vss}
C {lab_pin.sym} 420 -500 0 1 {name=lMR0S_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1100 0 0 {name=MR1P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -1130 0 1 {name=lMR1P_s lab=vdd}
C {lab_pin.sym} 980 -1100 0 0 {name=lMR1P_g lab=r0}
C {lab_pin.sym} 1020 -1070 0 1 {name=lMR1P_d lab=r1}
C {lab_pin.sym} 1020 -1100 0 1 {name=lMR1P_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -900 0 0 {name=MR1N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -930 0 1 {name=lMR1N_d lab=r1}
C {lab_pin.sym} 980 -900 0 0 {name=lMR1N_g lab=r0}
C {lab_pin.sym} 1020 -870 0 1 {name=lMR1N_s lab=s1}
C {lab_pin.sym} 1020 -900 0 1 {name=lMR1N_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -700 0 0 {name=MR1S l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 1 {name=lMR1S_d lab=s1}
C {lab_pin.sym} 980 -700 0 0 {name=lMR1S_g lab=vref_bsw}
C {lab_pin.sym} 1020 -670 0 1 {name=lMR1S_s lab=vss}
C {lab_pin.sym} 1020 -700 0 1 {name=lMR1S_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -1100 0 0 {name=MR2P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -1130 0 1 {name=lMR2P_s lab=vdd}
C {lab_pin.sym} 1280 -1100 0 0 {name=lMR2P_g lab=r1}
C {lab_pin.sym} 1320 -1070 0 1 {name=lMR2P_d lab=r2}
C {lab_pin.sym} 1320 -1100 0 1 {name=lMR2P_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -900 0 0 {name=MR2N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -930 0 1 {name=lMR2N_d lab=r2}
C {lab_pin.sym} 1280 -900 0 0 {name=lMR2N_g lab=r1}
C {lab_pin.sym} 1320 -870 0 1 {name=lMR2N_s lab=s2}
C {lab_pin.sym} 1320 -900 0 1 {name=lMR2N_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -700 0 0 {name=MR2S l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -730 0 1 {name=lMR2S_d lab=s2}
C {lab_pin.sym} 1280 -700 0 0 {name=lMR2S_g lab=vref_bsw}
C {lab_pin.sym} 1320 -670 0 1 {name=lMR2S_s lab=vss}
C {lab_pin.sym} 1320 -700 0 1 {name=lMR2S_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1100 0 0 {name=MR3P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -1130 0 1 {name=lMR3P_s lab=vdd}
C {lab_pin.sym} 1580 -1100 0 0 {name=lMR3P_g lab=r2}
C {lab_pin.sym} 1620 -1070 0 1 {name=lMR3P_d lab=r3}
C {lab_pin.sym} 1620 -1100 0 1 {name=lMR3P_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -900 0 0 {name=MR3N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -930 0 1 {name=lMR3N_d lab=r3}
C {lab_pin.sym} 1580 -900 0 0 {name=lMR3N_g lab=r2}
C {lab_pin.sym} 1620 -870 0 1 {name=lMR3N_s lab=s3}
C {lab_pin.sym} 1620 -900 0 1 {name=lMR3N_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -700 0 0 {name=MR3S l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 1 {name=lMR3S_d lab=s3}
C {lab_pin.sym} 1580 -700 0 0 {name=lMR3S_g lab=vref_bsw}
C {lab_pin.sym} 1620 -670 0 1 {name=lMR3S_s lab=vss}
C {lab_pin.sym} 1620 -700 0 1 {name=lMR3S_b lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -1100 0 0 {name=MR4P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -1130 0 1 {name=lMR4P_s lab=vdd}
C {lab_pin.sym} 1880 -1100 0 0 {name=lMR4P_g lab=r3}
C {lab_pin.sym} 1920 -1070 0 1 {name=lMR4P_d lab=r4}
C {lab_pin.sym} 1920 -1100 0 1 {name=lMR4P_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -900 0 0 {name=MR4N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -930 0 1 {name=lMR4N_d lab=r4}
C {lab_pin.sym} 1880 -900 0 0 {name=lMR4N_g lab=r3}
C {lab_pin.sym} 1920 -870 0 1 {name=lMR4N_s lab=s4}
C {lab_pin.sym} 1920 -900 0 1 {name=lMR4N_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -700 0 0 {name=MR4S l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -730 0 1 {name=lMR4S_d lab=s4}
C {lab_pin.sym} 1880 -700 0 0 {name=lMR4S_g lab=vref_bsw}
C {lab_pin.sym} 1920 -670 0 1 {name=lMR4S_s lab=vss}
C {lab_pin.sym} 1920 -700 0 1 {name=lMR4S_b lab=vss}
T {MR0S..MR4S 1u/2u: 5 uA mirrors of vref_bsw (2u/2u at 10 uA, same L) set
each falling edge (node ~5 fF incl. 2 fF of wire, to ~VDD/2): f = 141 MHz
at tt, 130 MHz at ss, -20 C, 1.08 V, 141 MHz at ff, 85 C, 1.32 V.
MR0A..MR4N, MR0C..MR4P 0.3u/0.5u: gate load that sets the node
capacitance; rising edges are fast, the duty is ~50%.
bsw_on = 0 holds r0 high: the ring stops with no static current.} 340 -420 0 0 0.2 0.2 {}

T {Clock buffers and flying-cap drivers} 2240 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -1100 0 0 {name=MB1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -1130 0 1 {name=lMB1P_s lab=vdd}
C {lab_pin.sym} 2280 -1100 0 0 {name=lMB1P_g lab=r4}
C {lab_pin.sym} 2320 -1070 0 1 {name=lMB1P_d lab=pa}
C {lab_pin.sym} 2320 -1100 0 1 {name=lMB1P_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -900 0 0 {name=MB1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -930 0 1 {name=lMB1N_d lab=pa}
C {lab_pin.sym} 2280 -900 0 0 {name=lMB1N_g lab=r4}
C {lab_pin.sym} 2320 -870 0 1 {name=lMB1N_s lab=vss}
C {lab_pin.sym} 2320 -900 0 1 {name=lMB1N_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -1100 0 0 {name=MB2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -1130 0 1 {name=lMB2P_s lab=vdd}
C {lab_pin.sym} 2580 -1100 0 0 {name=lMB2P_g lab=pa}
C {lab_pin.sym} 2620 -1070 0 1 {name=lMB2P_d lab=pb}
C {lab_pin.sym} 2620 -1100 0 1 {name=lMB2P_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -900 0 0 {name=MB2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -930 0 1 {name=lMB2N_d lab=pb}
C {lab_pin.sym} 2580 -900 0 0 {name=lMB2N_g lab=pa}
C {lab_pin.sym} 2620 -870 0 1 {name=lMB2N_s lab=vss}
C {lab_pin.sym} 2620 -900 0 1 {name=lMB2N_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -1100 0 0 {name=MDAP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -1130 0 1 {name=lMDAP_s lab=vdd}
C {lab_pin.sym} 2880 -1100 0 0 {name=lMDAP_g lab=pa}
C {lab_pin.sym} 2920 -1070 0 1 {name=lMDAP_d lab=cka}
C {lab_pin.sym} 2920 -1100 0 1 {name=lMDAP_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -900 0 0 {name=MDAN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -930 0 1 {name=lMDAN_d lab=cka}
C {lab_pin.sym} 2880 -900 0 0 {name=lMDAN_g lab=pa}
C {lab_pin.sym} 2920 -870 0 1 {name=lMDAN_s lab=vss}
C {lab_pin.sym} 2920 -900 0 1 {name=lMDAN_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -1100 0 0 {name=MDBP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -1130 0 1 {name=lMDBP_s lab=vdd}
C {lab_pin.sym} 3180 -1100 0 0 {name=lMDBP_g lab=pb}
C {lab_pin.sym} 3220 -1070 0 1 {name=lMDBP_d lab=ckb}
C {lab_pin.sym} 3220 -1100 0 1 {name=lMDBP_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -900 0 0 {name=MDBN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -930 0 1 {name=lMDBN_d lab=ckb}
C {lab_pin.sym} 3180 -900 0 0 {name=lMDBN_g lab=pb}
C {lab_pin.sym} 3220 -870 0 1 {name=lMDBN_s lab=vss}
C {lab_pin.sym} 3220 -900 0 1 {name=lMDBN_b lab=vss}
T {MB1, MB2 0.3u/0.6u: square the slow starved edge; pb = /pa, one
small-inverter delay (~30 ps) of skew between the two phases.
MDA, MDB 1.5u/3u: switch a 0.49 pF flying cap in ~0.3 ns.} 2240 -820 0 0 0.2 0.2 {}

T {Doubler: cross-coupled hv chargers and output switches, 0.6 pF flying caps} -60 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lMPS_s lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=lMPS_g lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=lMPS_d lab=vin}
C {lab_pin.sym} 20 0 0 1 {name=lMPS_b lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=MFA l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=lMFA_s lab=fa}
C {lab_pin.sym} 180 300 0 0 {name=lMFA_g lab=vp}
C {lab_pin.sym} 220 330 0 1 {name=lMFA_d lab=vdd}
C {lab_pin.sym} 220 300 0 1 {name=lMFA_b lab=fa}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 550 0 0 {name=MFB l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 520 0 1 {name=lMFB_s lab=fb}
C {lab_pin.sym} 180 550 0 0 {name=lMFB_g lab=vp}
C {lab_pin.sym} 220 580 0 1 {name=lMFB_d lab=vdd}
C {lab_pin.sym} 220 550 0 1 {name=lMFB_b lab=fb}
T {MFA, MFB 0.3u/0.45u hv, well on fa, fb: with the ring stopped
(vp = 0) they hold fa, fb at VDD, where every switch of the
doubler is off and the nodes floated (no operating point at ss,
-20 C, low band). Running, their gate vp sits within the output
switch's drop of the flying node's peak: off.} -60 620 0 0 0.2 0.2 {}
T {MPS 4u/0.13u: pump input, a few
mV at its current peaks; always on:
with the ring stopped nothing flows,
and vin (the isolated well) is held at
VDD, where an open switch left it
floating and the off state with no
operating point (ss, -20 C)} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNA l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=lMNA_d lab=fa}
C {lab_pin.sym} 380 0 0 0 {name=lMNA_g lab=fb}
C {lab_pin.sym} 420 30 0 1 {name=lMNA_s lab=vin}
C {lab_pin.sym} 420 0 0 1 {name=lMNA_b lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MNB l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=lMNB_d lab=fb}
C {lab_pin.sym} 680 0 0 0 {name=lMNB_g lab=fa}
C {lab_pin.sym} 720 30 0 1 {name=lMNB_s lab=vin}
C {lab_pin.sym} 720 0 0 1 {name=lMNB_b lab=vin}
C {sg13g2_pr/isolbox.sym} 1000 0 0 0 {name=DISO model=isolbox l=8u w=10u spiceprefix=X}
C {lab_pin.sym} 1000 -60 0 1 {name=lDISO_p lab=vin}
C {lab_pin.sym} 1000 0 0 1 {name=lDISO_n lab=vdd}
C {lab_pin.sym} 1000 60 0 1 {name=lDISO_s lab=vss}
T {MNA, MNB 3u/0.45u hv (fa, fb reach 2 VDD): body = vin in
the isolated p-well DISO (nwell at vdd). Their gate drive is
only VDD; with body at vss (Vsb = VDD) they charge too slowly
at ss, -20 C, 1.08 V: settling 394 ns instead of 237 ns.} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=lMPA_s lab=fa}
C {lab_pin.sym} 380 300 0 0 {name=lMPA_g lab=fb}
C {lab_pin.sym} 420 330 0 1 {name=lMPA_d lab=vp}
C {lab_pin.sym} 420 300 0 1 {name=lMPA_b lab=vp}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MPB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=lMPB_s lab=fb}
C {lab_pin.sym} 680 300 0 0 {name=lMPB_g lab=fa}
C {lab_pin.sym} 720 330 0 1 {name=lMPB_d lab=vp}
C {lab_pin.sym} 720 300 0 1 {name=lMPB_b lab=vp}
T {MPA, MPB 3u/0.13u lv, well at vp: Vsg = VDD when transferring. Each
junction spans a flying node against the other or vp, ~VDD: worst
|V_GS| 1.33 V, |V_GD| = |V_GB| 1.20 V at ff, -20 and 85 C, 1.32 V, enable
and disable included (tb/blocks/bsw_drv.sp). hv 3u/0.45u (Vth ~0.7 V)
transferred too slowly at ss, 85 C, 1.08 V: 10.3 uA into 1.9 V, 5.4 uA
into 2.0 V; lv: 16.1 and 7.5 uA (tb/blocks/bsw_pump.sp).} 340 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CA model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=lCA_t lab=fa}
C {lab_pin.sym} 1300 30 0 1 {name=lCA_b lab=cka}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CB model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=lCB_t lab=fb}
C {lab_pin.sym} 1500 30 0 1 {name=lCB_b lab=ckb}
T {CA, CB 18u x 18u = 0.49 pF, bottom
plate on the driver: output resistance
~1/(2 f C) = 7.3 kOhm at 141 MHz; vp
holds 2.01 V at 6.8 uA at ss, 85 C,
1.08 V, where bi needs 1.93 V with ct
at 0.6 V (bswloop, schematic)} 1240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 0 0 0 {name=CR model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=lCR_t lab=vp}
C {lab_pin.sym} 1900 30 0 1 {name=lCR_b lab=vss}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RF1 w=0.5u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=lRF1_p lab=vp}
C {lab_pin.sym} 2100 30 0 1 {name=lRF1_m lab=vm}
C {sg13g2_pr/cap_cmim.sym} 2300 0 0 0 {name=CM model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 1 {name=lCM_t lab=vm}
C {lab_pin.sym} 2300 30 0 1 {name=lCM_b lab=vss}
C {sg13g2_pr/rppd.sym} 2500 0 0 0 {name=RF2 w=0.5u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -30 0 1 {name=lRF2_p lab=vm}
C {lab_pin.sym} 2500 30 0 1 {name=lRF2_m lab=bi}
T {Ripple filter: CR 0.88 pF, RF1 3.9 kOhm, CM 0.44 pF,
RF2 3.9 kOhm against the pump's ripple at 140/280 MHz;
RG and the switch gate add a third section. 7.8 kOhm
each (0.22 pF) dropped 0.11 V at 6.4 uA at ss, 85 C,
1.08 V, most of what the pump lacked there. CR, the
pump's own node, is the larger: pump ripple (ct clean,
tb/blocks/bsw_drv.sp) 0.93 mV at tt, 1.44 mV at ff, 85 C, 1.32 V
(0.57, 1.02 mV before: the pump now carries more).} 1840 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=RG w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 1 {name=lRG_p lab=bi}
C {lab_pin.sym} 2800 30 0 1 {name=lRG_m lab=bsg}
T {RG 10.4 kOhm gate resistor, no DC current:
hides bi's capacitance to vss from the switch
gate at 9.8 GHz (bsg follows ct there) and
puts a zero at 12 MHz in the loop.} 2740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 0 0 0 {name=MPD2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=lMPD2_d lab=bi}
C {lab_pin.sym} 3180 0 0 0 {name=lMPD2_g lab=en_b}
C {lab_pin.sym} 3220 30 0 1 {name=lMPD2_s lab=vss}
C {lab_pin.sym} 3220 0 0 1 {name=lMPD2_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 0 0 0 {name=MPD l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=lMPD_d lab=bsg}
C {lab_pin.sym} 3480 0 0 0 {name=lMPD_g lab=en_b}
C {lab_pin.sym} 3520 30 0 1 {name=lMPD_s lab=vss}
C {lab_pin.sym} 3520 0 0 1 {name=lMPD_b lab=vss}
T {Off: MPD 20u/0.45u empties bsg (~1 pF) in ~0.5 ns at the hop
back, faster than the tank decays through a half-on band switch
(tb/blocks/bsw_hop.sp, tt: least envelope 41 mV with 20u, 1.4 mV
with 2u; R21), and holds it at vss; MPD2
4u/0.45u empties bi, vm and vp through RF2, RF1.
hv: drains reach 2 V.} 3140 60 0 0 0.2 0.2 {}

T {Reference, error amplifier, shunt} -60 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=lM3_s lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=lM3_g lab=d1}
C {lab_pin.sym} 420 830 0 1 {name=lM3_d lab=d1}
C {lab_pin.sym} 420 800 0 1 {name=lM3_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=lM4_s lab=vdd}
C {lab_pin.sym} 680 800 0 0 {name=lM4_g lab=d1}
C {lab_pin.sym} 720 830 0 1 {name=lM4_d lab=o1}
C {lab_pin.sym} 720 800 0 1 {name=lM4_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MOU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=lMOU_s lab=vdd}
C {lab_pin.sym} 980 800 0 0 {name=lMOU_g lab=bsw_on}
C {lab_pin.sym} 1020 830 0 1 {name=lMOU_d lab=o1}
C {lab_pin.sym} 1020 800 0 1 {name=lMOU_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 800 0 0 {name=MPG l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 770 0 1 {name=lMPG_s lab=vdd}
C {lab_pin.sym} 1230 800 0 0 {name=lMPG_g lab=bsw_on}
C {lab_pin.sym} 1270 830 0 1 {name=lMPG_d lab=g}
C {lab_pin.sym} 1270 800 0 1 {name=lMPG_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1050 0 0 {name=MCL l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1020 0 1 {name=lMCL_d lab=vdd}
C {lab_pin.sym} 980 1050 0 0 {name=lMCL_g lab=d1}
C {lab_pin.sym} 1020 1080 0 1 {name=lMCL_s lab=o1}
C {lab_pin.sym} 1020 1050 0 1 {name=lMCL_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 800 0 0 {name=MQ l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 770 0 1 {name=lMQ_s lab=vdd}
C {lab_pin.sym} 1530 800 0 0 {name=lMQ_g lab=o1}
C {lab_pin.sym} 1570 830 0 1 {name=lMQ_d lab=g}
C {lab_pin.sym} 1570 800 0 1 {name=lMQ_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1050 0 0 {name=MQL l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 1020 0 1 {name=lMQL_d lab=g}
C {lab_pin.sym} 1530 1050 0 0 {name=lMQL_g lab=vref_bsw}
C {lab_pin.sym} 1570 1080 0 1 {name=lMQL_s lab=gs}
C {lab_pin.sym} 1570 1050 0 1 {name=lMQL_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1300 0 0 {name=MSL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 1270 0 1 {name=lMSL_d lab=gs}
C {lab_pin.sym} 1530 1300 0 0 {name=lMSL_g lab=bsw_on}
C {lab_pin.sym} 1570 1330 0 1 {name=lMSL_s lab=vss}
C {lab_pin.sym} 1570 1300 0 1 {name=lMSL_b lab=vss}
T {Second stage MQ 16u/1u against the 10 uA sink MQL (2u/2u from vref_bsw): MQ carries
twice M3's current at twice its W/L, so o1 sits at d1 (the first stage stays balanced whatever
VDD is) while g goes where MSH needs it, 0.43-0.93 V over corners and supply (ct 0.6 V). DC loop gain
610-860 (bswloop; 34 at ss, 85 C in its 300-350 ns window, before g has come down; one-stage first cut: 13-26; its bsg - ct rose 21 mV from 1.08 to 1.32 V because the
amplifier had to move g by 0.27 V against VDD; a resistor load, 120 kOhm, left 2.4 mV at ff, 85 C).
MSL cuts the sink when off. MCL 4u/0.5u holds o1 >= d1 - Vth, so MQ is not driven hard while
bi ramps and g comes back down sooner when bi arrives (1u/0.5u: o1 fell to 0.33 V while bi ramped;
bswdc ss_cold settling 222 -> 203 ns, both with CR at 0.44 pF). MOU holds o1 and MPG holds g at VDD
when off (shunt off at enable; g does not float, which had left the off state with no operating point).} 1490 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1050 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1020 0 1 {name=lM1_d lab=d1}
C {lab_pin.sym} 380 1050 0 0 {name=lM1_g lab=x}
C {lab_pin.sym} 420 1080 0 1 {name=lM1_s lab=tn}
C {lab_pin.sym} 420 1050 0 1 {name=lM1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1050 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1020 0 1 {name=lM2_d lab=o1}
C {lab_pin.sym} 680 1050 0 0 {name=lM2_g lab=ctf}
C {lab_pin.sym} 720 1080 0 1 {name=lM2_s lab=tn}
C {lab_pin.sym} 720 1050 0 1 {name=lM2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 1300 0 0 {name=MST l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 1270 0 1 {name=lMST_d lab=tn}
C {lab_pin.sym} 530 1300 0 0 {name=lMST_g lab=vref_bsw}
C {lab_pin.sym} 570 1330 0 1 {name=lMST_s lab=ts}
C {lab_pin.sym} 570 1300 0 1 {name=lMST_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 1550 0 0 {name=MSS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 1520 0 1 {name=lMSS_d lab=ts}
C {lab_pin.sym} 530 1550 0 0 {name=lMSS_g lab=bsw_on}
C {lab_pin.sym} 570 1580 0 1 {name=lMSS_s lab=vss}
C {lab_pin.sym} 570 1550 0 1 {name=lMSS_b lab=vss}
T {First stage, x against ctf (x up -> o1 up -> g down -> more shunt current).
MST 2u/2u: 10 uA tail from vref_bsw (10u/2u at 50 uA); MSS cuts it when off.
M1, M2 2u/2u: weak inversion at 5 uA, ct = 0.38-0.75 V leaves
>= 0.1 V across MST. M3, M4 8u/1u: L = 1u keeps the mirror pole
(gate area at d1) above 50 MHz, which the loop's phase margin needs.} -60 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1050 0 0 {name=RZ w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1020 0 1 {name=lRZ_p lab=g}
C {lab_pin.sym} 1300 1080 0 1 {name=lRZ_m lab=gz}
C {sg13g2_pr/cap_cmim.sym} 1300 1300 0 0 {name=CC model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 1 {name=lCC_t lab=gz}
C {lab_pin.sym} 1300 1330 0 1 {name=lCC_b lab=o1}
T {CC 0.34 pF Miller across MQ (o1 to g) with RZ 51 kOhm:
zero near 9 MHz against the follower pole gm(MSH)/C(bi, bsg)
at low shunt current. Loop: see tb/bsw_loop.sp.} 1240 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 800 0 0 {name=MSH l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=lMSH_s lab=bi}
C {lab_pin.sym} 1780 800 0 0 {name=lMSH_g lab=g}
C {lab_pin.sym} 1820 830 0 1 {name=lMSH_d lab=nd}
C {lab_pin.sym} 1820 800 0 1 {name=lMSH_b lab=bi}
T {MSH 2u/1u hv PMOS follower shunt (bi 1.73-1.93 V): g <= VDD,
so at ss, 85 C, 1.08 V (bi 1.93 V) Vsg >= 0.85 V, where 4u/1u
leaked 2.1 uA with g at VDD and the loop opened; 2u/1u carries
3.6 uA there at g = 0.93 V. Its drain goes into nd: what it
carries above MTH's 10 uA, MSN takes 8 times over.} 1740 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 1050 0 0 {name=RREF w=0.5u l=491u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 1020 0 1 {name=lRREF_p lab=bi}
C {lab_pin.sym} 2300 1080 0 1 {name=lRREF_m lab=xt}
C {sg13g2_pr/rppd.sym} 2450 1050 0 0 {name=RREFB w=0.5u l=55u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2450 1020 0 1 {name=lRREFB_p lab=xt}
C {lab_pin.sym} 2450 1080 0 1 {name=lRREFB_m lab=x}
C {sg13g2_pr/cap_cmim.sym} 2600 1050 0 0 {name=CBP model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1020 0 1 {name=lCBP_t lab=x}
C {lab_pin.sym} 2600 1080 0 1 {name=lCBP_b lab=bi}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1350 0 0 {name=MSR l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1320 0 1 {name=lMSR_d lab=x}
C {lab_pin.sym} 2280 1350 0 0 {name=lMSR_g lab=vref_bsw}
C {lab_pin.sym} 2320 1380 0 1 {name=lMSR_s lab=vss}
C {lab_pin.sym} 2320 1350 0 1 {name=lMSR_b lab=vss}
T {RREF + RREFB (491u + 55u): the tap xt sits 10% of the drop above x, so xt > ct
once bi - ct > 1.08 V (90% of the final value, at every corner: a ratio of one resistor).} 2240 1240 0 0 0.2 0.2 {}
T {Reference: MSR 1u/2u mirrors 4.33 uA from vref_bsw (the bias block's input diode,
10u/2u in 5 um fingers at 50 uA); RREF 546u x 0.5u rppd = 277 kOhm, so bi - x = 1.2 V and the loop
sets x = ct (amplifier offset ~ +1 mV at tt). Tracks no supply.
Corner spread: rppd sheet 234-286 Ohm/sq (+-10%) and +170 ppm/K;
the mirrored current -5% (ss, -20 C) to +4% (ff, 85 C), width
1u against the reference's 2u. Product: +3.5% at ss, -20 C with
res_wcs, -5% at ff, 85 C with res_bcs; with rppd and MOS
corners crossed the spread reaches +-14%.
CBP 0.05 pF across RREF: x follows bi at ~0.8 above ~10 MHz. A larger CBP (or RREF's body
tied to bi) makes x follow bi's start-up ramp before RREF's 1.2 V drop exists: the loop then
regulates too early and creeps for 100-200 ns (tb/blocks/bsw_drv.sp, tt).} 2240 1420 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 2900 1050 0 0 {name=RCT w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 1020 0 1 {name=lRCT_p lab=ct}
C {lab_pin.sym} 2900 1080 0 1 {name=lRCT_m lab=ctf}
C {sg13g2_pr/cap_cmim.sym} 3100 1050 0 0 {name=CCT model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 3100 1020 0 1 {name=lCCT_t lab=ctf}
C {lab_pin.sym} 3100 1080 0 1 {name=lCCT_b lab=vss}
T {RCT 49 kOhm, CCT 0.1 pF: 5 ns low-pass on the ct sense. ct carries
the tank's 2f common-mode ripple (~50 mV at 9.8 GHz); on M2's gate in
weak inversion it would rectify into a VDD- and amplitude-dependent
offset. The gate draws no DC current, so ctf = ct at DC.} 2840 1120 0 0 0.2 0.2 {}

T {Ready comparator: bsw_rdy = 1 once bi - ct > 1.08 V (xt above ctf), for the tail leg-2 gate in mirto_core} 3400 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 800 0 0 {name=MCP1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 770 0 1 {name=lMCP1_s lab=vdd}
C {lab_pin.sym} 3480 800 0 0 {name=lMCP1_g lab=c1}
C {lab_pin.sym} 3520 830 0 1 {name=lMCP1_d lab=c1}
C {lab_pin.sym} 3520 800 0 1 {name=lMCP1_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 800 0 0 {name=MCP2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 770 0 1 {name=lMCP2_s lab=vdd}
C {lab_pin.sym} 3780 800 0 0 {name=lMCP2_g lab=c1}
C {lab_pin.sym} 3820 830 0 1 {name=lMCP2_d lab=cq}
C {lab_pin.sym} 3820 800 0 1 {name=lMCP2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1050 0 0 {name=MC1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1020 0 1 {name=lMC1_d lab=c1}
C {lab_pin.sym} 3480 1050 0 0 {name=lMC1_g lab=xt}
C {lab_pin.sym} 3520 1080 0 1 {name=lMC1_s lab=cn}
C {lab_pin.sym} 3520 1050 0 1 {name=lMC1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1050 0 0 {name=MC2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1020 0 1 {name=lMC2_d lab=cq}
C {lab_pin.sym} 3780 1050 0 0 {name=lMC2_g lab=ctf}
C {lab_pin.sym} 3820 1080 0 1 {name=lMC2_s lab=cn}
C {lab_pin.sym} 3820 1050 0 1 {name=lMC2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 1300 0 0 {name=MCT l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 1270 0 1 {name=lMCT_d lab=cn}
C {lab_pin.sym} 3630 1300 0 0 {name=lMCT_g lab=vref_bsw}
C {lab_pin.sym} 3670 1330 0 1 {name=lMCT_s lab=cs}
C {lab_pin.sym} 3670 1300 0 1 {name=lMCT_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 1550 0 0 {name=MCS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 1520 0 1 {name=lMCS_d lab=cs}
C {lab_pin.sym} 3630 1550 0 0 {name=lMCS_g lab=bsw_on}
C {lab_pin.sym} 3670 1580 0 1 {name=lMCS_s lab=vss}
C {lab_pin.sym} 3670 1550 0 1 {name=lMCS_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 1050 0 0 {name=MCO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 1020 0 1 {name=lMCO_d lab=cq}
C {lab_pin.sym} 4080 1050 0 0 {name=lMCO_g lab=en_b}
C {lab_pin.sym} 4120 1080 0 1 {name=lMCO_s lab=vss}
C {lab_pin.sym} 4120 1050 0 1 {name=lMCO_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 800 0 0 {name=MRI1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 770 0 1 {name=lMRI1P_s lab=vdd}
C {lab_pin.sym} 4380 800 0 0 {name=lMRI1P_g lab=cq}
C {lab_pin.sym} 4420 830 0 1 {name=lMRI1P_d lab=rdb}
C {lab_pin.sym} 4420 800 0 1 {name=lMRI1P_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1050 0 0 {name=MRI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1020 0 1 {name=lMRI1N_d lab=rdb}
C {lab_pin.sym} 4380 1050 0 0 {name=lMRI1N_g lab=cq}
C {lab_pin.sym} 4420 1080 0 1 {name=lMRI1N_s lab=vss}
C {lab_pin.sym} 4420 1050 0 1 {name=lMRI1N_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 800 0 0 {name=MRI2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 770 0 1 {name=lMRI2P_s lab=vdd}
C {lab_pin.sym} 4680 800 0 0 {name=lMRI2P_g lab=rdb}
C {lab_pin.sym} 4720 830 0 1 {name=lMRI2P_d lab=bsw_rdy}
C {lab_pin.sym} 4720 800 0 1 {name=lMRI2P_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 1050 0 0 {name=MRI2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 1020 0 1 {name=lMRI2N_d lab=bsw_rdy}
C {lab_pin.sym} 4680 1050 0 0 {name=lMRI2N_g lab=rdb}
C {lab_pin.sym} 4720 1080 0 1 {name=lMRI2N_s lab=vss}
C {lab_pin.sym} 4720 1050 0 1 {name=lMRI2N_b lab=vss}
T {MC1, MC2 1u/1u against MCP1, MCP2 2u/1u, 5 uA tail MCT 1u/2u from vref_bsw:
a comparator, not a feedback amplifier (open loop). Its threshold is 120 mV of
RREF's drop, so its offset (a few mV) moves the switch point by ~0.5%.
cq swings from ~ct - Vgs to VDD; MRI1/MRI2 square it into bsw_rdy (0/VDD).
MCO holds cq at 0 when off, so bsw_rdy = 0 while the band is low;
MCS cuts the tail. Off current: none.} 3440 1620 0 0 0.2 0.2 {}

T {Estimated wire loads (routes of ~20-50 um)} -60 1900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2050 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2020 0 1 {name=lCW0_p lab=r0}
C {lab_pin.sym} 0 2080 0 1 {name=lCW0_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 2050 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 2020 0 1 {name=lCW1_p lab=r1}
C {lab_pin.sym} 200 2080 0 1 {name=lCW1_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 2050 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 2020 0 1 {name=lCW2_p lab=r2}
C {lab_pin.sym} 400 2080 0 1 {name=lCW2_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2050 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 2020 0 1 {name=lCW3_p lab=r3}
C {lab_pin.sym} 600 2080 0 1 {name=lCW3_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 2050 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 2020 0 1 {name=lCW4_p lab=r4}
C {lab_pin.sym} 800 2080 0 1 {name=lCW4_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 2050 0 0 {name=CWCA model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 2020 0 1 {name=lCWCA_p lab=cka}
C {lab_pin.sym} 1000 2080 0 1 {name=lCWCA_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2050 0 0 {name=CWCB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 2020 0 1 {name=lCWCB_p lab=ckb}
C {lab_pin.sym} 1200 2080 0 1 {name=lCWCB_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 2050 0 0 {name=CWFA model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 2020 0 1 {name=lCWFA_p lab=fa}
C {lab_pin.sym} 1400 2080 0 1 {name=lCWFA_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 2050 0 0 {name=CWFB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 2020 0 1 {name=lCWFB_p lab=fb}
C {lab_pin.sym} 1600 2080 0 1 {name=lCWFB_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2050 0 0 {name=CWVP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 2020 0 1 {name=lCWVP_p lab=vp}
C {lab_pin.sym} 1800 2080 0 1 {name=lCWVP_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 2050 0 0 {name=CWBI model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 2020 0 1 {name=lCWBI_p lab=bi}
C {lab_pin.sym} 2000 2080 0 1 {name=lCWBI_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 2050 0 0 {name=CWX model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 2020 0 1 {name=lCWX_p lab=x}
C {lab_pin.sym} 2200 2080 0 1 {name=lCWX_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 2050 0 0 {name=CWG model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 2020 0 1 {name=lCWG_p lab=g}
C {lab_pin.sym} 2400 2080 0 1 {name=lCWG_m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 2050 0 0 {name=CWO model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 2020 0 1 {name=lCWO_p lab=o1}
C {lab_pin.sym} 2600 2080 0 1 {name=lCWO_m lab=vss}
T {2 fF on each ring node and on x, g, o1; 5 fF on the clock,
flying-cap and filter nodes. The route from bsg to the
switch gate is the next level's (10 fF in the bench).} -60 2120 0 0 0.2 0.2 {}
T {Shunt split: MSH's current above MTH's into the mirror MND/MSN} 5000 650 0 0 0.3 0.3 {}
T {MTH 2u/2u: 10 uA sink from vref_bsw on nd, cut by MTHE when off. While MSH carries
less, MTH takes it all in triode, nd stays near 0 V and MSN is off (ss, 85 C: 4 pA).
Above, MND 1u/1u takes the excess and MSN 8u/1u mirrors 8 times it into bi: the shunt
sinks I + 8 (I - 10 uA). One follower alone had to span 3.6 uA (ss, 85 C, 1.08 V) to
52 uA (ff, -20 C, 1.32 V), from g = 0.93 V to below 0 V; split, MSH carries 16 uA
and MSN 34 uA there, g = 0.45 V (driver alone, ct 0.6 V). MSN only raises the shunt's
gm, so the follower pole moves up (bswloop: crossover 10-17 MHz where it conducts,
phase margin 92-105 deg).
The mirror's pole, gm(MND)/C(nd), lies far above. hv: MSN's drain is bi; MND matches it.} 4940 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 1050 0 0 {name=MND l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 1020 0 1 {name=lMND_d lab=nd}
C {lab_pin.sym} 5080 1050 0 0 {name=lMND_g lab=nd}
C {lab_pin.sym} 5120 1080 0 1 {name=lMND_s lab=vss}
C {lab_pin.sym} 5120 1050 0 1 {name=lMND_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 1050 0 0 {name=MSN l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 1020 0 1 {name=lMSN_d lab=bi}
C {lab_pin.sym} 5380 1050 0 0 {name=lMSN_g lab=nd}
C {lab_pin.sym} 5420 1080 0 1 {name=lMSN_s lab=vss}
C {lab_pin.sym} 5420 1050 0 1 {name=lMSN_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 1300 0 0 {name=MTH l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 1270 0 1 {name=lMTH_d lab=nd}
C {lab_pin.sym} 5080 1300 0 0 {name=lMTH_g lab=vref_bsw}
C {lab_pin.sym} 5120 1330 0 1 {name=lMTH_s lab=ths}
C {lab_pin.sym} 5120 1300 0 1 {name=lMTH_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 1550 0 0 {name=MTHE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 1520 0 1 {name=lMTHE_d lab=ths}
C {lab_pin.sym} 5080 1550 0 0 {name=lMTHE_g lab=bsw_on}
C {lab_pin.sym} 5120 1580 0 1 {name=lMTHE_s lab=vss}
C {lab_pin.sym} 5120 1550 0 1 {name=lMTHE_b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 2050 0 0 {name=CWND model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 2020 0 1 {name=lCWND_p lab=nd}
C {lab_pin.sym} 2800 2080 0 1 {name=lCWND_m lab=vss}
