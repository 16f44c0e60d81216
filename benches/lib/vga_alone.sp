* BIAS AND VGA ALONE
* Unclocked, the VGA's inputs held as rank 2 holds them (1 pF behind 1 kOhm) and its outputs
* loaded with 0.5 pF. The deck drives enin and codein, which reach en and the code pins through
* kit inverters and the pins' 1 kOhm.
vdd vdd 0 {vdd}
xbias vdd 0 en ibuf ith ivga bloss_bias
xbuf_load ibuf ibuf 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xth_load ith ith vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xvga vdd 0 en inp inn outp outn g2 g1 g0 ivga bloss_vga
cl_p outp 0 0.5p
cl_n outn 0 0.5p

* INPUTS
vin in 0 0.8
rin_p in inp 1k
rin_n in inn 1k
cin_p inp 0 1p
cin_n inn 0 1p

* PIN DRIVERS
xen_drive_p enmid enin vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xen_drive_n enmid enin 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_out_p ens enmid vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xen_out_n ens enmid 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
ren ens en 1k
xcode_drive_p codemid codein vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcode_drive_n codemid codein 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcode_out_p codes codemid vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcode_out_n codes codemid 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
rg2 codes g2 1k
rg1 codes g1 1k
rg0 codes g0 1k
