second-integrator and bias-core loops

* bias core
vdda vdda 0 {vdd}
vload vload 0 {vdd}
ren vdda en 10k
rswap swap 0 10k
rtrim4 vdda trim4 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
xdut vdda 0 en swap trim4 trim3 trim2 trim1 trim0 vbe_l vbe_r vcm ibias_ota1 ibias_ota2 ibias_cmp amp_out mirror_gate frontend_open

* next-stage loads
xbank_l vbe_l 0 cap_cmim w=18.3u l=18.3u
xbank_r vbe_r 0 cap_cmim w=18.3u l=18.3u
xsample_cm vcm 0 cap_cmim w=11.5u l=11.5u
xload_ota1 ibias_ota1 ibias_ota1 vload vload sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_ota2 ibias_ota2 ibias_ota2 vload vload sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_cmp ibias_cmp ibias_cmp vload vload sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* closed cell beside it, to show that the probe leaves the operating point alone
xclosed vdda 0 en swap trim4 trim3 trim2 trim1 trim0 closed_vbe_l closed_vbe_r closed_vcm closed_ota1 closed_ota2 closed_cmp frontend
xclosed_bank_l closed_vbe_l 0 cap_cmim w=18.3u l=18.3u
xclosed_bank_r closed_vbe_r 0 cap_cmim w=18.3u l=18.3u
xclosed_sample_cm closed_vcm 0 cap_cmim w=11.5u l=11.5u
xclosed_ota1 closed_ota1 closed_ota1 vload vload sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xclosed_ota2 closed_ota2 closed_ota2 vload vload sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclosed_cmp closed_cmp closed_cmp vload vload sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* probe between the amplifier output and the mirror gates
vprobe mirror_gate amp_out dc 0 ac 1
iprobe 0 mirror_gate dc 0 ac 0

* second integrator
* common mode, u1, bias and held phase lines of one copy, so the copies share nothing but the supply
* each copy takes vcm and its bias current from a front end of its own
.subckt rig vdda vcm u1 ib h l
vh hs 0 {vdd}
rh hs h 1k
vl ls 0 0
rl ls l 1k
ren vdda en 10k
rswap swap 0 10k
rtrim4 vdda trim4 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
xfe vdda 0 en swap trim4 trim3 trim2 trim1 trim0 vbe_l vbe_r vcm ota1 ib cmp frontend
xbank_l vbe_l 0 cap_cmim w=18.3u l=18.3u
xbank_r vbe_r 0 cap_cmim w=18.3u l=18.3u
xload_ota1 ota1 ota1 vdda vdda sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_cmp cmp cmp vdda vdda sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vu1 u1_src vcm 0
ru1 u1_src u1 1k
.ends rig


* ci2 holds in phi2, probe at fb
* the reset switch stays closed and rs returns to out through a choke and a dc source,
* which gives the summing node the operating point that its charge sets in phi2. above 1 hz the choke is open.
xr2 vdda vcm2 u1_2 ib2 h2 l2 rig
xdut2 vdda 0 u1_2 vcm2 ib2 h2 l2 l2 h2 h2 l2 out2 fb2 rs2 integrator2_core
vpf fb2 out2 dc 0 ac 1
ipf 0 out2 dc 0 ac 0
lch2 out2 rsc2 1e12
vsh2 rsc2 rs2 0
xgate2 0 out2 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* transfer in phi1, probe at fb, operating point as above
xr1 vdda vcm1 u1_1 ib1 h1 l1 rig
xdut1 vdda 0 u1_1 vcm1 ib1 l1 h1 h1 l1 h1 l1 out1 fb1 rs1 integrator2_core
vpa fb1 out1 dc 0 ac 1
ipa 0 out1 dc 0 ac 0
lch1 out1 rsc1 1e12
vsh1 rsc1 rs1 0
xgate1 0 out1 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset in phi1 of the first cycle, probe at rs
xr0 vdda vcm0 u1_0 ib0 h0 l0 rig
xdut0 vdda 0 u1_0 vcm0 ib0 l0 h0 h0 l0 h0 l0 out0 out0 rs0 integrator2_core
vpr rs0 out0 dc 0 ac 1
ipr 0 out0 dc 0 ac 0
xgate0 0 out0 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* the joined cell in reset, driven by a current into out, whose impedance would peak if the loop rang
xrj vdda vcmj u1_j ibj hj lj rig
xjoined vdda 0 u1_j vcmj ibj lj hj hj lj hj lj outj integrator2
ipj 0 outj dc 0 ac 1
xgatej 0 outj 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
op
print v(out2) v(out1) v(out0) v(outj) v(xdut2.sum) v(xdut2.fold_r) v(xdut2.vbnc) v(xdut2.vbpc)
ac dec 20 10 10g
alter @vpf[acmag]=0
alter @vpa[acmag]=0
alter @vpr[acmag]=0
alter @ipf[acmag]=1
alter @ipa[acmag]=1
alter @ipr[acmag]=1
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
alter @ipj[acmag]=0
ac dec 20 10 10g

