* Bloss L1 conversion, whole chain
.include ../circuits/bloss.spice
.include lib/frontend.sp

.param nsettle=2 nwin=16 tmax=20p offset_mv=0
.param tstart={tck+nsettle/fclk} tend={tstart+nwin/fclk} tstop={tend+0.2n}
.csparam tstart={tstart}
.csparam tend={tend}
.csparam fclk={fclk}
.csparam fin={fin}
.csparam tck={tck}
.csparam nwin={nwin}
.csparam offset_v={offset_mv*1e-3}

* RANK-2 SOURCE PROBES
* Copies of the rank-2 current sources, biased from the block's own nodes, read their saturation
* margin, because the extracted track-and-hold renumbers its devices. They run from a copy
* of vdd, so that their current stays out of the power figure.
eprobe_supply probe_supply 0 vdd 0 1
eprobe_gate probe_gate 0 xdut.xth.pbias 0 1
eprobe_levelp probe_levelp 0 xdut.xth.levelp 0 1
eprobe_leveln probe_leveln 0 xdut.xth.leveln 0 1
xprobe_p probe_levelp probe_gate probe_supply probe_supply sg13_lv_pmos w=270u l=0.3u ng=45 as=52.2p ad=52.2p ps=293.4u pd=293.4u
xprobe_n probe_leveln probe_gate probe_supply probe_supply sg13_lv_pmos w=270u l=0.3u ng=45 as=52.2p ad=52.2p ps=293.4u pd=293.4u

.tran {tmax} {tstop} 0 {tmax}

.control
set wr_singlescale
define least(a, b) (a + b - abs(a - b))/2
define most(a, b) (a + b + abs(a - b))/2
define nmargin(vds, vdss) vds - vdss
define pmargin(vds, vdss) abs(vds) - abs(vdss)

* OFFSET
* A threshold shift on one VGA input device stands for the chain's offset at the VGA input.
alter @n.xdut.xvga.xpair_p.nsg13_lv_nmos[delvto] = $&offset_v

* CONVERSION
save v(rfp) v(rfn) v(ifp) v(ifn) v(vdd) i(vsup)
save v(xdut.tp) v(xdut.tn)
save v(xdut.p1) v(xdut.p1b) v(xdut.bp) v(xdut.bn)
save v(xdut.xth.c1p) v(xdut.xth.gp) v(xdut.xth.boostp) v(xdut.xth.bottomp) v(xdut.xth.passgatep) v(xdut.xth.pulldownp)
save v(xdut.xth.c1n) v(xdut.xth.gn) v(xdut.xth.boostn) v(xdut.xth.bottomn) v(xdut.xth.passgaten) v(xdut.xth.pulldownn)
save @n.xdut.xbuf.xsinkp.nsg13_lv_nmos[vds] @n.xdut.xbuf.xsinkp.nsg13_lv_nmos[vdss]
save @n.xdut.xbuf.xpsource.nsg13_lv_pmos[vds] @n.xdut.xbuf.xpsource.nsg13_lv_pmos[vdss]
save @n.xprobe_p.nsg13_lv_pmos[vds] @n.xprobe_p.nsg13_lv_pmos[vdss] @n.xprobe_n.nsg13_lv_pmos[vds] @n.xprobe_n.nsg13_lv_pmos[vdss]
save @n.xdut.xvga.xtail_p.nsg13_lv_nmos[vds] @n.xdut.xvga.xtail_p.nsg13_lv_nmos[vdss]
save @n.xdut.xvga.xpair_p.nsg13_lv_nmos[vds] @n.xdut.xvga.xpair_p.nsg13_lv_nmos[vdss]
save @n.xdut.xvga.xreplica_sink.nsg13_lv_nmos[vds] @n.xdut.xvga.xreplica_sink.nsg13_lv_nmos[vdss]
save @n.xdut.xvga.xcasn_p.nsg13_lv_nmos[vds] @n.xdut.xvga.xcasn_p.nsg13_lv_nmos[vdss]
save @n.xdut.xvga.xcasn_n.nsg13_lv_nmos[vds] @n.xdut.xvga.xcasn_n.nsg13_lv_nmos[vdss]
save @n.xdut.xvga.xfold_p.nsg13_lv_pmos[vds] @n.xdut.xvga.xfold_p.nsg13_lv_pmos[vdss]
save @n.xdut.xvga.xfold_n.nsg13_lv_pmos[vds] @n.xdut.xvga.xfold_n.nsg13_lv_pmos[vdss]
save @n.xdut.xvga.xservo_inj_tail.nsg13_lv_nmos[vds] @n.xdut.xvga.xservo_inj_tail.nsg13_lv_nmos[vdss]
save @n.xdut.xvga.xcasp_p.nsg13_lv_pmos[vds] @n.xdut.xvga.xcasp_p.nsg13_lv_pmos[vdss]
save @n.xdut.xvga.xcasp_n.nsg13_lv_pmos[vds] @n.xdut.xvga.xcasp_n.nsg13_lv_pmos[vdss]
save @n.xdut.xvga.xsink_p.nsg13_lv_nmos[vds] @n.xdut.xvga.xsink_p.nsg13_lv_nmos[vdss]
save @n.xdut.xvga.xsink_n.nsg13_lv_nmos[vds] @n.xdut.xvga.xsink_n.nsg13_lv_nmos[vdss]
run
let supply_power = -i(vsup)*v(vdd)
meas tran supply_avg avg supply_power from=$&tstart to=$&tend
let power_mw = supply_avg*1000
print power_mw

