.subckt bloss_bias vdd vss en ibuf ith ivga

* CORE
* PMOS mirror, long for output resistance
xp_dio gp gp vdd vdd sg13_lv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xp_mir gn gp vdd vdd sg13_lv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* NMOS pair, K = 4 so that gm of xn_dio is 1/R
xn_dio gn gn vss vss sg13_lv_nmos w=20u l=1u ng=2 as=5.2p ad=3.8p ps=30.4u pd=20.76u ; 1 uA a square, the VGA pair's density
xn_deg gp gn src vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; four diodes
xr_deg src vss vss rppd w=1u l=12u b=0 ; 3.3 kOhm, 21 uA at tt

* OUTPUTS
* copies of the core devices
xp_buf ibuf gp vdd vdd sg13_lv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xp_vga ivga gp vdd vdd sg13_lv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xn_th ith gn vss vss sg13_lv_nmos w=20u l=1u ng=2 as=5.2p ad=3.8p ps=30.4u pd=20.76u

* START-UP
* The pull-up holds the kick device on until gn rises, then the sense device shorts it off.
xp_pull kick vss vdd vdd sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, under 0.6 uA
xn_sense kick gn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_kick gp kick gn vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bloss_bias
