.subckt clockgen_inv a y VDDL VSS
xn y a VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; sinks a shifter source pull
xp y a VDDL VDDL sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u ; rise near fall with 1.6x mobility
.ends clockgen_inv

.subckt clockgen_drive a y VDDL VSS
xn y a VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; sinks the pull of up to nine latches without a bump
xp y a VDDL VDDL sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends clockgen_drive

.subckt clockgen_nand2 a b y VDDL VSS
xna y a mid VSS sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u   ; two in series
xnb mid b VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u  ; two in series
xpa y a VDDL VDDL sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xpb y b VDDL VDDL sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xcm mid VSS cparasitic c=0.5f
.ends clockgen_nand2

.subckt clockgen_nand2_drive a b y VDDL VSS
xna y a mid VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; sinks the Ci1 reset chain at ss_cold
xnb mid b VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpa y a VDDL VDDL sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb y b VDDL VDDL sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm mid VSS cparasitic c=1f
.ends clockgen_nand2_drive

* delay stage with hysteresis
* The feedback resistor snaps the node across the inverter threshold, so the inverter spends no time in its linear region.
.subckt clockgen_delay a y yb VDDL VSS rs=40k cs=0.25p
xrs a node VSS rppd w=0.5u l={rs/521*1e-6}                 ; sets the delay with cs
xrf y node VSS rppd w=0.5u l={4*rs/521*1e-6}               ; node still reaches 0.8 vddl against it
xcs node VSS cap_cmim w={sqrt(cs/1.5e-3)} l={sqrt(cs/1.5e-3)}
xwnode node VSS cparasitic c=1f
xwyb yb VSS cparasitic c=1f
xib node yb VDDL VSS clockgen_drive
xi yb y VDDL VSS clockgen_drive
.ends clockgen_delay

.subckt clockgen VDDA VDDL VSS clk bs mode1 mode0 rst run swap en ph1 ph1_b ph1a ph1a_b phci phci_b ph2s ph2s_b prst prst_b pa_r pa_l pb_r pb_l pc_l pc_g pv_vb pv_g cmp_clk en_a swap_a

xiclk clk clkb VDDL VSS clockgen_inv

* phi2a delay after the rising clk edge
* x charges through rcharge while clk is high and is emptied at once when clk falls, run low holds it high.
xpcharge rtop clkb VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; far below rcharge
xrcharge rtop x VSS rppd w=0.5u l=175u                                                 ; 91 k, tc of rppd is small
xccharge x VSS cap_cmim w=36.5u l=36.5u                                                 ; 2 pf
xndump x clkb dump VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; empties 2 pf in about 1 ns
xnrun dump run VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; in series with the dump
xphold x run VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; holds x high while run is low
xpsnap x a0b VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; snaps x up once a0b falls
xia0b x a0b VDDL VSS clockgen_drive
xia0 a0b a0 VDDL VSS clockgen_drive

* phi1a lead and non-overlap gap
xd1 a0 a1 a1b VDDL VSS clockgen_delay rs=35k cs=0.25p
xd3 a1 a3 a3b VDDL VSS clockgen_delay rs=80k cs=0.3p

* reset term
* rst changes just after the falling clk edge, while phi1 is still high, so it is taken only while clk is high.
xrcb rst clk rcb VDDL VSS clockgen_nand2
xrc rcb run rc VDDL VSS clockgen_nand2_drive

* phase latches
* Every line is a cross-coupled pmos pair set and reset by hv nmos. The gap resets and the set devices of
* ph1a_b and phci_b are series stacks to VSS, because a device with its source on a VDDL node turns into a
* source follower once that node is high and lifts a line that must be low.
xlph1 ph1 ph1_b VDDA clockgen_latch
xsph1 ph1_b a3 a1b VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u    ; overpowers the latch at 1.08 V
xrph1 ph1 a1b VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

xlph1a ph1a ph1a_b VDDA clockgen_latch_fast
xsph1a ph1a_b a1 nsph1a VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; two in series to VSS
xsph1as nsph1a a0 VSS VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrph1a ph1a a0b VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* phci, phi2a or reset term and phi1a
xlphci phci phci_b VDDA clockgen_latch_fast
xsphci phci_b a1b nsphci VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; two in series to VSS
xsphcis nsphci a0b VSS VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsphci1 phci_b rc nsc VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u    ; two in series
xsphci2 nsc a1 VSS VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u       ; two in series
xrphci1 phci a0 nrc VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u      ; two in series
xrphci2 nrc a1b rc VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u       ; two in series

xlph2s ph2s ph2s_b VDDA clockgen_latch
xsph2s ph2s_b clkb a3 VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrph2s ph2s clk VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrph2s1 ph2s a3 VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

