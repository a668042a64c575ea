first-integrator noise of a cycle and the noise of a reading that it gives (.noise estimate)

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

* reference input of the noise analyses, which only the output totals use
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k

* phi2 with bs = 0 in temperature mode, ci1 in the loop
* integrator2 samples u1 and is held in reset, so that its own loop has an operating point
* the auto-zero switch stays closed and az returns to out through a choke, as in benches/ota.sp,
* which sets the summing node's operating point and leaves az open above 1 hz
xl2 hi2 lo2 lines
xs2 vdda vddl hi2 lo2 hi2 lo2 lo2 hi2 lo2 hi2 lo2 hi2 hi2 hi2 hi2 lo2 lo2 hi2 hi2 lo2 lo2 out2 out2 az2 stage
lch2 out2 az2 1e12

.control
set num_threads=1
op
let vbe = v(xs2.vbe_l)
let dvbe = v(xs2.vbe_r) - v(xs2.vbe_l)
let vref = vbe + 16*dvbe
let supply = v(vdda)

* u1 noise a cycle: the phi2 output noise where ci1 opens, less the same process held on the summing
* node where the auto-zero opens 0.63 us earlier, so the spectrum takes the weight 4 sin^2(pi f dt)
noise v(out2) vnoise_in dec 20 1k 10g
setplot noise1
let weight = 4*sin(pi*frequency*0.633e-6)^2
let power = onoise_spectrum^2*weight
let last = length(frequency) - 1
let before = last - 1
let strips = (power[1,$&last] + power[0,$&before])/2*(frequency[1,$&last] - frequency[0,$&before])
let u1_uv = 1e6*sqrt(mean(strips)*last)

* one conversion: an input noise per cycle enters the sinc2 result with the weight of its bit,
* so it is divided by sqrt(sum of w^2)/sum of w = 0.10187 for w = 128 - k
let mu_rms = 0.10187*u1_uv*1e-6/(0.25*op1.vref)

* a reading averages states a and b; mu_t' = 2 (mu_t - mu_0) and the rail pairs mu_s - mu_0 with it
* a and b of tsmon/constants.json give the slope of the temperature curve
let m = 16*op1.dvbe/op1.vref
let d = op1.supply/(10*op1.vref)
let temperature_noise_c = 493.07/(1 - 0.3261*m)^2*2*mu_rms
let supply_noise_mv = 1000*op1.supply*mu_rms*sqrt((2/d^2 + 8/m^2 - 4/(d*m))/2)
print u1_uv temperature_noise_c supply_noise_mv
.endc

.end
