first-integrator charge error a cycle with the real clock generator, front end and wire loads

* supplies ramp up from zero through their bond wire and pad resistance
* The operating point of this circuit fails to converge at ss_cold, so the run starts from
* the all-zero state and the logic holds run low for 15 us while the front end settles.
vdda vdda_pin 0 pwl(0 0 1u {vdd})
rdda vdda_pin vdda 2
vddl vddl_pin 0 pwl(0 0 1u {vlogic})
rddl vddl_pin vddl 2

* host clock
vclk clk_src 0 pulse(0 {vlogic} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 1k

* logic lines, changed just after each falling clk edge as the control logic does
* The pattern runs temperature, grounded and supply blocks of ten cycles, each reset after
* five. At every corner the bits leave u1 on both sides of where the loop leaves it after
* that bit, because the charge of a cycle depends on that level.
vrun run_src 0 pwl(0 0 16.002u 0 16.003u {vlogic})
vbs bs_src 0 pwl(0 0 18.002u 0 18.003u {vlogic} 20.002u {vlogic} 20.003u 0 22.002u 0 22.003u {vlogic}
+ 23.002u {vlogic} 23.003u 0 25.002u 0 25.003u {vlogic} 26.002u {vlogic} 26.003u 0 28.002u 0 28.003u {vlogic}
+ 29.002u {vlogic} 29.003u 0 34.002u 0 34.003u {vlogic} 35.002u {vlogic} 35.003u 0 38.002u 0 38.003u {vlogic}
+ 40.002u {vlogic} 40.003u 0 42.002u 0 42.003u {vlogic} 43.002u {vlogic} 43.003u 0 45.002u 0 45.003u {vlogic})
vrst rst_src 0 pwl(0 0 16.002u 0 16.003u {vlogic} 17.002u {vlogic} 17.003u 0 21.002u 0 21.003u {vlogic}
+ 22.002u {vlogic} 22.003u 0 26.002u 0 26.003u {vlogic} 27.002u {vlogic} 27.003u 0 31.002u 0 31.003u {vlogic}
+ 32.002u {vlogic} 32.003u 0 36.002u 0 36.003u {vlogic} 37.002u {vlogic} 37.003u 0 41.002u 0 41.003u {vlogic}
+ 42.002u {vlogic} 42.003u 0)
vmode0 mode0_src 0 pwl(0 0 26.002u 0 26.003u {vlogic})
vmode1 mode1_src 0 pwl(0 0 36.002u 0 36.003u {vlogic})
vswap swap_src 0 0
ven en_src 0 {vlogic}

rrun run_src run_in 1k
rbs bs_src bs_in 1k
rrst rst_src rst_in 1k
rmode0 mode0_src mode0_in 1k
rmode1 mode1_src mode1_in 1k
rswap swap_src swap_in 1k
ren en_src en_in 1k
xbuf_run run run_in vddl 0 sg13g2_buf_2
xbuf_bs bs bs_in vddl 0 sg13g2_buf_2
xbuf_rst rst rst_in vddl 0 sg13g2_buf_2
xbuf_mode0 mode0 mode0_in vddl 0 sg13g2_buf_2
xbuf_mode1 mode1 mode1_in vddl 0 sg13g2_buf_2
xbuf_swap swap swap_in vddl 0 sg13g2_buf_2
xbuf_en en en_in vddl 0 sg13g2_buf_2

* trim code 16
rt4 trim4 vdda 10k
rt3 trim3 0 10k
rt2 trim2 0 10k
rt1 trim1 0 10k
rt0 trim0 0 10k

* blocks
* The comparator is only a load here, the bits come from the pattern above.
xfe vdda 0 en_a swap_a trim4 trim3 trim2 trim1 trim0 vbe_l vbe_r vcm ibias_ota1 ibias_ota2 ibias_cmp frontend
xi1 vdda 0 vbe_l vbe_r vcm ibias_ota1 ph1a ph1a_b phci phci_b pa_r pa_l pb_r pb_l pc_l pc_g pv_vb pv_g u1 u1 u1 integrator1
xi2 vdda 0 u1 vcm ibias_ota2 ph2s ph2s_b ph1 ph1_b prst prst_b u2 integrator2
xcmp vdda vddl 0 u1 u2 vcm ibias_cmp cmp_clk cmp comparator
xload_cmp cmp_seen cmp vddl 0 sg13g2_buf_2
xclk vdda vddl 0 clk bs mode1 mode0 rst run swap en ph1 ph1_b ph1a ph1a_b phci phci_b ph2s ph2s_b prst prst_b
+ pa_r pa_l pb_r pb_l pc_l pc_g pv_vb pv_g cmp_clk en_a swap_a clockgen

* wire loads of the top cell
xw_vbe_l vbe_l 0 cparasitic c=25f
xw_vbe_r vbe_r 0 cparasitic c=25f
xw_vcm vcm 0 cparasitic c=20f
xw_u1 u1 0 cparasitic c=10f
xw_u2 u2 0 cparasitic c=8f
xw_ibias1 ibias_ota1 0 cparasitic c=10f
xw_ibias2 ibias_ota2 0 cparasitic c=10f
xw_ibias3 ibias_cmp 0 cparasitic c=10f
xw_cmp_clk cmp_clk 0 cparasitic c=8f
xw_en_a en_a 0 cparasitic c=5f
xw_swap_a swap_a 0 cparasitic c=5f
xw_bs bs 0 cparasitic c=5f
xw_mode1 mode1 0 cparasitic c=5f
xw_mode0 mode0 0 cparasitic c=5f
xw_rst rst 0 cparasitic c=5f
xw_run run 0 cparasitic c=5f
xw_swap swap 0 cparasitic c=5f
xw_en en 0 cparasitic c=5f
xw_ph1 ph1 0 cparasitic c=8f
xw_ph1_b ph1_b 0 cparasitic c=8f
xw_ph1a ph1a 0 cparasitic c=8f
xw_ph1a_b ph1a_b 0 cparasitic c=8f
xw_phci phci 0 cparasitic c=8f
xw_phci_b phci_b 0 cparasitic c=8f
xw_ph2s ph2s 0 cparasitic c=8f
xw_ph2s_b ph2s_b 0 cparasitic c=8f
xw_prst prst 0 cparasitic c=8f
xw_prst_b prst_b 0 cparasitic c=8f
xw_pa_r pa_r 0 cparasitic c=8f
xw_pa_l pa_l 0 cparasitic c=8f
xw_pb_r pb_r 0 cparasitic c=8f
xw_pb_l pb_l 0 cparasitic c=8f
xw_pc_l pc_l 0 cparasitic c=8f
xw_pc_g pc_g 0 cparasitic c=8f
xw_pv_vb pv_vb 0 cparasitic c=8f
xw_pv_g pv_g 0 cparasitic c=8f

.control
set num_threads=1

save clk run bs rst mode0 mode1 u1 vcm vbe_l vbe_r vdda xi1.plate xi1.sum
tran 1n 46.01u 0 10n uic
rusage totiter accept

* static pair voltages for the ideal steps, just before run rises, and how far they still move
meas tran vbe_l_static find v(vbe_l) at=15.9u
meas tran vbe_r_static find v(vbe_r) at=15.9u
meas tran vdda_static find v(vdda) at=15.9u
meas tran vbe_l_early find v(vbe_l) at=13.9u
meas tran vbe_r_early find v(vbe_r) at=13.9u
let drift_l = abs(vbe_l_static - vbe_l_early)
let drift_r = abs(vbe_r_static - vbe_r_early)
let static_drift_uv = 1e6*((drift_l + drift_r)/2 + abs(drift_l - drift_r)/2)
print static_drift_uv

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata charge_error.dat v(clk) v(run) v(bs) v(rst) v(mode0) v(mode1) v(u1) v(vcm) v(vbe_l) v(vbe_r) v(xi1.plate) v(xi1.sum)
.endc
.end