xlprst prst prst_b VDDA clockgen_latch
xsprst prst_b rc a3b VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrprst prst a1b VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* cmp_clk rises through the fast falling side of its latch and a strong inverter
xlcmp cmp_q cmp_b VDDA clockgen_latch
xscmp cmp_b clk a3 VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrcmp cmp_q a3 VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xncmp cmp_clk cmp_b VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcmp cmp_clk cmp_b VDDA VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; within 5 ns of clk at ss_cold

* bottom-plate lines
* The phi1 part sets on a3 rising, the phi2 part on a3 falling, and the gap pair resets while a1 and a3 differ.
xlpar pa_r pa_r_b VDDA clockgen_latch
xspar1 pa_r_b a3 a1b VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xspar2 pa_r_b bs npar VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; two in series
xspar3 npar a1b a3 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u        ; two in series
xrpar1 pa_r a3b ngpar1 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; gap reset, two in series to VSS
xrpar1s ngpar1 a1 VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrpar2 pa_r a1b ngpar2 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; gap reset, two in series to VSS
xrpar2s ngpar2 a3 VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u

xlpcg pc_g pc_g_b VDDA clockgen_latch
xspcg1 pc_g_b a3 a1b VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xspcg2 pc_g_b a1b npcg VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; two in series
xspcg3 npcg a3b bs VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u        ; two in series
xrpcg1 pc_g a3b ngpcg1 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; gap reset, two in series to VSS
xrpcg1s ngpcg1 a1 VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrpcg2 pc_g a1b ngpcg2 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; gap reset, two in series to VSS
xrpcg2s ngpcg2 a3 VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u

xlpal pa_l pa_l_b VDDA clockgen_latch
xspal1 pa_l_b a1b npal VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; two in series
xspal2 npal a3b bs VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u        ; two in series
xrpal pa_l a1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

xlpcl pc_l pc_l_b VDDA clockgen_latch
xspcl1 pc_l_b bs npcl VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; two in series
xspcl2 npcl a1b a3 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u        ; two in series
xrpcl pc_l a1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* The mode terms also reset in phi1, so run low sets every line from power-up.
xlpbr pb_r pb_r_b VDDA clockgen_latch
xspbr1 pb_r_b a1 npbr1 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; two in series
xspbr2 npbr1 a3 mode0 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; two in series
xspbr3 pb_r_b bs npbr2 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; two in series
xspbr4 npbr2 a1b a3 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u       ; two in series
xrpbr1 pb_r a3b ngpbr1 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; gap reset, two in series to VSS
xrpbr1s ngpbr1 a1 VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrpbr2 pb_r a1b ngpbr2 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; gap reset, two in series to VSS
xrpbr2s ngpbr2 a3 VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrpbr3 pb_r mode0 npbr3 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; two in series
xrpbr4 npbr3 a1 VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u       ; two in series

xlpbl pb_l pb_l_b VDDA clockgen_latch
xspbl1 pb_l_b a1 npbl1 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; two in series
xspbl2 npbl1 mode0 a3b VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; two in series
xspbl3 pb_l_b a1b npbl2 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; two in series
xspbl4 npbl2 a3b bs VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u       ; two in series
xrpbl1 pb_l a3b ngpbl1 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; gap reset, two in series to VSS
xrpbl1s ngpbl1 a1 VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrpbl2 pb_l a1b ngpbl2 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; gap reset, two in series to VSS
xrpbl2s ngpbl2 a3 VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrpbl3 pb_l a1 npbl3 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u      ; two in series
xrpbl4 npbl3 a3 mode0 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; two in series

xlpvg pv_g pv_g_b VDDA clockgen_latch
xspvg1 pv_g_b a1 npvg1 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; two in series
xspvg2 npvg1 a3 mode1 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; two in series
xspvg3 pv_g_b a1b a3 VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrpvg1 pv_g a3b ngpvg1 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; gap reset, two in series to VSS
xrpvg1s ngpvg1 a1 VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrpvg2 pv_g a1b ngpvg2 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; gap reset, two in series to VSS
xrpvg2s ngpvg2 a3 VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrpvg3 pv_g mode1 npvg3 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; two in series
xrpvg4 npvg3 a1 VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u       ; two in series

* pv_vb, low in phi1 when mode1
xlpvb pv_vb_b pv_vb VDDA clockgen_latch
xspvb1 pv_vb a1 npvb1 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; two in series
xspvb2 npvb1 mode1 a3b VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; two in series
xrpvb1 pv_vb_b a1b VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrpvb2 pv_vb_b a1 npvb2 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; two in series
xrpvb3 npvb2 a3 mode1 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; two in series

