* Bloss input-referred noise, folded .noise estimate
.include ../circuits/bloss.spice
.include lib/frontend.sp

.param fmax=60e9 fprobe=100e6
.param fif={abs(fin-floor(fin/fclk+0.5)*fclk)} fif2={fif+1e3}
.param npoints={floor((fmax-fif)/fclk)+1}
.param fstop1={fif+(npoints-1)*fclk} fstart2={fclk-fif} fstop2={fstart2+(npoints-1)*fclk}
.csparam fin={fin}
.csparam fclk={fclk}
.csparam fif={fif}
.csparam fif2={fif2}
.csparam npoints={npoints}
.csparam fstop1={fstop1}
.csparam fstart2={fstart2}
.csparam fstop2={fstop2}
.csparam fprobe={fprobe}
.csparam vsupply={vdd}

* SWITCH STATES
* Both ranks are held on by the bench, because an operating point cannot hold the bootstrap
* charge. Each bootstrapped gate sits at its track level, the buffer output plus vdd.
vp1 xdut.p1 0 {vdd}
vp1b xdut.p1b 0 0
vp2 xdut.p2 0 {vdd}
vp2b xdut.p2b 0 0
egp gpx 0 xdut.bp 0 1
vgp xdut.xth.gp gpx {vdd}
egn gnx 0 xdut.bn 0 1
vgn xdut.xth.gn gnx {vdd}

* CAPACITANCE PROBES
* Noiseless ties hold the sampling nodes near their level once a switch is opened.
rh1p xdut.xth.c1p h1 10meg noisy=0
rh1n xdut.xth.c1n h1 10meg noisy=0
vh1 h1 0 0.3
rh2p xdut.tp h2 10meg noisy=0
rh2n xdut.tn h2 10meg noisy=0
vh2 h2 0 0.8
ip1 0 xdut.xth.c1p dc 0 ac 0
ip2 0 xdut.tp dc 0 ac 0

* TEMPERATURE
btemp kelvin 0 v=temper+273.15
rtemp kelvin 0 1k

.control
set wr_singlescale

* OPERATING POINT
op
let bad = 0
if v(xdut.bp) < 0.1 | v(xdut.bp) > 0.6
  let bad = 1
end
if abs(v(xdut.xth.c1p) - v(xdut.bp)) > 0.02
  let bad = 1
end
if v(xdut.tp) < 0.5 | v(xdut.tp) > 1.1
  let bad = 1
end
if v(ifp) < 0.2 | v(ifp) > 0.8
  let bad = 1
end
if bad > 0
  echo "Error: the noise bench's operating point is not the tracking state"
  print v(xdut.bp) v(xdut.xth.c1p) v(xdut.tp) v(ifp)
  quit 1
end
let tkelvin = v(kelvin)
echo "kelvin $&tkelvin" > noise.par

* TANK
* Loaded Q and centre of the source tank, seen at rfp minus rfn. The sweep reaches below the
* lower edge of the tank retuned for L2C.
ac lin 305 1.0e9 1.95e9
let tank = mag(v(rfp)-v(rfn))
meas ac tank_peak max tank
let tank_edge = tank_peak/sqrt(2)
meas ac tank_low when tank=$&tank_edge rise=1
meas ac tank_high when tank=$&tank_edge fall=last
let tank_f0_mhz = sqrt(tank_low*tank_high)/1e6
let tank_q = tank_f0_mhz*1e6/(tank_high-tank_low)
print tank_f0_mhz tank_q

* SIGNAL GAINS
ac lin 1 $&fin $&fin
let g1 = mag((v(xdut.xth.c1p)-v(xdut.xth.c1n))/(v(rfp)-v(rfn)))
echo "g1 $&g1" >> noise.par
ac lin 1 $&fif $&fif
let g2 = mag((v(xdut.tp)-v(xdut.tn))/(v(xdut.xth.c1p)-v(xdut.xth.c1n)))
let gvga = mag((v(ifp)-v(ifn))/(v(xdut.tp)-v(xdut.tn)))
echo "g2 $&g2 gvga $&gvga fif $&fif fclk $&fclk" >> noise.par

* TRACK RESPONSE AT THE ALIASES
ac lin $&npoints $&fif $&fstop1
let track = mag((v(xdut.xth.c1p)-v(xdut.xth.c1n))/(v(xdut.bp)-v(xdut.bn)))^2
let full = mag((v(xdut.xth.c1p)-v(xdut.xth.c1n))/(v(rfp)-v(rfn)))^2
wrdata noise_track1.dat track full
ac lin $&npoints $&fstart2 $&fstop2
let track = mag((v(xdut.xth.c1p)-v(xdut.xth.c1n))/(v(xdut.bp)-v(xdut.bn)))^2
let full = mag((v(xdut.xth.c1p)-v(xdut.xth.c1n))/(v(rfp)-v(rfn)))^2
wrdata noise_track2.dat track full

