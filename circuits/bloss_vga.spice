.subckt bloss_vga vdd vss en inp inn outp outn g2 g1 g0 ib

* BIAS
* NMOS unit 14u/2u at 20 uA, PMOS unit two 10u/1u fingers at 20 uA
xbias ib ib vss vss sg13_lv_nmos w=14u l=2u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; input diode, unit
xbias_fold vbp ib foldfoot vss sg13_lv_nmos w=14u l=2u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit
xfold_ref vbp_x vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; folding source unit
xfold_ref_cas vbp vbc vbp_x vdd sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; cascode density, sets unit drain voltage
xbias_cas vbc ib casfoot vss sg13_lv_nmos w=14u l=2u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit
xcas_ref vbq vbq vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; unit
* The folding source's drop is an NMOS diode, which falls with temperature, over a short rppd,
* whose drop rises with the bias current. The source keeps 80 to 160 mV over saturation at every
* corner, where a long rppd alone kept 45 mV at ss_cold and 188 mV at ff_hot.
xcas_shift vbq vbq casx vss sg13_lv_nmos w=42u l=2u ng=3 as=10.08p ad=10.08p ps=57.44u pd=57.44u ; three units wide
xcas_drop casx vbc vss rppd w=1u l=5u b=0
xbias_low vbpl ib lowfoot vss sg13_lv_nmos w=14u l=2u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit
xlow_ref vbpl vbpl vdd vdd sg13_lv_pmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.72u pd=249.12u ; low density for sources near vdd
xsink_ref sinkx vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; folding source unit
xsink_ref_cas sinkg vbc sinkx vdd sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsink_dio sinkg sinkg vss vss sg13_lv_nmos w=42u l=2u ng=3 as=10.08p ad=10.08p ps=57.44u pd=57.44u ; a third of the unit density
* Power-down
* With the bias off an NMOS unit still leaks about 0.45 uA at ff_hot with vdd across it, and the
* PMOS sources would copy that 62 times. The three references get foot switches, wide enough to
* drop about 1 mV at 20 uA, and the PMOS gate lines are pulled to vdd while en is low. The NMOS
* leaks about 25 nA/um at ff_hot with its gate at vss, the PMOS about 0.3 nA/um.
xfoot_fold foldfoot enh vss vss sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xfoot_cas casfoot enh vss vss sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xfoot_low lowfoot enh vss vss sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xoff_vbp vbp enh vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_vbpl vbpl enh vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_vbq vbq enh vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_vbc vbc enh vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacks the output cascodes on the folding sources

* INPUT PAIR
* Drains cross so that outp follows inp. The pair runs at 1.5 times the first cut's current and
* the load is 10 % shorter, which lifts the top-code gain at the 27.6 MHz L2C IF by 2.2 to 2.5 dB.
xpair_p drainn inp srcp vss sg13_lv_nmos w=180u l=0.13u ng=12 as=38.7p ad=34.2p ps=215.16u pd=184.56u ; gm/Id about 16, 1 mA
xpair_n drainp inn srcn vss sg13_lv_nmos w=180u l=0.13u ng=12 as=38.7p ad=34.2p ps=215.16u pd=184.56u ; gm/Id about 16, 1 mA
xtail_p srcp ib vss vss sg13_lv_nmos w=714u l=2u ng=51 as=137.76p ad=137.76p ps=747.68u pd=747.68u ; 51 units
xtail_n srcn ib vss vss sg13_lv_nmos w=714u l=2u ng=51 as=137.76p ad=137.76p ps=747.68u pd=747.68u ; 51 units
* NMOS cascodes hide the short pair's output conductance from the fold node.
xcasn_p foldp vtrack drainp vss sg13_lv_nmos w=500u l=0.5u ng=25 as=98p ad=98p ps=529.8u pd=529.8u ; weak inversion
xcasn_n foldn vtrack drainn vss sg13_lv_nmos w=500u l=0.5u ng=25 as=98p ad=98p ps=529.8u pd=529.8u ; weak inversion

