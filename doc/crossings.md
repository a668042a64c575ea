# Crossings

Each block's shortest bench ran once, outside CI, at the crossings of the specification's ranges, with integrator1 extracted and the other blocks as schematics. The rows of signoff/tsmon.toml judge every figure, as at the three corners of the specification. The table is written by `make crossings` (tools/crossings.py).

| crossing | conditions |
|---|---|
| ss_cold_high | ss MOS, -40 C, 3.6 V, wcs passives, 1.08 V logic |
| ff_hot_low | ff MOS, 85 C, 3.0 V, bcs passives, 1.32 V logic |
| ss_passives_bcs | ss MOS, -40 C, 3.0 V, bcs res, cap and hbt, 1.08 V logic |
| ff_passives_wcs | ff MOS, 85 C, 3.6 V, wcs res, cap and hbt, 1.32 V logic |

| bench | crossing | rows missed | figures |
|---|---|---|---|
| frontend | ss_cold_high | none | vbe_l_a=0.74146, vbe_r_a=0.77425, dvbe_a_mv=32.786, ratio_a=4.9998, vcm=1.3299, idd_ua=17.093, ibias_ota1_ua=1.4947, ibias_ota2_ua=0.74751, ibias_cmp_ua=0.74751, corner_hz=1.5824e+07, vcm_zout_kohm=4.0738, vcm_tau_ns=10.058, vbe_l_b=0.74146, vbe_r_b=0.77425, dvbe_b_mv=32.786, ratio_b=4.9998, trim_step_pct=2.4903, trim_code0_pct=-39.896, trim_code31_pct=37.318, idd_off_na=0.0001548 |
| frontend | ff_hot_low | none | vbe_l_a=0.56204, vbe_r_a=0.61345, dvbe_a_mv=51.407, ratio_a=4.9997, vcm=1.4571, idd_ua=31.339, ibias_ota1_ua=2.6775, ibias_ota2_ua=1.3389, ibias_cmp_ua=1.3389, corner_hz=2.1914e+07, vcm_zout_kohm=3.5763, vcm_tau_ns=7.2628, vbe_l_b=0.56204, vbe_r_b=0.61345, dvbe_b_mv=51.407, ratio_b=4.9997, trim_step_pct=2.4867, trim_code0_pct=-39.857, trim_code31_pct=37.273, idd_off_na=0.37804 |
| frontend | ss_passives_bcs | none | vbe_l_a=0.73461, vbe_r_a=0.76738, dvbe_a_mv=32.769, ratio_a=4.9998, vcm=1.32, idd_ua=20.103, ibias_ota1_ua=1.7673, ibias_ota2_ua=0.88381, ibias_cmp_ua=0.88381, corner_hz=2.1338e+07, vcm_zout_kohm=3.6738, vcm_tau_ns=7.4589, vbe_l_b=0.73461, vbe_r_b=0.76738, dvbe_b_mv=32.769, ratio_b=4.9998, trim_step_pct=2.4889, trim_code0_pct=-39.882, trim_code31_pct=37.291, idd_off_na=7.5607e-05 |
| frontend | ff_passives_wcs | none | vbe_l_a=0.57265, vbe_r_a=0.62408, dvbe_a_mv=51.429, ratio_a=4.9997, vcm=1.4716, idd_ua=26.208, ibias_ota1_ua=2.2395, ibias_ota2_ua=1.1199, ibias_cmp_ua=1.1199, corner_hz=1.59e+07, vcm_zout_kohm=4.0549, vcm_tau_ns=10.01, vbe_l_b=0.57265, vbe_r_b=0.62408, dvbe_b_mv=51.429, ratio_b=4.9997, trim_step_pct=2.487, trim_code0_pct=-39.865, trim_code31_pct=37.289, idd_off_na=0.66105 |
| startup | ss_cold_high | none | ramp_end=9.999e-07, entered=2.4949e-05, final_error=8.3008e-08, settle_us=23.949<br>ramp_end=0.0009999, entered=0.0009986, final_error=1.0344e-07, settle_us=0 |
| startup | ff_hot_low | none | ramp_end=9.999e-07, entered=2.0061e-05, final_error=7.6071e-09, settle_us=19.061<br>ramp_end=0.0009999, entered=0.0009869, final_error=1.5313e-08, settle_us=0 |
| startup | ss_passives_bcs | none | ramp_end=9.999e-07, entered=1.9346e-05, final_error=9.0123e-09, settle_us=18.347<br>ramp_end=0.0009999, entered=0.00099096, final_error=1.7118e-08, settle_us=0 |
| startup | ff_passives_wcs | none | ramp_end=9.999e-07, entered=2.6259e-05, final_error=9.5547e-09, settle_us=25.259<br>ramp_end=0.0009999, entered=0.00099303, final_error=3.3007e-08, settle_us=0 |
| ota | ss_cold_high | none | gain2=78.924, gain1=78.924, gain3=80.125, gain4=74.645, loop2=63.593, ph2low=-1.5837, ph1low=-4.8189, fu2=7.2046e+06, fu1=1.1349e+07, ph2=-80.067, ph1=-89.501, dc_gain_db=74.645..80.125, phase_margin_deg=95.318..101.52, unity_gain_mhz=7.2046..11.349, feedback_db=-15.331 |
| ota | ff_hot_low | none | gain2=79.458, gain1=79.458, gain3=80.676, gain4=72.636, loop2=63.828, ph2low=-1.2766, ph1low=-3.687, fu2=9.105e+06, fu1=1.6757e+07, ph2=-83.067, ph1=-92.075, dc_gain_db=72.636..80.675, phase_margin_deg=91.612..98.21, unity_gain_mhz=9.105..16.757, feedback_db=-15.63 |
| ota | ss_passives_bcs | none | gain2=79.674, gain1=79.674, gain3=80.988, gain4=74.624, loop2=64.091, ph2low=-1.4146, ph1low=-4.071, fu2=8.1928e+06, fu1=1.4821e+07, ph2=-82.768, ph1=-92.479, dc_gain_db=74.624..80.988, phase_margin_deg=91.593..98.647, unity_gain_mhz=8.1928..14.821, feedback_db=-15.583 |
| ota | ff_passives_wcs | none | gain2=78.835, gain1=78.834, gain3=79.962, gain4=74.055, loop2=63.464, ph2low=-1.4204, ph1low=-4.4611, fu2=7.897e+06, fu1=1.2587e+07, ph2=-80.449, ph1=-88.572, dc_gain_db=74.055..79.962, phase_margin_deg=95.889..100.97, unity_gain_mhz=7.897..12.587, feedback_db=-15.371 |
| loops | ss_cold_high | none | gain2=77.729, ph2low=-0.8655, ph1low=-1.0563, ph0low=-2.0177, fu2=1.9486e+07, fu1=1.2885e+07, fu0=2.1531e+07, ph2=-100.83, ph1=-96.981, ph0=-103.89, zlow=92.757, zmax=92.757, phase_margin_deg=78.127..86.706, unity_gain_mhz=12.885..21.531, joined_peaking_db=0, int2_dc_gain_db=77.729, loop_dc_db=13.735, unity_hz=4.7602e+05, unity_phase=-93.294 |
| loops | ff_hot_low | none | gain2=78.47, ph2low=-0.29378, ph1low=-0.38154, ph0low=-1.6277, fu2=2.4952e+07, fu1=1.6826e+07, fu0=2.8911e+07, ph2=-102.16, ph1=-97.601, ph0=-107.71, zlow=91.093, zmax=91.093, phase_margin_deg=73.914..84.82, unity_gain_mhz=16.826..28.911, joined_peaking_db=0, int2_dc_gain_db=78.471, loop_dc_db=46.832, unity_hz=5.8532e+05, unity_phase=-95.18 |
| loops | ss_passives_bcs | none | gain2=78.312, ph2low=-0.62675, ph1low=-0.77136, ph0low=-1.6797, fu2=2.4044e+07, fu1=1.6151e+07, fu0=2.7546e+07, ph2=-102.04, ph1=-97.684, ph0=-106.73, zlow=91.785, zmax=91.785, phase_margin_deg=74.949..85.304, unity_gain_mhz=16.151..27.546, joined_peaking_db=0, int2_dc_gain_db=78.312, loop_dc_db=45.94, unity_hz=5.4412e+05, unity_phase=-94.696 |
| loops | ff_passives_wcs | none | gain2=77.971, ph2low=0.062638, ph1low=-0.25131, ph0low=-1.9981, fu2=1.9831e+07, fu1=1.314e+07, fu0=2.2305e+07, ph2=-100.76, ph1=-96.808, ph0=-104.7, zlow=92.132, zmax=92.132, phase_margin_deg=77.302..85.264, unity_gain_mhz=13.14..22.305, joined_peaking_db=0, int2_dc_gain_db=77.971, loop_dc_db=48.045, unity_hz=4.7072e+05, unity_phase=-94.736 |
| decision | ss_cold_high | none | tclk=3.0051e-07..1.6301e-05, level=5.9074e-08..1.08, tcmp=1.3056e-06..1.6307e-05, q1=-2.4896e-18..-1.7669e-18, q2=-2.494e-18..-1.8487e-18, qv=-8.5834e-18..3.4359e-18, idda=-2.3455e-06, polarity_errors=0, decision_ns=6.76, kick_fc=0.002494, kick_vcm_fc=0.0085834, idd_ua=2.3455, cmp_glitches=0, failed_measures=0 |
| decision | ff_hot_low | none | tclk=3.0051e-07..1.6301e-05, level=2.3093e-06..1.32, tcmp=1.3029e-06..1.6304e-05, q1=3.0296e-18..4.8069e-18, q2=3.0799e-18..4.487e-18, qv=-9.5397e-18..2.6703e-18, idda=-4.118e-06, polarity_errors=0, decision_ns=3.58, kick_fc=0.0048069, kick_vcm_fc=0.0095397, idd_ua=4.118, cmp_glitches=0, failed_measures=0 |
| decision | ss_passives_bcs | none | tclk=3.0051e-07..1.6301e-05, level=5.9069e-08..1.08, tcmp=1.3047e-06..1.6306e-05, q1=1.1009e-18..2.5019e-18, q2=1.1008e-18..2.376e-18, qv=-1.1905e-17..-1.4314e-18, idda=-2.7332e-06, polarity_errors=0, decision_ns=5.99, kick_fc=0.0025019, kick_vcm_fc=0.011905, idd_ua=2.7332, cmp_glitches=0, failed_measures=0 |
| decision | ff_passives_wcs | none | tclk=3.0051e-07..1.6301e-05, level=2.3932e-06..1.32, tcmp=1.3037e-06..1.6305e-05, q1=1.5547e-18..2.9939e-18, q2=1.7691e-18..2.7125e-18, qv=-1.3394e-17..-8.4579e-19, idda=-3.4861e-06, polarity_errors=0, decision_ns=4.29, kick_fc=0.0029939, kick_vcm_fc=0.013394, idd_ua=3.4861, cmp_glitches=0, failed_measures=0 |
| clocks | ss_cold_high | row clocks_az_gap_max, missed on the schematic: 13.3173 ns (at most 10) at ss_cold_high | points_per_cycle=1092.2, tclk=1.501e-06..8.501e-06, xrun=2.8998e-09..1.08, xrst=2.262e-09..1.08, xbs=2.2462e-09..1.08, xm1=2.2463e-09..1.08, xm0=2.2452e-09..1.08, xclk=3.5486e-09..1.08, xline=-6.4455e-10..3.6, xswap=2.2464e-09..1.08, idda=-3.928e-06, iddl=-3.6153e-06, gap_ns=26.951, advance_ns=8.923, ci_delay_ns=164.94, ci_delay_min_ns=164.92, ci_delay_max_ns=166.8, az_gap_min_ns=11.423, az_gap_max_ns=13.317, cmp_clk_ns=1.7055, ph2s_fall_ns=4.6906, ph1a_fall_ns=6.6345, cmp_clk_fall_ns=1.6728, idd_ua=3.928, iddl_ua=3.6153, level_errors=0, missing_edges=0 |
| clocks | ff_hot_low | none | points_per_cycle=1007.8, tclk=1.501e-06..8.501e-06, xrun=3.6959e-06..1.32, xrst=4.5011e-06..1.32, xbs=4.5761e-06..1.32, xm1=4.5904e-06..1.32, xm0=4.5845e-06..1.32, xclk=-3.5966e-08..1.32, xline=-4.3009e-06..3, xswap=4.5904e-06..1.32, idda=-2.3942e-06, iddl=-1.9358e-05, gap_ns=16.28, advance_ns=5.1398, ci_delay_ns=106.77, ci_delay_min_ns=106.77, ci_delay_max_ns=108.69, az_gap_min_ns=5.1398, az_gap_max_ns=6.0261, cmp_clk_ns=0.78072, ph2s_fall_ns=4.1105, ph1a_fall_ns=3.5056, cmp_clk_fall_ns=0.15783, idd_ua=2.3942, iddl_ua=19.358, level_errors=0, missing_edges=0 |
| clocks | ss_passives_bcs | none | points_per_cycle=1033.9, tclk=1.501e-06..8.501e-06, xrun=2.8989e-09..1.08, xrst=2.262e-09..1.08, xbs=2.2462e-09..1.08, xm1=2.2464e-09..1.08, xm0=2.2453e-09..1.08, xclk=3.5486e-09..1.08, xline=-7.0392e-10..3, xswap=2.2464e-09..1.08, idda=-2.5685e-06, iddl=-3.1584e-06, gap_ns=18.455, advance_ns=5.9645, ci_delay_ns=113.67, ci_delay_min_ns=113.62, ci_delay_max_ns=115.44, az_gap_min_ns=6.7643, az_gap_max_ns=8.1959, cmp_clk_ns=1.4678, ph2s_fall_ns=4.3422, ph1a_fall_ns=5.8365, cmp_clk_fall_ns=1.0241, idd_ua=2.5685, iddl_ua=3.1584, level_errors=0, missing_edges=0 |
| clocks | ff_passives_wcs | none | points_per_cycle=1036.2, tclk=1.501e-06..8.501e-06, xrun=3.7095e-06..1.32, xrst=4.5036e-06..1.32, xbs=4.5763e-06..1.32, xm1=4.5904e-06..1.32, xm0=4.5846e-06..1.32, xclk=-3.0619e-08..1.32, xline=-8.2097e-07..3.6, xswap=4.5904e-06..1.32, idda=-3.2636e-06, iddl=-2.714e-05, gap_ns=25.454, advance_ns=8.3432, ci_delay_ns=157.29, ci_delay_min_ns=157.29, ci_delay_max_ns=159.13, az_gap_min_ns=8.4092, az_gap_max_ns=9.7197, cmp_clk_ns=0.85004, ph2s_fall_ns=3.9912, ph1a_fall_ns=3.6842, cmp_clk_fall_ns=0.69693, idd_ua=3.2636, iddl_ua=27.14, level_errors=0, missing_edges=0 |
