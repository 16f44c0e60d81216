* bloss_vga offset servo loop stability and IF high-pass corner
.param code=7 acquire=0

.include ../circuits/bloss_bias.spice
.include ../circuits/bloss_vga.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 en ibuf ith ivga bloss_bias
xbuf_load ibuf ibuf 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xth_load ith ith vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The open copy and the signal copy take copies of the bias current.
vbias_split ivga ivga1 0
fbias_open 0 ivga2 vbias_split 1
fbias_signal 0 ivga3 vbias_split 1

* CODE PINS AND INPUTS
* Driven as rank 2 drives it: a held 1 pF with 1 kOhm behind it
.include lib/codepins.sp
.include lib/enable.sp

* Under the planted servo-polarity fault the operating point failed at ss_cold. A 1 TOhm shunt on
* every node (1 pA a volt) lets it converge and moves no figure.
.option rshunt=1e12
vin in 0 0.8
rin_p1 in inp1 1k
rin_n1 in inn1 1k
cin_p1 inp1 0 1p
cin_n1 inn1 0 1p
rin_p2 in inp2 1k
rin_n2 in inn2 1k
cin_p2 inp2 0 1p
cin_n2 inn2 0 1p
vsig_p sigp in dc 0 ac 0.5
vsig_n sign in dc 0 ac 0.5 180
rin_p3 sigp inp3 1k
rin_n3 sign inn3 1k
cin_p3 inp3 0 1p
cin_n3 inn3 0 1p

* LOOP GAIN
* The loop gain T comes from Blackman's relation Z_closed = Z_open / (1 + T) at the
* differential output. Copy 2 has its integrator output held at the DC level of copy 1,
* which opens the loop there for AC. Copy 3 is closed and carries the IF response.
xclosed vdd 0 en inp1 inn1 outp1 outn1 g2 g1 g0 ivga1 bloss_vga
xopen vdd 0 en inp2 inn2 outp2 outn2 g2 g1 g0 ivga2 bloss_vga
xsignal vdd 0 en inp3 inn3 outp3 outn3 g2 g1 g0 ivga3 bloss_vga
cl_p1 outp1 0 0.5p
cl_n1 outn1 0 0.5p
cl_p2 outp2 0 0.5p
cl_n2 outn2 0 0.5p
cl_p3 outp3 0 0.5p
cl_n3 outn3 0 0.5p
* DC copy of the integrator output
ecopy copy 0 xclosed.vint 0 1
rhold copy hold 1
chold hold 0 1e6
ehold xopen.vint 0 hold 0 1
* BALANCE POINT
* The bench holds the integrators of copies 1 and 3 at the level that nulls their output
* difference, through 1 TH that is a short at DC and open at every analysed frequency. The loop
* is then measured about its balance point whatever its polarity, and a loop that is positive at
* DC reads a negative margin instead of resting at a rail. The VGA's own DC solution is checked
* by the l1 and mismatch benches. The forcing is bounded to 0.73 vdd +-0.4 V, because a linear
* one of gain 1e5 let the operating point of the ac analysis land at vint near 9 V at ff_cold.
bbalance_1 balance1 0 v=0.73*v(vdd) + 0.4*tanh(2500*(v(outp1) - v(outn1)))
lbalance_1 balance1 xclosed.vint 1e12
bbalance_3 balance3 0 v=0.73*v(vdd) + 0.4*tanh(2500*(v(outp3) - v(outn3)))
lbalance_3 balance3 xsignal.vint 1e12

* ACQUISITION
* With acquire = 1, a 1 S conductance holds each copy's delayed enable low, which keeps its
* timer in the acquisition state while en is high.
gacquire_1 xclosed.endly 0 xclosed.endly 0 {acquire}
gacquire_2 xopen.endly 0 xopen.endly 0 {acquire}
gacquire_3 xsignal.endly 0 xsignal.endly 0 {acquire}

* Differential test current
iinj_p1 0 outp1 dc 0 ac 1
iinj_n1 0 outn1 dc 0 ac 1 180
iinj_p2 0 outp2 dc 0 ac 1
iinj_n2 0 outn2 dc 0 ac 1 180

.control
* Without this, ngspice falls back to a transient operating point when the DC one fails.
optran 1 1 1 0 1u 0
setplot const
let op_found = 0
op
let op_found = length(v(outp1))
if op_found = 0
  echo "ERROR: DC operating point of the servo bench did not converge"
  quit 1
end
let vint = v(xclosed.vint)
let tail = @n.xclosed.xservo_inj_tail.nsg13_lv_nmos[vds] - @n.xclosed.xservo_inj_tail.nsg13_lv_nmos[vdss]
let tail_mv = 1000*tail
set servo_vint = "$&vint"
set servo_tail = "$&tail_mv"
let acq_state = v(xclosed.acq)/v(vdd)
set servo_acq = "$&acq_state"

ac dec 50 1 1g
let t = (v(outp2) - v(outn2))/(v(outp1) - v(outn1)) - 1
let tmag = mag(t)
let tph = 180/pi*cph(t)
let n = length(tmag)
let k = 1
let pm = -999
while k < n
  if tmag[k] < 1
    if tmag[k-1] >= 1
      let frac = (ln(tmag[k-1]))/(ln(tmag[k-1]) - ln(tmag[k]))
      let crossing = tph[k-1] + frac*(tph[k] - tph[k-1])
      let unity = exp(ln(frequency[k-1]) + frac*(ln(frequency[k]) - ln(frequency[k-1])))
      let pm = 0
      break
    end
  end
  let k = k + 1
end
if pm = -999
  echo "ERROR: servo loop gain never crosses unity"
  quit 1
end
* The phase at the crossing is taken into (-360, 0], so that a loop that is positive at DC
* reads a negative margin and not 180 deg too much.
while crossing > 0
  let crossing = crossing - 360
end
while crossing <= -360
  let crossing = crossing + 360
end
let pm = 180 + crossing
let unity_khz = real(unity)/1000
* The loop gain at 1 Hz bounds what is left of a slow offset change, such as the sampling
* offsets that the clocked chain adds to the operating point's.
let dc_gain = db(tmag[0])

* IF RESPONSE
* The corner is searched downwards from the midband at 1 MHz.
let gain = mag(v(outp3) - v(outn3))
let k = 0
while real(frequency[k]) < 1e6
  let k = k + 1
end
let edge = gain[k]/sqrt(2)
let hp = -1
while k > 0
  if gain[k-1] < edge
    let frac = (ln(gain[k]) - ln(edge))/(ln(gain[k]) - ln(gain[k-1]))
    let hp = exp(ln(real(frequency[k])) + frac*(ln(real(frequency[k-1])) - ln(real(frequency[k]))))
    break
  end
  let k = k - 1
end
if hp < 0
  echo "ERROR: the IF response has no high-pass corner above 1 Hz"
  quit 1
end
let highpass = hp/1000

echo "phase_margin_deg = $&pm"
echo "unity_khz = $&unity_khz"
echo "dc_loop_gain_db = $&dc_gain"
echo "highpass_khz = $&highpass"
echo "servo_vint_v = $servo_vint"
echo "servo_tail_headroom_mv = $servo_tail"
echo "servo_acquire_state = $servo_acq"
.endc
.end
