* bloss_vga differential output offset after a code step from 0 to 7, bias and VGA alone
.param offset_mv=14
.param tstep=0.5u tstop=14.5u
.csparam offset_v={offset_mv*1e-3}
.csparam tstep={tstep}
.csparam tstop={tstop}

.include ../circuits/bloss_bias.spice
.include ../circuits/bloss_vga.spice
.include lib/vga_alone.sp

* STIMULUS
* en is high and the servo settled at code 0 before the step. The DC operating point solves the
* loop, and the timer has run out there.
ven enin 0 {vdd}
vcode codein 0 pwl(0 0 {tstep} 0 {tstep+0.1n} {vdd})

* As in the wake deck, a shunt of 1 TOhm on every node keeps the operating point of the nodes
* between two off devices from failing at ss_cold.
.option rshunt=1e12
.tran 2n {tstop} 0 5n

.control
* OFFSET
* A threshold shift on one VGA input device stands for the chain's offset at the VGA input.
alter @n.xvga.xpair_p.nsg13_lv_nmos[delvto] = $&offset_v

save v(outp) v(outn) v(xvga.vint) v(g0) v(vdd)
run
linearize v(outp) v(outn) v(xvga.vint) v(g0) v(vdd)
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
* Counted from g0's crossing of 0.6 vdd to the last sample more than 30 mV from the settled value
let k = 0
while v(g0)[k] < 0.6*v(vdd)[k]
  let k = k + 1
end
let code_rise = time[k]
let k = n - 1
let last = -1
while k > 0
  if abs(offset[k] - final_v) > 0.03
    let last = time[k]
    break
  end
  let k = k - 1
end
if last < code_rise
  echo "ERROR: the offset never lies 30 mV away from its settled value after the step"
  quit 1
end
if k > before_start
  echo "ERROR: the offset is still settling in the last two microseconds"
  quit 1
end
let settle_us = (last - code_rise)*1e6

* SERVO
let vint_start = v(xvga.vint)[0]
let vint_end = mean(v(xvga.vint)[last_start,n-1])
let travel = vint_end - vint_start
let start_mv = 1000*offset[0]
let final_mv = 1000*final_v

echo "step_offset_settle_us = $&settle_us"
echo "step_offset_start_mv = $&start_mv"
echo "step_offset_final_mv = $&final_mv"
echo "step_offset_drift_mv = $&drift_mv"
echo "step_vint_travel_v = $&travel"
.endc
.end
