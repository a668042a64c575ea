first-integrator summing-node charge with no input, and full-scale settling

vdda vdda 0 {vdd}
vref bias 0 3.3

* phases, one clock period from the rise of phi1, edges of 2 ns into 1 kohm
* p1 and p1a end 8 ns apart after the falling clk edge, phi2a ends 140 ns after the rising clk edge at 820 ns
.param t1a=325n t1=333n t2=353n t2s=822n t2a=960n t2e=980n tr=2n per=1u

* copy t: temperature mode, bs = 0, both pair nodes on one diode
rbe_t bias vbe_t 520k
xq_t vbe_t vbe_t 0 0 npn13G2
rb_t ib_t 0 {(vdd-0.9)/2u}
rc_t ic_t 0 {(vdd-0.9)/1u}
vvcm_t vcm_ts 0 1.4
rvcm_t vcm_ts vcm_t 20k
cvcm_t vcm_t 0 2p
xdut_t vdda 0 vbe_t vbe_t vcm_t ib_t p1a_t p1ab_t pci_t pcib_t pa_r_t pa_l_t pb_r_t pb_l_t pc_l_t pc_g_t pv_vb_t pv_g_t u1_t u1_t u1_t integrator1
xint2_t vdda 0 u1_t vcm_t ic_t p2s_t p2sb_t p1_t p1b_t prst_t prstb_t u2_t integrator2
xg1_t 0 u1_t 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg2_t 0 u1_t 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg3_t 0 u2_t 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* copy g: grounded mode, bs = 0, both pair nodes on one diode
rbe_g bias vbe_g 520k
xq_g vbe_g vbe_g 0 0 npn13G2
rb_g ib_g 0 {(vdd-0.9)/2u}
rc_g ic_g 0 {(vdd-0.9)/1u}
vvcm_g vcm_gs 0 1.4
rvcm_g vcm_gs vcm_g 20k
cvcm_g vcm_g 0 2p
xdut_g vdda 0 vbe_g vbe_g vcm_g ib_g p1a_g p1ab_g pci_g pcib_g pa_r_g pa_l_g pb_r_g pb_l_g pc_l_g pc_g_g pv_vb_g pv_g_g u1_g u1_g u1_g integrator1
xint2_g vdda 0 u1_g vcm_g ic_g p2s_g p2sb_g p1_g p1b_g prst_g prstb_g u2_g integrator2
xg1_g 0 u1_g 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg2_g 0 u1_g 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg3_g 0 u2_g 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* copy s: temperature mode, a real pair at 2 uA and 10 uA
rbe_ls bias vbe_ls 1.3meg
rbe_rs bias vbe_rs 260k
xq_ls vbe_ls vbe_ls 0 0 npn13G2
xq_rs vbe_rs vbe_rs 0 0 npn13G2
rb_s ib_s 0 {(vdd-0.9)/2u}
rc_s ic_s 0 {(vdd-0.9)/1u}
vvcm_s vcm_ss 0 1.4
rvcm_s vcm_ss vcm_s 20k
cvcm_s vcm_s 0 2p
xdut_s vdda 0 vbe_ls vbe_rs vcm_s ib_s p1a_s p1ab_s pci_s pcib_s pa_r_s pa_l_s pb_r_s pb_l_s pc_l_s pc_g_s pv_vb_s pv_g_s u1_s u1_s u1_s integrator1
xint2_s vdda 0 u1_s vcm_s ic_s p2s_s p2sb_s p1_s p1b_s prst_s prstb_s u2_s integrator2
xg1_s 0 u1_s 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg2_s 0 u1_s 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg3_s 0 u2_s 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* phase lines shared by all copies
vp1a p1a 0 pulse({vdd} 0 {t1a} {tr} {tr} {per-t1a-tr} {per})
vp1ab p1ab 0 pulse(0 {vdd} {t1a} {tr} {tr} {per-t1a-tr} {per})
vp1 p1 0 pulse({vdd} 0 {t1} {tr} {tr} {per-t1-tr} {per})
vp1b p1b 0 pulse(0 {vdd} {t1} {tr} {tr} {per-t1-tr} {per})
vp2 p2 0 pulse(0 {vdd} {t2} {tr} {tr} {t2e-t2-tr} {per})
vp2s p2s 0 pulse(0 {vdd} {t2} {tr} {tr} {t2s-t2-tr} {per})
vp2sb p2sb 0 pulse({vdd} 0 {t2} {tr} {tr} {t2s-t2-tr} {per})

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

* copy s has bs = 0, 1, 1, 0 in cycles 0 to 3 and no input later, when integrator2 is reset in every phi1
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

* line resistance, 1 kohm each
rl_p1a_t p1a p1a_t 1k
rl_p1ab_t p1ab p1ab_t 1k
rl_pci_t pci pci_t 1k
rl_pcib_t pcib pcib_t 1k
rl_pv_vb_t vdda pv_vb_t 1k
rl_pv_g_t p12 pv_g_t 1k
rl_p2s_t p2s p2s_t 1k
rl_p2sb_t p2sb p2sb_t 1k
rl_p1_t p1 p1_t 1k
rl_p1b_t p1b p1b_t 1k
rl_prst_t prst prst_t 1k
rl_prstb_t prstb prstb_t 1k
rl_pa_r_t p1 pa_r_t 1k
rl_pa_l_t p2 pa_l_t 1k
rl_pb_r_t p1 pb_r_t 1k
rl_pb_l_t p2 pb_l_t 1k
rl_pc_l_t 0 pc_l_t 1k
rl_pc_g_t p12 pc_g_t 1k

