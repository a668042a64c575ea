.subckt integrator1 VDDA VSS vbe_l vbe_r vcm ibias ph1a ph1a_b phci phci_b pa_r pa_l pb_r pb_l pc_l pc_g pv_vb pv_g out fb az

* bias
xmb0 ibias ibias VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ diode on the 2 uA pin, unit of the pmos mirrors
xmb1 vbnc ibias VDDA VDDA sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ quarter unit, 0.5 uA
xmb2 vbnc vbnc VSS VSS sg13_hv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak diode puts the fold nodes near 0.45 V
xmb3 vbpc vbnc VSS VSS sg13_hv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copy of xmb2, 0.5 uA
xmb4 vbpc vbpc VDDA VDDA sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak diode leaves 0.4 V across the top sources

* input pair and tail
xmt tail ibias VDDA VDDA sg13_hv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u $ six units, 12 uA
xm1 fold_l vcm tail VDDA sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ weak inversion, gm near 90 uS at 6 uA
xm2 fold_r sum tail VDDA sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ weak inversion, gm near 90 uS at 6 uA

* folded cascode
* the sinks mirror the left branch, so the fold nodes see an nmos pole only
xm5 fold_l mirror VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 8 uA, long for output resistance
xm6 fold_r mirror VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 8 uA, long for output resistance
xm7 mirror vbnc fold_l VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA, short for a fast fold node
xm8 out vbnc fold_r VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA, short for a fast fold node
xm9 mirror vbpc top_l VDDA sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA
xm10 out vbpc top_r VDDA sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA
xm11 top_l ibias VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit, 2 uA
xm12 top_r ibias VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit, 2 uA

* auto-zero switch and dummies
xmaz_n sum ph1a az VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ narrow for little channel charge
xmaz_p sum ph1a_b az VDDA sg13_hv_pmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ twice the nmos, so the channel charges cancel near vcm
xmaz_nd sum ph1a_b sum VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half-size dummy
xmaz_pd sum ph1a sum VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half-size dummy

* ci1 switch and dummies
xmci_n plate phci fb VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as the auto-zero switch
xmci_p plate phci_b fb VDDA sg13_hv_pmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as the auto-zero switch
xmci_nd plate phci_b plate VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half-size dummy
xmci_pd plate phci plate VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half-size dummy

* bottom-plate switches
xmsa_r bot_a pa_r vbe_r VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ settles 400 fF in about 2 ns
xmsa_l bot_a pa_l vbe_l VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ settles 400 fF in about 2 ns
xmsb_r bot_b pb_r vbe_r VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ settles 400 fF in about 2 ns
xmsb_l bot_b pb_l vbe_l VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ settles 400 fF in about 2 ns
xmsc_l bot_c pc_l vbe_l VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 50 fF only
xmsc_g bot_c pc_g VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 50 fF only
xmsv_v bot_v pv_vb VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 5 fF only, pmos to reach VDDA
xmsv_g bot_v pv_g VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 5 fF only

