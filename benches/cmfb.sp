* bloss_vga common-mode loop stability
.param code=7

.include ../circuits/bloss_bias.spice
.include ../circuits/bloss_vga.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 en ibuf ith ivga bloss_bias
xbuf_load ibuf ibuf 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xth_load ith ith vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The open copy takes a copy of the bias current.
vbias_split ivga ivga2 0
fbias_copy 0 ivga3 vbias_split 1

* CODE PINS AND INPUTS
.include lib/codepins.sp
.include lib/enable.sp
vin in 0 0.8
rin_p1 in inp1 1k
rin_n1 in inn1 1k
cin_p1 inp1 0 1p
cin_n1 inn1 0 1p
rin_p2 in inp2 1k
rin_n2 in inn2 1k
cin_p2 inp2 0 1p
cin_n2 inn2 0 1p

* LOOP GAIN
* The loop gain T comes from Blackman's relation Z_closed = Z_open / (1 + T) at the
* output common mode. Copy 2 has the gate of its common-mode pair held at the DC level
* of copy 1, which opens the loop at that gate for AC.
xclosed vdd 0 en inp1 inn1 outp1 outn1 g2 g1 g0 ivga2 bloss_vga
xopen vdd 0 en inp2 inn2 outp2 outn2 g2 g1 g0 ivga3 bloss_vga
cl_p1 outp1 0 0.5p
cl_n1 outn1 0 0.5p
cl_p2 outp2 0 0.5p
cl_n2 outn2 0 0.5p
* DC copy of the sense level
ecopy copy 0 xclosed.sense 0 1
rhold copy hold 1
chold hold 0 1e6
ehold xopen.sense 0 hold 0 1
* Common-mode test current
iinj_p1 0 outp1 dc 0 ac 1
iinj_n1 0 outn1 dc 0 ac 1
iinj_p2 0 outp2 dc 0 ac 1
iinj_n2 0 outn2 dc 0 ac 1

.control
* Without this, ngspice falls back to a transient operating point when the DC one fails.
optran 1 1 1 0 1u 0
setplot const
let op_found = 0
op
let op_found = length(v(outp1))
if op_found = 0
  echo "ERROR: DC operating point of the cmfb bench did not converge"
  quit 1
end
let pair_p = @n.xclosed.xcmfb_p.nsg13_lv_nmos[vds] - @n.xclosed.xcmfb_p.nsg13_lv_nmos[vdss]
let pair_r = @n.xclosed.xcmfb_ref.nsg13_lv_nmos[vds] - @n.xclosed.xcmfb_ref.nsg13_lv_nmos[vdss]
let tail = @n.xclosed.xcmfb_tail.nsg13_lv_nmos[vds] - @n.xclosed.xcmfb_tail.nsg13_lv_nmos[vdss]
let pair_mv = 1000*pair_p
if pair_r < pair_p
  let pair_mv = 1000*pair_r
end
let tail_mv = 1000*tail
set pair_headroom = "$&pair_mv"
set tail_headroom = "$&tail_mv"

ac dec 50 10k 10g
let t = v(outp2)/v(outp1) - 1
let tmag = mag(t)
let tph = 180/pi*cph(t)
let n = length(tmag)
let k = 1
let pm = -999
while k < n
  if tmag[k] < 1
    if tmag[k-1] >= 1
      let frac = (ln(tmag[k-1]))/(ln(tmag[k-1]) - ln(tmag[k]))
      let pm = 180 + tph[k-1] + frac*(tph[k] - tph[k-1])
      break
    end
  end
  let k = k + 1
end
if pm = -999
  echo "ERROR: loop gain never crosses unity"
  quit 1
end
echo "phase_margin_deg = $&pm"
echo "cmfb_pair_headroom_mv = $pair_headroom"
echo "cmfb_tail_headroom_mv = $tail_headroom"
.endc
.end