* middlebrook double injection, voltage run then current run
* the unwrapped phase is taken against its value at 100 hz and brought back into one turn
let tv2 = -ac1.v(out2)/ac1.v(fb2)
let ib2 = -i(vpf)
let ti2 = (1-ib2)/ib2
let t2 = (tv2*ti2-1)/(tv2+ti2+2)
let tv1 = -ac1.v(out1)/ac1.v(fb1)
let ib1 = -i(vpa)
let ti1 = (1-ib1)/ib1
let t1 = (tv1*ti1-1)/(tv1+ti1+2)
let tv0 = -ac1.v(out0)/ac1.v(rs0)
let ib0 = -i(vpr)
let ti0 = (1-ib0)/ib0
let t0 = (tv0*ti0-1)/(tv0+ti0+2)
let a2 = -ac1.v(out2)/(ac1.v(xdut2.sum)-ac1.v(vcm2))
let t2db = db(t2)
let t1db = db(t1)
let t0db = db(t0)
let t2ph = 180/pi*cph(t2)
let t1ph = 180/pi*cph(t1)
let t0ph = 180/pi*cph(t0)
let a2db = db(a2)
let zdb = db(ac1.v(outj))
meas ac gain2 find a2db at=100
meas ac ph2low find t2ph at=100
meas ac ph1low find t1ph at=100
meas ac ph0low find t0ph at=100
meas ac fu2 when t2db=0 fall=1
meas ac fu1 when t1db=0 fall=1
meas ac fu0 when t0db=0 fall=1
meas ac ph2 find t2ph at=fu2
meas ac ph1 find t1ph at=fu1
meas ac ph0 find t0ph at=fu0
meas ac zlow find zdb at=100
meas ac zmax max zdb
let d2 = ph2 - ph2low
if d2 > 0
  let d2 = d2 - 360
end
if d2 < -360
  let d2 = d2 + 360
end
let pm2 = 180 + d2
let d1 = ph1 - ph1low
if d1 > 0
  let d1 = d1 - 360
end
if d1 < -360
  let d1 = d1 + 360
end
let pm1 = 180 + d1
let d0 = ph0 - ph0low
if d0 > 0
  let d0 = d0 - 360
end
if d0 < -360
  let d0 = d0 + 360
end
let pm0 = 180 + d0
let f2 = fu2/1e6
let f1 = fu1/1e6
let f0 = fu0/1e6
let peak = zmax - zlow
echo "phase_margin_deg = $&pm2"
echo "phase_margin_deg = $&pm1"
echo "phase_margin_deg = $&pm0"
echo "unity_gain_mhz = $&f2"
echo "unity_gain_mhz = $&f1"
echo "unity_gain_mhz = $&f0"
echo "joined_peaking_db = $&peak"
echo "int2_dc_gain_db = $&gain2"

* bias core, same double injection at the mirror gates
let forward_voltage = -ac1.v(amp_out)/ac1.v(mirror_gate)
let forward_current = ac2.i(vprobe)/(1 - ac2.i(vprobe))
let loop = (forward_voltage*forward_current - 1)/(forward_voltage + forward_current + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=100
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_phase find loop_phase when loop_db=0 fall=1
let pm_core = 180 + unity_phase
echo "phase_margin_deg = $&pm_core"
.endc

.end
