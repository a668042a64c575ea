first-integrator summing-node charge with no input, and full-scale settling against the final value

* one integrator1 with its own front end at code 16, loaded by integrator2 and the comparator
* every copy has its own front end, because a shared vcm carries the injection of every other copy.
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

* phases, one clock period from the rise of phi1, edges of 2 ns
* p1 and p1a end 8 ns apart after the falling clk edge, cmp_clk rises with the clk edge at 820 ns
* and falls with the next phi1, phi2a ends 140 ns after the clk edge
.param t1a=325n t1=333n t2=353n tck=820n t2s=822n t2a=960n t2e=980n tr=2n per=1u

* copy t: temperature mode, bs = 0, both pair pins on vbe_l, so x = 0
xt vdda vddl p1a p1ab pci pcib p1 p2 p1 p2 0 p12 vdda p12 p2s p2sb p1 p1b prst prstb clk
+ vbe_l_t vbe_r_t vbe_l_t vbe_l_t vcm_t u1_t u2_t stage
xbank_t vbe_r_t 0 cap_cmim w=18.3u l=18.3u

* copy g: grounded mode, bs = 0, both pair pins on vbe_l
xg vdda vddl p1a p1ab pci pcib p1 p2 0 p12 0 p12 vdda p12 p2s p2sb p1 p1b prst prstb clk
+ vbe_l_g vbe_r_g vbe_l_g vbe_l_g vcm_g u1_g u2_g stage
xbank_g vbe_r_g 0 cap_cmim w=18.3u l=18.3u

* copy s: temperature mode on the real pair, bs = 0, 1, 1, 0 in cycles 0 to 3 and no input later,
* when integrator2 is reset in every phi1
xs vdda vddl p1a p1ab pci pcib sar q2n sar q2n q2 scg vdda p12 p2s p2sb p1 p1b srst srstb clk
+ vbe_l_s vbe_r_s vbe_l_s vbe_r_s vcm_s u1_s u2_s stage

* copy f: copy s up to the phi2 of cycle 2, which then lasts to the end of the run with ci1 in the loop
xf vdda vddl p1a_f p1ab_f pci_f pcib_f sar_f q2n_f sar_f q2n_f q2_f scg_f vdda p12_f p2s_f p2sb_f p1_f p1b_f prst prstb clk_f
+ vbe_l_f vbe_r_f vbe_l_f vbe_r_f vcm_f u1_f u2_f stage

* phase lines shared by copies t, g and s
vp1a p1a 0 pulse({vdd} 0 {t1a} {tr} {tr} {per-t1a-tr} {per})
vp1ab p1ab 0 pulse(0 {vdd} {t1a} {tr} {tr} {per-t1a-tr} {per})
vp1 p1 0 pulse({vdd} 0 {t1} {tr} {tr} {per-t1-tr} {per})
vp1b p1b 0 pulse(0 {vdd} {t1} {tr} {tr} {per-t1-tr} {per})
vp2 p2 0 pulse(0 {vdd} {t2} {tr} {tr} {t2e-t2-tr} {per})
vp2s p2s 0 pulse(0 {vdd} {t2} {tr} {tr} {t2s-t2-tr} {per})
vp2sb p2sb 0 pulse({vdd} 0 {t2} {tr} {tr} {t2s-t2-tr} {per})
vclk clk 0 pulse(0 {vdd} {tck} {tr} {tr} {per-tck-tr} {per})

* sources in series make the or of two lines that never overlap
vp12a p12_m 0 pulse({vdd} 0 {t1} {tr} {tr} {per-t1-tr} {per})
vp12b p12 p12_m pulse(0 {vdd} {t2} {tr} {tr} {t2e-t2-tr} {per})

* ci1 switch, phi2a or reset during phi1a of the first cycle
vpci2 pci_m 0 pulse(0 {vdd} {t2} {tr} {tr} {t2a-t2-tr} {per})
vpcir pci pci_m pwl(0 {vdd} {t1a} {vdd} {t1a+tr} 0)
vpcib2 pcib_m 0 pulse({vdd} 0 {t2} {tr} {tr} {t2a-t2-tr} {per})
vpcibr pcib pcib_m pwl(0 {-vdd} {t1a} {-vdd} {t1a+tr} 0)
vprst prst 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0)
vprstb prstb 0 pwl(0 0 {t1} 0 {t1+tr} {vdd})

