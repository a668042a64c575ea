tsmon whole circuit: supply current over the first cycles of a temperature conversion
.include ../spice/tsmon.spice

.param vdd=3.3 vlogic=1.2

* The charge tolerance of the other benches (chgtol=1e-15) costs 1.6 times the
* time points here and is relaxed to the simulator default. Any looser step
* control that was tried (reltol above 1e-4, xtrtol above 1, a longer step limit)
* ends in 'timestep too small' with a NaN solution (doc/failures.md).
.option reltol=1e-4 chgtol=1e-14
.param tclk=1u

* supplies ramp up from zero through their bond wire and pad resistance
* The run starts from the all-zero state, as at power-up, because the operating
* point of the whole circuit with its latches and the disabled core fails to converge.
vdda vdda_pin 0 pwl(0 0 1u {vdd})
rdda vdda_pin vdda 2
vddl vddl_pin 0 pwl(0 0 1u {vlogic})
rddl vddl_pin vddl 2

* host clock and enable
vclk clk_src 0 pulse(0 {vlogic} 0 2n 2n {tclk/2-2n} {tclk})
rclk clk_src clk 1k
ven enable_src 0 pwl(0 0 2.2u 0 2.202u {vlogic})
ren enable_src enable 1k

* trim code 16
rt4 trim4 vdda 10k
rt3 trim3 0 10k
rt2 trim2 0 10k
rt1 trim1 0 10k
rt0 trim0 0 10k

xtop vdda vddl 0 clk bs_d mode1_d mode0_d rst_d run_d swap_d en_d trim4 trim3 trim2 trim1 trim0 cmp tsmon
xload_cmp cmp_seen cmp vddl 0 sg13g2_buf_2

* control logic
abridge_in [cmp enable clk] [cmp_d enable_d clk_d] bridge_in
.model bridge_in adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p
actrl [cmp_d enable_d clk_d] [paired valid state en swap run rst mode1 mode0 bs] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/control.vvp"]
abridge_out [bs mode1 mode0 rst run swap en] [bs_d mode1_d mode0_d rst_d run_d swap_d en_d] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vlogic} t_rise=0.2n t_fall=0.2n

* enable at 2.2 us, run rises at the 64th falling edge, conversions start at 66 us
.meas tran idd avg i(vdda) from=66u to=74u
.meas tran idd_ua param='-idd*1e6'

.tran 10n 74.5u uic
.save i(vdda)
.end
