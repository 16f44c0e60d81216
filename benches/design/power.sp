* Bloss supply power of each block, L1 carrier at the top code
.include ../lib/frontend.sp

.param nsettle=6 nwin=16 tmax=20p
.param tstart={tck+nsettle/fclk} tend={tstart+nwin/fclk} tstop={tend+0.2n}
.csparam tstart={tstart}
.csparam tend={tend}

* TOP LEVEL WITH A SUPPLY PER BLOCK
* The chain of circuits/bloss.spice, with each block's vdd through its own 0 V source.
.subckt bloss rfp rfn clk en g2 g1 g0 ifp ifn vdd vss
vbias vdd vdd_bias 0
vbuf vdd vdd_buf 0
vth vdd vdd_th 0
vclk vdd vdd_clk 0
vvga vdd vdd_vga 0
xbias vdd_bias vss en ibuf ith ivga bloss_bias
xbuf vdd_buf vss en rfp rfn bp bn ibuf bloss_buf
xth vdd_th vss bp bn tp tn p1 p1b p2 p2b ith bloss_th
xclk vdd_clk vss en clk p1 p1b p2 p2b bloss_clk
xvga vdd_vga vss en tp tn ifp ifn g2 g1 g0 ivga bloss_vga

* WIRE LOADS
xwrfp rfp vss cparasitic c=10f
xwrfn rfn vss cparasitic c=10f
xwbp bp vss cparasitic c=15f
xwbn bn vss cparasitic c=15f
xwtp tp vss cparasitic c=20f
xwtn tn vss cparasitic c=20f
xwifp ifp vss cparasitic c=20f
xwifn ifn vss cparasitic c=20f
xwp1 p1 vss cparasitic c=10f
xwp1b p1b vss cparasitic c=10f
xwp2 p2 vss cparasitic c=10f
xwp2b p2b vss cparasitic c=10f
xwck clk vss cparasitic c=10f
xwibuf ibuf vss cparasitic c=10f
xwith ith vss cparasitic c=10f
xwivga ivga vss cparasitic c=10f
xwg2 g2 vss cparasitic c=5f
xwg1 g1 vss cparasitic c=5f
xwg0 g0 vss cparasitic c=5f
.ends bloss

.tran {tmax} {tstop} 0 {tmax}

.control
save v(vdd) i(vsup) i(v.xdut.vbias) i(v.xdut.vbuf) i(v.xdut.vth) i(v.xdut.vclk) i(v.xdut.vvga)
run

* AVERAGE OVER THE WINDOW
let supply = -i(vsup)*v(vdd)*1000
let bias = i(v.xdut.vbias)*v(vdd)*1000
let buffer = i(v.xdut.vbuf)*v(vdd)*1000
let track_hold = i(v.xdut.vth)*v(vdd)*1000
let phases = i(v.xdut.vclk)*v(vdd)*1000
let vga = i(v.xdut.vvga)*v(vdd)*1000
meas tran power_mw avg supply from=$&tstart to=$&tend
meas tran bias_mw avg bias from=$&tstart to=$&tend
meas tran buffer_mw avg buffer from=$&tstart to=$&tend
meas tran th_mw avg track_hold from=$&tstart to=$&tend
meas tran clk_mw avg phases from=$&tstart to=$&tend
meas tran vga_mw avg vga from=$&tstart to=$&tend
let blocks_mw = bias_mw + buffer_mw + th_mw + clk_mw + vga_mw
print blocks_mw
.endc