* BUFFER OUTPUT NOISE AT THE ALIASES
noise v(xdut.bp,xdut.bn) vsp lin $&npoints $&fif $&fstop1
setplot previous
wrdata noise_buffer1.dat onoise_spectrum
noise v(xdut.bp,xdut.bn) vsp lin $&npoints $&fstart2 $&fstop2
setplot previous
wrdata noise_buffer2.dat onoise_spectrum

* RANK-2 NOISE BELOW THE HELD SAMPLE
ac dec 20 1e6 1e11
let follow = mag((v(xdut.tp)-v(xdut.tn))/(v(xdut.xth.c1p)-v(xdut.xth.c1n)))^2
wrdata noise_follow.dat follow
noise v(xdut.xth.c1p,xdut.xth.c1n) vsp dec 20 1e6 1e11
setplot previous
wrdata noise_c1.dat onoise_spectrum
noise v(xdut.tp,xdut.tn) vsp dec 20 1e6 1e11
setplot previous
wrdata noise_c2.dat onoise_spectrum

* VGA NOISE AT THE IF
* A one-point noise sweep leaves no integrated plot, so each runs on two points.
noise v(ifp,ifn) vsp lin 2 $&fif $&fif2 1
setplot previous
let vga_total = onoise_spectrum[0]
echo "vga_total $&vga_total" >> noise.par

* OFFSET SERVO'S SHARE
* The per-device densities of the last noise run, summed over the servo's noisy devices
let servo_power = onoise_n.xdut.xvga.xservo_src_p.nsg13_lv_pmos^2 + onoise_n.xdut.xvga.xservo_src_n.nsg13_lv_pmos^2
let servo_power = servo_power + onoise_n.xdut.xvga.xservo_follow_p.nsg13_lv_pmos^2 + onoise_n.xdut.xvga.xservo_follow_n.nsg13_lv_pmos^2
let servo_power = servo_power + onoise_n.xdut.xvga.xservo_pair_p.nsg13_lv_nmos^2 + onoise_n.xdut.xvga.xservo_pair_n.nsg13_lv_nmos^2
let servo_power = servo_power + onoise_n.xdut.xvga.xservo_tail.nsg13_lv_nmos^2 + onoise_n.xdut.xvga.xservo_diode.nsg13_lv_pmos^2
let servo_power = servo_power + onoise_n.xdut.xvga.xservo_mirror.nsg13_lv_pmos^2
let servo_power = servo_power + onoise_n.xdut.xvga.xservo_ref_top.nr1^2 + onoise_n.xdut.xvga.xservo_ref_bottom.nr1^2
let servo_power = servo_power + onoise_n.xdut.xvga.xservo_inj_p.nsg13_lv_nmos^2 + onoise_n.xdut.xvga.xservo_inj_n.nsg13_lv_nmos^2
let servo_power = servo_power + onoise_n.xdut.xvga.xservo_deg_p.nr1^2 + onoise_n.xdut.xvga.xservo_deg_n.nr1^2
let servo_power = servo_power + onoise_n.xdut.xvga.xservo_inj_tail.nsg13_lv_nmos^2
let servo_power = servo_power + onoise_n.xdut.xvga.xfold_servo_p.nsg13_lv_pmos^2 + onoise_n.xdut.xvga.xfold_servo_n.nsg13_lv_pmos^2
let servo_total = sqrt(servo_power[0])
echo "servo_total $&servo_total" >> noise.par
noise v(xdut.tp,xdut.tn) vsp lin 2 $&fif $&fif2
setplot previous
let vga_input = onoise_spectrum[0]
echo "vga_input $&vga_input" >> noise.par

* SAMPLING CAPACITANCES
* Rank 1 opened with its bootstrap in the reset state it has in hold, so no node floats.
alter vp1 dc = 0
alter vp1b dc = $&vsupply
alter vgp dc = -0.3
alter vgn dc = -0.3
alter ip1 acmag = 1
op
ac lin 1 $&fprobe $&fprobe
let c1 = 1/(2*pi*fprobe*mag(v(xdut.xth.c1p)))
echo "c1 $&c1" >> noise.par
alter vp2 dc = 0
alter vp2b dc = $&vsupply
alter ip1 acmag = 0
alter ip2 acmag = 1
op
ac lin 1 $&fprobe $&fprobe
let c2 = 1/(2*pi*fprobe*mag(v(xdut.tp)))
echo "c2 $&c2 valid 1" >> noise.par
.endc
