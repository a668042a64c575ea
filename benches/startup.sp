frontend start-up from a forced zero state
.param vdd=3.3
.param ramp=1u

vdda vdda 0 dc {vdd} pwl(0 0 {ramp} {vdd})
ren vdda en 10k
rswap swap 0 10k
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
vsense_ota1 ibias_ota1 load_ota1 0
vsense_ota2 ibias_ota2 load_ota2 0
vsense_cmp ibias_cmp load_cmp 0
xload_ota1 load_ota1 load_ota1 vdda vdda sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_ota2 load_ota2 load_ota2 vdda vdda sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_cmp load_cmp load_cmp vdda vdda sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* the large step only applies during the slow ramp, the solver refines at its end
.tran 20n {ramp+100u} 0 {ramp/50+0.2u} uic

.control
set num_threads=1
save vdda vbe_l vbe_r vcm vsense_ota1#branch vsense_ota2#branch vsense_cmp#branch
op
let final_vbe_l = v(vbe_l)
let final_vbe_r = v(vbe_r)
let final_vcm = v(vcm)
let final_ota1 = i(vsense_ota1)
let final_ota2 = i(vsense_ota2)
let final_cmp = i(vsense_cmp)
let supply = v(vdda)
run

* deviation of each output from its operating point
let error = abs(v(vbe_l)/op1.final_vbe_l - 1)
let next = abs(v(vbe_r)/op1.final_vbe_r - 1)
let error = (error + next + abs(error - next))/2
let next = abs(v(vcm)/op1.final_vcm - 1)
let error = (error + next + abs(error - next))/2
let next = abs(i(vsense_ota1)/op1.final_ota1 - 1)
let error = (error + next + abs(error - next))/2
let next = abs(i(vsense_ota2)/op1.final_ota2 - 1)
let error = (error + next + abs(error - next))/2
let next = abs(i(vsense_cmp)/op1.final_cmp - 1)
let error = (error + next + abs(error - next))/2

let last = length(time) - 1
let run_end = time[last]
meas tran ramp_end when v(vdda)=op1.supply*0.9999 rise=1
let after_ramp = (run_end - ramp_end)*1e6
let settle_us = after_ramp
let final_error = error[last]
if after_ramp < 99.9
  echo "the transient stopped early"
  quit 1
end
if final_error < 1e-3
  meas tran entered when error=1e-3 fall=last
  let settle_us = (entered - ramp_end)*1e6
  if settle_us < 0
    let settle_us = 0
  end
end
print final_error settle_us

* curve for the datasheet
let time_us = time*1e6
wrdata startup.txt time_us error
.endc
.end
