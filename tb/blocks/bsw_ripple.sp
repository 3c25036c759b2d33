* bsw_ripple: mirto_bsw_drv's settled drive bsg - ct with ct still, then with the tank's 2f ripple
*
* The driver settles from enable (20 ns) with ct still; at 600 ns ct's 2f common-mode ripple
* starts and runs to the end (1200 ns). One run, so a mismatch sample is the same draw in both
* windows. Load as in tb/bsw_dc.sp: the band switch (700u/0.13u, ng=70, its taps at ct through
* 1 ohm each), 10 fF of route on bsg; vref_bsw is the bias block's input diode (10u/2u, two
* fingers) at its 50 uA; bsw_rdy loads the leg-2 NAND's two gates.
* ct: 50 ohm to 0.53 V; ripple 65 mV peak at 9.8 GHz, the largest of the short high-band runs of
* the extracted core (`swing`, tt, 5 mismatch samples and -20/85 C: ct 84-133 mV peak-to-peak,
* 2f 8.98-10.75 GHz). Step at most 10 ps (~10 points a ripple period).
*
* Prints:
*   still_mv    mean of v(bsg) - v(ct) over 500-600 ns (ct still)
*   ripple_mv   mean of v(bsg) - v(ct) over 1100-1200 ns (ct with the ripple)
*   shift_mv    ripple_mv - still_mv
*   drift_mv    mean over 1100-1200 ns less mean over 1000-1100 ns (still settling if large)
*   pp_mv       peak-to-peak of v(bsg) - v(ct) over 1100-1200 ns
* A measure that fails prints an Error line; so does a drive still moving by more than 0.5 mV
* between the two last 100 ns windows, or not on (still_mv below 800).
*
* Other corners and mismatch samples: replace the kit_tt include by a header with the kit's
* corner sections (cornerMOSlv, cornerMOShv, cornerRES, cornerCAP, cornerDIO; the *_mismatch
* sections and `.option seed=N` for a sample), `.temp` and `.param vdd` (ss 1.08 V, ff 1.32 V).
* Points: ~125 k a run; ~3 min a run (tt).
* Figures (schematic of doc/failures.md entry 48): shift_mv +0.001 at tt, +0.003 / 0.000 at tt
* -20 / 85 C, +0.018 / +0.358 at ss -20 / 85 C (1.08 V), -0.004 / +0.002 at ff -20 / 85 C (1.32 V),
* -0.004 to +0.001 in 5 mismatch samples at tt (still_mv 1158.6-1267.5); pp_mv 2.7-3.7.

.include ../../sim/kit_tt.spice
.include ../../build/xschem/mirto_bsw_drv.spice
.param vdd=1.2
.param ctdc=0.53 ctamp=65m ctf2=9.8g tripple=600n

vdd vdd 0 {vdd}
iref 0 vref 50u
* the bias block's input diode (mirto_bias: 10u/2u, two fingers), vref_bsw's source
xmref vref vref 0 0 sg13_lv_nmos w=10u l=2u ng=2 m=1
* centre tap: 50 ohm source, still until tripple, then with the 2f ripple
vct ctsrc 0 dc {ctdc} sin({ctdc} {ctamp} {ctf2} {tripple})
rct ctsrc ct 50
* the band switch of mirto_core (MBS 700u/0.13u, ng=70), its taps at ct
xsw t1 bsg t2 0 sg13_lv_nmos w=700u l=0.13u ng=70 m=1
rt1 t1 ct 1
rt2 t2 ct 1
xwbsg bsg 0 cparasitic C=10f
von onsrc 0 pulse(0 {vdd} 20n 100p 100p 2u 4u)
ron onsrc bsw_on 1k
x1 vdd 0 bsw_on ct vref bsg rdy mirto_bsw_drv
* bsw_rdy's load: the leg-2 NAND's two gates in mirto_core (MNB, MPB 12u/0.13u)
xrdyn rdyl rdy 0 0 sg13_lv_nmos w=12u l=0.13u ng=1 m=1
xrdyp rdyl rdy vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 m=1

.options method=gear reltol=1e-4
.control
save v(bsg) v(ct)
tran 10p 1200n 0 10p
let vgs = v(bsg) - v(ct)
let still = -1
let rip = -1
let rip1 = -1
let vmax = -1
let vmin = -1
meas tran still avg vgs from=500n to=600n
meas tran rip1 avg vgs from=1000n to=1100n
meas tran rip avg vgs from=1100n to=1200n
meas tran vmax max vgs from=1100n to=1200n
meas tran vmin min vgs from=1100n to=1200n
if still < 0.8
  echo "Error: the drive is not on (bsg - ct below 0.8 V at 500-600 ns)"
end
if rip < 0.8
  echo "Error: the drive is not on with the ripple"
end
if rip1 < 0.8
  echo "Error: no drive at 1000-1100 ns (measure failed)"
end
if vmin < 0.8
  echo "Error: no peak-to-peak of the drive at 1100-1200 ns (measure failed)"
end
let still_mv = still * 1000
let ripple_mv = rip * 1000
let shift_mv = (rip - still) * 1000
let drift_mv = (rip - rip1) * 1000
let pp_mv = (vmax - vmin) * 1000
if abs(drift_mv) > 0.5
  echo "Error: the drive still moves by more than 0.5 mV at 1000-1200 ns"
end
echo "still_mv = $&still_mv"
echo "ripple_mv = $&ripple_mv"
echo "shift_mv = $&shift_mv"
echo "drift_mv = $&drift_mv"
echo "pp_mv = $&pp_mv"
.endc
.end
