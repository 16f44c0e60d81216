.subckt bloss_clk vdd vss en clk p1 p1b p2 p2b

* INPUT
xn_inv ckb clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* A NOR with enb, so that ckb stays low and the input stops switching with en low
xn_gate ckb enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum
xp_gate ckp enb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the inverter's, series
xp_inv ckb clk ckp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the inverter's, series

* ENABLE
xn_enb enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum
xp_enb enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS, threshold near mid-supply

* PHASE 1
* clk drives the gate directly to keep the p1 falling edge four stages from the pin, so en
* gates this NAND as well as the input.
xn_nand1a n1 e2 s1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; late input near output
xn_nand1b s1 clk s1e vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_nand1c s1e en vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; static, wide so the stack stays near two devices
xp_nand1a n1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_nand1b n1 e2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_nand1c n1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum
* predriver
xn_pre1 m1 n1 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xp_pre1 m1 n1 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* complement split
xn_split1 mb1 m1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_split1 mb1 m1 vdd vdd sg13_lv_pmos w=5.5u l=0.13u as=1.87p ad=1.87p ps=11.68u pd=11.68u ; wide for a fast rise
xn_pass1 mt1 vdd m1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches the split inverter
xp_pass1 mt1 vss m1 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* weak cross-coupled pair
xn_keep1a mt1 mb1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_keep1a mt1 mb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn_keep1b mb1 mt1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_keep1b mb1 mt1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* drivers, 150 fF
xn_out1 p1 mb1 vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp_out1 p1 mb1 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=4 as=3.975p ad=2.85p ps=24.62u pd=16.52u
xn_out1b p1b mt1 vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp_out1b p1b mt1 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=4 as=3.975p ad=2.85p ps=24.62u pd=16.52u
* non-overlap delay
* The delay starts at the p1b output so that the gap covers the drivers. An RC carries a large
* part of it, because rppd and MIM move less over the corners than gate delays do.
xn_dly1a r1 p1b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_dly1a r1 p1b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_dly1 r1 rc1 vss rppd w=0.5u l=19u b=0 ; 10 kOhm
xc_dly1 rc1 vss cap_cmim w=4.8u l=4.8u ; 35 fF
xn_dly1b e1 rc1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_dly1b e1 rc1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PHASE 2
xn_nand2a n2 e1 s2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; late input near output
xn_nand2b s2 ckb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_nand2a n2 ckb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_nand2b n2 e1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* predriver
xn_pre2 m2 n2 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xp_pre2 m2 n2 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* complement split
xn_split2 mb2 m2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_split2 mb2 m2 vdd vdd sg13_lv_pmos w=5.5u l=0.13u as=1.87p ad=1.87p ps=11.68u pd=11.68u
xn_pass2 mt2 vdd m2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_pass2 mt2 vss m2 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* weak cross-coupled pair
xn_keep2a mt2 mb2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_keep2a mt2 mb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn_keep2b mb2 mt2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_keep2b mb2 mt2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* drivers, 100 fF
xn_out2 p2 mb2 vss vss sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xp_out2 p2 mb2 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u
xn_out2b p2b mt2 vss vss sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xp_out2b p2b mt2 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u
* non-overlap delay
xn_dly2a r2 p2b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_dly2a r2 p2b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_dly2 r2 rc2 vss rppd w=0.5u l=19u b=0
xc_dly2 rc2 vss cap_cmim w=4.8u l=4.8u
xn_dly2b e2 rc2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_dly2b e2 rc2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends bloss_clk