* RANK-2 LEVEL
let rank2_cm = (v(xdut.tp) + v(xdut.tn))/2
meas tran rank2_cm_v avg rank2_cm from=$&tstart to=$&tend
let rank2_low = least(v(xdut.tp), v(xdut.tn))
let rank2_high = most(v(xdut.tp), v(xdut.tn))
meas tran rank2_min_v min rank2_low from=$&tstart to=$&tend
meas tran rank2_max_v max rank2_high from=$&tstart to=$&tend

* HEADROOM
* Drain-source voltage above saturation, least over the window, tightest device of each block.
* The output stage is watched on both sides, because an offset lifts one side and drops the other.
* The cascode figure takes both folding sources with the output cascodes, and the sink figure takes
* the servo's injection tail with the output sinks.
let buf = least(nmargin(@n.xdut.xbuf.xsinkp.nsg13_lv_nmos[vds], @n.xdut.xbuf.xsinkp.nsg13_lv_nmos[vdss]), pmargin(@n.xdut.xbuf.xpsource.nsg13_lv_pmos[vds], @n.xdut.xbuf.xpsource.nsg13_lv_pmos[vdss]))
let th = least(pmargin(@n.xprobe_p.nsg13_lv_pmos[vds], @n.xprobe_p.nsg13_lv_pmos[vdss]), pmargin(@n.xprobe_n.nsg13_lv_pmos[vds], @n.xprobe_n.nsg13_lv_pmos[vdss]))
let vga = least(nmargin(@n.xdut.xvga.xtail_p.nsg13_lv_nmos[vds], @n.xdut.xvga.xtail_p.nsg13_lv_nmos[vdss]), nmargin(@n.xdut.xvga.xpair_p.nsg13_lv_nmos[vds], @n.xdut.xvga.xpair_p.nsg13_lv_nmos[vdss]))
let vga = least(vga, nmargin(@n.xdut.xvga.xreplica_sink.nsg13_lv_nmos[vds], @n.xdut.xvga.xreplica_sink.nsg13_lv_nmos[vdss]))
let vga = least(vga, least(nmargin(@n.xdut.xvga.xcasn_p.nsg13_lv_nmos[vds], @n.xdut.xvga.xcasn_p.nsg13_lv_nmos[vdss]), nmargin(@n.xdut.xvga.xcasn_n.nsg13_lv_nmos[vds], @n.xdut.xvga.xcasn_n.nsg13_lv_nmos[vdss])))
let cascode = least(pmargin(@n.xdut.xvga.xcasp_p.nsg13_lv_pmos[vds], @n.xdut.xvga.xcasp_p.nsg13_lv_pmos[vdss]), pmargin(@n.xdut.xvga.xcasp_n.nsg13_lv_pmos[vds], @n.xdut.xvga.xcasp_n.nsg13_lv_pmos[vdss]))
let cascode = least(cascode, least(pmargin(@n.xdut.xvga.xfold_p.nsg13_lv_pmos[vds], @n.xdut.xvga.xfold_p.nsg13_lv_pmos[vdss]), pmargin(@n.xdut.xvga.xfold_n.nsg13_lv_pmos[vds], @n.xdut.xvga.xfold_n.nsg13_lv_pmos[vdss])))
let sink = least(nmargin(@n.xdut.xvga.xsink_p.nsg13_lv_nmos[vds], @n.xdut.xvga.xsink_p.nsg13_lv_nmos[vdss]), nmargin(@n.xdut.xvga.xsink_n.nsg13_lv_nmos[vds], @n.xdut.xvga.xsink_n.nsg13_lv_nmos[vdss]))
let sink = least(sink, nmargin(@n.xdut.xvga.xservo_inj_tail.nsg13_lv_nmos[vds], @n.xdut.xvga.xservo_inj_tail.nsg13_lv_nmos[vdss]))
let buf_mv = 1000*buf
let th_mv = 1000*th
let vga_mv = 1000*vga
let cascode_mv = 1000*cascode
let sink_mv = 1000*sink
meas tran headroom_buf_mv min buf_mv from=$&tstart to=$&tend
meas tran headroom_th_mv min th_mv from=$&tstart to=$&tend
meas tran headroom_vga_mv min vga_mv from=$&tstart to=$&tend
meas tran headroom_cascode_mv min cascode_mv from=$&tstart to=$&tend
meas tran headroom_sink_mv min sink_mv from=$&tstart to=$&tend

* GATE STRESS
* Written before linearize, because the phase edges overshoot for only tens of ps.
wrdata stress.dat v(vdd) v(xdut.p1) v(xdut.p1b) v(xdut.bp) v(xdut.xth.c1p) v(xdut.xth.gp) v(xdut.xth.boostp) v(xdut.xth.bottomp) v(xdut.xth.passgatep) v(xdut.xth.pulldownp) v(xdut.bn) v(xdut.xth.c1n) v(xdut.xth.gn) v(xdut.xth.boostn) v(xdut.xth.bottomn) v(xdut.xth.passgaten) v(xdut.xth.pulldownn)

linearize v(rfp) v(rfn) v(ifp) v(ifn)
wrdata l1.dat v(rfp) v(rfn) v(ifp) v(ifn)
print fclk fin tck tstart nwin > l1.par
.endc
