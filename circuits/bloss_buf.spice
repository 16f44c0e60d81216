.subckt bloss_buf vdd vss en inp inn outp outn ib

* BIAS MIRROR
xdiode ib ib vss vss sg13_lv_nmos w=3u l=0.25u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; two sink unit fingers
xfilter ib nbias vss rppd w=0.5u l=38u b=0 ; about 20 kOhm
xcfilter nbias vss cap_cmim w=40u l=40u ; 2.4 pF, pole near 1.7 MHz with the sink gates

* FOLLOWERS
xfollowp vdd inp outp vss sg13_lv_nmos w=600u l=0.13u ng=120 as=115.5p ad=114p ps=656.2u pd=645.6u ; 1/(gm+gmb) near 19 Ohm
xfollown vdd inn outn vss sg13_lv_nmos w=600u l=0.13u ng=120 as=115.5p ad=114p ps=656.2u pd=645.6u ; 1/(gm+gmb) near 19 Ohm

* Keep the sinks at 0.25 um. At 0.5 um their drain overlap and junction load on the
* outputs came to about 0.55 pF and pulled the track pole under 4 GHz.
xsinkp outp nbias vss vss sg13_lv_nmos w=486u l=0.25u ng=324 as=92.79p ad=92.34p ps=612.7u pd=609.1u ; 3 mA, 0.09 V overdrive
xsinkn outn nbias vss vss sg13_lv_nmos w=486u l=0.25u ng=324 as=92.79p ad=92.34p ps=612.7u pd=609.1u ; 3 mA, 0.09 V overdrive

* REPLICA
* The loop through vcm holds a copy of one follower side at the level below. The copy
* has its drain at vdd and sink fingers under it, like the followers, so it stays 55 mV
* above bp at any vdd.
xreplica vdd vcm copy vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; four follower fingers at 3.4x lower density, 55 mV above bp
xcopysink copy nbias vss vss sg13_lv_nmos w=4.5u l=0.25u ng=3 as=1.08p ad=1.08p ps=7.44u pd=7.44u ; three sink fingers

* LEVEL
xsense vcm copy levelbase vss sg13_lv_nmos w=120u l=4u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u ; moderate inversion, long for less process spread
xrlevel levelbase vss vss rppd w=1u l=10u b=0 ; about 2.6 kOhm, its drop rises with temperature as the gate voltage falls
xcvcm vcm vss cap_cmim w=30u l=30u ; 1.35 pF, dominant pole of the loop

* SENSE CURRENT
* Leave the mirror drain at pgate without a cascode. Its current then rises at ff, where
* the PMOS gate voltage is smaller, and offsets part of the process spread of the rank-2
* follower. A cascode here widened that spread at 105 C by about 12 mV.
xmirror pgate nbias vss vss sg13_lv_nmos w=4.5u l=0.25u ng=3 as=1.08p ad=1.08p ps=7.44u pd=7.44u ; about 39 uA at tt
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=48u l=0.4u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u ; low overdrive
xpsource vcm pgate vdd vdd sg13_lv_pmos w=48u l=0.4u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u ; headroom at ss_cold

* POWER-DOWN
* With the bias off the level loop has no current, so vcm and the follower gates are pulled to vss.
xn_enb enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum
xp_enb enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS, threshold near mid-supply
xn_off vcm enb vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, low leakage on vcm while running

* WAKE-UP
* Waking, the loop must charge the source's coupling capacitors (40 pF in the benches) through
* the input resistors, and 39 uA took vcm there at about 1 V/us, with the inputs 0.35 us behind.
* For about 0.45 us after en rises, timed by an rppd and MIM delay, the source current is four times its own.
* The input resistors are bypassed for about 1.1 us, by a second delay, so that the loop settles
* with the inputs on vcm and they part at the same level. Every switch is open in operation.
xn_enbuf enbuf enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum
xp_enbuf enbuf enb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives only the delays and the window gates
xr_wake enbuf late vss rppd w=0.5u l=480u b=0 ; about 270 kOhm
xc_wake late vss cap_cmim w=40u l=40u ; 2.4 pF, 0.64 us
xn_lateb lateb late vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, its slow input crosses once
xp_lateb lateb late vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS
xn_windowb_a windowb enbuf windowx vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND of en and the delay not yet arrived
xn_windowb_b windowx lateb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair at twice the minimum
xp_windowb_a windowb enbuf vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static loads only
xp_windowb_b windowb lateb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* second source
xboost boostd pgate vdd vdd sg13_lv_pmos w=144u l=0.4u ng=24 as=29.16p ad=27.36p ps=165.72u pd=153.12u ; three copies of xpsource
xboost_switch vcm windowb boostd vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u ; under 10 mV at 117 uA, about 30 fF on vcm
* bypass window
xr_bypass enbuf latebp vss rppd w=0.5u l=1200u b=0 ; about 670 kOhm
xc_bypass latebp vss cap_cmim w=40u l=40u ; 2.4 pF, 1.6 us
xn_latebpb latebpb latebp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, its slow input crosses once
xp_latebpb latebpb latebp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS
xn_bypassb_a bypassb enbuf bypassx vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND of en and the second delay not yet arrived
xn_bypassb_b bypassx latebpb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_bypassb_a bypassb enbuf vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_bypassb_b bypassb latebpb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_bypass bypass bypassb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the bypass NMOS gates only
xp_bypass bypass bypassb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* resistor bypass, a few fF on each input when open
xn_bypassp inp bypass vcm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; passes the low levels early in the window
xp_bypassp inp bypassb vcm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; passes vcm near its level
xn_bypassn inn bypass vcm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_bypassn inn bypassb vcm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUT BIAS
xrinp vcm inp vss rppd w=1u l=24u b=0 ; over 5 kOhm at bcs
xrinn vcm inn vss rppd w=1u l=24u b=0 ; over 5 kOhm at bcs
.ends
