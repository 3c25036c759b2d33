* bsw_drv: block bench of mirto_bsw_drv (band-switch gate driver), start-up, regulation, ripple, off
*
* Load: the band switch itself (sg13_lv_nmos 700u/0.13u, ng=70, d=t1 s=t2 b=vss), t1 and t2 tied
* to ct through 1 ohm each, plus 10 fF for the route from the driver to the switch gate.
* ct: 50 ohm to 0.6 V with a 9.8 GHz common-mode ripple of 50 mV peak (2 x 4.9 GHz).
* vref_bsw: the bias block's input diode (sg13_lv_nmos 10u/2u, 2 fingers) at its 50 uA, a
* stand-in for mirto_bias's vref_bsw leg. bsw_rdy loads the leg-2 NAND's two lv gates.
* bsw_on: 0 -> VDD at 20 ns and back to 0 at 540 ns, 100 ps edges through 1 kohm.
* The step is limited to 10 ps so the 9.8 GHz ripple gets ~10 points a period (4 ps moves the
* ripple figure by 1%).
*
* Prints (window 440-540 ns = the last 100 ns with bsw_on high):
*   bsg_ct_mv   mean of v(bsg) - v(ct)
*   ripple_mv   peak-to-peak of v(bsg) - v(ct), the 9.8 GHz part included
*   settle_ns   from bsw_on rising (20 ns) to the last time |v(bsg) - v(ct) - final| exceeds 10 mV
*   idd_ua      mean supply current
*   rdy_ns      from bsw_on rising to bsw_rdy rising; rdy_vgs_mv, bsg - ct then
*   rdy_off_ns  from bsw_on falling to bsw_rdy falling
*   bsg_off_ns  from bsw_on falling to bsg - ct below 0.4 V (the band switch off)
*   off_bsg_mv  v(bsg) 50 ns after bsw_on falls (mean over 1 ns, which removes the 9.8 GHz
*               ripple coupled through the switch gate)
*   and, for information: vgs_peak_mv (largest v(bsg) - v(ct) while on, gate-oxide check),
*   ishunt_ua (mean shunt current, MSH and MSN), ipump_ua (shunt plus reference current: the
*   pump's mean output, used by the loop bench),
*   off_idd_ua (supply current before bsw_on rises),
*   mpab_vgs_mv, mpab_vgd_mv: the largest |V_GS| and |V_GD| (= |V_GB|, well on vp) of the thin-oxide
*   output switches MPA, MPB over the whole run, enable and disable included (1.65 V rating).
* A measurement that cannot be taken, or bsg - ct still outside 10 mV at 535 ns, prints an
* Error line, which fails the run.
*
* The block's netlist comes from its schematic:
*   xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc -n -s -q -x \
*     --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem xschem/mirto_bsw_drv.sch
* Other corners: replace the kit_tt include by the cornerMOSlv/cornerMOShv/cornerRES/cornerCAP
* sections, plus cornerDIO (the isolbox diodes of the pump), and set .temp; the supply is
* .param vdd.

.include ../../sim/kit_tt.spice
.include ../../build/xschem/mirto_bsw_drv.spice
.temp 27
.param vdd=1.2

vdd vdd 0 {vdd}

* bias stand-in: mirto_bias's vref_bsw leg
iref 0 vref 50u
xmref vref vref 0 0 sg13_lv_nmos w=10u l=2u ng=2 m=1

* centre tap: 50 ohm source with the 2nd-harmonic common-mode ripple
vct ctsrc 0 dc 0.6 sin(0.6 50m 9.8g)
rct ctsrc ct 50

* load: the band switch and its route
xsw t1 bsg t2 0 sg13_lv_nmos w=700u l=0.13u ng=70 m=1
rt1 t1 ct 1
rt2 t2 ct 1
xwbsg bsg 0 cparasitic C=10f

* bsw_on from a buffer: 100 ps edges through 1 kohm
von onsrc 0 pulse(0 {vdd} 20n 100p 100p 519.9n 2u)
ron onsrc bsw_on 1k

x1 vdd 0 bsw_on ct vref bsg rdy mirto_bsw_drv
xrdyn rdyl rdy 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xrdyp rdyl rdy vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

.options method=gear reltol=1e-4
.control
save v(x1.fa) v(x1.fb) v(x1.vp) v(bsg) v(ct) v(rdy) v(vdd) i(vdd) @n.x1.xmsh.nsg13_hv_pmos[ids] @n.x1.xmsn.nsg13_hv_nmos[ids] @n.x1.xmsr.nsg13_lv_nmos[ids]
tran 5p 600n 0 10p
let npts = length(time)
echo "points = $&npts"
let vgs = v(bsg) - v(ct)
meas tran bsgct avg vgs from=440n to=540n
meas tran vmax max vgs from=440n to=540n
meas tran vmin min vgs from=440n to=540n
meas tran vpeak max vgs from=20n to=540n
meas tran iddon avg i(vdd) from=440n to=540n
meas tran iddoff avg i(vdd) from=5n to=19n
meas tran offbsg avg v(bsg) from=589.5n to=590.5n
meas tran ishp avg @n.x1.xmsh.nsg13_hv_pmos[ids] from=440n to=540n
meas tran ishn avg @n.x1.xmsn.nsg13_hv_nmos[ids] from=440n to=540n
let ish = ishp + ishn
meas tran isr avg @n.x1.xmsr.nsg13_lv_nmos[ids] from=440n to=540n
let half = v(vdd)[0] / 2
meas tran trdy when v(rdy)=half rise=1
meas tran trdyoff when v(rdy)=half fall=1
meas tran vrdy find vgs at=trdy
meas tran tbsgoff when vgs=0.4 fall=last
let vgsab = abs(v(x1.fb) - v(x1.fa))
let vgda = abs(v(x1.fb) - v(x1.vp))
let vgdb = abs(v(x1.fa) - v(x1.vp))
let vgdab = vgda * (vgda ge vgdb) + vgdb * (vgdb gt vgda)
meas tran mpgs max vgsab from=0 to=600n
meas tran mpgd max vgdab from=0 to=600n
let err = abs(vgs - bsgct)
meas tran errend max err from=500n to=535n
let errw = err * (time lt 535n)
meas tran tset when errw=0.01 cross=last
if errend > 0.01
  echo "Error: bsg - ct is still more than 10 mV from its final value at 535 ns"
end
let bsg_ct_mv = bsgct * 1000
let ripple_mv = (vmax - vmin) * 1000
let settle_ns = (tset - 20n) * 1e9
let idd_ua = -iddon * 1e6
let off_bsg_mv = offbsg * 1000
let rdy_ns = (trdy - 20n) * 1e9
let rdy_vgs_mv = vrdy * 1000
let rdy_off_ns = (trdyoff - 540n) * 1e9
let bsg_off_ns = (tbsgoff - 540n) * 1e9
let vgs_peak_mv = vpeak * 1000
let ishunt_ua = ish * 1e6
let ipump_ua = (ish + isr) * 1e6
let off_idd_ua = -iddoff * 1e6
echo "bsg_ct_mv = $&bsg_ct_mv"
echo "ripple_mv = $&ripple_mv"
echo "settle_ns = $&settle_ns"
echo "idd_ua = $&idd_ua"
echo "rdy_ns = $&rdy_ns"
echo "rdy_vgs_mv = $&rdy_vgs_mv"
echo "rdy_off_ns = $&rdy_off_ns"
echo "bsg_off_ns = $&bsg_off_ns"
echo "off_bsg_mv = $&off_bsg_mv"
echo "vgs_peak_mv = $&vgs_peak_mv"
echo "ishunt_ua = $&ishunt_ua"
echo "ipump_ua = $&ipump_ua"
echo "off_idd_ua = $&off_idd_ua"
let mpab_vgs_mv = mpgs * 1000
let mpab_vgd_mv = mpgd * 1000
echo "mpab_vgs_mv = $&mpab_vgs_mv"
echo "mpab_vgd_mv = $&mpab_vgd_mv"
.endc
.end
