* mirto_analog: every analog block of MIRTO and the driver cells (hand-written level).
* Ports: supplies, the bench's bias current, the tuning voltage, the buffered carrier, and the
* control word at the driver's inputs (l_*), as the logic (or a static-code bench) sets it.
*   l_sw3..0   bank code bits (1 = unit switched in)     l_swb3..0  their complements
*   l_tail_on  core and buffer on                        l_tail_hi  tail leg 2 (high band)
*   l_bsw_on   band-switch driver on (high band)
.include mirto_coil.spice
.subckt mirto_analog vdd vss ibias vtune outp outn
+ l_sw3 l_sw2 l_sw1 l_sw0 l_swb3 l_swb2 l_swb1 l_swb0 l_tail_on l_tail_hi l_bsw_on
* kit standard-cell buffers between the logic and the analog controls
xdrv vdd vss l_sw3 l_sw2 l_sw1 l_sw0 l_swb3 l_swb2 l_swb1 l_swb0 l_tail_on l_tail_hi l_bsw_on
+ sw3 sw2 sw1 sw0 swb3 swb2 swb1 swb0 tail_on tail_hi bsw_on mirto_drv
* bias: tail gate (RC-filtered to VDD), buffer tail bias, band-switch driver reference
xbias vdd vss ibias tail_on tail_hi bsw_rdy vtg vbn vref_bsw mirto_bias
* the drawn core: pair, two-leg tail, varactors, trim bank, band switch
xcore vdd vss p n ct t1 t2 vtg tail_hi vtune sw3 sw2 sw1 sw0 swb3 swb2 swb1 swb0 bsg bsw_rdy mirto_core
* the coil (lumped model, outside the drawn core)
xcoil p n ct t1 t2 mirto_coil
* regulated gate boost of the band switch: bsg - ct = 1.2 V while bsw_on; bsw_rdy once it is near
xbsw vdd vss bsw_on ct vref_bsw bsg bsw_rdy mirto_bsw_drv
* CML output buffer
xbuf vdd vss p n vbn outp outn mirto_buf
.ends mirto_analog
