.subckt clockgen_inv a y VDDL VSS
xn y a VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; sinks a shifter source pull
xp y a VDDL VDDL sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u ; rise near fall with 1.6x mobility
.ends clockgen_inv

.subckt clockgen_nand2 a b y VDDL VSS
xna y a mid VSS sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u   ; two in series
xnb mid b VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u  ; two in series
xpa y a VDDL VDDL sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xpb y b VDDL VDDL sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xcm mid VSS cparasitic c=0.5f
.ends clockgen_nand2

.subckt clockgen_nor2 a b y VDDL VSS
xna y a VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb y b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpa mid a VDDL VDDL sg13_lv_pmos w=1.6u l=0.13u as=0.54p ad=0.54p ps=3.88u pd=3.88u ; two in series
xpb y b mid VDDL sg13_lv_pmos w=1.6u l=0.13u as=0.54p ad=0.54p ps=3.88u pd=3.88u    ; two in series
xcm mid VSS cparasitic c=0.5f
.ends clockgen_nor2

* y = not (a and b or c)
.subckt clockgen_aoi21 a b c y VDDL VSS
xna y a mid VSS sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u  ; two in series
xnb mid b VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u ; two in series
xnc y c VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpa top a VDDL VDDL sg13_lv_pmos w=1.6u l=0.13u as=0.54p ad=0.54p ps=3.88u pd=3.88u ; two in series
xpb top b VDDL VDDL sg13_lv_pmos w=1.6u l=0.13u as=0.54p ad=0.54p ps=3.88u pd=3.88u ; two in series
xpc y c top VDDL sg13_lv_pmos w=1.6u l=0.13u as=0.54p ad=0.54p ps=3.88u pd=3.88u   ; two in series
xcm mid VSS cparasitic c=0.5f
xct top VSS cparasitic c=0.5f
.ends clockgen_aoi21

* cross-coupled load of one level shifter, the nmos pull-downs are placed by the caller
.subckt clockgen_latch q qb VDDA
xpq q qb VDDA VDDA sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; a fifth of the nmos at ss_cold, so a 1.08 V gate wins
xpqb qb q VDDA VDDA sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u    ; a fifth of the nmos at ss_cold, so a 1.08 V gate wins
.ends clockgen_latch

* plain shifter, q follows s, the source-driven side needs no inverted input
.subckt clockgen_shift s q qb VDDA VDDL VSS
xnqb qb s VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; overpowers the latch at 1.08 V
xnq q VDDL s VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; pulls q down into the low input
xl q qb VDDA clockgen_latch
.ends clockgen_shift

.subckt clockgen VDDA VDDL VSS clk bs mode1 mode0 rst run swap en ph1 ph1_b ph1a ph1a_b phci phci_b ph2s ph2s_b prst prst_b pa_r pa_l pb_r pb_l pc_l pc_g pv_vb pv_g cmp_clk en_a swap_a

* input inverters
xiclk clk clkb VDDL VSS clockgen_inv
xirun run runb VDDL VSS clockgen_inv
xibs bs bsb VDDL VSS clockgen_inv
xim0 mode0 mode0b VDDL VSS clockgen_inv
xim1 mode1 mode1b VDDL VSS clockgen_inv

* phi2a delay after the rising clk edge
* x charges through rcharge while clk is high and is emptied at once when clk falls.
xpcharge rtop clkb VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; far below rcharge
xrcharge rtop x VSS rppd w=0.5u l=140u                                                 ; 73 k, tc of rppd is small
xccharge x VSS cap_cmim w=36.5u l=36.5u                                                 ; 2 pf
xndump x clkb VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; empties 2 pf in about 1 ns, phi1a must fall within 10 ns

xnora x runb ab VDDL VSS clockgen_nor2
xia ab a VDDL VSS clockgen_inv

* lead of the advanced phases
xrlead ab y VSS rppd w=0.5u l=65u          ; 34 k
xclead y VSS cap_cmim w=18.3u l=18.3u      ; 0.5 pf
xia1 y a1 VDDL VSS clockgen_inv

* non-overlap gap
xrgap a1 z VSS rppd w=0.5u l=154u          ; 80 k
xcgap z VSS cap_cmim w=18.3u l=18.3u       ; 0.5 pf
xia2b z a2b VDDL VSS clockgen_inv
xia2 a2b a2 VDDL VSS clockgen_inv

* phases at VDDL
xp1b a1 a2 p1b VDDL VSS clockgen_nand2
xp1 p1b p1 VDDL VSS clockgen_inv
xp1a ab a2b p1a VDDL VSS clockgen_nor2
xp1ab p1a p1ab VDDL VSS clockgen_inv
xp2 a1 a2 p2 VDDL VSS clockgen_nor2
xp2b p2 p2b VDDL VSS clockgen_inv
xp2a a a2 p2a VDDL VSS clockgen_nor2
xcmpb clk a2b cmpb VDDL VSS clockgen_nand2

* reset term, gated by clk
* rst changes just after the falling clk edge, while phi1 is still high, so it is taken only while clk is high.
xrcb rst clk runb rcb VDDL VSS clockgen_aoi21
xrc rcb rc VDDL VSS clockgen_inv

* bit steering
xr p2b bsb r VDDL VSS clockgen_nor2
xl p2b bs l VDDL VSS clockgen_nor2

* plain shifters
xsph1 p1 ph1 ph1_b VDDA VDDL VSS clockgen_shift
xsph1a p1a ph1a ph1a_b VDDA VDDL VSS clockgen_shift
xscmp cmpb cmpb_a cmpb_a_b VDDA VDDL VSS clockgen_shift
xspcl r pc_l pc_l_b VDDA VDDL VSS clockgen_shift
xspal l pa_l pa_l_b VDDA VDDL VSS clockgen_shift
xsen en en_a en_a_b VDDA VDDL VSS clockgen_shift
xsswap swap swap_a swap_a_b VDDA VDDL VSS clockgen_shift

