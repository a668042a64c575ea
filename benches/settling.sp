first-integrator settling of a full-scale step against its final value

* integrator1 with its own front end at code 16, loaded by integrator2 and the comparator
* fe_l and fe_r are the front-end outputs, in_l and in_r the pair pins of integrator1.
.subckt stage vdda vddl l_ph1a l_ph1a_b l_phci l_phci_b l_pa_r l_pa_l l_pb_r l_pb_l l_pc_l l_pc_g l_pv_vb l_pv_g
+ l_ph2s l_ph2s_b l_ph1 l_ph1_b l_prst l_prst_b l_cmp_clk fe_l fe_r in_l in_r vcm u1 u2
ren vdda en 10k
rswap swap 0 10k
rtrim4 vdda trim4 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
xfe vdda 0 en swap trim4 trim3 trim2 trim1 trim0 fe_l fe_r vcm ib ic icmp frontend
xi1 vdda 0 in_l in_r vcm ib ph1a ph1a_b phci phci_b pa_r pa_l pb_r pb_l pc_l pc_g pv_vb pv_g u1 u1 u1 integrator1
xi2 vdda 0 u1 vcm ic ph2s ph2s_b ph1 ph1_b prst prst_b u2 integrator2
xcmp vdda vddl 0 u1 u2 vcm icmp cmp_clk cmp comparator
xload_cmp cmp_seen cmp vddl 0 sg13g2_buf_2

* phase lines, 1 kohm each
rl_ph1a l_ph1a ph1a 1k
rl_ph1a_b l_ph1a_b ph1a_b 1k
rl_phci l_phci phci 1k
rl_phci_b l_phci_b phci_b 1k
rl_pa_r l_pa_r pa_r 1k
rl_pa_l l_pa_l pa_l 1k
rl_pb_r l_pb_r pb_r 1k
rl_pb_l l_pb_l pb_l 1k
rl_pc_l l_pc_l pc_l 1k
rl_pc_g l_pc_g pc_g 1k
rl_pv_vb l_pv_vb pv_vb 1k
rl_pv_g l_pv_g pv_g 1k
rl_ph2s l_ph2s ph2s 1k
rl_ph2s_b l_ph2s_b ph2s_b 1k
rl_ph1 l_ph1 ph1 1k
rl_ph1_b l_ph1_b ph1_b 1k
rl_prst l_prst prst 1k
rl_prst_b l_prst_b prst_b 1k
rl_cmp_clk l_cmp_clk cmp_clk 1k

* wire loads of the top cell
xw_vbe_l in_l 0 cparasitic c=25f
xw_vbe_r in_r 0 cparasitic c=25f
xw_vcm vcm 0 cparasitic c=20f
xw_u1 u1 0 cparasitic c=10f
xw_u2 u2 0 cparasitic c=8f
xw_ib ib 0 cparasitic c=10f
xw_ic ic 0 cparasitic c=10f
xw_icmp icmp 0 cparasitic c=10f
xw_en en 0 cparasitic c=5f
xw_swap swap 0 cparasitic c=5f
xw_cmp_clk cmp_clk 0 cparasitic c=8f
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
.ends stage

vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}

* phases as in benches/charge.sp, from the rise of phi1, edges of 2 ns
.param t1a=325n t1=333n t2=353n tck=820n t2s=822n t2a=960n t2e=980n tr=2n per=1u

* temperature mode on the real pair, bs = 0, 1, 1 in cycles 0 to 2, and the phi2 of cycle 2
* lasts to the end of the run with ci1 in the loop
xf vdda vddl p1a_f p1ab_f pci_f pcib_f sar_f q2n_f sar_f q2n_f q2_f scg_f vdda p12_f p2s_f p2sb_f p1_f p1b_f prst prstb clk_f
+ vbe_l_f vbe_r_f vbe_l_f vbe_r_f vcm_f u1_f u2_f stage