* FOLD AND OUTPUT
* The CMFB's loop gain is only about 3, so at ss_hot the fold current rather than the reference sets
* the output level. 55 units put the output midway between the sink's and the cascode's floors there.
xfold_p foldp vbp vdd vdd sg13_lv_pmos w=1100u l=1u ng=110 as=212p ad=209p ps=1162.4u pd=1141.8u ; 55 units
xfold_n foldn vbp vdd vdd sg13_lv_pmos w=1100u l=1u ng=110 as=212p ad=209p ps=1162.4u pd=1141.8u ; 55 units
* Seven units a side carry the servo's injection tail, and the noise bench counts them as the servo's.
xfold_servo_p foldp vbp vdd vdd sg13_lv_pmos w=140u l=1u ng=14 as=29.6p ad=26.6p ps=165.92u pd=145.32u
xfold_servo_n foldn vbp vdd vdd sg13_lv_pmos w=140u l=1u ng=14 as=29.6p ad=26.6p ps=165.92u pd=145.32u
xcasp_p outp vbc foldp vdd sg13_lv_pmos w=100u l=0.3u ng=10 as=22p ad=19p ps=124.4u pd=103.8u ; weak inversion
xcasp_n outn vbc foldn vdd sg13_lv_pmos w=100u l=0.3u ng=10 as=22p ad=19p ps=124.4u pd=103.8u ; weak inversion
* Sinks raise the cascode current, and so its gm, above what the load alone takes. They have their
* own diode at a third of the unit density, because at the unit density they needed 0.2 V at ss_hot.
* The folding sources gave up the same 80 uA as the sinks, so that the common-mode pair keeps its share.
xsink_p outp sinkg vss vss sg13_lv_nmos w=126u l=2u ng=9 as=26.04p ad=26.04p ps=143.72u pd=143.72u ; 3 units
xsink_n outn sinkg vss vss sg13_lv_nmos w=126u l=2u ng=9 as=26.04p ad=26.04p ps=143.72u pd=143.72u ; 3 units
xload_p outp vss vss rppd w=2u l=34u b=0 ; gm R_L ratio
xload_n outn vss vss rppd w=2u l=34u b=0 ; gm R_L ratio

* DEGENERATION
* Split triode devices meet at tap. All share L = 0.5u, and the switched ones use 2u fingers like the replica.
* The switched devices grew with the pair's current, so that gm R_deg / 2 stays near 0.15 at the top code.
xdeg_base_p srcp vtrack tap vss sg13_lv_nmos w=2.3u l=0.5u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; code 0
xdeg_base_n srcn vtrack tap vss sg13_lv_nmos w=2.3u l=0.5u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; code 0
xdeg0_p srcp gate0 tap vss sg13_lv_nmos w=112u l=0.5u ng=56 as=21.88p ad=21.28p ps=137.88u pd=133.28u ; 1x, 56 fingers
xdeg0_n srcn gate0 tap vss sg13_lv_nmos w=112u l=0.5u ng=56 as=21.88p ad=21.28p ps=137.88u pd=133.28u ; 1x, 56 fingers
xdeg1_p srcp gate1 tap vss sg13_lv_nmos w=224u l=0.5u ng=112 as=43.16p ad=42.56p ps=271.16u pd=266.56u ; 2x, 112 fingers
xdeg1_n srcn gate1 tap vss sg13_lv_nmos w=224u l=0.5u ng=112 as=43.16p ad=42.56p ps=271.16u pd=266.56u ; 2x, 112 fingers
xdeg2_p srcp gate2 tap vss sg13_lv_nmos w=448u l=0.5u ng=224 as=85.72p ad=85.12p ps=537.72u pd=533.12u ; 4x, 224 fingers
xdeg2_n srcn gate2 tap vss sg13_lv_nmos w=448u l=0.5u ng=224 as=85.72p ad=85.12p ps=537.72u pd=533.12u ; 4x, 224 fingers

* TRACKING LEVEL
* The replica sits on tap, and its current is taken out of tap again by a matched sink.
xreplica vtrack vtrack tap vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one triode finger
xreplica_src vtrack vbpl vdd vdd sg13_lv_pmos w=360u l=1u ng=36 as=71.4p ad=68.4p ps=394.28u pd=373.68u ; 30 uA
xreplica_sink tap ib vss vss sg13_lv_nmos w=21u l=2u ng=1 as=7.14p ad=7.14p ps=42.68u pd=42.68u ; 30 uA

