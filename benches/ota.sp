first-integrator ota in both switched-capacitor loops

* held phase lines, 1 kohm each
.subckt lines hi lo
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
vlo lo_src 0 0
rlo lo_src lo 1k
.ends lines

* one integrator1 with its own front end, loaded by integrator2 and the comparator
* each copy has its own front end, because a shared vcm carries the injection of every other copy
.subckt stage vdda vddl ph1a ph1a_b phci phci_b pa_r pa_l pb_r pb_l pc_l pc_g pv_vb pv_g ph2s ph2s_b ph1 ph1_b prst prst_b cmp_clk out fb az
ren vdda en 10k
rswap swap 0 10k
rtrim4 vdda trim4 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
xfe vdda 0 en swap trim4 trim3 trim2 trim1 trim0 vbe_l vbe_r vcm ib ic icmp frontend
xdut vdda 0 vbe_l vbe_r vcm ib ph1a ph1a_b phci phci_b pa_r pa_l pb_r pb_l pc_l pc_g pv_vb pv_g out fb az integrator1
xload vdda 0 out vcm ic ph2s ph2s_b ph1 ph1_b prst prst_b u2 integrator2
xcmp vdda vddl 0 out u2 vcm icmp cmp_clk cmp comparator
xload_cmp cmp_seen cmp vddl 0 sg13g2_buf_2

* wire loads of the top cell
xw_vbe_l vbe_l 0 cparasitic c=25f
xw_vbe_r vbe_r 0 cparasitic c=25f
xw_vcm vcm 0 cparasitic c=20f
xw_u1 out 0 cparasitic c=10f
xw_u2 u2 0 cparasitic c=8f
xw_ib ib 0 cparasitic c=10f
xw_ic ic 0 cparasitic c=10f
xw_icmp icmp 0 cparasitic c=10f
xw_en en 0 cparasitic c=5f
xw_swap swap 0 cparasitic c=5f
.ends stage

vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}

* phi2 loop with bs = 0, probe at fb
* the auto-zero switch stays closed and az returns to out through a choke and a dc source,
* which gives the summing node the operating point that its charge sets in phi2. above 1 hz the choke is open.
* integrator2 samples u1 and is held in reset, so its own loop has an operating point.
xl2 hi2 lo2 lines
xs2 vdda vddl hi2 lo2 hi2 lo2 lo2 hi2 lo2 hi2 lo2 hi2 hi2 hi2 hi2 lo2 lo2 hi2 hi2 lo2 lo2 out2 fb2 az2 stage
vp2 fb2 out2 dc 0 ac 1
ip2 0 out2 dc 0 ac 0
lch2 out2 azc2 1e12
vsh2 azc2 az2 0

* the same with u1 held 0.6 V above and below vcm, for the gain at the ends of the range
xl3 hi3 lo3 lines
xs3 vdda vddl hi3 lo3 hi3 lo3 lo3 hi3 lo3 hi3 lo3 hi3 hi3 hi3 hi3 lo3 lo3 hi3 hi3 lo3 lo3 out3 fb3 az3 stage
vp3 fb3 out3 dc 0 ac 1
lch3 out3 azc3 1e12
vsh3 azc3 az3 0.6
xl4 hi4 lo4 lines
xs4 vdda vddl hi4 lo4 hi4 lo4 lo4 hi4 lo4 hi4 lo4 hi4 hi4 hi4 hi4 lo4 lo4 hi4 hi4 lo4 lo4 out4 fb4 az4 stage
vp4 fb4 out4 dc 0 ac 1
lch4 out4 azc4 1e12
vsh4 azc4 az4 -0.6

* phi1 loop, probe at az, ci1 open, integrator2 transferring and held in reset
xl1 hi1 lo1 lines
xs1 vdda vddl hi1 lo1 lo1 hi1 hi1 lo1 hi1 lo1 lo1 hi1 hi1 lo1 lo1 hi1 hi1 lo1 hi1 lo1 lo1 out1 fb1 az1 stage
vp1 az1 out1 dc 0 ac 1
ip1 0 out1 dc 0 ac 0

.control
set num_threads=1
op
print v(out2) v(out3) v(out4) v(out1) v(xs2.xdut.sum) v(xs2.xdut.fold_r) v(xs2.xdut.mirror) v(xs2.xdut.tail)
ac dec 20 10 10g
alter @vp2[acmag]=0
alter @vp1[acmag]=0
alter @ip2[acmag]=1
alter @ip1[acmag]=1
ac dec 20 10 10g

* middlebrook double injection, voltage run then current run
* the unwrapped phase is taken against its value at 100 hz and brought back into one turn
let tv2 = -ac1.v(out2)/ac1.v(fb2)
let ib2 = -i(vp2)
let ti2 = (1-ib2)/ib2
let t2 = (tv2*ti2-1)/(tv2+ti2+2)
let tv1 = -ac1.v(out1)/ac1.v(az1)
let ib1 = -i(vp1)
let ti1 = (1-ib1)/ib1
let t1 = (tv1*ti1-1)/(tv1+ti1+2)

* ota gain from its own input, at u1 = vcm and at the ends of the range
let a2 = -ac1.v(out2)/(ac1.v(xs2.xdut.sum)-ac1.v(xs2.vcm))
let a1 = -ac1.v(out1)/(ac1.v(xs1.xdut.sum)-ac1.v(xs1.vcm))
let a3 = -ac1.v(out3)/(ac1.v(xs3.xdut.sum)-ac1.v(xs3.vcm))
let a4 = -ac1.v(out4)/(ac1.v(xs4.xdut.sum)-ac1.v(xs4.vcm))
let a2db = db(a2)
let a1db = db(a1)
let a3db = db(a3)
let a4db = db(a4)
let t2db = db(t2)
let t1db = db(t1)
let t2ph = 180/pi*cph(t2)
let t1ph = 180/pi*cph(t1)
meas ac gain2 find a2db at=100
meas ac gain1 find a1db at=100
meas ac gain3 find a3db at=100
meas ac gain4 find a4db at=100
meas ac loop2 find t2db at=100
meas ac ph2low find t2ph at=100
meas ac ph1low find t1ph at=100
meas ac fu2 when t2db=0 fall=1
meas ac fu1 when t1db=0 fall=1
meas ac ph2 find t2ph at=fu2
meas ac ph1 find t1ph at=fu1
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
let f2 = fu2/1e6
let f1 = fu1/1e6
let beta2 = loop2 - gain2
echo "dc_gain_db = $&gain2"
echo "dc_gain_db = $&gain1"
echo "dc_gain_db = $&gain3"
echo "dc_gain_db = $&gain4"
echo "phase_margin_deg = $&pm2"
echo "phase_margin_deg = $&pm1"
echo "unity_gain_mhz = $&f2"
echo "unity_gain_mhz = $&f1"
echo "feedback_db = $&beta2"

* phi2 loop gain for the datasheet
wrdata loop_gain.txt t2db t2ph
.endc

.end
