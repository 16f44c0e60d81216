* Bloss supply current with en low, whole chain, clock running, no RF
.include ../circuits/bloss.spice
.include lib/frontend.sp

* en stays low past the end of the run.
.param en_at=1 ain=0
.param nsettle=4 nwin=12 tmax=50p
.param tstart={tck+nsettle/fclk} tend={tstart+nwin/fclk} tstop={tend+0.2n}
.csparam tstart={tstart}
.csparam tend={tend}

* DIVIDER PROBES
* Copies of the top devices of the VGA's two reference dividers, across the same nodes, read
* the current that each divider takes from vdd. They run from copies of the nodes, so that their
* current stays out of the supply figure.
ecopy_vdd copy_vdd 0 vdd 0 1
ecopy_ref copy_ref 0 xdut.xvga.ref 0 1
ecopy_servoref copy_servoref 0 xdut.xvga.servoref 0 1
vcopy_ref copy_vdd copy_ref_top 0
vcopy_servoref copy_vdd copy_servoref_top 0
xcopy_ref copy_ref_top copy_ref 0 rppd w=0.5u l=112.5u b=0
xcopy_servoref copy_servoref_top copy_servoref 0 rppd w=0.5u l=104u b=0

* With en low, nodes that only leakage holds leave Newton's method without a solution, and the
* operating point fell back to a transient one. A 1 GOhm shunt on every node (1 nA a volt) gives
* them a DC path, also with the planted divider fault at ss_cold. The shunts add their own
* current to the figure, so it errs high.
.option rshunt=1e9

* The operating point is taken with en low, so every node that only leakage holds starts at its
* long-run level, which a transient could not reach in milliseconds. The clock then adds charge
* on the gated inputs only, whose inner nodes settle within a period, so four periods of settling
* and twelve of average are enough.
.tran {tmax} {tstop} 0 {tmax}

.control
save v(vdd) i(vsup) i(vcopy_ref) i(vcopy_servoref) v(xdut.p1) v(xdut.p2) v(clk)
run
let supply_ua = -i(vsup)*1e6
let divider_ua = i(vcopy_ref)*1e6
let servo_divider_ua = i(vcopy_servoref)*1e6
meas tran pd_supply_ua avg supply_ua from=$&tstart to=$&tend
meas tran pd_divider_ua avg divider_ua from=$&tstart to=$&tend
meas tran pd_servo_divider_ua avg servo_divider_ua from=$&tstart to=$&tend
let pd_less_dividers_ua = pd_supply_ua - pd_divider_ua - pd_servo_divider_ua
print pd_less_dividers_ua

* HELD PHASES
meas tran pd_p1_max_v max v(xdut.p1) from=$&tstart to=$&tend
meas tran pd_p2_max_v max v(xdut.p2) from=$&tstart to=$&tend
meas tran pd_clk_max_v max v(clk) from=$&tstart to=$&tend
.endc
