.subckt bloss_bias vdd vss en ibuf ith ivga

* CORE
* PMOS mirror, long for output resistance
xp_dio gp gp vdd vdd sg13_lv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xp_mir gn gp vdd vdd sg13_lv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* NMOS pair, K = 4 so that gm of xn_dio is 1/R
xn_dio gn gn vss vss sg13_lv_nmos w=20u l=1u ng=2 as=5.2p ad=3.8p ps=30.4u pd=20.76u ; 1 uA a square, the VGA pair's density
xn_deg gpdeg gn src vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; four diodes
xr_deg src vss vss rppd w=1u l=12u b=0 ; 3.3 kOhm, 21 uA at tt

* OUTPUTS
* copies of the core devices
xp_buf ibuf gp vdd vdd sg13_lv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xp_vga ivga gp vdd vdd sg13_lv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xn_th thdrain gn vss vss sg13_lv_nmos w=20u l=1u ng=2 as=5.2p ad=3.8p ps=30.4u pd=20.76u

* START-UP
* The pull-up holds the kick device on until gn rises, then the sense device shorts it off.
* Its gate is on enb, so that the pull-up is open with en low and draws nothing.
xp_pull kick enb vdd vdd sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, under 0.6 uA
xn_sense kick gn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_kick gp kick gn vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* POWER-DOWN
xn_enb enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum
xp_enb enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS, threshold near mid-supply
* gp to vdd and gn to vss turn the core and every mirror off, and the kick gate is held low.
* Long devices keep their leakage off the running core at 105 C.
xp_off gp en vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 16u/2u mirrors need no more
xn_off gn enb vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gn is a diode node, no more needed
xn_hold kick enb vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; beats the open pull-up's leakage
* The wide NMOS of the core and the ith output leaked 2.7 and 0.8 uA at ff_hot with the full
* supply across them. A switch in series with each stacks the two off devices.
xn_deg_switch gp en gpdeg vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 10 mV at 33 uA
xn_th_switch ith en thdrain vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as the core switch
* Outputs to the rails, so that every receiving mirror sits at zero gate drive
xn_off_buf ibuf enb vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, leaks nA into ibuf while running
xn_off_vga ivga enb vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, leaks nA into ivga while running
xp_off_th ith en vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, leaks nA into ith while running

.ends bloss_bias