* lines
* integrator2 is reset in the first phi1 only
vprst prst 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0)
vprstb prstb 0 pwl(0 0 {t1} 0 {t1+tr} {vdd})
* each phi1 line is the first phi1 and two more pulses, each phi2 line two pulses and a step that holds
vp1a_f1 p1a_fm 0 pwl(0 {vdd} {t1a} {vdd} {t1a+tr} 0)
vp1a_f2 p1a_f p1a_fm pulse(0 {vdd} {per} {tr} {tr} {t1a-tr} {per} 2)
vp1ab_f1 p1ab_fm 0 pwl(0 0 {t1a} 0 {t1a+tr} {vdd})
vp1ab_f2 p1ab_f p1ab_fm pulse(0 {-vdd} {per} {tr} {tr} {t1a-tr} {per} 2)
vp1_f1 p1_fm 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0)
vp1_f2 p1_f p1_fm pulse(0 {vdd} {per} {tr} {tr} {t1-tr} {per} 2)
vp1b_f1 p1b_fm 0 pwl(0 0 {t1} 0 {t1+tr} {vdd})
vp1b_f2 p1b_f p1b_fm pulse(0 {-vdd} {per} {tr} {tr} {t1-tr} {per} 2)
vp2s_f p2s_f 0 pulse(0 {vdd} {t2} {tr} {tr} {t2s-t2-tr} {per} 3)
vp2sb_f p2sb_f 0 pulse({vdd} 0 {t2} {tr} {tr} {t2s-t2-tr} {per} 3)
vclk_f1 clk_fm 0 pulse(0 {vdd} {tck} {tr} {tr} {per-tck-tr} {per} 2)
vclk_f2 clk_f clk_fm pwl(0 0 {2*per+tck} 0 {2*per+tck+tr} {vdd})
vp12_f1 p12_fa 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0)
vp12_f2 p12_fb p12_fa pulse(0 {vdd} {per} {tr} {tr} {t1-tr} {per} 2)
vp12_f3 p12_fc p12_fb pulse(0 {vdd} {t2} {tr} {tr} {t2e-t2-tr} {per} 2)
vp12_f4 p12_f p12_fc pwl(0 0 {2*per+t2} 0 {2*per+t2+tr} {vdd})
vpci_f1 pci_fa 0 pwl(0 {vdd} {t1a} {vdd} {t1a+tr} 0)
vpci_f2 pci_fb pci_fa pulse(0 {vdd} {t2} {tr} {tr} {t2a-t2-tr} {per} 2)
vpci_f3 pci_f pci_fb pwl(0 0 {2*per+t2} 0 {2*per+t2+tr} {vdd})
vpcib_f1 pcib_fa 0 pwl(0 0 {t1a} 0 {t1a+tr} {vdd})
vpcib_f2 pcib_fb pcib_fa pulse(0 {-vdd} {t2} {tr} {tr} {t2a-t2-tr} {per} 2)
vpcib_f3 pcib_f pcib_fb pwl(0 0 {2*per+t2} 0 {2*per+t2+tr} {-vdd})
vq2_f q2_f 0 pwl(0 0 {per+t2} 0 {per+t2+tr} {vdd} {per+t2e} {vdd} {per+t2e+tr} 0
+ {2*per+t2} 0 {2*per+t2+tr} {vdd})
vq2n_f q2n_f 0 pwl(0 0 {t2} 0 {t2+tr} {vdd} {t2e} {vdd} {t2e+tr} 0)
vsar_f1 sar_fa 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0)
vsar_f2 sar_fb sar_fa pulse(0 {vdd} {per} {tr} {tr} {t1-tr} {per} 2)
vsar_f3 sar_f sar_fb pwl(0 0 {per+t2} 0 {per+t2+tr} {vdd} {per+t2e} {vdd} {per+t2e+tr} 0
+ {2*per+t2} 0 {2*per+t2+tr} {vdd})
vscg_f1 scg_fa 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0)
vscg_f2 scg_fb scg_fa pulse(0 {vdd} {per} {tr} {tr} {t1-tr} {per} 2)
vscg_f3 scg_f scg_fb pwl(0 0 {t2} 0 {t2+tr} {vdd} {t2e} {vdd} {t2e+tr} 0)

.control
set num_threads=1
save u1_f vcm_f
tran 0.5n 5u 0 2n

* settling of cycle 2 in copy f, whose ci1 stays in the loop after 2.96 us
* ngspice loses charge from a node that carries many cap_cmim units, tens of pA on the summing node,
* so u1 drifts at a steady rate once it has settled. the final value is the line through u1 at 3.96 and
* 4.96 us, taken back to the ci1 opening at 2.96 us, and the drift over 1 us is printed apart.
meas tran f_open1 find v(u1_f) at=1.96u
meas tran f_level find v(u1_f) at=3.96u
meas tran f_vcm_level find v(vcm_f) at=3.96u
let f_dev = v(u1_f) - f_level
let f_vcm_dev = v(vcm_f) - f_vcm_level
meas tran f_open2 find f_dev at=2.96u
meas tran f_late1 find f_dev at=3.96u
meas tran f_late2 find f_dev at=4.96u
meas tran f_vcm_open find f_vcm_dev at=2.96u
meas tran f_vcm_final find f_vcm_dev at=3.96u
let f_rate = (f_late2 - f_late1)/1u
let f_final = f_late1 - f_rate*1u
let f_step = f_level + f_final - f_open1
let settle_error_frac = (f_open2 - f_final)/f_step
let final_drift_frac = f_rate*1u/f_step
let vcm_error_uv = (f_vcm_open - f_vcm_final)*1e6
echo "settle_error_frac = $&settle_error_frac"
echo "final_drift_frac = $&final_drift_frac"
echo "vcm_error_uv = $&vcm_error_uv"

* u1 enters 1e-4 of the step around that line for good, counted from the start of phi2 and from
* the comparator edge; kick_settle_ns is 0 when the kick leaves u1 inside the band
let f_tol = 1e-4*abs(f_step)
let f_err = abs(f_dev - f_final - f_rate*(time - 2.96u))
let f_in = -1
let f_kick = -1
meas tran f_in when f_err=f_tol cross=last from=2.353u to=3.96u
meas tran f_kick when f_err=f_tol cross=last from=2.82u to=3.96u
let settle_ns = 1000
if f_in > 0
  let settle_ns = (f_in - 2.353u)*1e9
end
let kick_settle_ns = 0
if f_kick > 0
  let kick_settle_ns = (f_kick - 2.82u)*1e9
end
echo "settle_ns = $&settle_ns"
echo "kick_settle_ns = $&kick_settle_ns"

.endc

.end
