frontend operating points for the trim search and the sweeps, driven through ngspice -p

vdda vdda 0 {vdd}

* static controls at VDDA level, each bit and the swap state given as 0 or 1
vbit4 bit4 0 1
vbit3 bit3 0 0
vbit2 bit2 0 0
vbit1 bit1 0 0
vbit0 bit0 0 0
vstate state 0 0
btrim4 trim4_drive 0 v = v(bit4)*v(vdda)
btrim3 trim3_drive 0 v = v(bit3)*v(vdda)
btrim2 trim2_drive 0 v = v(bit2)*v(vdda)
btrim1 trim1_drive 0 v = v(bit1)*v(vdda)
btrim0 trim0_drive 0 v = v(bit0)*v(vdda)
bswap swap_drive 0 v = v(state)*v(vdda)
ren vdda en 10k
rswap swap_drive swap 10k
rtrim4 trim4_drive trim4 10k
rtrim3 trim3_drive trim3 10k
rtrim2 trim2_drive trim2 10k
rtrim1 trim1_drive trim1 10k
rtrim0 trim0_drive trim0 10k

* the front end comes first in every deck of the bench, so that it draws the same mismatch in each
xfe vdda 0 en swap trim4 trim3 trim2 trim1 trim0 vbe_l vbe_r vcm ibias_ota1 ibias_ota2 ibias_cmp frontend

* next-stage loads
xbank_l vbe_l 0 cap_cmim w=18.3u l=18.3u
xbank_r vbe_r 0 cap_cmim w=18.3u l=18.3u
xsample_cm vcm 0 cap_cmim w=11.5u l=11.5u
xload_ota1 ibias_ota1 ibias_ota1 vdda vdda sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_ota2 ibias_ota2 ibias_ota2 vdda vdda sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_cmp ibias_cmp ibias_cmp vdda vdda sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.end
