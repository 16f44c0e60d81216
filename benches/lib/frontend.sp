
.param code=7 fin=1575.42e6 ain=10m fclk=60e6 tck=1n
.param ltank=2.10n ctank=4.662p ccouple=20p

* SUPPLY
vsup vdd 0 {vdd}

* SOURCE AND TANK
* 200 Ohm differential, AC-coupled, inductor across the pins so the inner bias stays put.
vsp sp 0 dc 0 ac 0.5 sin(0 {ain/2} {fin} 0 0 0)
vsn sn 0 dc 0 ac 0.5 180 sin(0 {ain/2} {fin} 0 0 180)
rsp sp ap 100
rsn sn an 100
ccp ap rfp {ccouple}
ccn an rfn {ccouple}
ltank rfp rfn {ltank}
ctank rfp rfn {ctank}

* CLOCK
* Low at the operating point, so that rank 1 holds with its bootstrap reset and rank 2 tracks.
vck ck 0 pulse(0 {vdd} {tck} 100p 100p {0.5/fclk-100p} {1/fclk})
rck ck clk 50

.include codepins.sp
.include enable.sp

* LOAD
clp ifp 0 0.5p
cln ifn 0 0.5p

xdut rfp rfn clk en g2 g1 g0 ifp ifn vdd 0 bloss

* C1 holds at the operating point, so a tie gives it the buffer's output with its offset. The
* VGA's offset servo then settles on the chain's own offset, as it has after the clock has run
* for a few tens of microseconds. The tie moves a held sample by under 1 uV in a period.
rtie_p xdut.bp xdut.xth.c1p 1g noisy=0
rtie_n xdut.bn xdut.xth.c1n 1g noisy=0
