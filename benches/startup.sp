* bloss_bias start-up from a supply ramp
.param ramp_us=1 en_delay_us=0
.include ../circuits/bloss_bias.spice

* SUPPLY RAMP
vsup sup 0 pwl(0 0 {ramp_us*1u} {vdd})
vpin sup vbias 0

* ENABLE
* At en_delay_us = 0 the pin follows the supply ramp, as when it is tied to vdd. Otherwise it
* rises in 100 ps that long after the ramp has ended.
ven ens 0 pwl(0 0 {en_delay_us > 0 ? (ramp_us + en_delay_us)*1u : ramp_us*0.5u} {en_delay_us > 0 ? 0 : vdd/2}
+ {en_delay_us > 0 ? (ramp_us + en_delay_us)*1u + 100p : ramp_us*1u} {vdd})
ren ens en 1k
xbias vbias 0 en ibuf ith ivga bloss_bias

* RECEIVING DIODES
vbuf ibuf buf 0
xbuf buf buf 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vvga ivga vga 0
xvga vga vga 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xth ith ith sup sup sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* The zero-current state is offered by starting from all nodes at 0 V (uic).
.tran 20n {(ramp_us + en_delay_us)*1u + 40u} uic

* The two core branches each carry the reference, so it is half of what the block draws less its sourced outputs.
.meas tran ref_ua find par('(i(vpin) - i(vbuf) - i(vvga)) * 0.5e6') at={(ramp_us + en_delay_us)*1u + 39u}

.end
