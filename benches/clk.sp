* Bloss phase generator alone, loaded by the track-and-hold, phase order and non-overlap
.param fclk=60e6 tck=1n hold_level=0.3
.param nsettle=2 nwin=16 tmax=500p
.param tstart={tck+nsettle/fclk} tend={tstart+nwin/fclk} tstop={tend+1n}
.csparam tstart={tstart}
.csparam fclk={fclk}
.csparam nwin={nwin}
.csparam supply={vdd}

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
.include lib/enable.sp
* With p2 and p2b swapped at the pins (the planted logic fault) the operating point fell back to
* a transient one at ss_cold, with 1 TOhm shunts too. A 1 GOhm shunt on every node (1 nA a volt)
* lets it converge, and loads no phase line noticeably.
.option rshunt=1e9
xbias vdd 0 en ibuf ith ivga bloss_bias
xbuf_load ibuf ibuf 0 0 sg13_lv_nmos w=3u l=0.25u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xvga_load ivga ivga 0 0 sg13_lv_nmos w=3u l=0.25u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* CLOCK
* Low at the operating point, as in the chain benches.
vck ck 0 pulse(0 {vdd} {tck} 100p 100p {0.5/fclk-100p} {1/fclk})
rck ck clk 50

* HELD INPUTS
* Rank 1 sees a quiet input at the buffer's level through about the buffer's 1/(gm+gmb).
vhold hold 0 {hold_level}
rinp hold inp 20
rinn hold inn 20

* WIRE LOADS
* The estimates of circuits/bloss.spice for the hops to the track-and-hold and the pins.
xwp1 p1 0 cparasitic c=10f
xwp1b p1b 0 cparasitic c=10f
xwp2 p2 0 cparasitic c=10f
xwp2b p2b 0 cparasitic c=10f
xwck clk 0 cparasitic c=10f
xwith ith 0 cparasitic c=10f
xwtp tp 0 cparasitic c=20f
xwtn tn 0 cparasitic c=20f

xclk vdd 0 en clk p1 p1b p2 p2b bloss_clk
xth vdd 0 inp inn tp tn p1 p1b p2 p2b ith bloss_th

* THRESHOLD PROBES
* Copies of a rank-1 switch at the input level and of a rank-2 switch at the follower's level
* carry the kit's threshold at the corner into the data. Copies are used because the extracted
* block renumbers its devices. Neither copy loads a node of the block.
xprobe_rank1 hold vdd hold 0 sg13_lv_nmos w=55u l=0.13u ng=11 as=11.2p ad=11.2p ps=64.48u pd=64.48u
eprobe_level probe_level 0 xth.levelp 0 1
xprobe_rank2 probe_level 0 probe_level vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* C1 holds at the operating point, so the transient starts from a held level at the input.
.ic v(xth.c1p)=0.3 v(xth.c1n)=0.3

.tran {tmax} {tstop} 0 {tmax}

.control
set wr_singlescale
save v(p1) v(p1b) v(p2) v(p2b)
save v(xth.gp) v(inp) v(xth.c1p) v(xth.gn) v(inn) v(xth.c1n)
save v(xth.levelp) v(tp) v(xth.leveln) v(tn)
save @n.xprobe_rank1.nsg13_lv_nmos[vth] @n.xprobe_rank2.nsg13_lv_pmos[vth]
run

* Written before any linearize, because the phase edges take tens of ps.
wrdata clk.dat v(p1) v(p1b) v(p2) v(p2b) v(xth.gp) v(inp) v(xth.c1p) v(xth.gn) v(inn) v(xth.c1n) v(xth.levelp) v(tp) v(xth.leveln) v(tn) @n.xprobe_rank1.nsg13_lv_nmos[vth] @n.xprobe_rank2.nsg13_lv_pmos[vth]
print fclk tstart nwin supply > clk.par
.endc
