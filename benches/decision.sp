comparator decision time, polarity over the input range, and kickback

vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}

* front end at code 16 on a supply of its own, so that i(vdda) is the comparator alone
vfe vdda_fe 0 {vdd}
ren vdda_fe en 10k
rswap swap 0 10k
rtrim4 vdda_fe trim4 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
xfe vdda_fe 0 en swap trim4 trim3 trim2 trim1 trim0 vbe_l vbe_r vcm_fe ibias_ota1 ibias_ota2 ib frontend
xbank_l vbe_l 0 cap_cmim w=18.3u l=18.3u
xbank_r vbe_r 0 cap_cmim w=18.3u l=18.3u
xload_ota1 ibias_ota1 ibias_ota1 vdda_fe vdda_fe sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_ota2 ibias_ota2 ibias_ota2 vdda_fe vdda_fe sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cmp_clk as the clock generator drives it, one decision a microsecond from 0.3 us
vclk clksrc 0 pulse(0 {vdd} 0.3u 1n 1n 200n 1u)
rclk clksrc cmp_clk 1k

* inputs as offsets from vcm
* u1 returns to vcm while the first integrator auto-zeroes (from the falling cmp_clk) and settles in phi2, and u2 moves in phi1.
* decisions alternate in sign, so every decision toggles cmp against the held state.
* the sums are -0.2 V, then +-2 mV and +-1 mV at the centre, +-2 mV with u1 at +-0.35 V, +-2 mV with u2 at +-0.5 V,
* and last u1 and u2 each at vcm + 0.6 V and vcm - 0.45 V.
* the rest levels are set to the operating point of vcm before the transient.
vu1rest u1rest 0 1.4
vu2rest u2rest 0 1.4
vu1 u1src u1rest pwl(0.00u 0.000 0.50u 0.000 0.51u 0.000 0.82u 0.000 0.83u 0.000 1.50u 0.000
+ 1.51u 0.000 1.82u 0.000 1.83u 0.000 2.50u 0.000 2.51u 0.000 2.82u 0.000
+ 2.83u 0.001 3.50u 0.001 3.51u 0.000 3.82u 0.000 3.83u -0.001 4.50u -0.001
+ 4.51u 0.000 4.82u 0.000 4.83u 0.350 5.50u 0.350 5.51u 0.000 5.82u 0.000
+ 5.83u 0.350 6.50u 0.350 6.51u 0.000 6.82u 0.000 6.83u -0.350 7.50u -0.350
+ 7.51u 0.000 7.82u 0.000 7.83u -0.350 8.50u -0.350 8.51u 0.000 8.82u 0.000
+ 8.83u -0.498 9.50u -0.498 9.51u 0.000 9.82u 0.000 9.83u -0.502 10.50u -0.502
+ 10.51u 0.000 10.82u 0.000 10.83u 0.502 11.50u 0.502 11.51u 0.000 11.82u 0.000
+ 11.83u 0.498 12.50u 0.498 12.51u 0.000 12.82u 0.000 12.83u 0.600 13.50u 0.600
+ 13.51u 0.000 13.82u 0.000 13.83u -0.450 14.50u -0.450 14.51u 0.000 14.82u 0.000
+ 14.83u -0.450 15.50u -0.450 15.51u 0.000 15.82u 0.000 15.83u 0.448)
vu2 u2src u2rest pwl(0.00u -0.200 0.60u -0.200 0.61u 0.002 1.60u 0.002 1.61u -0.002 2.60u -0.002
+ 2.61u 0.000 3.60u 0.000 3.61u 0.000 4.60u 0.000 4.61u -0.348 5.60u -0.348
+ 5.61u -0.352 6.60u -0.352 6.61u 0.352 7.60u 0.352 7.61u 0.348 8.60u 0.348
+ 8.61u 0.500 9.60u 0.500 9.61u 0.500 10.60u 0.500 10.61u -0.500 11.60u -0.500
+ 11.61u -0.500 12.60u -0.500 12.61u -0.450 13.60u -0.450 13.61u 0.448 14.60u 0.448
+ 14.61u 0.600 15.60u 0.600 15.61u -0.450)
ru1 u1src u1 10k
ru2 u2src u2 10k
vvcm vcm_fe vcm 0

