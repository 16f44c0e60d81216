* Bloss VGA at every code, gain, transfer and offset for the model
.param vin_cm=0.8 fif=15.42e6 sweep=0.6 sweep_step=1m
.csparam fif={fif}
.csparam sweep={sweep}
.csparam sweep_step={sweep_step}

vsup vdd 0 {vdd}

* INPUT
* One differential source drives all eight copies about the rank-2 level.
vdm dm 0 dc 0 ac 1
vcm cm 0 {vin_cm}
esp sp cm dm 0 0.5
esn sn cm dm 0 -0.5

* One VGA with its own bias, driven as rank 2 drives it (a held 1 pF with about 1 kOhm
* behind it) and loaded by 0.5 pF a side.
.subckt vga_stage vdd sp sn outp outn g2 g1 g0
xbias vdd 0 ibuf ith ivga bloss_bias
xbuf_load ibuf ibuf 0 0 sg13_lv_nmos w=3u l=0.25u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xth_load ith ith vdd vdd sg13_lv_pmos w=18u l=0.3u ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u
rsp sp inp 1k
rsn sn inn 1k
cinp inp 0 1p
cinn inn 0 1p
clp outp 0 0.5p
cln outn 0 0.5p
xvga vdd 0 inp inn outp outn g2 g1 g0 ivga bloss_vga
.ends

* CODES
* Static code pins tied to the rails, g2 the most significant bit
xcode0 vdd sp sn o0p o0n 0 0 0 vga_stage
xcode1 vdd sp sn o1p o1n 0 0 vdd vga_stage
xcode2 vdd sp sn o2p o2n 0 vdd 0 vga_stage
xcode3 vdd sp sn o3p o3n 0 vdd vdd vga_stage
xcode4 vdd sp sn o4p o4n vdd 0 0 vga_stage
xcode5 vdd sp sn o5p o5n vdd 0 vdd vga_stage
xcode6 vdd sp sn o6p o6n vdd vdd 0 vga_stage
xcode7 vdd sp sn o7p o7n vdd vdd vdd vga_stage

.control
set wr_singlescale

* GAIN
* Settled at 100 kHz and at the IF, output over the VGA's own input pins
ac lin 3 100k $&fif
let g0 = mag((v(o0p)-v(o0n))/(v(xcode0.inp)-v(xcode0.inn)))
let g1 = mag((v(o1p)-v(o1n))/(v(xcode1.inp)-v(xcode1.inn)))
let g2 = mag((v(o2p)-v(o2n))/(v(xcode2.inp)-v(xcode2.inn)))
let g3 = mag((v(o3p)-v(o3n))/(v(xcode3.inp)-v(xcode3.inn)))
let g4 = mag((v(o4p)-v(o4n))/(v(xcode4.inp)-v(xcode4.inn)))
let g5 = mag((v(o5p)-v(o5n))/(v(xcode5.inp)-v(xcode5.inn)))
let g6 = mag((v(o6p)-v(o6n))/(v(xcode6.inp)-v(xcode6.inn)))
let g7 = mag((v(o7p)-v(o7n))/(v(xcode7.inp)-v(xcode7.inn)))
let hz = mag(frequency)
wrdata vga_ac.dat hz g0 g1 g2 g3 g4 g5 g6 g7

* TRANSFER
* Two sweeps out from zero input, because at ss_cold the operating point at the far end of
* one sweep across did not converge without the transient fallback.
dc vdm 0 $&sweep $&sweep_step
wrdata vga_rising.dat v(xcode0.inp)-v(xcode0.inn) v(o0p)-v(o0n) v(o1p)-v(o1n) v(o2p)-v(o2n) v(o3p)-v(o3n) v(o4p)-v(o4n) v(o5p)-v(o5n) v(o6p)-v(o6n) v(o7p)-v(o7n)
dc vdm 0 -$&sweep -$&sweep_step
wrdata vga_falling.dat v(xcode0.inp)-v(xcode0.inn) v(o0p)-v(o0n) v(o1p)-v(o1n) v(o2p)-v(o2n) v(o3p)-v(o3n) v(o4p)-v(o4n) v(o5p)-v(o5n) v(o6p)-v(o6n) v(o7p)-v(o7n)
.endc