* bit lines of copy s
vq2 q2 0 pwl(0 0 {per+t2} 0 {per+t2+tr} {vdd} {per+t2e} {vdd} {per+t2e+tr} 0
+ {2*per+t2} 0 {2*per+t2+tr} {vdd} {2*per+t2e} {vdd} {2*per+t2e+tr} 0)
vq2n q2n 0 pwl(0 0 {t2} 0 {t2+tr} {vdd} {t2e} {vdd} {t2e+tr} 0
+ {3*per+t2} 0 {3*per+t2+tr} {vdd} {3*per+t2e} {vdd} {3*per+t2e+tr} 0)
vsar_a sar_m 0 pulse({vdd} 0 {t1} {tr} {tr} {per-t1-tr} {per})
vsar_b sar_l sar_m pwl(0 0 {per+t2} 0 {per+t2+tr} {vdd} {per+t2e} {vdd} {per+t2e+tr} 0
+ {2*per+t2} 0 {2*per+t2+tr} {vdd} {2*per+t2e} {vdd} {2*per+t2e+tr} 0)
vsar_c sar sar_l pulse(0 {vdd} {4*per+t2} {tr} {tr} {t2e-t2-tr} {per})
vscg_a scg_m 0 pulse({vdd} 0 {t1} {tr} {tr} {per-t1-tr} {per})
vscg_b scg_l scg_m pwl(0 0 {t2} 0 {t2+tr} {vdd} {t2e} {vdd} {t2e+tr} 0
+ {3*per+t2} 0 {3*per+t2+tr} {vdd} {3*per+t2e} {vdd} {3*per+t2e+tr} 0)
vscg_c scg scg_l pulse(0 {vdd} {4*per+t2} {tr} {tr} {t2e-t2-tr} {per})
vsrst_a srst_m 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0)
vsrst_b srst srst_m pulse(0 {vdd} {4*per} {tr} {tr} {t1-tr} {per})
vsrstb_a srstb_m 0 pwl(0 0 {t1} 0 {t1+tr} {vdd})
vsrstb_b srstb srstb_m pulse(0 {-vdd} {4*per} {tr} {tr} {t1-tr} {per})

* lines of copy f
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
save u1_t u1_g u1_s u1_f u2_s vcm_t vcm_g vcm_s vcm_f
tran 0.5n 11u 0 2n

* u1 just before the comparator decides, two cycles after the reset and eight cycles later
meas tran ut_first find v(u1_t) at=2.818u
meas tran ut_last find v(u1_t) at=10.818u
meas tran ug_first find v(u1_g) at=2.818u
meas tran ug_last find v(u1_g) at=10.818u
meas tran ut_reset find v(u1_t) at=0.818u
meas tran ug_reset find v(u1_g) at=0.818u
meas tran ot find v(u1_t) at=10.32u
meas tran og find v(u1_g) at=10.32u
meas tran vt find v(vcm_t) at=10.32u
meas tran vg find v(vcm_g) at=10.32u

* charge_fc is ci1 times the drift of u1 a cycle, so it is positive when u1 rises
let charge_t = (ut_last - ut_first)/8*200
let charge_g = (ug_last - ug_first)/8*200
let offset_t = (ot - vt)*1000
let offset_g = (og - vg)*1000
let jump_t = (ut_reset - ot)*1000
let jump_g = (ug_reset - og)*1000
echo "charge_fc = $&charge_t"
echo "charge_fc = $&charge_g"
echo "offset_mv = $&offset_t"
echo "offset_mv = $&offset_g"
echo "reset_jump_mv = $&jump_t"
echo "reset_jump_mv = $&jump_g"

* full-scale steps with bs = 1 in cycles 1 and 2, and the slope of u1 before the decision
meas tran s0 find v(u1_s) at=0.818u
meas tran s1 find v(u1_s) at=1.818u
meas tran s2 find v(u1_s) at=2.818u

* measures print seven digits, so small changes are read against a level measured first
let e1 = v(u1_s) - s1
let e2 = v(u1_s) - s2
meas tran s1a find e1 at=1.788u
meas tran s2a find e2 at=2.788u
let slope1 = -s1a/30n
let slope2 = -s2a/30n
let step1 = (s1 - s0)*1000
let step2 = (s2 - s1)*1000
echo "step_mv = $&step1"
echo "step_mv = $&step2"
echo "end_slope_uv_per_us = $&slope1"
echo "end_slope_uv_per_us = $&slope2"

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

* u1 when the comparator decides in cycles 0 to 3, against the vcm of its own front end,
* and the extremes of u2
meas tran s3 find v(u1_s) at=3.818u
meas tran c0 find v(vcm_s) at=0.818u
meas tran c1 find v(vcm_s) at=1.818u
meas tran c2 find v(vcm_s) at=2.818u
meas tran c3 find v(vcm_s) at=3.818u
meas tran u2_peak max v(u2_s)
meas tran u2_trough min v(u2_s)
let u1_0 = s0 - c0
let u1_1 = s1 - c1
let u1_2 = s2 - c2
let u1_3 = s3 - c3
echo "u1_minus_vcm_v = $&u1_0"
echo "u1_minus_vcm_v = $&u1_1"
echo "u1_minus_vcm_v = $&u1_2"
echo "u1_minus_vcm_v = $&u1_3"
.endc

.end
