* bloss_vga alone, gain at a code
.include ../../circuits/bloss_bias.spice
.include ../../circuits/bloss_vga.spice

.param code=0 fif=15.42e6 vin_cm=0.8

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
xbias vdd 0 en ibuf ith ivga bloss_bias
xbuf_load ibuf ibuf 0 0 sg13_lv_nmos w=3u l=0.25u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xth_load ith ith vdd vdd sg13_lv_pmos w=18u l=0.3u ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u

.include ../lib/codepins.sp
.include ../lib/enable.sp

* INPUT
* Driven as rank 2 drives it: a held 1 pF with about 1 kOhm behind it.
vinp sp 0 dc {vin_cm} ac 0.5
vinn sn 0 dc {vin_cm} ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k
cinp inp 0 1p
cinn inn 0 1p

* LOAD
clp outp 0 0.5p
cln outn 0 0.5p

xvga vdd 0 en inp inn outp outn g2 g1 g0 ivga bloss_vga

.control
ac dec 40 100k 1g
let gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
let gain_db = db(gain)
meas ac vga_settled_db find gain_db at=1e6
meas ac vga_if_db find gain_db at=15.42e6
let edge = gain[0]/sqrt(2)
meas ac vga_pole_hz when gain=$&edge fall=1
let vga_pole_mhz = vga_pole_hz/1e6
print vga_pole_mhz
.endc
