.subckt integrator2 VDDA VSS u1 vcm ibias ph2s ph2s_b ph1 ph1_b prst prst_b out
xcore VDDA VSS u1 vcm ibias ph2s ph2s_b ph1 ph1_b prst prst_b out out out integrator2_core
.ends integrator2

* fb and rs are joined to out above, and the loop bench opens them
.subckt integrator2_core VDDA VSS u1 vcm ibias ph2s ph2s_b ph1 ph1_b prst prst_b out fb rs

* bias
xmb0 ibias ibias VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode on the 1 uA pin, unit of the pmos mirrors
xmb1 vbnc ibias VDDA VDDA sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half unit, 0.5 uA
xmb2 vbnc vbnc VSS VSS sg13_hv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak diode puts the fold nodes near 0.45 V
xmb3 vbpc vbnc VSS VSS sg13_hv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copy of xmb2, 0.5 uA
xmb4 vbpc vbpc VDDA VDDA sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak diode leaves 0.4 V across the top sources

* input pair and tail
xmt tail ibias VDDA VDDA sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ three units, 3 uA
xm1 fold_l vcm tail VDDA sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion at 1.5 uA
xm2 fold_r sum tail VDDA sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion at 1.5 uA

* folded cascode
xm5 fold_l mirror VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA, long for output resistance
xm6 fold_r mirror VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA, long for output resistance
xm7 mirror vbnc fold_l VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA
xm8 out vbnc fold_r VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA
xm9 mirror vbpc top_l VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA
xm10 out vbpc top_r VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA
xm11 top_l ibias VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit, 1 uA
xm12 top_r ibias VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit, 1 uA

* sampling in ph2s
xms_n left ph2s u1 VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 20 fF only
xms_p left ph2s_b u1 VDDA sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for u1 above 2 V
xms_c right ph2s vcm VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, its charge lands on cs
xms_cp right ph2s_b vcm VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ cancels most of the nmos charge at vcm

* transfer in ph1
xmt_c left ph1 vcm VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, as xms_c
xmt_s right ph1 sum VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, its charge lands on ci2
xmt_sp right ph1_b sum VDDA sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ cancels most of the nmos charge at vcm

* reset of ci2
xmr_n sum prst rs VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one phi1 to discharge 40 fF
xmr_p sum prst_b rs VDDA sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for u2 above 2 V

* unit capacitors
xcs0 left right cap_cmim w=1.775u l=1.775u $ 5.0 fF at tt, as in integrator1
xcs1 left right cap_cmim w=1.775u l=1.775u
xcs2 left right cap_cmim w=1.775u l=1.775u
xcs3 left right cap_cmim w=1.775u l=1.775u
xci0 sum fb cap_cmim w=1.775u l=1.775u
xci1 sum fb cap_cmim w=1.775u l=1.775u
xci2 sum fb cap_cmim w=1.775u l=1.775u
xci3 sum fb cap_cmim w=1.775u l=1.775u
xci4 sum fb cap_cmim w=1.775u l=1.775u
xci5 sum fb cap_cmim w=1.775u l=1.775u
xci6 sum fb cap_cmim w=1.775u l=1.775u
xci7 sum fb cap_cmim w=1.775u l=1.775u

* load on out
* ci2 holds u2 in phi2 with nearly unity feedback, which needs the extra load to stay stable
xcc out VSS cap_cmim w=8u l=8u $ 97 fF

* wire loads
xw_sum sum VSS cparasitic c=3f
xw_left left VSS cparasitic c=2f
xw_right right VSS cparasitic c=2f
xw_out out VSS cparasitic c=4f
xw_fb fb VSS cparasitic c=2f
xw_rs rs VSS cparasitic c=1f
xw_tail tail VSS cparasitic c=1f
xw_fold_l fold_l VSS cparasitic c=1f
xw_fold_r fold_r VSS cparasitic c=1f
xw_mirror mirror VSS cparasitic c=1f
xw_top_l top_l VSS cparasitic c=1f
xw_top_r top_r VSS cparasitic c=1f
xw_ibias ibias VSS cparasitic c=2f
xw_vbnc vbnc VSS cparasitic c=1f
xw_vbpc vbpc VSS cparasitic c=1f
.ends integrator2_core
