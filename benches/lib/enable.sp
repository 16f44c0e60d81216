* ENABLE
* High through 1 kOhm, as a CMOS pin drives it. A bench that powers the IP down sets en_at above
* 0, and en is then low until a 100 ps rising edge at en_at.
.param en_at=0
ven ens 0 pwl(0 {en_at > 0 ? 0 : vdd} {en_at > 0 ? en_at : 1} {en_at > 0 ? 0 : vdd} {(en_at > 0 ? en_at : 1) + 100p} {vdd})
ren ens en 1k
