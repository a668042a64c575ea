frontend operating points in both swap states
.param vdd=3.3

vdda vdda 0 {vdd}
vload vload 0 {vdd}
venable enable 0 {vdd}
vswap swap_drive 0 0
vtrim4 trim4_drive 0 {vdd}
vtrim3 trim3_drive 0 0
vtrim2 trim2_drive 0 0
vtrim1 trim1_drive 0 0
vtrim0 trim0_drive 0 0
ren enable en 10k
rswap swap_drive swap 10k
rtrim4 trim4_drive trim4 10k
rtrim3 trim3_drive trim3 10k
rtrim2 trim2_drive trim2 10k
rtrim1 trim1_drive trim1 10k
rtrim0 trim0_drive trim0 10k
xdut vdda 0 en swap trim4 trim3 trim2 trim1 trim0 vbe_l vbe_r vcm ibias_ota1 ibias_ota2 ibias_cmp frontend

* next-stage loads
xbank_l vbe_l 0 cap_cmim w=18.3u l=18.3u
xbank_r vbe_r 0 cap_cmim w=18.3u l=18.3u
xsample_cm vcm 0 cap_cmim w=11.5u l=11.5u
vsense_ota1 ibias_ota1 load_ota1 0
vsense_ota2 ibias_ota2 load_ota2 0
vsense_cmp ibias_cmp load_cmp 0
xload_ota1 load_ota1 load_ota1 vload vload sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_ota2 load_ota2 load_ota2 vload vload sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_cmp load_cmp load_cmp vload vload sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* test current into vcm for its output impedance
itest 0 vcm dc 0 ac 1

.control
set num_threads=1

* state A, code 16
op
let supply = v(vdda)
let vbe_l_a = v(vbe_l)
let vbe_r_a = v(vbe_r)
let dvbe_a_mv = 1000*(vbe_r_a - vbe_l_a)
let side_a = -(@q.xdut.xbody.xpair_a1.qnpn13g2[ie] + @q.xdut.xbody.xpair_a2.qnpn13g2[ie] + @q.xdut.xbody.xpair_a3.qnpn13g2[ie] + @q.xdut.xbody.xpair_a4.qnpn13g2[ie])
let side_b = -(@q.xdut.xbody.xpair_b1.qnpn13g2[ie] + @q.xdut.xbody.xpair_b2.qnpn13g2[ie] + @q.xdut.xbody.xpair_b3.qnpn13g2[ie] + @q.xdut.xbody.xpair_b4.qnpn13g2[ie])
let ratio_a = side_b/side_a
let pair_16 = side_a + side_b
let vcm = v(vcm)
let idd_ua = -1e6*i(vdda)
let ibias_ota1_ua = -1e6*i(vsense_ota1)
let ibias_ota2_ua = -1e6*i(vsense_ota2)
let ibias_cmp_ua = -1e6*i(vsense_cmp)
print vbe_l_a vbe_r_a dvbe_a_mv ratio_a vcm idd_ua ibias_ota1_ua ibias_ota2_ua ibias_cmp_ua

* vcm output impedance and time constant with its decoupling
ac dec 20 1k 1g
let zout = mag(v(vcm))
let zout_low = zout[0]
let vcm_zout_kohm = zout_low/1000
meas ac corner_hz when zout=zout_low/sqrt(2) fall=1
let vcm_tau_ns = 1e9/(2*pi*corner_hz)
print vcm_zout_kohm vcm_tau_ns

* state B
alter vswap dc = op1.supply
op
let vbe_l_b = v(vbe_l)
let vbe_r_b = v(vbe_r)
let dvbe_b_mv = 1000*(vbe_r_b - vbe_l_b)
let side_a = -(@q.xdut.xbody.xpair_a1.qnpn13g2[ie] + @q.xdut.xbody.xpair_a2.qnpn13g2[ie] + @q.xdut.xbody.xpair_a3.qnpn13g2[ie] + @q.xdut.xbody.xpair_a4.qnpn13g2[ie])
let side_b = -(@q.xdut.xbody.xpair_b1.qnpn13g2[ie] + @q.xdut.xbody.xpair_b2.qnpn13g2[ie] + @q.xdut.xbody.xpair_b3.qnpn13g2[ie] + @q.xdut.xbody.xpair_b4.qnpn13g2[ie])
let ratio_b = side_a/side_b
print vbe_l_b vbe_r_b dvbe_b_mv ratio_b

* code 17, code 0 and code 31, in state A
alter vswap dc = 0
alter vtrim0 dc = op1.supply
op
let pair_17 = -(@q.xdut.xbody.xpair_a1.qnpn13g2[ie] + @q.xdut.xbody.xpair_a2.qnpn13g2[ie] + @q.xdut.xbody.xpair_a3.qnpn13g2[ie] + @q.xdut.xbody.xpair_a4.qnpn13g2[ie] + @q.xdut.xbody.xpair_b1.qnpn13g2[ie] + @q.xdut.xbody.xpair_b2.qnpn13g2[ie] + @q.xdut.xbody.xpair_b3.qnpn13g2[ie] + @q.xdut.xbody.xpair_b4.qnpn13g2[ie])
let trim_step_pct = 100*(pair_17/op1.pair_16 - 1)
print trim_step_pct

alter vtrim4 dc = 0
alter vtrim0 dc = 0
op
let pair_0 = -(@q.xdut.xbody.xpair_a1.qnpn13g2[ie] + @q.xdut.xbody.xpair_a2.qnpn13g2[ie] + @q.xdut.xbody.xpair_a3.qnpn13g2[ie] + @q.xdut.xbody.xpair_a4.qnpn13g2[ie] + @q.xdut.xbody.xpair_b1.qnpn13g2[ie] + @q.xdut.xbody.xpair_b2.qnpn13g2[ie] + @q.xdut.xbody.xpair_b3.qnpn13g2[ie] + @q.xdut.xbody.xpair_b4.qnpn13g2[ie])
let trim_code0_pct = 100*(pair_0/op1.pair_16 - 1)
print trim_code0_pct

alter vtrim3 dc = op1.supply
alter vtrim2 dc = op1.supply
alter vtrim1 dc = op1.supply
alter vtrim4 dc = op1.supply
alter vtrim0 dc = op1.supply
op
let pair_31 = -(@q.xdut.xbody.xpair_a1.qnpn13g2[ie] + @q.xdut.xbody.xpair_a2.qnpn13g2[ie] + @q.xdut.xbody.xpair_a3.qnpn13g2[ie] + @q.xdut.xbody.xpair_a4.qnpn13g2[ie] + @q.xdut.xbody.xpair_b1.qnpn13g2[ie] + @q.xdut.xbody.xpair_b2.qnpn13g2[ie] + @q.xdut.xbody.xpair_b3.qnpn13g2[ie] + @q.xdut.xbody.xpair_b4.qnpn13g2[ie])
let trim_code31_pct = 100*(pair_31/op1.pair_16 - 1)
print trim_code31_pct

* disabled
alter venable dc = 0
op
let idd_off_na = -1e9*i(vdda)
print idd_off_na
.endc
.end
