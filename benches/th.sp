* Bloss track-and-hold alone, SFDR of the held rank-2 output for a coherent tone
.include lib/codepins.sp
.include lib/enable.sp

.param code=0 ain=100m fin=1575.46875e6 fclk=60e6 tck=1n
.param ltank=2.10n ctank=4.662p ccouple=20p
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
save v(tp) v(tn)
run
wrdata rank2.dat v(tp) v(tn)
print fclk fin tck tstart nsamples > sfdr.par
.endc

* SUPPLY
vsup vdd 0 {vdd}

* SOURCE AND TANK
* As in the chain's benches: 200 Ohm differential, AC-coupled, inductor across the pins.
vsp sp 0 dc 0 ac 0.5 sin(0 {ain/2} {fin} 0 0 0)
vsn sn 0 dc 0 ac 0.5 180 sin(0 {ain/2} {fin} 0 0 180)
rsp sp ap 100
rsn sn an 100
ccp ap rfp {ccouple}
ccn an rfn {ccouple}
ltank rfp rfn {ltank}
ctank rfp rfn {ctank}

* CLOCK
vck ck 0 pulse(0 {vdd} {tck} 100p 100p {0.5/fclk-100p} {1/fclk})
rck ck clk 50

* BLOCKS
xbias vdd 0 en ibuf ith ivga bloss_bias
xbuf vdd 0 en rfp rfn bp bn ibuf bloss_buf
xth vdd 0 bp bn tp tn p1 p1b p2 p2b ith bloss_th
xclk vdd 0 en clk p1 p1b p2 p2b bloss_clk
xload vdd 0 tp tn g2 g1 g0 ivga vdd vga_input

* WIRE LOADS
* The estimates of the top level, less the VGA's output
xwrfp rfp 0 cparasitic c=10f
xwrfn rfn 0 cparasitic c=10f
xwbp bp 0 cparasitic c=15f
xwbn bn 0 cparasitic c=15f
xwtp tp 0 cparasitic c=20f
xwtn tn 0 cparasitic c=20f
xwp1 p1 0 cparasitic c=10f
xwp1b p1b 0 cparasitic c=10f
xwp2 p2 0 cparasitic c=10f
xwp2b p2b 0 cparasitic c=10f
xwck clk 0 cparasitic c=10f
xwibuf ibuf 0 cparasitic c=10f
xwith ith 0 cparasitic c=10f
xwivga ivga 0 cparasitic c=10f
xwg2 g2 0 cparasitic c=5f
xwg1 g1 0 cparasitic c=5f
xwg0 g0 0 cparasitic c=5f

* C1 holds at the operating point, with nothing but leakage to set it, so the transient
* starts from a held level near the buffer output.
.ic v(xth.c1p)=0.3 v(xth.c1n)=0.3

* VGA INPUT DEVICES
* Copied line for line from bloss_vga, and tests/th.test keeps them equal. Rank 2 sees the
* input pair's gates, whose charge depends on what sits on the sources: the tails, the
* degeneration at the code, and the replica that sets the triode gates. The NMOS cascodes'
* drains go to vdd in place of the fold, so that the pair's drains sit where they do in the VGA.
* The reference unit's foot takes the VGA's buffered en, here vdd.
.subckt vga_input vdd vss inp inn g2 g1 g0 ib enh
xbias ib ib vss vss sg13_lv_nmos w=14u l=2u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xbias_low vbpl ib lowfoot vss sg13_lv_nmos w=14u l=2u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xfoot_low lowfoot enh vss vss sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xlow_ref vbpl vbpl vdd vdd sg13_lv_pmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.72u pd=249.12u

xpair_p drainn inp srcp vss sg13_lv_nmos w=180u l=0.13u ng=12 as=38.7p ad=34.2p ps=215.16u pd=184.56u
xpair_n drainp inn srcn vss sg13_lv_nmos w=180u l=0.13u ng=12 as=38.7p ad=34.2p ps=215.16u pd=184.56u
xtail_p srcp ib vss vss sg13_lv_nmos w=714u l=2u ng=51 as=137.76p ad=137.76p ps=747.68u pd=747.68u
xtail_n srcn ib vss vss sg13_lv_nmos w=714u l=2u ng=51 as=137.76p ad=137.76p ps=747.68u pd=747.68u
xcasn_p vdd vtrack drainp vss sg13_lv_nmos w=500u l=0.5u ng=25 as=98p ad=98p ps=529.8u pd=529.8u
xcasn_n vdd vtrack drainn vss sg13_lv_nmos w=500u l=0.5u ng=25 as=98p ad=98p ps=529.8u pd=529.8u

xdeg_base_p srcp vtrack tap vss sg13_lv_nmos w=2.3u l=0.5u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u
xdeg_base_n srcn vtrack tap vss sg13_lv_nmos w=2.3u l=0.5u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u
xdeg0_p srcp gate0 tap vss sg13_lv_nmos w=112u l=0.5u ng=56 as=21.88p ad=21.28p ps=137.88u pd=133.28u
xdeg0_n srcn gate0 tap vss sg13_lv_nmos w=112u l=0.5u ng=56 as=21.88p ad=21.28p ps=137.88u pd=133.28u
xdeg1_p srcp gate1 tap vss sg13_lv_nmos w=224u l=0.5u ng=112 as=43.16p ad=42.56p ps=271.16u pd=266.56u
xdeg1_n srcn gate1 tap vss sg13_lv_nmos w=224u l=0.5u ng=112 as=43.16p ad=42.56p ps=271.16u pd=266.56u
xdeg2_p srcp gate2 tap vss sg13_lv_nmos w=448u l=0.5u ng=224 as=85.72p ad=85.12p ps=537.72u pd=533.12u
xdeg2_n srcn gate2 tap vss sg13_lv_nmos w=448u l=0.5u ng=224 as=85.72p ad=85.12p ps=537.72u pd=533.12u

xreplica vtrack vtrack tap vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreplica_src vtrack vbpl vdd vdd sg13_lv_pmos w=360u l=1u ng=36 as=71.4p ad=68.4p ps=394.28u pd=373.68u
xreplica_sink tap ib vss vss sg13_lv_nmos w=21u l=2u ng=1 as=7.14p ad=7.14p ps=42.68u pd=42.68u

* The code drivers are left out, being static: each switched gate is set to vtrack or vss
* by its code pin, as the two inverters of the VGA do.
bgate0 gate0 vss v = v(vtrack)*u(v(g0) - 0.5*v(vdd))
bgate1 gate1 vss v = v(vtrack)*u(v(g1) - 0.5*v(vdd))
bgate2 gate2 vss v = v(vtrack)*u(v(g2) - 0.5*v(vdd))
.ends vga_input
