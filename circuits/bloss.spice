* Bloss top level
.subckt bloss rfp rfn clk g2 g1 g0 ifp ifn vdd vss

* BLOCKS
xbias vdd vss ibuf ith ivga bloss_bias
xbuf vdd vss rfp rfn bp bn ibuf bloss_buf
xth vdd vss bp bn tp tn p1 p1b p2 p2b ith bloss_th
xclk vdd vss clk p1 p1b p2 p2b bloss_clk
xvga vdd vss tp tn ifp ifn g2 g1 g0 ivga bloss_vga

* WIRE LOADS
* Estimates for a floorplan of the blocks in a row, about 20 fF per 100 um of minimum metal.
xwrfp rfp vss cparasitic c=10f     ; pad side, short
xwrfn rfn vss cparasitic c=10f
xwbp bp vss cparasitic c=15f       ; buffer to switch, kept short
xwbn bn vss cparasitic c=15f
xwtp tp vss cparasitic c=20f       ; rank 2 to VGA
xwtn tn vss cparasitic c=20f
xwifp ifp vss cparasitic c=20f     ; VGA to output pin
xwifn ifn vss cparasitic c=20f
xwp1 p1 vss cparasitic c=30f       ; phases run along both halves
xwp1b p1b vss cparasitic c=30f
xwp2 p2 vss cparasitic c=30f
xwp2b p2b vss cparasitic c=30f
xwck clk vss cparasitic c=10f
xwibuf ibuf vss cparasitic c=10f   ; bias lines
xwith ith vss cparasitic c=10f
xwivga ivga vss cparasitic c=10f
xwg2 g2 vss cparasitic c=5f        ; static code pins
xwg1 g1 vss cparasitic c=5f
xwg0 g0 vss cparasitic c=5f
.ends bloss
