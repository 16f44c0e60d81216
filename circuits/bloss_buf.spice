.subckt bloss_buf vdd vss inp inn outp outn ib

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
xmirror pgate nbias vss vss sg13_lv_nmos w=4.5u l=0.25u ng=3 as=1.08p ad=1.08p ps=7.44u pd=7.44u ; 30 uA
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=48u l=0.4u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u ; low overdrive
xpsource vcm pgate vdd vdd sg13_lv_pmos w=48u l=0.4u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u ; headroom at ss_cold
xreplica vcm vcm level vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; one follower finger

* The level is a weak-inversion gate voltage plus a small drop on rppd. The first
* falls with temperature and the second rises with the bias current.
xleveldiode level level levelbase vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; weak inversion
xrlevel levelbase vss vss rppd w=1u l=2u b=0 ; about 0.6 kOhm
xcvcm vcm vss cap_cmim w=30u l=30u ; 1.35 pF

* INPUT BIAS
xrinp vcm inp vss rppd w=1u l=24u b=0 ; over 5 kOhm at bcs
xrinn vcm inn vss rppd w=1u l=24u b=0 ; over 5 kOhm at bcs
.ends
