.subckt bloss_th vdd vss inp inn outp outn p1 p1b p2 p2b ib

* RANK-2 BIAS
xdiode ib ib vdd vdd sg13_lv_pmos w=18u l=0.3u ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u ; three source unit fingers
xfilter ib pbias vss rppd w=0.5u l=38u b=0 ; about 20 kOhm
xcfilter pbias vdd cap_cmim w=30u l=30u ; 1.35 pF, pole near 2.4 MHz with the source gates

* RANK 1, POSITIVE SIDE
xswitchp c1p gp inp vss sg13_lv_nmos w=55u l=0.13u ng=11 as=11.2p ad=11.2p ps=64.48u pd=64.48u ; 15 Ohm at tt
* 0.75 pF as four units of the common-centroid C1 array
xc1p1 c1p vss cap_cmim w=11.15u l=11.15u
xc1p2 c1p vss cap_cmim w=11.15u l=11.15u
xc1p3 c1p vss cap_cmim w=11.15u l=11.15u
xc1p4 c1p vss cap_cmim w=11.15u l=11.15u

* BOOTSTRAP, POSITIVE SIDE
xcboostp boostp bottomp cap_cmim w=25.8u l=25.8u ; 1 pF, about 8x gate load
xchargep boostp gp vdd boostp sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; recharge in hold
xpassp gp passgatep boostp boostp sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; follows input at RF
xliftp bottomp gp inp vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; bottom plate to input
xresetp bottomp p1b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; recharge in hold
xpassoffp passgatep p1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; turns pass off early
xpassonp passgatep p1 inp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small, input side

* The gate pull-down sets the sampling edge. The cascode holds its gate at vdd so
* that neither device sees the boosted gate across gate and drain.
xcascodep gp vdd pulldownp vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 40 ps gate fall
xoffp pulldownp p1b vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 40 ps gate fall

* Dummies on the complementary phase cancel the charge that the pull-down and the
* pass-gate pull-up dump at the start of track. Without them the gate undershot
* vss by 70 mV and the pass gate overshot vdd by 40 mV at ff.
xdummyp pulldownp p1 pulldownp vss sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xdummypassp passgatep p1b passgatep vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* RANK 2, POSITIVE SIDE
* The rank-2 switches need only p2b, so p2 has no load inside this block. The
* followers are 0.3 um long. A longer channel lowers the threshold by only about 10 mV
* and triples the gate load on C1.
xfollowerp vss c1p levelp levelp sg13_lv_pmos w=100u l=0.3u ng=10 as=22p ad=19p ps=124.4u pd=103.8u ; 0.5 V source-gate
xsourcep levelp pbias vdd vdd sg13_lv_pmos w=270u l=0.3u ng=45 as=52.2p ad=52.2p ps=293.4u pd=293.4u ; 0.3 mA, 15x
xswitch2p outp p2b levelp vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; settles C2 within p2
* 2 pF as four units of the common-centroid C2 array. A unit's side must be a
* whole 10 nm for the generator to centre it on the grid, hence 16.32 by 20.32 um.
xc2p1 outp vss cap_cmim w=16.32u l=20.32u
xc2p2 outp vss cap_cmim w=16.32u l=20.32u
xc2p3 outp vss cap_cmim w=16.32u l=20.32u
xc2p4 outp vss cap_cmim w=16.32u l=20.32u

* RANK 1, NEGATIVE SIDE
xswitchn c1n gn inn vss sg13_lv_nmos w=55u l=0.13u ng=11 as=11.2p ad=11.2p ps=64.48u pd=64.48u ; 15 Ohm at tt
* 0.75 pF as four units of the common-centroid C1 array
xc1n1 c1n vss cap_cmim w=11.15u l=11.15u
xc1n2 c1n vss cap_cmim w=11.15u l=11.15u
xc1n3 c1n vss cap_cmim w=11.15u l=11.15u
xc1n4 c1n vss cap_cmim w=11.15u l=11.15u

* BOOTSTRAP, NEGATIVE SIDE
xcboostn boostn bottomn cap_cmim w=25.8u l=25.8u ; 1 pF, about 8x gate load
xchargen boostn gn vdd boostn sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; recharge in hold
xpassn gn passgaten boostn boostn sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; follows input at RF
xliftn bottomn gn inn vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; bottom plate to input
xresetn bottomn p1b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; recharge in hold
xpassoffn passgaten p1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; turns pass off early
xpassonn passgaten p1 inn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small, input side
xcascoden gn vdd pulldownn vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 40 ps gate fall
xoffn pulldownn p1b vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 40 ps gate fall
xdummyn pulldownn p1 pulldownn vss sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xdummypassn passgaten p1b passgaten vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* RANK 2, NEGATIVE SIDE
xfollowern vss c1n leveln leveln sg13_lv_pmos w=100u l=0.3u ng=10 as=22p ad=19p ps=124.4u pd=103.8u ; 0.5 V source-gate
xsourcen leveln pbias vdd vdd sg13_lv_pmos w=270u l=0.3u ng=45 as=52.2p ad=52.2p ps=293.4u pd=293.4u ; 0.3 mA, 15x
xswitch2n outn p2b leveln vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; settles C2 within p2
* 2 pF as four units of the C2 array
xc2n1 outn vss cap_cmim w=16.32u l=20.32u
xc2n2 outn vss cap_cmim w=16.32u l=20.32u
xc2n3 outn vss cap_cmim w=16.32u l=20.32u
xc2n4 outn vss cap_cmim w=16.32u l=20.32u
.ends
