frontend under the switched loads of the integrators and the comparator

* Loose step control, as the whole-circuit run needs it. There are no XSPICE
* devices here, so the default trtol of 7 holds.
.option method=gear reltol=1e-3 chgtol=1e-14

* supplies ramp up from zero through their bond wire and pad resistance
vdda vdda_pin 0 dc {vdd} pwl(0 0 1u {vdd})
rdda vdda_pin vdda 2
vddl vddl_pin 0 dc {vlogic} pwl(0 0 1u {vlogic})
rddl vddl_pin vddl 2

* static controls, state A, code 16
ren vdda en_a 10k
rswap swap_a 0 10k
rtrim4 vdda trim4 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

* blocks as in the top cell
xfe vdda 0 en_a swap_a trim4 trim3 trim2 trim1 trim0 vbe_l vbe_r vcm ibias_ota1 ibias_ota2 ibias_cmp frontend
xi1 vdda 0 vbe_l vbe_r vcm ibias_ota1 ph1a ph1a_b phci phci_b pa_r pa_l pb_r pb_l pc_l pc_g pv_vb pv_g u1 u1 u1 integrator1
xi2 vdda 0 u1 vcm ibias_ota2 ph2s ph2s_b ph1 ph1_b prst prst_b u2 integrator2
xcmp vdda vddl 0 u1 u2 vcm ibias_cmp cmp_clk cmp comparator

* wire loads of the top cell
xw_vbe_l vbe_l 0 cparasitic c=25f
xw_vbe_r vbe_r 0 cparasitic c=25f
xw_vcm vcm 0 cparasitic c=20f
xw_u1 u1 0 cparasitic c=10f
xw_u2 u2 0 cparasitic c=8f
xw_cmp cmp 0 cparasitic c=5f
xw_ibias1 ibias_ota1 0 cparasitic c=10f
xw_ibias2 ibias_ota2 0 cparasitic c=10f
xw_ibias3 ibias_cmp 0 cparasitic c=10f
xw_en_a en_a 0 cparasitic c=5f
xw_swap_a swap_a 0 cparasitic c=5f

