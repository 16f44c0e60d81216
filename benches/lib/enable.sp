* ENABLE
* Static high through 1 kOhm, as a CMOS pin drives it
ven ens 0 {vdd}
ren ens en 1k