* CODE DRIVERS
* Minimum size, static. The second inverter of each pair runs from vtrack.
xinv0_p code0 g0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv0_n code0 g0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv0_p gate0 code0 vtrack vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv0_n gate0 code0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv1_p code1 g1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv1_n code1 g1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv1_p gate1 code1 vtrack vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv1_n gate1 code1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv2_p code2 g2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv2_n code2 g2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv2_p gate2 code2 vtrack vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv2_n gate2 code2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COMMON-MODE FEEDBACK
xavg_p outp avg vss rppd w=0.5u l=150u b=0 ; 78k, part of R_L
xavg_n outn avg vss rppd w=0.5u l=150u b=0 ; 78k, part of R_L
* Both levels are lifted by matched PMOS followers into the range of the NMOS pair.
xshift_src sense vbpl vdd vdd sg13_lv_pmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.72u pd=249.12u ; 20 uA
xshift vss avg sense sense sg13_lv_pmos w=80u l=0.3u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; own well
* The reference divides vdd, because a bias current through rppd rose to 0.69 V at ff_hot and starved the PMOS cascodes.
xref_top vdd ref vss rppd w=0.5u l=112.5u b=0 ; ref at 0.375 vdd
xref ref reffoot vss rppd w=0.5u l=67.5u b=0 ; 13 uA at tt
xref_foot reffoot enh vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; opens the divider while en is low
xrefshift_src refshift vbpl vdd vdd sg13_lv_pmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.72u pd=249.12u ; 20 uA
xrefshift vss ref refshift refshift sg13_lv_pmos w=80u l=0.3u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; own well
* With the divider open, ref and refshift rise to vdd and would turn the CMFB reference device on.
xrefshift_off refshift enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcmfb_p foldp sense cmtail vss sg13_lv_nmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; pulls from the fold node
xcmfb_n foldn sense cmtail vss sg13_lv_nmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; pulls from the fold node
xcmfb_ref cmhead refshift cmtail vss sg13_lv_nmos w=64u l=0.3u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u ; both halves
* A header opens the reference device's drain while en is low, because this short NMOS alone
* leaked 1.5 uA at ff_hot with its gate at vss.
xcmfb_head cmhead enb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xcmfb_tail cmtail ib vss vss sg13_lv_nmos w=168u l=2u ng=12 as=36.12p ad=31.92p ps=201.16u pd=172.56u ; 12 units

* OFFSET SERVO
* The loop gain is T = A_f gm_int (g_inj R_eff) / (s C_int), with the follower gain A_f = 0.98,
* gm_int = 0.95 uS, g_inj R_eff = 3.3 (the output's differential change for a change of vint,
* fold-node loss included) and C_int = 5.05 pF at tt: 96 kHz unity gain. It enters after the
* input pair, so it does not move with the code. When R_L or the fold current changes, rescale
* C_int or the integrator tail to keep the corner.

* Sense followers
xservo_src_p servop vbpl vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 1.67 uA
xservo_src_n servon vbpl vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 1.67 uA
xservo_follow_p vss outp servop servop sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 5 fF on the output
xservo_follow_n vss outn servon servon sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 5 fF on the output

* Integrator
* The pair is long and strongly inverted, so that its sources sit low enough for vint to swing
* down to about 0.63 V at ss_hot. The output side's device drives vint, so vint rises when outp > outn.
xservo_pair_p mirror servop itail vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; gm_int 0.95 uS at 0.12 uA
xservo_pair_n integ servon itail vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xservo_tail itail ib vss vss sg13_lv_nmos w=1u l=12u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.24 uA, 1/84 of the unit
xservo_diode mirror mirror vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; weak inversion, vint up to vdd - 0.1 V
xservo_mirror integ mirror vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Acquisition
* A wider pair with a tail of half a unit runs beside the integrator while acq is high, so that
* vint slews at about 2 V/us from a rail after en rises. Outside acquisition its gates are held
* at vss and its sources at vdd, so that both devices are off by about a volt. A switch in the
* tail alone left the sources floating, and the idle pair and its mirror then fed about 30 nA into
* the integrator, a 30 mV output offset at the servo's low end. Gates at vss alone still leaked
* 25 nA at ff_hot and took 2.3 dB of the servo's gain at 1 Hz.
xacq_gate_pn acq_gp acq servop vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xacq_gate_pp acq_gp acqb servop vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xacq_gate_pd acq_gp acqb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xacq_gate_nn acq_gn acq servon vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xacq_gate_np acq_gn acqb servon vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xacq_gate_nd acq_gn acqb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xacq_pair_p acq_mirror acq_gp acq_src vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xacq_pair_n integ acq_gn acq_src vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xacq_src_off acq_src acq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xacq_switch acq_src acq acq_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xacq_tail acq_tail ib vss vss sg13_lv_nmos w=7u l=2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u ; half a unit, 10 uA
xacq_diode acq_mirror acq_mirror vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xacq_mirror integ acq_mirror vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* Hold
* The transmission gate opens the integrator from C_int while en is low.
xhold_n integ enh vint vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold_p integ enb vint vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xservo_cap vint vss cap_cmim w=58u l=58u ; C_int, 5.05 pF