rl_p1a_g p1a p1a_g 1k
rl_p1ab_g p1ab p1ab_g 1k
rl_pci_g pci pci_g 1k
rl_pcib_g pcib pcib_g 1k
rl_pv_vb_g vdda pv_vb_g 1k
rl_pv_g_g p12 pv_g_g 1k
rl_p2s_g p2s p2s_g 1k
rl_p2sb_g p2sb p2sb_g 1k
rl_p1_g p1 p1_g 1k
rl_p1b_g p1b p1b_g 1k
rl_prst_g prst prst_g 1k
rl_prstb_g prstb prstb_g 1k
rl_pa_r_g p1 pa_r_g 1k
rl_pa_l_g p2 pa_l_g 1k
rl_pb_r_g 0 pb_r_g 1k
rl_pb_l_g p12 pb_l_g 1k
rl_pc_l_g 0 pc_l_g 1k
rl_pc_g_g p12 pc_g_g 1k

rl_p1a_s p1a p1a_s 1k
rl_p1ab_s p1ab p1ab_s 1k
rl_pci_s pci pci_s 1k
rl_pcib_s pcib pcib_s 1k
rl_pv_vb_s vdda pv_vb_s 1k
rl_pv_g_s p12 pv_g_s 1k
rl_p2s_s p2s p2s_s 1k
rl_p2sb_s p2sb p2sb_s 1k
rl_p1_s p1 p1_s 1k
rl_p1b_s p1b p1b_s 1k
rl_prst_s srst prst_s 1k
rl_prstb_s srstb prstb_s 1k
rl_pa_r_s sar pa_r_s 1k
rl_pa_l_s q2n pa_l_s 1k
rl_pb_r_s sar pb_r_s 1k
rl_pb_l_s q2n pb_l_s 1k
rl_pc_l_s q2 pc_l_s 1k
rl_pc_g_s scg pc_g_s 1k

.control
set num_threads=1
save u1_t u1_g u1_s u2_t u2_g u2_s vcm_t vcm_g vcm_s
tran 0.5n 20u 0 2n

* u1 when the comparator decides, two cycles after the reset and at the last cycle
meas tran ut_first find v(u1_t) at=2.818u
meas tran ut_last find v(u1_t) at=19.818u
meas tran ug_first find v(u1_g) at=2.818u
meas tran ug_last find v(u1_g) at=19.818u
meas tran ut_reset find v(u1_t) at=0.818u
meas tran ug_reset find v(u1_g) at=0.818u
meas tran ot find v(u1_t) at=10.32u
meas tran og find v(u1_g) at=10.32u
meas tran vt find v(vcm_t) at=10.32u
meas tran vg find v(vcm_g) at=10.32u

* charge_fc is ci1 times the drift of u1 a cycle, so it is positive when u1 rises
let charge_t = (ut_last - ut_first)/17*200
let charge_g = (ug_last - ug_first)/17*200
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

* full-scale steps with bs = 1 in cycles 1 and 2, from the phi2 edge to the decision
meas tran s0 find v(u1_s) at=0.818u
meas tran s1 find v(u1_s) at=1.818u
meas tran s2 find v(u1_s) at=2.818u
meas tran s1a find v(u1_s) at=1.788u
meas tran s2a find v(u1_s) at=2.788u
let slope1 = (s1 - s1a)/30n
let slope2 = (s2 - s2a)/30n
let tol1 = 1e-4*abs(s1 - s0)
let tol2 = 1e-4*abs(s2 - s1)
let err1 = abs(v(u1_s) - s1)
let err2 = abs(v(u1_s) - s2)
meas tran t1 when err1=tol1 cross=last from=1.353u to=1.818u
meas tran t2 when err2=tol2 cross=last from=2.353u to=2.818u
let settle1 = (t1 - 1.353u)*1e9
let settle2 = (t2 - 2.353u)*1e9
let step1 = (s1 - s0)*1000
let step2 = (s2 - s1)*1000
let rate1 = slope1
let rate2 = slope2
echo "step_mv = $&step1"
echo "step_mv = $&step2"
echo "settle_ns = $&settle1"
echo "settle_ns = $&settle2"
echo "end_slope_uv_per_us = $&rate1"
echo "end_slope_uv_per_us = $&rate2"

* kicks after the decision from the integrator2 sampling switch, against u1 just before ci1 opens
meas tran s2e find v(u1_s) at=2.955u
let err2e = abs(v(u1_s) - s2e)
meas tran t2e when err2e=tol2 cross=last from=2.822u to=2.955u
let kick2 = (t2e - 2.822u)*1e9
echo "kick_settle_ns = $&kick2"

* u1 when the comparator decides in cycles 0 to 3, and the extremes of u2
meas tran s3 find v(u1_s) at=3.818u
meas tran u2_peak max v(u2_s)
meas tran u2_trough min v(u2_s)
let u1_0 = s0 - 1.4
let u1_1 = s1 - 1.4
let u1_2 = s2 - 1.4
let u1_3 = s3 - 1.4
echo "u1_minus_vcm_v = $&u1_0"
echo "u1_minus_vcm_v = $&u1_1"
echo "u1_minus_vcm_v = $&u1_2"
echo "u1_minus_vcm_v = $&u1_3"
.endc

.end
