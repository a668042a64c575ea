integrator otas at dc and the first-integrator summing-node charge with no input, one cycle in each mode

vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}

* front end at code 16
ren vdda en 10k
rswap swap 0 10k
rtrim4 vdda trim4 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

* the front end comes first, as in every deck of the bench, so that it draws the same mismatch in each
* both pair pins sit on vbe_l, so x = 0, and bs = 0 throughout
* the comparator loads u1, u2 and vcm with its clock held low
xfe vdda 0 en swap trim4 trim3 trim2 trim1 trim0 vbe_l vbe_r vcm ib ic icmp frontend
xi1 vdda 0 vbe_l vbe_l vcm ib ph1a ph1a_b phci phci_b pa_r pa_l pb_r pb_l pc_l pc_g pv_vb pv_g u1 u1 az integrator1
xi2 vdda 0 u1 vcm ic ph2s ph2s_b ph1 ph1_b prst prst_b u2 u2 rs integrator2_core
xcmp vdda vddl 0 u1 u2 vcm icmp 0 cmp comparator
xload_cmp cmp_seen cmp vddl 0 sg13g2_buf_2
xbank_r vbe_r 0 cap_cmim w=18.3u l=18.3u

* loop probes, 0 V in the transient
* at the operating point both otas are in unity gain, integrator1 through its auto-zero switch and
* integrator2 through its reset switch, so each probe excites one loop
vprobe1 az u1 dc 0 ac 1
vprobe2 rs u2 dc 0 ac 1

* wire loads of the top cell
xw_vbe_l vbe_l 0 cparasitic c=25f
xw_vbe_r vbe_r 0 cparasitic c=25f
xw_vcm vcm 0 cparasitic c=20f
xw_u1 u1 0 cparasitic c=10f
xw_u2 u2 0 cparasitic c=8f
xw_ib ib 0 cparasitic c=10f
xw_ic ic 0 cparasitic c=10f
xw_icmp icmp 0 cparasitic c=10f

* phases as in benches/charge.sp
.param t1a=325n t1=333n t2=353n t2s=822n t2a=960n t2e=980n tr=2n per=1u
vp1a l_ph1a 0 pulse({vdd} 0 {t1a} {tr} {tr} {per-t1a-tr} {per})
vp1ab l_ph1a_b 0 pulse(0 {vdd} {t1a} {tr} {tr} {per-t1a-tr} {per})
vp1 l_ph1 0 pulse({vdd} 0 {t1} {tr} {tr} {per-t1-tr} {per})
vp1b l_ph1_b 0 pulse(0 {vdd} {t1} {tr} {tr} {per-t1-tr} {per})
vp2 l_p2 0 pulse(0 {vdd} {t2} {tr} {tr} {t2e-t2-tr} {per})
vp2s l_ph2s 0 pulse(0 {vdd} {t2} {tr} {tr} {t2s-t2-tr} {per})
vp2sb l_ph2s_b 0 pulse({vdd} 0 {t2} {tr} {tr} {t2s-t2-tr} {per})
vp12a p12_m 0 pulse({vdd} 0 {t1} {tr} {tr} {per-t1-tr} {per})
vp12b l_p12 p12_m pulse(0 {vdd} {t2} {tr} {tr} {t2e-t2-tr} {per})
vpci2 pci_m 0 pulse(0 {vdd} {t2} {tr} {tr} {t2a-t2-tr} {per})
vpcir l_phci pci_m pwl(0 {vdd} {t1a} {vdd} {t1a+tr} 0)
vpcib2 pcib_m 0 pulse({vdd} 0 {t2} {tr} {tr} {t2a-t2-tr} {per})
vpcibr l_phci_b pcib_m pwl(0 {-vdd} {t1a} {-vdd} {t1a+tr} 0)
vprst l_prst 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0)
vprstb l_prst_b 0 pwl(0 0 {t1} 0 {t1+tr} {vdd})

* modes by cycle: 0 to 2 temperature, 3 grounded, 4 supply, 5 grounded
* the step of the first cycle after the reset is left out, because it differs from later ones,
* and the grounded cycles on either side of the large supply step give the leak of u1
* bank b takes phi1 from pb_r in temperature mode and from pb_l otherwise
vpbr1 pbr_a 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0)
vpbr2 l_pb_r pbr_a pulse(0 {vdd} {per} {tr} {tr} {t1-tr} {per} 2)
vpbl1 pbl_m 0 pulse(0 {vdd} {t2} {tr} {tr} {t2e-t2-tr} {per})
vpbl2 l_pb_l pbl_m pulse(0 {vdd} {3*per} {tr} {tr} {t1-tr} {per} 3)

* cv samples VDDA in phi1 of the supply cycle and VSS in every other phase
vpvb l_pv_vb 0 pulse({vdd} 0 {4*per} {tr} {tr} {t1-tr} {per} 1)
vpvg1 pvg_a 0 pulse({vdd} 0 {t1} {tr} {tr} {per-t1-tr} {per})
vpvg2 pvg_b pvg_a pulse(0 {-vdd} {4*per} {tr} {tr} {t1-tr} {per} 1)
vpvg3 l_pv_g pvg_b pulse(0 {vdd} {t2} {tr} {tr} {t2e-t2-tr} {per})

* line resistance, 1 kohm each
rl_ph1a l_ph1a ph1a 1k
rl_ph1a_b l_ph1a_b ph1a_b 1k
rl_phci l_phci phci 1k
rl_phci_b l_phci_b phci_b 1k
rl_pa_r l_ph1 pa_r 1k
rl_pa_l l_p2 pa_l 1k
rl_pb_r l_pb_r pb_r 1k
rl_pb_l l_pb_l pb_l 1k
rl_pc_l 0 pc_l 1k
rl_pc_g l_p12 pc_g 1k
rl_pv_vb l_pv_vb pv_vb 1k
rl_pv_g l_pv_g pv_g 1k
rl_ph2s l_ph2s ph2s 1k
rl_ph2s_b l_ph2s_b ph2s_b 1k
rl_ph1 l_ph1 ph1 1k
rl_ph1_b l_ph1_b ph1_b 1k
rl_prst l_prst prst 1k
rl_prst_b l_prst_b prst_b 1k

.control
set num_threads=1

* gain of each ota from its own input at 10 hz
* both loops are excited at once, which leaves the ratio of each ota's output to its input alone
ac lin 1 10 10
let ota1_gain = mag(v(u1)/(v(xi1.sum) - v(vcm)))
let ota2_gain = mag(v(u2)/(v(xi2.sum) - v(vcm)))
print ota1_gain ota2_gain

* the capacitor values of this sample, read while the ac plot is current
* capacitors

save u1 vdda vcm xi1.sum
tran 0.5n 5.83u 0 20n

* offset of the first ota in unity gain at the start of phi1
let ota1_offset = v(xi1.sum)[0] - v(vcm)[0]
let common = v(vcm)[0]

* u1 late in phi2 of cycles 1 to 5, where a decision would fall
let u1_1 = -1
let u1_2 = -1
let u1_3 = -1
let u1_4 = -1
let u1_5 = -1
meas tran u1_1 find v(u1) at=1.818u
meas tran u1_2 find v(u1) at=2.818u
meas tran u1_3 find v(u1) at=3.818u
meas tran u1_4 find v(u1) at=4.818u
meas tran u1_5 find v(u1) at=5.818u
let supply = v(vdda)[0]
print ota1_offset common u1_1 u1_2 u1_3 u1_4 u1_5 supply
.endc

.end