* static controls
xlen en_a en_a_b VDDA clockgen_latch
xsen en_a_b en VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xren en_a VDDL en VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

xlswap swap_a swap_a_b VDDA clockgen_latch
xsswap swap_a_b swap VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrswap swap_a VDDL swap VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* wire loads
xwclkb clkb VSS cparasitic c=3f
xwrtop rtop VSS cparasitic c=1f
xwx x VSS cparasitic c=2f
xwdump dump VSS cparasitic c=1f
xwa0b a0b VSS cparasitic c=2f
xwa0 a0 VSS cparasitic c=3f
xwa1 a1 VSS cparasitic c=5f
xwa1b a1b VSS cparasitic c=5f
xwa3 a3 VSS cparasitic c=5f
xwa3b a3b VSS cparasitic c=5f
xwrcb rcb VSS cparasitic c=1f
xwrc rc VSS cparasitic c=2f
xwnsc nsc VSS cparasitic c=0.5f
xwnrc nrc VSS cparasitic c=0.5f
xwcmpq cmp_q VSS cparasitic c=1f
xwcmpb cmp_b VSS cparasitic c=1f
xwnpar npar VSS cparasitic c=0.5f
xwnpcg npcg VSS cparasitic c=0.5f
xwnpal npal VSS cparasitic c=0.5f
xwnpcl npcl VSS cparasitic c=0.5f
xwnpbr1 npbr1 VSS cparasitic c=0.5f
xwnpbr2 npbr2 VSS cparasitic c=0.5f
xwnpbr3 npbr3 VSS cparasitic c=0.5f
xwnpbl1 npbl1 VSS cparasitic c=0.5f
xwnpbl2 npbl2 VSS cparasitic c=0.5f
xwnpbl3 npbl3 VSS cparasitic c=0.5f
xwnpvg1 npvg1 VSS cparasitic c=0.5f
xwnpvg3 npvg3 VSS cparasitic c=0.5f
xwnpvb1 npvb1 VSS cparasitic c=0.5f
xwnpvb2 npvb2 VSS cparasitic c=0.5f
xwparb pa_r_b VSS cparasitic c=1f
xwpcgb pc_g_b VSS cparasitic c=1f
xwpalb pa_l_b VSS cparasitic c=1f
xwpclb pc_l_b VSS cparasitic c=1f
xwpbrb pb_r_b VSS cparasitic c=1f
xwpblb pb_l_b VSS cparasitic c=1f
xwpvgb pv_g_b VSS cparasitic c=1f
xwpvbb pv_vb_b VSS cparasitic c=1f
xwenb en_a_b VSS cparasitic c=1f
xwswapb swap_a_b VSS cparasitic c=1f
xwngpar1 ngpar1 VSS cparasitic c=0.5f
xwngpar2 ngpar2 VSS cparasitic c=0.5f
xwngpcg1 ngpcg1 VSS cparasitic c=0.5f
xwngpcg2 ngpcg2 VSS cparasitic c=0.5f
xwngpbr1 ngpbr1 VSS cparasitic c=0.5f
xwngpbr2 ngpbr2 VSS cparasitic c=0.5f
xwngpbl1 ngpbl1 VSS cparasitic c=0.5f
xwngpbl2 ngpbl2 VSS cparasitic c=0.5f
xwngpvg1 ngpvg1 VSS cparasitic c=0.5f
xwngpvg2 ngpvg2 VSS cparasitic c=0.5f
xwnsph1a nsph1a VSS cparasitic c=0.5f
xwnsphci nsphci VSS cparasitic c=0.5f
.ends clockgen

* cross-coupled load of one level shifter, the nmos pull-downs are placed by the caller
.subckt clockgen_latch q qb VDDA
xpq q qb VDDA VDDA sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; a fifth of the nmos at ss_cold, so a 1.08 V gate wins
xpqb qb q VDDA VDDA sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u    ; a fifth of the nmos at ss_cold, so a 1.08 V gate wins
.ends clockgen_latch

* faster load for the auto-zero and Ci1 lines, whose slow edge sets the phase lead and the gap
.subckt clockgen_latch_fast q qb VDDA
xpq q qb VDDA VDDA sg13_hv_pmos w=0.6u l=1u as=0.2p ad=0.2p ps=1.88u pd=1.88u     ; four times the plain latch, the nmos are twice as wide
xpqb qb q VDDA VDDA sg13_hv_pmos w=0.6u l=1u as=0.2p ad=0.2p ps=1.88u pd=1.88u
.ends clockgen_latch_fast
