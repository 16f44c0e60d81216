* bloss_vga differential output offset after en rises, bias and VGA alone
.param offset_mv=14 vint_start=0
.param ten=0.2u tstop=8.2u
.csparam offset_v={offset_mv*1e-3}
.csparam ten={ten}
.csparam tstop={tstop}

.include ../circuits/bloss_bias.spice
.include ../circuits/bloss_vga.spice
.include lib/vga_alone.sp

* STIMULUS
* en rises at ten with the code at 7. The integrator starts at a rail, vint_start = 0 at vss and
* 1 at vdd, which the held C_int keeps until en rises.
ven enin 0 pwl(0 0 {ten} 0 {ten+0.1n} {vdd})
vcode codein 0 {vdd}
.ic v(xvga.vint)={vint_start*vdd}

* Nodes between two off devices float with en low, where the operating point failed at ss_cold.
* A shunt of 1 TOhm on every node lets it converge and moves the held vint by under 1 uV.
.option rshunt=1e12
.tran 2n {tstop} 0 5n

.control
* OFFSET
* A threshold shift on one VGA input device stands for the chain's offset at the VGA input.
alter @n.xvga.xpair_p.nsg13_lv_nmos[delvto] = $&offset_v

save v(outp) v(outn) v(xvga.vint) v(xvga.acq) v(en) v(vdd)
run
linearize v(outp) v(outn) v(xvga.vint) v(xvga.acq) v(en) v(vdd)
let offset = v(outp) - v(outn)
let n = length(offset)

* SETTLED VALUE
* The mean of the last microsecond, with its drift from the microsecond before printed beside it.
let step = time[1] - time[0]
let last_start = floor((tstop - 1e-6)/step)
let before_start = floor((tstop - 2e-6)/step)
let final_v = mean(offset[last_start,n-1])
let before_v = mean(offset[before_start,last_start])
let drift_mv = 1000*(final_v - before_v)

* SETTLING
* Counted from en's crossing of 0.6 vdd to the last sample more than 30 mV from the settled value
let k = 0
while v(en)[k] < 0.6*v(vdd)[k]
  let k = k + 1
end
let en_rise = time[k]
let k = n - 1
let last = -1
while k > 0
  if abs(offset[k] - final_v) > 0.03
    let last = time[k]
    break
  end
  let k = k - 1
end
* An offset that starts within 30 mV reads zero, but only once the outputs have come up.
let outputs_cm = mean((v(outp) + v(outn))[last_start,n-1])/2
if outputs_cm < 0.2
  echo "ERROR: the VGA outputs did not come up after en rose"
  quit 1
end
if k > before_start
  echo "ERROR: the offset is still settling in the last two microseconds"
  quit 1
end
let settle_us = 1e6*(last - en_rise + abs(last - en_rise))/2

* ACQUISITION
* Its length, and vint's mean slope from 10 to 90 % of its way to the settled level
let k = 0
while v(xvga.acq)[k] < 0.5*v(vdd)[k]
  let k = k + 1
end
let acq_rise = time[k]
while v(xvga.acq)[k] > 0.5*v(vdd)[k]
  let k = k + 1
end
let acq_fall = time[k]
let acquire_us = (acq_fall - acq_rise)*1e6
let vint_start = v(xvga.vint)[0]
let vint_end = mean(v(xvga.vint)[last_start,n-1])
let travel = vint_end - vint_start
let away = abs(v(xvga.vint) - vint_start)/abs(travel)
let k = 0
while away[k] < 0.1
  let k = k + 1
end
let low_t = time[k]
while away[k] < 0.9
  let k = k + 1
end
let slew_v_us = 0.8*abs(travel)/(time[k] - low_t)/1e6
let final_mv = 1000*final_v

echo "wake_offset_settle_us = $&settle_us"
echo "wake_acquire_us = $&acquire_us"
echo "wake_vint_slew_v_us = $&slew_v_us"
echo "wake_vint_travel_v = $&travel"
echo "wake_offset_final_mv = $&final_mv"
echo "wake_offset_drift_mv = $&drift_mv"
.endc
.end
