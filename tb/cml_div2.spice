* cml_div2: CML divide-by-two of sg13_lv devices with rsil loads (hand-written bench load).
* Two CML latches in a ring (master tracks while inp is high, slave while inn is high); the
* slave's output fed back inverted to the master makes the divider. It stands for the input
* stage of the quadrature divider that follows MIRTO, and loads every output of the macro
* with its clock pair (about 15 fF of gate a side plus the wire).
* Outputs: the slave's q / qn (internal nodes sq, sqn; probe x<inst>.sq).
* Figures: tb/div.sp (signoff bench div) at every corner, 3.6 and 5.1 GHz, 300 and 700 mV.
.subckt cml_div2 vdd vss ibias inp inn
* bias: the bench's 100 uA into a 4u/0.5u diode; each tail mirrors it (its own current, not VDD's)
xmb ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
* master latch: tail 6 x the diode (0.6 mA; at ss, -20 C, 1.08 V it sits in triode near 85 mV
* and gives less); clock pair 8u/0.13u and the tail as before, so that the input load holds
* (AC at the operating point, tt: 35.9 fF a side with the wire, 35.4 before; 8 x tails gave
* 38.1); data pair 8u/0.13u
xtm tm ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=4 m=1
xckm1 sm inp tm vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xckm2 hm inn tm vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xdm1 mqn sqn sm vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xdm2 mq sq sm vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
* hold pair 12u/0.13u, 1.5 x the data pair: regeneration strong enough that the ring free-runs
* (5.0-5.1 GHz input-referred at tt, ss_cold, ff_hot; runs of this load alone with both inputs
* at VDD - 0.3 V) and locks at once; with equal pairs it sat
* at its midpoint at ss, -20 C (doc/failures.md)
xhm1 mqn mq hm vss sg13_lv_nmos w=12u l=0.13u ng=2 m=1
xhm2 mq mqn hm vss sg13_lv_nmos w=12u l=0.13u ng=2 m=1
* loads: rsil 1u x 150u = 1.05 kohm: ~0.45 V swing a side at tt
xrm1 vdd mq vss rsil w=1e-6 l=150e-6 b=0 m=1
xrm2 vdd mqn vss rsil w=1e-6 l=150e-6 b=0 m=1
* slave latch: tracks the master while inn is high (same sizes)
xts ts ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=4 m=1
xcks1 ss inn ts vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xcks2 hs inp ts vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xds1 sqn mq ss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xds2 sq mqn ss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xhs1 sqn sq hs vss sg13_lv_nmos w=12u l=0.13u ng=2 m=1
xhs2 sq sqn hs vss sg13_lv_nmos w=12u l=0.13u ng=2 m=1
xrs1 vdd sq vss rsil w=1e-6 l=150e-6 b=0 m=1
* 1% longer than xrs1: a fixed offset standing for the latch mismatch that starts a real
* divider; ngspice devices are noiseless and a perfectly balanced ring stays at its midpoint
xrs2 vdd sqn vss rsil w=1e-6 l=151.5e-6 b=0 m=1
* estimated wire load of the inputs' route
xwp inp vss cparasitic C=10f
xwn inn vss cparasitic C=10f
.ends cml_div2
