.subckt tsmon VDDA VDDL VSS clk bs_d mode1_d mode0_d rst_d run_d swap_d en_d trim4 trim3 trim2 trim1 trim0 cmp

* control logic outputs
xbuf_bs bs bs_d VDDL VSS sg13g2_buf_2
xbuf_mode1 mode1 mode1_d VDDL VSS sg13g2_buf_2
xbuf_mode0 mode0 mode0_d VDDL VSS sg13g2_buf_2
xbuf_rst rst rst_d VDDL VSS sg13g2_buf_2
xbuf_run run run_d VDDL VSS sg13g2_buf_2
xbuf_swap swap swap_d VDDL VSS sg13g2_buf_2
xbuf_en en en_d VDDL VSS sg13g2_buf_2

* blocks
xfe VDDA VSS en_a swap_a trim4 trim3 trim2 trim1 trim0 vbe_l vbe_r vcm ibias_ota1 ibias_ota2 ibias_cmp frontend
xi1 VDDA VSS vbe_l vbe_r vcm ibias_ota1 ph1a ph1a_b phci phci_b pa_r pa_l pb_r pb_l pc_l pc_g pv_vb pv_g u1 u1 u1 integrator1
xi2 VDDA VSS u1 vcm ibias_ota2 ph2s ph2s_b ph1 ph1_b prst prst_b u2 integrator2
xcmp VDDA VDDL VSS u1 u2 vcm ibias_cmp cmp_clk cmp comparator
xclk VDDA VDDL VSS clk bs mode1 mode0 rst run swap en ph1 ph1_b ph1a ph1a_b phci phci_b ph2s ph2s_b prst prst_b pa_r pa_l pb_r pb_l pc_l pc_g pv_vb pv_g cmp_clk en_a swap_a clockgen

* wire loads
xw_vbe_l vbe_l VSS cparasitic c=25f
xw_vbe_r vbe_r VSS cparasitic c=25f
xw_vcm vcm VSS cparasitic c=20f
xw_u1 u1 VSS cparasitic c=10f
xw_u2 u2 VSS cparasitic c=8f
xw_ibias1 ibias_ota1 VSS cparasitic c=10f
xw_ibias2 ibias_ota2 VSS cparasitic c=10f
xw_ibias3 ibias_cmp VSS cparasitic c=10f
xw_cmp_clk cmp_clk VSS cparasitic c=8f
xw_en_a en_a VSS cparasitic c=5f
xw_swap_a swap_a VSS cparasitic c=5f
xw_bs bs VSS cparasitic c=5f
xw_mode1 mode1 VSS cparasitic c=5f
xw_mode0 mode0 VSS cparasitic c=5f
xw_rst rst VSS cparasitic c=5f
xw_run run VSS cparasitic c=5f
xw_swap swap VSS cparasitic c=5f
xw_en en VSS cparasitic c=5f
xw_ph1 ph1 VSS cparasitic c=8f
xw_ph1_b ph1_b VSS cparasitic c=8f
xw_ph1a ph1a VSS cparasitic c=8f
xw_ph1a_b ph1a_b VSS cparasitic c=8f
xw_phci phci VSS cparasitic c=8f
xw_phci_b phci_b VSS cparasitic c=8f
xw_ph2s ph2s VSS cparasitic c=8f
xw_ph2s_b ph2s_b VSS cparasitic c=8f
xw_prst prst VSS cparasitic c=8f
xw_prst_b prst_b VSS cparasitic c=8f
xw_pa_r pa_r VSS cparasitic c=8f
xw_pa_l pa_l VSS cparasitic c=8f
xw_pb_r pb_r VSS cparasitic c=8f
xw_pb_l pb_l VSS cparasitic c=8f
xw_pc_l pc_l VSS cparasitic c=8f
xw_pc_g pc_g VSS cparasitic c=8f
xw_pv_vb pv_vb VSS cparasitic c=8f
xw_pv_g pv_g VSS cparasitic c=8f

.ends tsmon
