* Bloss wake-up from en, whole chain, clock running, no RF
.include ../circuits/bloss.spice
.include lib/frontend.sp

* en rises at en_at, 100 ps through 1 kOhm, after an operating point with en low.
.param en_at=50n ain=0 twake=2u tmax=50p
.param tstop={en_at+twake}
.csparam en_at={en_at}
.csparam fclk={fclk}

* With en low, nodes that only leakage holds leave Newton's method without a solution, and the
* operating point fell back to a transient one. A 10 GOhm shunt on every node (0.1 nA a volt) gives
* them a DC path.
.option rshunt=1e9

* The step of the written record is 1/200 of a clock period, so that the post script averages
* whole periods.
.tran {1/(200*fclk)} {tstop} 0 {tmax}

.control
set wr_singlescale
save v(xdut.xbias.src) v(xdut.tp) v(xdut.tn) v(ifp) v(ifn)
run
linearize v(xdut.xbias.src) v(xdut.tp) v(xdut.tn) v(ifp) v(ifn)
wrdata wake.dat v(xdut.xbias.src) v(xdut.tp) v(xdut.tn) v(ifp) v(ifn)
print fclk en_at > wake.par
.endc
