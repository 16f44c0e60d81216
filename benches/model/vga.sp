* Bloss VGA at every code, gain, transfer, offset and harmonics at the IF for the model
.param vin_cm=0.8 fif=15.42e6 sweep=0.6 sweep_step=1m
.param if_level=50m if_settle=1 if_periods=1 if_step=200p
.csparam fif={fif}
.csparam sweep={sweep}
.csparam sweep_step={sweep_step}
.csparam if_level={if_level}
.csparam if_settle={if_settle}
.csparam if_periods={if_periods}
.csparam if_stop={(if_settle+if_periods)/fif+0.2n}
.csparam if_step={if_step}

vsup vdd 0 {vdd}

* The acquisition path's idle nodes and the code-step retrigger leave nodes between two off
* devices, where the operating point of the eight copies failed at ss_cold. A 1 TOhm shunt on
* every node (1 pA a volt) lets it converge and moves no fitted figure.
.option rshunt=1e12

* INPUT
* One differential source drives all eight copies about the rank-2 level, each through its own
* gain, so that the transient can drive every code to the same output swing.
vdm dm 0 dc 0 ac 1 sin(0 1 {fif})
vcm cm 0 {vin_cm}
esp0 sp0 cm dm 0 0.5
esn0 sn0 cm dm 0 -0.5
esp1 sp1 cm dm 0 0.5
esn1 sn1 cm dm 0 -0.5
esp2 sp2 cm dm 0 0.5
esn2 sn2 cm dm 0 -0.5
esp3 sp3 cm dm 0 0.5
esn3 sn3 cm dm 0 -0.5
esp4 sp4 cm dm 0 0.5
esn4 sn4 cm dm 0 -0.5
esp5 sp5 cm dm 0 0.5
esn5 sn5 cm dm 0 -0.5
esp6 sp6 cm dm 0 0.5
esn6 sn6 cm dm 0 -0.5
esp7 sp7 cm dm 0 0.5
esn7 sn7 cm dm 0 -0.5

* One VGA with its own bias, driven as rank 2 drives it (a held 1 pF with about 1 kOhm
* behind it) and loaded by 0.5 pF a side.
.subckt vga_stage vdd sp sn outp outn g2 g1 g0
xbias vdd 0 vdd ibuf ith ivga bloss_bias
xbuf_load ibuf ibuf 0 0 sg13_lv_nmos w=3u l=0.25u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xth_load ith ith vdd vdd sg13_lv_pmos w=18u l=0.3u ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u
rsp sp inp 1k
rsn sn inn 1k
cinp inp 0 1p
cinn inn 0 1p
clp outp 0 0.5p
cln outn 0 0.5p
xvga vdd 0 vdd inp inn outp outn g2 g1 g0 ivga bloss_vga
.ends

* CODES
* Static code pins tied to the rails, g2 the most significant bit
xcode0 vdd sp0 sn0 o0p o0n 0 0 0 vga_stage
xcode1 vdd sp1 sn1 o1p o1n 0 0 vdd vga_stage
xcode2 vdd sp2 sn2 o2p o2n 0 vdd 0 vga_stage
xcode3 vdd sp3 sn3 o3p o3n 0 vdd vdd vga_stage
xcode4 vdd sp4 sn4 o4p o4n vdd 0 0 vga_stage
xcode5 vdd sp5 sn5 o5p o5n vdd 0 vdd vga_stage
xcode6 vdd sp6 sn6 o6p o6n vdd vdd 0 vga_stage
xcode7 vdd sp7 sn7 o7p o7n vdd vdd vdd vga_stage

* SERVO HOLD
* Each integrator output (vint) is tied to its own source through 1 TOhm, open for the
* operating point and the AC run. The tie drops to 1 Ohm at the operating point's vint for the
* transient and the DC sweep, because the servo would null the DC transfer.
vhold0 hold0 0 0
rhold0 hold0 xcode0.xvga.vint 1t
vhold1 hold1 0 0
rhold1 hold1 xcode1.xvga.vint 1t
vhold2 hold2 0 0
rhold2 hold2 xcode2.xvga.vint 1t
vhold3 hold3 0 0
rhold3 hold3 xcode3.xvga.vint 1t
vhold4 hold4 0 0
rhold4 hold4 xcode4.xvga.vint 1t
vhold5 hold5 0 0
rhold5 hold5 xcode5.xvga.vint 1t
vhold6 hold6 0 0
rhold6 hold6 xcode6.xvga.vint 1t
vhold7 hold7 0 0
rhold7 hold7 xcode7.xvga.vint 1t

.control
set wr_singlescale

* OPERATING POINT
* A failed one falls back to a transient operating point, whose log line fails the bench.
op
let vint0 = v(xcode0.xvga.vint)
let vint1 = v(xcode1.xvga.vint)
let vint2 = v(xcode2.xvga.vint)
let vint3 = v(xcode3.xvga.vint)
let vint4 = v(xcode4.xvga.vint)
let vint5 = v(xcode5.xvga.vint)
let vint6 = v(xcode6.xvga.vint)
let vint7 = v(xcode7.xvga.vint)
alter @vhold0[dc] = vint0
alter @vhold1[dc] = vint1
alter @vhold2[dc] = vint2
alter @vhold3[dc] = vint3
alter @vhold4[dc] = vint4
alter @vhold5[dc] = vint5
alter @vhold6[dc] = vint6
alter @vhold7[dc] = vint7

* GAIN
* From below the servo's corner to 1 MHz at ten points a decade, then up to the IF, output
* over the VGA's own input pins. The servo's high-pass sets the low end.
ac dec 10 1k 1meg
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

