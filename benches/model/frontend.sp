* Bloss front end for the model, rank 2 loaded by the VGA's input
.include ../lib/frontend.sp

.param code=7 nsettle=6 nwin=16 tmax=20p
.param tstart={tck+nsettle/fclk} tend={tstart+nwin/fclk} tstop={tend+0.2n}
.csparam tstart={tstart}
.csparam fclk={fclk}
.csparam fin={fin}
.csparam tck={tck}
.csparam nwin={nwin}

* FRONT END
* The chain of circuits/bloss.spice up to the VGA's input, with its wire estimates. The VGA is
* left out so that the model's front end is fitted apart from the chain that it is compared with.
.subckt bloss rfp rfn clk en g2 g1 g0 ifp ifn vdd vss
xbias vdd vss en ibuf ith ivga bloss_bias
xbuf vdd vss en rfp rfn bp bn ibuf bloss_buf
xth vdd vss bp bn tp tn p1 p1b p2 p2b ith bloss_th
xclk vdd vss en clk p1 p1b p2 p2b bloss_clk
xwrfp rfp vss cparasitic c=10f
xwrfn rfn vss cparasitic c=10f
xwbp bp vss cparasitic c=15f
xwbn bn vss cparasitic c=15f
xwtp tp vss cparasitic c=20f
xwtn tn vss cparasitic c=20f
xwp1 p1 vss cparasitic c=10f
xwp1b p1b vss cparasitic c=10f
xwp2 p2 vss cparasitic c=10f
xwp2b p2b vss cparasitic c=10f
xwck clk vss cparasitic c=10f
xwibuf ibuf vss cparasitic c=10f
xwith ith vss cparasitic c=10f

* VGA INPUT
* The input pair's gates (120 um by 0.13 um at about 15 fF/um^2, with overlap) and the VGA's
* bias diode. The 1.2 pF of C2 settles within p2, so the estimate barely moves the held level.
cvgap tp vss 0.2p
cvgan tn vss 0.2p
xvga_diode ivga ivga vss vss sg13_lv_nmos w=14u l=2u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
rifp ifp vss 1k
rifn ifn vss 1k
.ends

.tran {tmax} {tstop} 0 {tmax}

.control
set wr_singlescale
save v(rfp) v(rfn) v(xdut.bp) v(xdut.bn) v(xdut.xth.c1p) v(xdut.xth.c1n) v(xdut.tp) v(xdut.tn) v(xdut.p1) v(xdut.p2b)
run
wrdata frontend.dat v(rfp) v(rfn) v(xdut.bp) v(xdut.bn) v(xdut.xth.c1p) v(xdut.xth.c1n) v(xdut.tp) v(xdut.tn) v(xdut.p1) v(xdut.p2b)
print fclk fin tck tstart nwin > frontend.par
.endc