* phases at 1 MHz, temperature mode
* The lines hold the reset state (phi1, phi1a and rst) while the supply ramps.
* Conversions of eight cycles with the bits 0 1 1 0 1 0 0 1 start at the falling
* clk edge at 10.5 us, and each one resets both integrators in its first phi1.
* Ci1 opens 150 ns after the rising clk edge, and every edge takes 1 ns.
vph1a ph1a_drive 0 dc {vdd} pwl(0u 0 1u {vdd} 10.5u {vdd} 10.503u {vdd} 10.504u 0 11.155u 0
+ 11.156u {vdd} 11.5u {vdd}) r=10.5u
vph1a_b ph1a_b_drive 0 dc 0 pwl(0u 0 10.5u 0 10.503u 0 10.504u {vdd} 11.155u {vdd} 11.156u 0 11.5u 0) r=10.5u
vphci phci_drive 0 dc {vdd} pwl(0u 0 1u {vdd} 10.5u {vdd} 10.503u {vdd} 10.504u 0 10.508u 0
+ 10.509u {vdd} 11.15u {vdd} 11.151u 0 11.508u 0 11.509u {vdd} 12.15u {vdd} 12.151u 0 12.508u 0
+ 12.509u {vdd} 13.15u {vdd} 13.151u 0 13.508u 0 13.509u {vdd} 14.15u {vdd} 14.151u 0 14.508u 0
+ 14.509u {vdd} 15.15u {vdd} 15.151u 0 15.508u 0 15.509u {vdd} 16.15u {vdd} 16.151u 0 16.508u 0
+ 16.509u {vdd} 17.15u {vdd} 17.151u 0 17.508u 0 17.509u {vdd} 18.15u {vdd} 18.151u 0 18.155u 0
+ 18.156u {vdd} 18.5u {vdd}) r=10.5u
vphci_b phci_b_drive 0 dc 0 pwl(0u 0 10.5u 0 10.503u 0 10.504u {vdd} 10.508u {vdd} 10.509u 0
+ 11.15u 0 11.151u {vdd} 11.508u {vdd} 11.509u 0 12.15u 0 12.151u {vdd} 12.508u {vdd} 12.509u 0
+ 13.15u 0 13.151u {vdd} 13.508u {vdd} 13.509u 0 14.15u 0 14.151u {vdd} 14.508u {vdd} 14.509u 0
+ 15.15u 0 15.151u {vdd} 15.508u {vdd} 15.509u 0 16.15u 0 16.151u {vdd} 16.508u {vdd} 16.509u 0
+ 17.15u 0 17.151u {vdd} 17.508u {vdd} 17.509u 0 18.15u 0 18.151u {vdd} 18.155u {vdd} 18.156u 0
+ 18.5u 0) r=10.5u
vpa_r pa_r_drive 0 dc {vdd} pwl(0u 0 1u {vdd} 10.5u {vdd} 10.51u {vdd} 10.511u 0 11.18u 0
+ 11.181u {vdd} 11.51u {vdd} 11.511u 0 11.53u 0 11.531u {vdd} 12.16u {vdd} 12.161u 0 12.18u 0
+ 12.181u {vdd} 12.51u {vdd} 12.511u 0 12.53u 0 12.531u {vdd} 13.16u {vdd} 13.161u 0 13.18u 0
+ 13.181u {vdd} 13.51u {vdd} 13.511u 0 14.18u 0 14.181u {vdd} 14.51u {vdd} 14.511u 0 14.53u 0
+ 14.531u {vdd} 15.16u {vdd} 15.161u 0 15.18u 0 15.181u {vdd} 15.51u {vdd} 15.511u 0 16.18u 0
+ 16.181u {vdd} 16.51u {vdd} 16.511u 0 17.18u 0 17.181u {vdd} 17.51u {vdd} 17.511u 0 17.53u 0
+ 17.531u {vdd} 18.16u {vdd} 18.161u 0 18.18u 0 18.181u {vdd} 18.5u {vdd}) r=10.5u
vpa_l pa_l_drive 0 dc 0 pwl(0u 0 10.5u 0 10.53u 0 10.531u {vdd} 11.16u {vdd} 11.161u 0 13.53u 0
+ 13.531u {vdd} 14.16u {vdd} 14.161u 0 15.53u 0 15.531u {vdd} 16.16u {vdd} 16.161u 0 16.53u 0
+ 16.531u {vdd} 17.16u {vdd} 17.161u 0 18.5u 0) r=10.5u
vpb_r pb_r_drive 0 dc {vdd} pwl(0u 0 1u {vdd} 10.5u {vdd} 10.51u {vdd} 10.511u 0 11.18u 0
+ 11.181u {vdd} 11.51u {vdd} 11.511u 0 11.53u 0 11.531u {vdd} 12.16u {vdd} 12.161u 0 12.18u 0
+ 12.181u {vdd} 12.51u {vdd} 12.511u 0 12.53u 0 12.531u {vdd} 13.16u {vdd} 13.161u 0 13.18u 0
+ 13.181u {vdd} 13.51u {vdd} 13.511u 0 14.18u 0 14.181u {vdd} 14.51u {vdd} 14.511u 0 14.53u 0
+ 14.531u {vdd} 15.16u {vdd} 15.161u 0 15.18u 0 15.181u {vdd} 15.51u {vdd} 15.511u 0 16.18u 0
+ 16.181u {vdd} 16.51u {vdd} 16.511u 0 17.18u 0 17.181u {vdd} 17.51u {vdd} 17.511u 0 17.53u 0
+ 17.531u {vdd} 18.16u {vdd} 18.161u 0 18.18u 0 18.181u {vdd} 18.5u {vdd}) r=10.5u
vpb_l pb_l_drive 0 dc 0 pwl(0u 0 10.5u 0 10.53u 0 10.531u {vdd} 11.16u {vdd} 11.161u 0 13.53u 0
+ 13.531u {vdd} 14.16u {vdd} 14.161u 0 15.53u 0 15.531u {vdd} 16.16u {vdd} 16.161u 0 16.53u 0
+ 16.531u {vdd} 17.16u {vdd} 17.161u 0 18.5u 0) r=10.5u
vpc_l pc_l_drive 0 dc 0 pwl(0u 0 10.5u 0 11.53u 0 11.531u {vdd} 12.16u {vdd} 12.161u 0 12.53u 0
+ 12.531u {vdd} 13.16u {vdd} 13.161u 0 14.53u 0 14.531u {vdd} 15.16u {vdd} 15.161u 0 17.53u 0
+ 17.531u {vdd} 18.16u {vdd} 18.161u 0 18.5u 0) r=10.5u
vpc_g pc_g_drive 0 dc {vdd} pwl(0u 0 1u {vdd} 10.5u {vdd} 10.51u {vdd} 10.511u 0 10.53u 0
+ 10.531u {vdd} 11.16u {vdd} 11.161u 0 11.18u 0 11.181u {vdd} 11.51u {vdd} 11.511u 0 12.18u 0
+ 12.181u {vdd} 12.51u {vdd} 12.511u 0 13.18u 0 13.181u {vdd} 13.51u {vdd} 13.511u 0 13.53u 0
+ 13.531u {vdd} 14.16u {vdd} 14.161u 0 14.18u 0 14.181u {vdd} 14.51u {vdd} 14.511u 0 15.18u 0
+ 15.181u {vdd} 15.51u {vdd} 15.511u 0 15.53u 0 15.531u {vdd} 16.16u {vdd} 16.161u 0 16.18u 0
+ 16.181u {vdd} 16.51u {vdd} 16.511u 0 16.53u 0 16.531u {vdd} 17.16u {vdd} 17.161u 0 17.18u 0
+ 17.181u {vdd} 17.51u {vdd} 17.511u 0 18.18u 0 18.181u {vdd} 18.5u {vdd}) r=10.5u
vpv_g pv_g_drive 0 dc {vdd} pwl(0u 0 1u {vdd} 10.5u {vdd} 10.51u {vdd} 10.511u 0 10.53u 0
+ 10.531u {vdd} 11.16u {vdd} 11.161u 0 11.18u 0 11.181u {vdd} 11.5u {vdd}) r=10.5u
vph2s ph2s_drive 0 dc 0 pwl(0u 0 10.5u 0 10.53u 0 10.531u {vdd} 11.002u {vdd} 11.003u 0 11.5u 0) r=10.5u
vph2s_b ph2s_b_drive 0 dc {vdd} pwl(0u 0 1u {vdd} 10.5u {vdd} 10.53u {vdd} 10.531u 0 11.002u 0
+ 11.003u {vdd} 11.5u {vdd}) r=10.5u
vph1 ph1_drive 0 dc {vdd} pwl(0u 0 1u {vdd} 10.5u {vdd} 10.51u {vdd} 10.511u 0 11.18u 0
+ 11.181u {vdd} 11.5u {vdd}) r=10.5u
vph1_b ph1_b_drive 0 dc 0 pwl(0u 0 10.5u 0 10.51u 0 10.511u {vdd} 11.18u {vdd} 11.181u 0 11.5u 0) r=10.5u
vprst prst_drive 0 dc {vdd} pwl(0u 0 1u {vdd} 10.5u {vdd} 10.51u {vdd} 10.511u 0 18.18u 0
+ 18.181u {vdd} 18.5u {vdd}) r=10.5u
vprst_b prst_b_drive 0 dc 0 pwl(0u 0 10.5u 0 10.51u 0 10.511u {vdd} 18.18u {vdd} 18.181u 0 18.5u 0) r=10.5u
vcmp_clk cmp_clk_drive 0 dc 0 pwl(0u 0 10.5u 0 11.002u 0 11.003u {vdd} 11.18u {vdd} 11.181u 0
+ 11.5u 0) r=10.5u
vpv_vb pv_vb_drive 0 dc {vdd} pwl(0 0 1u {vdd})
rph1a ph1a_drive ph1a 500
rph1a_b ph1a_b_drive ph1a_b 500
rphci phci_drive phci 500
rphci_b phci_b_drive phci_b 500
rpa_r pa_r_drive pa_r 500
rpa_l pa_l_drive pa_l 500
rpb_r pb_r_drive pb_r 500
rpb_l pb_l_drive pb_l 500
rpc_l pc_l_drive pc_l 500
rpc_g pc_g_drive pc_g 500
rpv_vb pv_vb_drive pv_vb 500
rpv_g pv_g_drive pv_g 500
rph2s ph2s_drive ph2s 500
rph2s_b ph2s_b_drive ph2s_b 500
rph1 ph1_drive ph1 500
rph1_b ph1_b_drive ph1_b 500
rprst prst_drive prst 500
rprst_b prst_b_drive prst_b 500
rcmp_clk cmp_clk_drive cmp_clk 500
xw_ph1a ph1a 0 cparasitic c=8f
xw_ph1a_b ph1a_b 0 cparasitic c=8f
xw_phci phci 0 cparasitic c=8f
xw_phci_b phci_b 0 cparasitic c=8f
xw_pa_r pa_r 0 cparasitic c=8f
xw_pa_l pa_l 0 cparasitic c=8f
xw_pb_r pb_r 0 cparasitic c=8f
xw_pb_l pb_l 0 cparasitic c=8f
xw_pc_l pc_l 0 cparasitic c=8f
xw_pc_g pc_g 0 cparasitic c=8f
xw_pv_vb pv_vb 0 cparasitic c=8f
xw_pv_g pv_g 0 cparasitic c=8f
xw_ph2s ph2s 0 cparasitic c=8f
xw_ph2s_b ph2s_b 0 cparasitic c=8f
xw_ph1 ph1 0 cparasitic c=8f
xw_ph1_b ph1_b 0 cparasitic c=8f
xw_prst prst 0 cparasitic c=8f
xw_prst_b prst_b 0 cparasitic c=8f
xw_cmp_clk cmp_clk 0 cparasitic c=8f

