comparator offset referred to u1 by a short bisection

vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}

* front end at code 16, first in the deck for the same mismatch as the other decks
ren vdda en 10k
rswap swap 0 10k
rtrim4 vdda trim4 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
xfe vdda 0 en swap trim4 trim3 trim2 trim1 trim0 vbe_l vbe_r vcm ibias_ota1 ibias_ota2 ib frontend
xdut vdda vddl 0 u1 u2 vcm ib cmp_clk cmp comparator
xload cmpbuf cmp vddl 0 sg13g2_buf_2
xbank_l vbe_l 0 cap_cmim w=18.3u l=18.3u
xbank_r vbe_r 0 cap_cmim w=18.3u l=18.3u
xload_ota1 ibias_ota1 ibias_ota1 vdda vdda sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_ota2 ibias_ota2 ibias_ota2 vdda vdda sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* one decision at 50 ns, after a reset from the operating point
vclk clksrc 0 pulse(0 {vdd} 50n 1n 1n 200n 1u)
rclk clksrc cmp_clk 1k

* u2 rests at vcm and u1 at vcm plus the offset under test
vu1rest u1rest 0 1.4
vu1off u1src u1rest 0
vu2rest u2src 0 1.4
ru1 u1src u1 10k
ru2 u2src u2 10k
xcu1 u1 0 cap_cmim w=25.8u l=25.8u
xcu2 u2 0 cap_cmim w=25.8u l=25.8u

* wire loads of the top cell
xw_vcm vcm 0 cparasitic c=20f
xw_ib ib 0 cparasitic c=10f
xw_vbe_l vbe_l 0 cparasitic c=25f
xw_vbe_r vbe_r 0 cparasitic c=25f
xwcmp cmp 0 cparasitic c=5f

.control
set num_threads=1
save cmp u1 u2 vcm vddl
op
let vcm_op = v(vcm)
alter vu1rest dc = $&vcm_op
alter vu2rest dc = $&vcm_op

* six halvings of u1 - vcm over +-100 mV leave 3.1 mV, far finer than the loop needs
* shell variables carry the bounds, because every transient opens a new plot
set low = -0.1
set high = 0.1
set flips = 0
set rest = 1000
set first = 1
repeat 6
  let middle = ($low + $high)/2
  set middle = $&middle
  alter vu1off dc = $middle
  tran 1n 0.1u 0 5n
  let level = -1
  meas tran level find v(cmp) at=0.095u
  let half = v(vddl)[0]/2
  if $first = 1
    let sum = v(u1) - v(vcm) + v(u2) - v(vcm)
    let rest = 1
    meas tran rest find sum at=45n
    let rest = rest - $middle
    set rest = $&rest
    set first = 0
  end
  if level > half
    set high = $middle
    set flips = 1
  else
    set low = $middle
  end
  echo "level = $&level"
end
echo "low = $low"
echo "high = $high"
echo "rest = $rest"
echo "decided_one = $flips"
.endc

.end