* unit capacitors, one instance each for their own mismatch
* bank a
xca0 sum bot_a cap_cmim w=1.775u l=1.775u $ 5.0 fF at tt, sidewall included
xca1 sum bot_a cap_cmim w=1.775u l=1.775u
xca2 sum bot_a cap_cmim w=1.775u l=1.775u
xca3 sum bot_a cap_cmim w=1.775u l=1.775u
xca4 sum bot_a cap_cmim w=1.775u l=1.775u
xca5 sum bot_a cap_cmim w=1.775u l=1.775u
xca6 sum bot_a cap_cmim w=1.775u l=1.775u
xca7 sum bot_a cap_cmim w=1.775u l=1.775u
xca8 sum bot_a cap_cmim w=1.775u l=1.775u
xca9 sum bot_a cap_cmim w=1.775u l=1.775u
xca10 sum bot_a cap_cmim w=1.775u l=1.775u
xca11 sum bot_a cap_cmim w=1.775u l=1.775u
xca12 sum bot_a cap_cmim w=1.775u l=1.775u
xca13 sum bot_a cap_cmim w=1.775u l=1.775u
xca14 sum bot_a cap_cmim w=1.775u l=1.775u
xca15 sum bot_a cap_cmim w=1.775u l=1.775u
xca16 sum bot_a cap_cmim w=1.775u l=1.775u
xca17 sum bot_a cap_cmim w=1.775u l=1.775u
xca18 sum bot_a cap_cmim w=1.775u l=1.775u
xca19 sum bot_a cap_cmim w=1.775u l=1.775u
xca20 sum bot_a cap_cmim w=1.775u l=1.775u
xca21 sum bot_a cap_cmim w=1.775u l=1.775u
xca22 sum bot_a cap_cmim w=1.775u l=1.775u
xca23 sum bot_a cap_cmim w=1.775u l=1.775u
xca24 sum bot_a cap_cmim w=1.775u l=1.775u
xca25 sum bot_a cap_cmim w=1.775u l=1.775u
xca26 sum bot_a cap_cmim w=1.775u l=1.775u
xca27 sum bot_a cap_cmim w=1.775u l=1.775u
xca28 sum bot_a cap_cmim w=1.775u l=1.775u
xca29 sum bot_a cap_cmim w=1.775u l=1.775u
xca30 sum bot_a cap_cmim w=1.775u l=1.775u
xca31 sum bot_a cap_cmim w=1.775u l=1.775u
xca32 sum bot_a cap_cmim w=1.775u l=1.775u
xca33 sum bot_a cap_cmim w=1.775u l=1.775u
xca34 sum bot_a cap_cmim w=1.775u l=1.775u
xca35 sum bot_a cap_cmim w=1.775u l=1.775u
xca36 sum bot_a cap_cmim w=1.775u l=1.775u
xca37 sum bot_a cap_cmim w=1.775u l=1.775u
xca38 sum bot_a cap_cmim w=1.775u l=1.775u
xca39 sum bot_a cap_cmim w=1.775u l=1.775u
xca40 sum bot_a cap_cmim w=1.775u l=1.775u
xca41 sum bot_a cap_cmim w=1.775u l=1.775u
xca42 sum bot_a cap_cmim w=1.775u l=1.775u
xca43 sum bot_a cap_cmim w=1.775u l=1.775u
xca44 sum bot_a cap_cmim w=1.775u l=1.775u
xca45 sum bot_a cap_cmim w=1.775u l=1.775u
xca46 sum bot_a cap_cmim w=1.775u l=1.775u
xca47 sum bot_a cap_cmim w=1.775u l=1.775u
xca48 sum bot_a cap_cmim w=1.775u l=1.775u
xca49 sum bot_a cap_cmim w=1.775u l=1.775u
xca50 sum bot_a cap_cmim w=1.775u l=1.775u
xca51 sum bot_a cap_cmim w=1.775u l=1.775u
xca52 sum bot_a cap_cmim w=1.775u l=1.775u
xca53 sum bot_a cap_cmim w=1.775u l=1.775u
xca54 sum bot_a cap_cmim w=1.775u l=1.775u
xca55 sum bot_a cap_cmim w=1.775u l=1.775u
xca56 sum bot_a cap_cmim w=1.775u l=1.775u
xca57 sum bot_a cap_cmim w=1.775u l=1.775u
xca58 sum bot_a cap_cmim w=1.775u l=1.775u
xca59 sum bot_a cap_cmim w=1.775u l=1.775u
xca60 sum bot_a cap_cmim w=1.775u l=1.775u
xca61 sum bot_a cap_cmim w=1.775u l=1.775u
xca62 sum bot_a cap_cmim w=1.775u l=1.775u
xca63 sum bot_a cap_cmim w=1.775u l=1.775u
xca64 sum bot_a cap_cmim w=1.775u l=1.775u
xca65 sum bot_a cap_cmim w=1.775u l=1.775u
xca66 sum bot_a cap_cmim w=1.775u l=1.775u
xca67 sum bot_a cap_cmim w=1.775u l=1.775u
xca68 sum bot_a cap_cmim w=1.775u l=1.775u
xca69 sum bot_a cap_cmim w=1.775u l=1.775u
xca70 sum bot_a cap_cmim w=1.775u l=1.775u
xca71 sum bot_a cap_cmim w=1.775u l=1.775u
xca72 sum bot_a cap_cmim w=1.775u l=1.775u
xca73 sum bot_a cap_cmim w=1.775u l=1.775u
xca74 sum bot_a cap_cmim w=1.775u l=1.775u
xca75 sum bot_a cap_cmim w=1.775u l=1.775u
xca76 sum bot_a cap_cmim w=1.775u l=1.775u
xca77 sum bot_a cap_cmim w=1.775u l=1.775u
xca78 sum bot_a cap_cmim w=1.775u l=1.775u
xca79 sum bot_a cap_cmim w=1.775u l=1.775u