* step limit, 10 ns as in the whole-circuit deck
.param step_limit=10n
.tran 10n 50.5u 0 {step_limit} uic

.control
set num_threads=1
save vbe_l vbe_r vcm vdda#branch

* power-up and static reset state
stop when time = 10.5u
run
let last = length(time) - 1
if time[last] < 10.5u - 1n
  echo "error: the transient stopped during power-up"
  quit 1
end
let start_points = length(time)
rusage traniter > iterations.txt
set words = ( `cat iterations.txt` )
let start_iterations = $words[4]

* 40 converting cycles
resume
let last = length(time) - 1
if time[last] < 50.5u - 1n
  echo "error: the transient stopped early"
  print time[last]
  quit 1
end
rusage traniter > iterations.txt
set words = ( `cat iterations.txt` )
let end_iterations = $words[4]
let points_per_cycle = (length(time) - start_points)/40
let iterations_per_cycle = (end_iterations - start_iterations)/40

* last ten cycles
meas tran mean_vbe_l avg v(vbe_l) from=40.5u to=50.5u
meas tran mean_vbe_r avg v(vbe_r) from=40.5u to=50.5u
meas tran mean_vcm avg v(vcm) from=40.5u to=50.5u
meas tran mean_idd avg i(vdda) from=40.5u to=50.5u
let idd_ua = -1e6*mean_idd

* The operating point of the static reset state is the reference. It runs after
* the transient, because an operating point ahead of a uic run seeds its first
* step, and only once the stop condition is deleted.
delete all
op
let points_per_cycle = tran1.points_per_cycle
let iterations_per_cycle = tran1.iterations_per_cycle
let idd_ua = tran1.idd_ua
let vbe_l_offset_mv = 1000*(tran1.mean_vbe_l - v(vbe_l))
let vbe_r_offset_mv = 1000*(tran1.mean_vbe_r - v(vbe_r))
let vcm_offset_mv = 1000*(tran1.mean_vcm - v(vcm))
print points_per_cycle iterations_per_cycle vbe_l_offset_mv vbe_r_offset_mv vcm_offset_mv idd_ua
.endc
.end