* loop-filter outputs and wire loads of the top cell
xcu1 u1 0 cap_cmim w=25.8u l=25.8u
xcu2 u2 0 cap_cmim w=25.8u l=25.8u
xw_vcm vcm 0 cparasitic c=20f
xw_ib ib 0 cparasitic c=10f
xw_vbe_l vbe_l 0 cparasitic c=25f
xw_vbe_r vbe_r 0 cparasitic c=25f

xdut vdda vddl 0 u1 u2 vcm ib cmp_clk cmp comparator

* the next stage is a kit buffer on VDDL
xload cmpbuf cmp vddl 0 sg13g2_buf_2
xwcmp cmp 0 cparasitic c=5f

.save v(cmp_clk) v(cmp) v(vdda) v(vddl) v(vcm) i(vdda) i(vu1) i(vu2) i(vvcm)

.control
set num_threads=1
op
let vcm_op = v(vcm)
alter vu1rest dc = $&vcm_op
alter vu2rest dc = $&vcm_op
tran 5n 17.4u
let vh = v(vdda)[0]/2
let lh = v(vddl)[0]/2
let count = 17
let errors = 0
let failures = 0
let worst = 0
let kick = 0
let kickv = 0

let j = 0
while j lt count
  let t0 = j*1e-6 + 0.2e-6
  let t1 = t0 + 0.2e-6
  let tclk = -1
  meas tran tclk when v(cmp_clk)=$&vh rise=1 from=$&t0 to=$&t1
  let bad = tclk lt 0

  * polarity just before the next decision, odd decisions are positive
  let ts = j*1e-6 + 1.25e-6
  let level = -9
  meas tran level find v(cmp) at=$&ts
  let bad = bad + (level lt -8)
  let want = 2*(j - 2*floor(j/2)) - 1
  let got = 2*(level gt lh) - 1
  if got ne want
    let errors = errors + 1
  end

  * the first decision starts from an unknown held state, so it is timed only from the second on
  if bad eq 0 & j gt 0
    * time to cmp crossing VDDL/2, every decision toggles it
    let tend = tclk + 500e-9
    let tcmp = -1
    meas tran tcmp when v(cmp)=$&lh cross=1 from=$&tclk to=$&tend
    if tcmp lt 0
      let bad = bad + 1
    else
      let d = tcmp - tclk
      if d gt worst
        let worst = d
      end
    end

    * charge drawn through the source resistors while the latch decides
    let ka = tclk - 2e-9
    let kb = tclk + 150e-9
    let q1 = 1
    let q2 = 1
    let qv = 1
    meas tran q1 integ i(vu1) from=$&ka to=$&kb
    meas tran q2 integ i(vu2) from=$&ka to=$&kb
    meas tran qv integ i(vvcm) from=$&ka to=$&kb
    let bad = bad + (q1 eq 1) + (q2 eq 1) + (qv eq 1)
    let kick = max(kick, max(abs(q1), abs(q2)))
    let kickv = max(kickv, abs(qv))
  end

  * a decision that could not be measured counts as wrong
  if bad gt 0
    let failures = failures + 1
    if got eq want
      let errors = errors + 1
    end
  end
  let j = j + 1
end

* cmp must toggle exactly once a decision after the first, with no glitch in between
let above = v(cmp) gt lh
let npts = length(time)
let step = abs(above[1,npts-1] - above[0,npts-2])
let late = time[1,npts-1] gt 1e-6
let toggles = floor(mean(step*late)*(npts - 1) + 0.5)
let glitches = toggles - (count - 1)

let idda = 1
meas tran idda avg i(vdda) from=1u to=17.3u
if idda gt 0
  let failures = failures + 1
end

let decision_ns = worst*1e9
if failures gt 0
  let decision_ns = 1000
end
let kick_fc = kick*1e15
let kick_vcm_fc = kickv*1e15
let idd_ua = -idda*1e6
echo "polarity_errors = $&errors"
echo "decision_ns = $&decision_ns"
echo "kick_fc = $&kick_fc"
echo "kick_vcm_fc = $&kick_vcm_fc"
echo "idd_ua = $&idd_ua"
echo "cmp_glitches = $&glitches"
echo "failed_measures = $&failures"
.endc
.end
