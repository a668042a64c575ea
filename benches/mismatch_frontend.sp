frontend pair with mismatch in both swap states
.param vdd=3.3

vdda vdda 0 {vdd}
vload vload 0 {vdd}
venable enable 0 {vdd}
vswap swap_drive 0 0
ren enable en 10k
rswap swap_drive swap 10k
rtrim4 vdda trim4 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
xdut vdda 0 en swap trim4 trim3 trim2 trim1 trim0 vbe_l vbe_r vcm ibias_ota1 ibias_ota2 ibias_cmp frontend

* next-stage loads
xbank_l vbe_l 0 cap_cmim w=18.3u l=18.3u
xbank_r vbe_r 0 cap_cmim w=18.3u l=18.3u
xsample_cm vcm 0 cap_cmim w=11.5u l=11.5u
xload_ota1 ibias_ota1 ibias_ota1 vload vload sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_ota2 ibias_ota2 ibias_ota2 vload vload sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_cmp ibias_cmp ibias_cmp vload vload sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* simulation temperature as a node, for the control script
btemp celsius 0 v=temper
rtemp celsius 0 1meg

.control
set num_threads=1

* state A
op
let supply = v(vdda)
let small_a = -(@q.xdut.xbody.xpair_a1.qnpn13g2[ie] + @q.xdut.xbody.xpair_a2.qnpn13g2[ie] + @q.xdut.xbody.xpair_a3.qnpn13g2[ie] + @q.xdut.xbody.xpair_a4.qnpn13g2[ie])
let large_a = -(@q.xdut.xbody.xpair_b1.qnpn13g2[ie] + @q.xdut.xbody.xpair_b2.qnpn13g2[ie] + @q.xdut.xbody.xpair_b3.qnpn13g2[ie] + @q.xdut.xbody.xpair_b4.qnpn13g2[ie])
let ratio_error_pct = 100*(large_a/small_a/5 - 1)
let dvbe_a = v(vbe_r) - v(vbe_l)

* state B
alter vswap dc = op1.supply
op
let dvbe_b = v(vbe_r) - v(vbe_l)

* the pair's own share of ptat error, in C at this temperature
* n and d are the fit of dVBE to the typical sweep in tsmon/constants.json
let kelvin = v(celsius) + 273.15
let dvbe_nominal = 1.075159*8.617333e-5*kelvin*ln(5) - 0.0020472
let dvbe_error_c = ((op1.dvbe_a + dvbe_b)/2/dvbe_nominal - 1)*kelvin
let dvbe_mv = 500*(op1.dvbe_a + dvbe_b)
let swap_split_uv = 1e6*(op1.dvbe_a - dvbe_b)
let ratio_error_pct = op1.ratio_error_pct
print ratio_error_pct dvbe_error_c dvbe_mv swap_split_uv
.endc
.end
