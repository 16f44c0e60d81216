* Bloss L1 conversion, whole chain
.include ../circuits/bloss.spice
.include lib/frontend.sp

.param nsettle=6 nwin=16 tmax=20p offset_mv=0
.param tstart={tck+nsettle/fclk} tend={tstart+nwin/fclk} tstop={tend+0.2n}
.csparam tstart={tstart}
.csparam tend={tend}
.csparam fclk={fclk}
.csparam fin={fin}
.csparam tck={tck}
.csparam nwin={nwin}
.csparam offset_v={offset_mv*1e-3}

.tran {tmax} {tstop} 0 {tmax}

.control
set wr_singlescale

* OFFSET
* A threshold shift on one VGA input device stands for the chain's offset at the VGA input.
alter @n.xdut.xvga.xpair_p.nsg13_lv_nmos[delvto] = $&offset_v

* CONVERSION
save v(rfp) v(rfn) v(ifp) v(ifn) v(vdd) i(vsup)
run
let supply_power = -i(vsup)*v(vdd)
meas tran supply_avg avg supply_power from=$&tstart to=$&tend
let power_mw = supply_avg*1000
print power_mw
linearize v(rfp) v(rfn) v(ifp) v(ifn)
wrdata l1.dat v(rfp) v(rfn) v(ifp) v(ifn)

* HEADROOM
* Drain-source voltage above saturation at the end of the run, tightest device of each block
let headroom_buf_mv = 1000*(@n.xdut.xbuf.xsinkp.nsg13_lv_nmos[vds] - @n.xdut.xbuf.xsinkp.nsg13_lv_nmos[vdss])
let margin = 1000*(abs(@n.xdut.xbuf.xpsource.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbuf.xpsource.nsg13_lv_pmos[vdss]))
if margin < headroom_buf_mv
  let headroom_buf_mv = margin
end
let headroom_th_mv = 1000*(abs(@n.xdut.xth.xsourcep.nsg13_lv_pmos[vds]) - abs(@n.xdut.xth.xsourcep.nsg13_lv_pmos[vdss]))
let headroom_vga_mv = 1000*(@n.xdut.xvga.xtail_p.nsg13_lv_nmos[vds] - @n.xdut.xvga.xtail_p.nsg13_lv_nmos[vdss])
let margin = 1000*(abs(@n.xdut.xvga.xfold_p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xvga.xfold_p.nsg13_lv_pmos[vdss]))
if margin < headroom_vga_mv
  let headroom_vga_mv = margin
end
let margin = 1000*(abs(@n.xdut.xvga.xcasp_p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xvga.xcasp_p.nsg13_lv_pmos[vdss]))
if margin < headroom_vga_mv
  let headroom_vga_mv = margin
end
let margin = 1000*(@n.xdut.xvga.xpair_p.nsg13_lv_nmos[vds] - @n.xdut.xvga.xpair_p.nsg13_lv_nmos[vdss])
if margin < headroom_vga_mv
  let headroom_vga_mv = margin
end
let margin = 1000*(@n.xdut.xvga.xreplica_sink.nsg13_lv_nmos[vds] - @n.xdut.xvga.xreplica_sink.nsg13_lv_nmos[vdss])
if margin < headroom_vga_mv
  let headroom_vga_mv = margin
end
print headroom_buf_mv headroom_th_mv headroom_vga_mv
print fclk fin tck tstart nwin > l1.par
.endc
