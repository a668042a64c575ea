* capacitor excerpt of integrator1 as Magic extracts it, and of the integrator2 schematic
.subckt integrator1 VDDA VSS vbe_l vbe_r vcm ibias ph1a ph1a_b phci phci_b pa_r pa_l pb_r pb_l pc_l pc_g pv_vb pv_g out fb az
X0 bot_a pa_r vbe_r VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u
X1 sum bot_a cap_cmim l=1.775u w=1.775u
X2 sum bot_a cap_cmim l=1.775u w=1.775u
X3 sum bot_b cap_cmim l=1.775u
+ w=1.775u
X4 sum bot_b cap_cmim l=1.775u w=1.775u
X5 sum bot_b cap_cmim l=1.775u w=1.775u
X6 sum bot_c cap_cmim l=1.775u w=1.775u
X7 sum bot_v cap_cmim l=1.775u w=1.775u
X8 sum plate cap_cmim l=1.775u w=1.775u
X9 sum plate cap_cmim l=3.55u w=1.775u
X10 VSS VSS cap_cmim l=1.775u w=1.775u
Cw0 bot_a sum 2.5e-14
Cw1 sum bot_b 1.5f
Cw2 bot_v sum 4e-16
Cw3 plate sum 1.0e-14
Cw4 VSS sum 3e-14
Cw5 bot_a plate 6e-14
.ends integrator1

.subckt integrator2_core VDDA VSS u1 vcm ibias ph2s ph2s_b ph1 ph1_b prst prst_b out fb rs
xms_n left ph2s u1 VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 20 fF only
xcs0 left right cap_cmim w=1.775u l=1.775u $ 5.0 fF at tt
xcs1 left right cap_cmim w=1.775u l=1.775u
xci0 sum fb cap_cmim w=1.775u l=1.775u
xci1 sum fb cap_cmim w=1.775u l=1.775u
xci2 sum fb cap_cmim w=1.775u l=1.775u
xcc out VSS cap_cmim w=8u l=8u ; 97 fF
xw_right left right cparasitic c=2f
xw_sum sum VSS cparasitic c=3f
.ends integrator2_core
