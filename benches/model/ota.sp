dc gain and input offset of both integrator otas in their switched-capacitor loops

vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}

* held phase lines, 1 kohm each
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
vlo lo_src 0 0
rlo lo_src lo 1k

* front end at code 16
ren vdda en 10k
rswap swap 0 10k
rtrim4 vdda trim4 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
xfe vdda 0 en swap trim4 trim3 trim2 trim1 trim0 vbe_l vbe_r vcm ib ic icmp frontend

* integrator1 in phi2 with bs = 0, ci1 in the loop and the auto-zero switch closed
* az returns to u1 through a choke, which sets the operating point of phi2 and is open above 1 hz
xi1 vdda 0 vbe_l vbe_r vcm ib hi lo hi lo lo hi lo hi lo hi hi hi u1 fb az integrator1
vprobe1 fb u1 dc 0 ac 1
lchoke1 u1 az_dc 1e12
vshort1 az_dc az 0

* integrator2 samples u1 and is held in reset, its loop closed through a second choke
xi2 vdda 0 u1 vcm ic hi lo lo hi hi lo u2 u2 rs integrator2_core
vprobe2 rs rs_ac dc 0 ac 1
lchoke2 u2 rs_ac 1e12
xcmp vdda vddl 0 u1 u2 vcm icmp lo cmp comparator
xload_cmp cmp_seen cmp vddl 0 sg13g2_buf_2

* wire loads of the top cell
xw_vbe_l vbe_l 0 cparasitic c=25f
xw_vbe_r vbe_r 0 cparasitic c=25f
xw_vcm vcm 0 cparasitic c=20f
xw_u1 u1 0 cparasitic c=10f
xw_u2 u2 0 cparasitic c=8f
xw_ib ib 0 cparasitic c=10f
xw_ic ic 0 cparasitic c=10f
xw_icmp icmp 0 cparasitic c=10f

.control
set num_threads=1
op
rusage totiter time
let ota1_offset = v(xi1.sum) - v(vcm)
let ota2_offset = v(xi2.sum) - v(vcm)
let u1_level = v(u1)
let u2_level = v(u2)

* gain of each ota from its own input at 10 hz
* both loops are excited at once, which leaves the ratio of each ota's output to its input alone
ac lin 1 10 10
rusage totiter time
let ota1_gain = mag(v(u1)/(v(xi1.sum) - v(vcm)))
let ota2_gain = mag(v(u2)/(v(xi2.sum) - v(vcm)))
print ota1_gain ota2_gain op1.ota1_offset op1.ota2_offset op1.u1_level op1.u2_level
.endc

.end