* bank b
xcb0 sum bot_b cap_cmim w=1.775u l=1.775u
xcb1 sum bot_b cap_cmim w=1.775u l=1.775u
xcb2 sum bot_b cap_cmim w=1.775u l=1.775u
xcb3 sum bot_b cap_cmim w=1.775u l=1.775u
xcb4 sum bot_b cap_cmim w=1.775u l=1.775u
xcb5 sum bot_b cap_cmim w=1.775u l=1.775u
xcb6 sum bot_b cap_cmim w=1.775u l=1.775u
xcb7 sum bot_b cap_cmim w=1.775u l=1.775u
xcb8 sum bot_b cap_cmim w=1.775u l=1.775u
xcb9 sum bot_b cap_cmim w=1.775u l=1.775u
xcb10 sum bot_b cap_cmim w=1.775u l=1.775u
xcb11 sum bot_b cap_cmim w=1.775u l=1.775u
xcb12 sum bot_b cap_cmim w=1.775u l=1.775u
xcb13 sum bot_b cap_cmim w=1.775u l=1.775u
xcb14 sum bot_b cap_cmim w=1.775u l=1.775u
xcb15 sum bot_b cap_cmim w=1.775u l=1.775u
xcb16 sum bot_b cap_cmim w=1.775u l=1.775u
xcb17 sum bot_b cap_cmim w=1.775u l=1.775u
xcb18 sum bot_b cap_cmim w=1.775u l=1.775u
xcb19 sum bot_b cap_cmim w=1.775u l=1.775u
xcb20 sum bot_b cap_cmim w=1.775u l=1.775u
xcb21 sum bot_b cap_cmim w=1.775u l=1.775u
xcb22 sum bot_b cap_cmim w=1.775u l=1.775u
xcb23 sum bot_b cap_cmim w=1.775u l=1.775u
xcb24 sum bot_b cap_cmim w=1.775u l=1.775u
xcb25 sum bot_b cap_cmim w=1.775u l=1.775u
xcb26 sum bot_b cap_cmim w=1.775u l=1.775u
xcb27 sum bot_b cap_cmim w=1.775u l=1.775u
xcb28 sum bot_b cap_cmim w=1.775u l=1.775u
xcb29 sum bot_b cap_cmim w=1.775u l=1.775u
xcb30 sum bot_b cap_cmim w=1.775u l=1.775u
xcb31 sum bot_b cap_cmim w=1.775u l=1.775u
xcb32 sum bot_b cap_cmim w=1.775u l=1.775u
xcb33 sum bot_b cap_cmim w=1.775u l=1.775u
xcb34 sum bot_b cap_cmim w=1.775u l=1.775u
xcb35 sum bot_b cap_cmim w=1.775u l=1.775u
xcb36 sum bot_b cap_cmim w=1.775u l=1.775u
xcb37 sum bot_b cap_cmim w=1.775u l=1.775u
xcb38 sum bot_b cap_cmim w=1.775u l=1.775u
xcb39 sum bot_b cap_cmim w=1.775u l=1.775u
xcb40 sum bot_b cap_cmim w=1.775u l=1.775u
xcb41 sum bot_b cap_cmim w=1.775u l=1.775u
xcb42 sum bot_b cap_cmim w=1.775u l=1.775u
xcb43 sum bot_b cap_cmim w=1.775u l=1.775u
xcb44 sum bot_b cap_cmim w=1.775u l=1.775u
xcb45 sum bot_b cap_cmim w=1.775u l=1.775u
xcb46 sum bot_b cap_cmim w=1.775u l=1.775u
xcb47 sum bot_b cap_cmim w=1.775u l=1.775u
xcb48 sum bot_b cap_cmim w=1.775u l=1.775u
xcb49 sum bot_b cap_cmim w=1.775u l=1.775u
xcb50 sum bot_b cap_cmim w=1.775u l=1.775u
xcb51 sum bot_b cap_cmim w=1.775u l=1.775u
xcb52 sum bot_b cap_cmim w=1.775u l=1.775u
xcb53 sum bot_b cap_cmim w=1.775u l=1.775u
xcb54 sum bot_b cap_cmim w=1.775u l=1.775u
xcb55 sum bot_b cap_cmim w=1.775u l=1.775u
xcb56 sum bot_b cap_cmim w=1.775u l=1.775u
xcb57 sum bot_b cap_cmim w=1.775u l=1.775u
xcb58 sum bot_b cap_cmim w=1.775u l=1.775u
xcb59 sum bot_b cap_cmim w=1.775u l=1.775u
xcb60 sum bot_b cap_cmim w=1.775u l=1.775u
xcb61 sum bot_b cap_cmim w=1.775u l=1.775u
xcb62 sum bot_b cap_cmim w=1.775u l=1.775u
xcb63 sum bot_b cap_cmim w=1.775u l=1.775u
xcb64 sum bot_b cap_cmim w=1.775u l=1.775u
xcb65 sum bot_b cap_cmim w=1.775u l=1.775u
xcb66 sum bot_b cap_cmim w=1.775u l=1.775u
xcb67 sum bot_b cap_cmim w=1.775u l=1.775u
xcb68 sum bot_b cap_cmim w=1.775u l=1.775u
xcb69 sum bot_b cap_cmim w=1.775u l=1.775u
xcb70 sum bot_b cap_cmim w=1.775u l=1.775u
xcb71 sum bot_b cap_cmim w=1.775u l=1.775u
xcb72 sum bot_b cap_cmim w=1.775u l=1.775u
xcb73 sum bot_b cap_cmim w=1.775u l=1.775u
xcb74 sum bot_b cap_cmim w=1.775u l=1.775u
xcb75 sum bot_b cap_cmim w=1.775u l=1.775u
xcb76 sum bot_b cap_cmim w=1.775u l=1.775u
xcb77 sum bot_b cap_cmim w=1.775u l=1.775u
xcb78 sum bot_b cap_cmim w=1.775u l=1.775u
xcb79 sum bot_b cap_cmim w=1.775u l=1.775u

