* bsw_pump: output current of mirto_bsw_drv's charge pump into a held output, at 1.7-2.1 V
*
* A switching pump has no operating point, and its output vp is an inner node of the block, so
* this deck holds a copy of the block's clock and doubler (devices and sizes as in
* xschem/mirto_bsw_drv.sch: the enable inverter, the starved ring MR*, the buffers MB*, the
* flying-cap drivers MD*, MPS, MFA, MFB, MNA, MNB, DISO, MPA, MPB, CA, CB, CR and the wire loads
* on the ring, clock, flying and output nodes; tests/test_bsw_pump_copy.py checks the copy
* against the netlist). The ripple filter and the regulator are left out: vp is held by a source
* at each of 1.7, 1.8, 1.9, 2.0, 2.1 V in turn (alterparam), and the mean current it takes over
* 100-250 ns is the pump's output at that voltage. The regulator needs (reference + shunt) =
* 4.3 + a few uA at bi = ct + bsg - ct, plus RF1 + RF2 times that current: at ss, 85 C, 1.08 V
* bi sits at 1.93 V with ct at 0.6 V (tb/bsw_loop.sp).
* vref_bsw: the bias block's input diode (10u/2u) at its 50 uA; bsw_on from 0 to VDD at 5 ns.
* Prints i_ua_<k> (k = 0..4, the pump's mean output, uA) and idd_ua_<k> (the supply's mean
* current). A measure that fails prints an Error line.
* Points: five transients of 25 k points (10 ps steps, 250 ns); ~100 s at tt.
* Run with scripts/ng tb/blocks/bsw_pump.sp (kit at tt); other corners: replace the kit_tt
* include by the cornerMOSlv/cornerMOShv/cornerRES/cornerCAP/cornerDIO sections, set .temp and
* the supply (.param vdd).

.include ../../sim/kit_tt.spice
.temp 27
.param vdd=1.2 vl=1.8

vdd vdd 0 {vdd}
iref 0 vref 50u
xmref vref vref 0 0 sg13_lv_nmos w=10u l=2u ng=2 m=1
von onsrc 0 pulse(0 {vdd} 5n 100p 100p 1u 2u)
ron onsrc on 1k
* the held output
vl pvp 0 {vl}

* copy of the clock and doubler
xpmen_p pen_b on vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xpmen_n pen_b on 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpmr0c pr0 on vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
xpmr0d pr0 pr4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
xpmr0a pr0 on prm 0 sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
xpmr0b prm pr4 ps0 0 sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
xpmr0s ps0 vref 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xpmr1p pr1 pr0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
xpmr1n pr1 pr0 ps1 0 sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
xpmr1s ps1 vref 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xpmr2p pr2 pr1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
xpmr2n pr2 pr1 ps2 0 sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
xpmr2s ps2 vref 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xpmr3p pr3 pr2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
xpmr3n pr3 pr2 ps3 0 sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
xpmr3s ps3 vref 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xpmr4p pr4 pr3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
xpmr4n pr4 pr3 ps4 0 sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
xpmr4s ps4 vref 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xpmb1p ppa pr4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xpmb1n ppa pr4 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpmb2p ppb ppa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xpmb2n ppb ppa 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpmdap pcka ppa vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xpmdan pcka ppa 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xpmdbp pckb ppb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xpmdbn pckb ppb 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xpmps pvin 0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xpmfa vdd pvp pfa pfa sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xpmfb vdd pvp pfb pfb sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xpmna pfa pfb pvin pvin sg13_hv_nmos w=3u l=0.45u ng=1 m=1
xpmnb pfb pfa pvin pvin sg13_hv_nmos w=3u l=0.45u ng=1 m=1
xpdiso pvin vdd 0 isolbox l=8u w=10u
xpmpa pvp pfb pfa pvp sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xpmpb pvp pfa pfb pvp sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xpca pfa pcka cap_cmim w=18u l=18u m=1
xpcb pfb pckb cap_cmim w=18u l=18u m=1
xpcr pvp 0 cap_cmim w=24u l=24u m=1
xpcw0 pr0 0 cparasitic C=2f
xpcw1 pr1 0 cparasitic C=2f
xpcw2 pr2 0 cparasitic C=2f
xpcw3 pr3 0 cparasitic C=2f
xpcw4 pr4 0 cparasitic C=2f
xpcwca pcka 0 cparasitic C=5f
xpcwcb pckb 0 cparasitic C=5f
xpcwfa pfa 0 cparasitic C=5f
xpcwfb pfb 0 cparasitic C=5f
xpcwvp pvp 0 cparasitic C=5f

.options method=gear reltol=1e-4
.control
save i(vl) i(vdd)
set vlist = ( 1.7 1.8 1.9 2.0 2.1 )
let k = 0
foreach v $vlist
  alterparam vl = $v
  reset
  tran 10p 250n 0 10p
  let il = 0
  let idd = 0
  meas tran il avg i(vl) from=100n to=250n
  meas tran idd avg i(vdd) from=100n to=250n
  if il = 0
    echo "Error: no pump current measured at vp = $v V"
  end
  let ua = il*1e6
  let ud = -idd*1e6
  echo "i_ua_$&k = $&ua"
  echo "idd_ua_$&k = $&ud"
  let k = k + 1
end
.endc
.end