* Injection
* The reference sits at 0.73 vdd, in the middle of vint's range at 1.08 V. Its 4 pF keeps the
* divider's noise off the injection pair at the IF.
xservo_ref_top vdd servoref vss rppd w=0.5u l=104u b=0
xservo_ref_bottom servoref servofoot vss rppd w=0.5u l=281u b=0
xservo_ref_foot servofoot enh vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; opens the divider while en is low
xservo_ref_cap servoref vss cap_cmim w=52u l=52u ; 4 pF
* The rppd degeneration takes g_inj from 1.8 to about 1.2 mS and widens the linear range. With
* 490 Ohm the clocked l1 bench gave a range of about -16 to +19 mV at the VGA input at ss_hot,
* where vint reaches the ends of its swing.
xservo_inj_p foldp vint injp vss sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; L = 1u for the fold node's resistance
xservo_inj_n foldn servoref injn vss sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xservo_deg_p injp injtail vss rppd w=2u l=2.5u b=0 ; about 350 Ohm
xservo_deg_n injn injtail vss rppd w=2u l=2.5u b=0
* Each folding source carries half of this tail more. The tail runs at the sinks' third of the unit
* density, and the degeneration is 350 Ohm, because with 490 Ohm and a tail at the unit density the
* tail left saturation at ss_hot when the pair steered toward servoref (+14 mV at the VGA input).
xservo_inj_tail injtail sinkg vss vss sg13_lv_nmos w=630u l=2u ng=45 as=120.75p ad=120.75p ps=661.25u pd=661.25u ; 15 units of current

* ENABLE AND ACQUISITION TIMER
* acq is high while en is high and the delayed en is still low, about 1.5 us after en rises,
* at power-on too, because en rises with the supply there.
xen_inv_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_inv_n enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_buf_p enh enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xen_buf_n enh enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtimer_res enh endly vss rppd w=0.5u l=1055u b=0
xtimer_cap endly vss cap_cmim w=52u l=52u ; 4 pF
xtimer_inv_p endlyb endly vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtimer_inv_n endlyb endly vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xacq_nand_pa acqb enh vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xacq_nand_pb acqb endlyb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xacq_nand_na acqb enh acq_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xacq_nand_nb acq_stack endlyb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xacq_inv_p acq acqb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xacq_inv_n acq acqb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CODE-STEP RETRIGGER
* A change of any code bit pulls the delayed en low for about 4 ns, so that the servo acquires
* again for 1.5 us. A step from code 0 to 7 with 14 mV at the input moves vint by about 0.2 V,
* which the integrator alone took 7 us to follow. Each bit is compared with a copy delayed by
* an rppd and MIM. The comparison is a transmission-gate XOR, because a static XOR left nodes
* between two off devices, and the cmfb bench's operating point then failed at ss_cold.
xlate0_res code0 late0_rc vss rppd w=0.5u l=100u b=0
xlate0_cap late0_rc vss cap_cmim w=8u l=8u
xlate0_inv_p late0 late0_rc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlate0_inv_n late0 late0_rc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlate0_buf_p late0b late0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlate0_buf_n late0b late0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstep0_high_n step0 g0 late0b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstep0_high_p step0 code0 late0b vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstep0_low_n step0 code0 late0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstep0_low_p step0 g0 late0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstep0_kick endly step0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlate1_res code1 late1_rc vss rppd w=0.5u l=100u b=0
xlate1_cap late1_rc vss cap_cmim w=8u l=8u
xlate1_inv_p late1 late1_rc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlate1_inv_n late1 late1_rc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlate1_buf_p late1b late1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlate1_buf_n late1b late1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstep1_high_n step1 g1 late1b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstep1_high_p step1 code1 late1b vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstep1_low_n step1 code1 late1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstep1_low_p step1 g1 late1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstep1_kick endly step1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlate2_res code2 late2_rc vss rppd w=0.5u l=100u b=0
xlate2_cap late2_rc vss cap_cmim w=8u l=8u
xlate2_inv_p late2 late2_rc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlate2_inv_n late2 late2_rc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlate2_buf_p late2b late2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlate2_buf_n late2b late2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstep2_high_n step2 g2 late2b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstep2_high_p step2 code2 late2b vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstep2_low_n step2 code2 late2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstep2_low_p step2 g2 late2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstep2_kick endly step2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends bloss_vga
