* Bloss top level
.subckt bloss rfp rfn clk en g2 g1 g0 ifp ifn vdd vss

* BLOCKS
xbias vdd vss en ibuf ith ivga bloss_bias
xbuf vdd vss en rfp rfn bp bn ibuf bloss_buf
xth vdd vss bp bn tp tn p1 p1b p2 p2b ith bloss_th
xclk vdd vss en clk p1 p1b p2 p2b bloss_clk
xvga vdd vss en tp tn ifp ifn g2 g1 g0 ivga bloss_vga

* WIRE LOADS
* Estimates for the wires between blocks, about 20 fF per 100 um of minimum metal. The
* track-and-hold is drawn and extracted, so the phase lines along its two halves and every
* wire inside it are in its netlist. What remains is estimated because the other blocks and
* the floorplan are not drawn: the hops from the buffer, the phase generator and the bias
* to the block's edge, rank 2 to the VGA, and the pins.
xwrfp rfp vss cparasitic c=10f     ; pad side, short
xwrfn rfn vss cparasitic c=10f
xwbp bp vss cparasitic c=15f       ; buffer to switch, kept short
xwbn bn vss cparasitic c=15f
xwtp tp vss cparasitic c=20f       ; rank 2 to VGA
xwtn tn vss cparasitic c=20f
xwifp ifp vss cparasitic c=20f     ; VGA to output pin
xwifn ifn vss cparasitic c=20f
xwp1 p1 vss cparasitic c=10f       ; phase generator to the block's edge
xwp1b p1b vss cparasitic c=10f
xwp2 p2 vss cparasitic c=10f
xwp2b p2b vss cparasitic c=10f
xwck clk vss cparasitic c=10f
xwen en vss cparasitic c=10f       ; enable pin
xwibuf ibuf vss cparasitic c=10f   ; bias lines
xwith ith vss cparasitic c=10f
xwivga ivga vss cparasitic c=10f
xwg2 g2 vss cparasitic c=5f        ; static code pins
xwg1 g1 vss cparasitic c=5f
xwg0 g0 vss cparasitic c=5f
.ends bloss
