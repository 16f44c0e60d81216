* Bloss L1 conversion, whole chain
.include ../circuits/bloss.spice
.include lib/frontend.sp

.param nsettle=6 nwin=16 tmax=20p
.param tstart={tck+nsettle/fclk} tend={tstart+nwin/fclk} tstop={tend+0.2n}
.csparam tstart={tstart}
.csparam tend={tend}
.csparam fclk={fclk}
.csparam fin={fin}
.csparam tck={tck}
.csparam nwin={nwin}

.tran {tmax} {tstop} 0 {tmax}

.control
set wr_singlescale

* TANK
ac lin 241 1.2e9 1.95e9
let tank = mag(v(rfp)-v(rfn))
meas ac tank_peak max tank
let tank_edge = tank_peak/sqrt(2)
meas ac tank_low when tank=$&tank_edge rise=1
meas ac tank_high when tank=$&tank_edge fall=last
let tank_f0_mhz = sqrt(tank_low*tank_high)/1e6
let tank_q = tank_f0_mhz*1e6/(tank_high-tank_low)
print tank_f0_mhz tank_q

* CONVERSION
save v(rfp) v(rfn) v(ifp) v(ifn) v(vdd) i(vsup)
run
let supply_power = -i(vsup)*v(vdd)
meas tran supply_avg avg supply_power from=$&tstart to=$&tend
let power_mw = supply_avg*1000
print power_mw
linearize v(rfp) v(rfn) v(ifp) v(ifn)
wrdata l1.dat v(rfp) v(rfn) v(ifp) v(ifn)
print fclk fin tck tstart nwin > l1.par
.endc
