* Bloss SFDR, coherent tone at the lowest code, at the IF and at the rank-2 output
.include ../circuits/bloss.spice
.include lib/frontend.sp

.param code=0 ain=100m fin=1575.46875e6
.param nsettle=3 nsamples=128 tmax=20p
.param tstart={tck+nsettle/fclk} tend={tstart+nsamples/fclk} tstop={tend+0.2n}
.csparam tstart={tstart}
.csparam fclk={fclk}
.csparam fin={fin}
.csparam tck={tck}
.csparam nsamples={nsamples}

.tran {tmax} {tstop} 0 {tmax}

.control
set wr_singlescale
save v(ifp) v(ifn) v(xdut.tp) v(xdut.tn)
run
wrdata sfdr.dat v(ifp) v(ifn)
wrdata rank2.dat v(xdut.tp) v(xdut.tn)
print fclk fin tck tstart nsamples > sfdr.par
.endc