* DRIVE AT THE IF
* A sine at the IF, code 0 at if_level and every other code at the input that gives code 0's
* output at 1 MHz, mid-band, so that each code is read at the swing where the chain uses it.
let mid = length(hz) - 1
let level = $&if_level
let swing = level*g0[mid]
alter @esp0[gain] = 0.5*level
alter @esn0[gain] = -0.5*level
let drive = swing/g1[mid]
alter @esp1[gain] = 0.5*drive
alter @esn1[gain] = -0.5*drive
let drive = swing/g2[mid]
alter @esp2[gain] = 0.5*drive
alter @esn2[gain] = -0.5*drive
let drive = swing/g3[mid]
alter @esp3[gain] = 0.5*drive
alter @esn3[gain] = -0.5*drive
let drive = swing/g4[mid]
alter @esp4[gain] = 0.5*drive
alter @esn4[gain] = -0.5*drive
let drive = swing/g5[mid]
alter @esp5[gain] = 0.5*drive
alter @esn5[gain] = -0.5*drive
let drive = swing/g6[mid]
alter @esp6[gain] = 0.5*drive
alter @esn6[gain] = -0.5*drive
let drive = swing/g7[mid]
alter @esp7[gain] = 0.5*drive
alter @esn7[gain] = -0.5*drive

ac lin 3 2meg $&fif
let g0 = mag((v(o0p)-v(o0n))/(v(xcode0.inp)-v(xcode0.inn)))
let g1 = mag((v(o1p)-v(o1n))/(v(xcode1.inp)-v(xcode1.inn)))
let g2 = mag((v(o2p)-v(o2n))/(v(xcode2.inp)-v(xcode2.inn)))
let g3 = mag((v(o3p)-v(o3n))/(v(xcode3.inp)-v(xcode3.inn)))
let g4 = mag((v(o4p)-v(o4n))/(v(xcode4.inp)-v(xcode4.inn)))
let g5 = mag((v(o5p)-v(o5n))/(v(xcode5.inp)-v(xcode5.inn)))
let g6 = mag((v(o6p)-v(o6n))/(v(xcode6.inp)-v(xcode6.inn)))
let g7 = mag((v(o7p)-v(o7n))/(v(xcode7.inp)-v(xcode7.inn)))
let hz = mag(frequency)
set appendwrite
wrdata vga_ac.dat hz g0 g1 g2 g3 g4 g5 g6 g7
unset appendwrite

* SERVOS HELD
alter rhold0 = 1
alter rhold1 = 1
alter rhold2 = 1
alter rhold3 = 1
alter rhold4 = 1
alter rhold5 = 1
alter rhold6 = 1
alter rhold7 = 1

* The transient at the drives set above
tran $&if_step $&if_stop 0 $&if_step
linearize v(xcode0.inp) v(xcode0.inn) v(o0p) v(o0n) v(xcode1.inp) v(xcode1.inn) v(o1p) v(o1n) v(xcode2.inp) v(xcode2.inn) v(o2p) v(o2n) v(xcode3.inp) v(xcode3.inn) v(o3p) v(o3n) v(xcode4.inp) v(xcode4.inn) v(o4p) v(o4n) v(xcode5.inp) v(xcode5.inn) v(o5p) v(o5n) v(xcode6.inp) v(xcode6.inn) v(o6p) v(o6n) v(xcode7.inp) v(xcode7.inn) v(o7p) v(o7n)
wrdata vga_tran.dat v(xcode0.inp)-v(xcode0.inn) v(o0p)-v(o0n) v(xcode1.inp)-v(xcode1.inn) v(o1p)-v(o1n) v(xcode2.inp)-v(xcode2.inn) v(o2p)-v(o2n) v(xcode3.inp)-v(xcode3.inn) v(o3p)-v(o3n) v(xcode4.inp)-v(xcode4.inn) v(o4p)-v(o4n) v(xcode5.inp)-v(xcode5.inn) v(o5p)-v(o5n) v(xcode6.inp)-v(xcode6.inn) v(o6p)-v(o6n) v(xcode7.inp)-v(xcode7.inn) v(o7p)-v(o7n)
print fif if_level if_settle if_periods > vga_tran.par

* TRANSFER
* One sweep up from zero input with the servos held. At ss_cold a sweep down from zero fell
* back to a transient operating point, so the fit takes the lower half as the odd mirror of this
* one about the output at zero input. The sources are set back to unit gain first.
alter @esp0[gain] = 0.5
alter @esn0[gain] = -0.5
alter @esp1[gain] = 0.5
alter @esn1[gain] = -0.5
alter @esp2[gain] = 0.5
alter @esn2[gain] = -0.5
alter @esp3[gain] = 0.5
alter @esn3[gain] = -0.5
alter @esp4[gain] = 0.5
alter @esn4[gain] = -0.5
alter @esp5[gain] = 0.5
alter @esn5[gain] = -0.5
alter @esp6[gain] = 0.5
alter @esn6[gain] = -0.5
alter @esp7[gain] = 0.5
alter @esn7[gain] = -0.5
dc vdm 0 $&sweep $&sweep_step
wrdata vga_transfer.dat v(xcode0.inp)-v(xcode0.inn) v(o0p)-v(o0n) v(o1p)-v(o1n) v(o2p)-v(o2n) v(o3p)-v(o3n) v(o4p)-v(o4n) v(o5p)-v(o5n) v(o6p)-v(o6n) v(o7p)-v(o7n)
.endc