* cmp_clk rises through the fast falling side of its shifter and a strong inverter
xncmp cmp_clk cmpb_a VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcmp cmp_clk cmpb_a VDDA VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; within 5 ns of clk at ss_cold

* ph2s, phi2 and not clk
xn2s1 ph2s_b p2 n2s VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; two in series
xn2s2 n2s clkb VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; two in series
xn2s3 ph2s p2b VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn2s4 ph2s clk VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xl2s ph2s ph2s_b VDDA clockgen_latch

* prst, reset term and phi1
xnr1 prst_b rc nr VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u      ; two in series
xnr2 nr p1 VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u         ; two in series
xnr3 prst rcb VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnr4 prst p1b VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlr prst prst_b VDDA clockgen_latch

* phci, phi2a or reset term and phi1a
* Both q-side devices are fed from p2a, so they never join two driven nodes.
xnc1 phci_b rc nc VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u      ; two in series
xnc2 nc p1a VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u        ; two in series
xnc3 phci_b p2a VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnc4 phci rcb p2a VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnc5 phci p1ab p2a VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlc phci phci_b VDDA clockgen_latch

* pa_r, phi1 or r
xnar1 pa_r_b p1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnar2 pa_r_b r VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnar3 pa_r p1b r VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlar pa_r pa_r_b VDDA clockgen_latch

* pc_g, phi1 or l
xncg1 pc_g_b p1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xncg2 pc_g_b l VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xncg3 pc_g p1b l VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlcg pc_g pc_g_b VDDA clockgen_latch

* pb_r, phi1 and not mode0, or r
xnbr1 pb_r_b p1 nbr VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; two in series
xnbr2 nbr mode0b VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; two in series
xnbr3 pb_r_b r VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnbr4 pb_r p1b r VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnbr5 pb_r mode0 r VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlbr pb_r pb_r_b VDDA clockgen_latch

* pb_l, phi1 and mode0, or l
xnbl1 pb_l_b p1 nbl VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; two in series
xnbl2 nbl mode0 VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; two in series
xnbl3 pb_l_b l VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnbl4 pb_l p1b l VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnbl5 pb_l mode0b l VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlbl pb_l pb_l_b VDDA clockgen_latch

* pv_g, phi1 and not mode1, or phi2
xnvg1 pv_g_b p1 nvg VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; two in series
xnvg2 nvg mode1b VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; two in series
xnvg3 pv_g_b p2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnvg4 pv_g p1b p2 VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnvg5 pv_g mode1 p2 VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlvg pv_g pv_g_b VDDA clockgen_latch

* pv_vb, low in phi1 when mode1
xnvb1 pv_vb p1 nvb VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; two in series
xnvb2 nvb mode1 VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; two in series
xnvb3 pv_vb_b p1b VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnvb4 pv_vb_b mode1b VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlvb pv_vb_b pv_vb VDDA clockgen_latch

* wire loads
xwclkb clkb VSS cparasitic c=3f
xwrunb runb VSS cparasitic c=1f
xwbsb bsb VSS cparasitic c=1f
xwm0b mode0b VSS cparasitic c=2f
xwm1b mode1b VSS cparasitic c=2f
xwrtop rtop VSS cparasitic c=1f
xwx x VSS cparasitic c=2f
xwab ab VSS cparasitic c=2f
xwa a VSS cparasitic c=1f
xwy y VSS cparasitic c=1f
xwa1 a1 VSS cparasitic c=2f
xwz z VSS cparasitic c=1f
xwa2b a2b VSS cparasitic c=2f
xwa2 a2 VSS cparasitic c=2f
xwp1b p1b VSS cparasitic c=5f
xwp1 p1 VSS cparasitic c=5f
xwp1a p1a VSS cparasitic c=2f
xwp1ab p1ab VSS cparasitic c=1f
xwp2 p2 VSS cparasitic c=3f
xwp2b p2b VSS cparasitic c=2f
xwp2a p2a VSS cparasitic c=2f
xwcmpb cmpb VSS cparasitic c=1f
xwrcb rcb VSS cparasitic c=2f
xwrc rc VSS cparasitic c=2f
xwr r VSS cparasitic c=3f
xwl l VSS cparasitic c=3f
xwn2s n2s VSS cparasitic c=0.5f
xwnr nr VSS cparasitic c=0.5f
xwnc nc VSS cparasitic c=0.5f
xwnbr nbr VSS cparasitic c=0.5f
xwnbl nbl VSS cparasitic c=0.5f
xwnvg nvg VSS cparasitic c=0.5f
xwnvb nvb VSS cparasitic c=0.5f
xwcmpba cmpb_a VSS cparasitic c=1f
xwcmpbab cmpb_a_b VSS cparasitic c=1f
xwpclb pc_l_b VSS cparasitic c=1f
xwpalb pa_l_b VSS cparasitic c=1f
xwenb en_a_b VSS cparasitic c=1f
xwswapb swap_a_b VSS cparasitic c=1f
xwparb pa_r_b VSS cparasitic c=1f
xwpcgb pc_g_b VSS cparasitic c=1f
xwpbrb pb_r_b VSS cparasitic c=1f
xwpblb pb_l_b VSS cparasitic c=1f
xwpvgb pv_g_b VSS cparasitic c=1f
xwpvbb pv_vb_b VSS cparasitic c=1f
.ends clockgen