* cb and cv
xcc0 sum bot_c cap_cmim w=1.775u l=1.775u
xcc1 sum bot_c cap_cmim w=1.775u l=1.775u
xcc2 sum bot_c cap_cmim w=1.775u l=1.775u
xcc3 sum bot_c cap_cmim w=1.775u l=1.775u
xcc4 sum bot_c cap_cmim w=1.775u l=1.775u
xcc5 sum bot_c cap_cmim w=1.775u l=1.775u
xcc6 sum bot_c cap_cmim w=1.775u l=1.775u
xcc7 sum bot_c cap_cmim w=1.775u l=1.775u
xcc8 sum bot_c cap_cmim w=1.775u l=1.775u
xcc9 sum bot_c cap_cmim w=1.775u l=1.775u
xcv0 sum bot_v cap_cmim w=1.775u l=1.775u

* ci1
xci0 sum plate cap_cmim w=1.775u l=1.775u
xci1 sum plate cap_cmim w=1.775u l=1.775u
xci2 sum plate cap_cmim w=1.775u l=1.775u
xci3 sum plate cap_cmim w=1.775u l=1.775u
xci4 sum plate cap_cmim w=1.775u l=1.775u
xci5 sum plate cap_cmim w=1.775u l=1.775u
xci6 sum plate cap_cmim w=1.775u l=1.775u
xci7 sum plate cap_cmim w=1.775u l=1.775u
xci8 sum plate cap_cmim w=1.775u l=1.775u
xci9 sum plate cap_cmim w=1.775u l=1.775u
xci10 sum plate cap_cmim w=1.775u l=1.775u
xci11 sum plate cap_cmim w=1.775u l=1.775u
xci12 sum plate cap_cmim w=1.775u l=1.775u
xci13 sum plate cap_cmim w=1.775u l=1.775u
xci14 sum plate cap_cmim w=1.775u l=1.775u
xci15 sum plate cap_cmim w=1.775u l=1.775u
xci16 sum plate cap_cmim w=1.775u l=1.775u
xci17 sum plate cap_cmim w=1.775u l=1.775u
xci18 sum plate cap_cmim w=1.775u l=1.775u
xci19 sum plate cap_cmim w=1.775u l=1.775u
xci20 sum plate cap_cmim w=1.775u l=1.775u
xci21 sum plate cap_cmim w=1.775u l=1.775u
xci22 sum plate cap_cmim w=1.775u l=1.775u
xci23 sum plate cap_cmim w=1.775u l=1.775u
xci24 sum plate cap_cmim w=1.775u l=1.775u
xci25 sum plate cap_cmim w=1.775u l=1.775u
xci26 sum plate cap_cmim w=1.775u l=1.775u
xci27 sum plate cap_cmim w=1.775u l=1.775u
xci28 sum plate cap_cmim w=1.775u l=1.775u
xci29 sum plate cap_cmim w=1.775u l=1.775u
xci30 sum plate cap_cmim w=1.775u l=1.775u
xci31 sum plate cap_cmim w=1.775u l=1.775u
xci32 sum plate cap_cmim w=1.775u l=1.775u
xci33 sum plate cap_cmim w=1.775u l=1.775u
xci34 sum plate cap_cmim w=1.775u l=1.775u
xci35 sum plate cap_cmim w=1.775u l=1.775u
xci36 sum plate cap_cmim w=1.775u l=1.775u
xci37 sum plate cap_cmim w=1.775u l=1.775u
xci38 sum plate cap_cmim w=1.775u l=1.775u
xci39 sum plate cap_cmim w=1.775u l=1.775u
.ends integrator1
