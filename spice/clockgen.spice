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

.subckt clockgen_nor2 a b y VDDL VSS
xna y a VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb y b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpa mid a VDDL VDDL sg13_lv_pmos w=1.6u l=0.13u as=0.54p ad=0.54p ps=3.88u pd=3.88u   ; two in series
xpb y b mid VDDL sg13_lv_pmos w=1.6u l=0.13u as=0.54p ad=0.54p ps=3.88u pd=3.88u      ; two in series
xcm mid VSS cparasitic c=0.5f
.ends clockgen_nor2

* rc delay stage
* No feedback snaps the node across the threshold. A snap is an event inside one time step that Newton
* iteration cannot always resolve at loose step control (doc/failures.md).
.subckt clockgen_delay a y yb VDDL VSS rs=40k cs=0.25p
xrs a node VSS rppd w=0.5u l={rs/521*1e-6}                 ; sets the delay with cs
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
xia0b x a0b VDDL VSS clockgen_drive
xia0 a0b a0 VDDL VSS clockgen_drive

* phi1a advance and non-overlap gap
xd1 a0 a1 a1b VDDL VSS clockgen_delay rs=45k cs=0.25p
xd3 a1 a3 a3b VDDL VSS clockgen_delay rs=100k cs=0.3p

* reset term
* rst changes just after the falling clk edge, while phi1 is still high, so it is taken only while clk is high.
xrcb rst clk rcb VDDL VSS clockgen_nand2
xrc rcb run rc VDDL VSS clockgen_nand2_drive

* phase windows, p1 while a1 and a3 are high, p2 while both are low
xwin1 a1 a3 p1n VDDL VSS clockgen_nand2
xwin1d p1n p1 VDDL VSS clockgen_drive
xwin1b p1 p1b VDDL VSS clockgen_drive
xwin2 a1 a3 p2n VDDL VSS clockgen_nor2
xwin2d p2n p2b VDDL VSS clockgen_drive
xwin2b p2b p2 VDDL VSS clockgen_drive

* complements of the controls
xibs bs bsb VDDL VSS clockgen_inv
xim0 mode0 mode0b VDDL VSS clockgen_inv
xim1 mode1 mode1b VDDL VSS clockgen_inv
xirc rc rcn VDDL VSS clockgen_inv
xien en enb VDDL VSS clockgen_inv
xiswap swap swapb VDDL VSS clockgen_inv

* phase latches
* Every line is a cross-coupled pmos pair whose two sides are pulled by complementary nmos networks to VSS,
* so one side is always held low. No source sits on a logic node, because such a device turns into a source
* follower once that node is high and lifts a line that must be low.
xlph1 ph1 ph1_b VDDA clockgen_latch
xsph1 ph1_b p1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u    ; overpowers the latch at 1.08 V
xrph1 ph1 p1b VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* phi1a, from the phi2a delay to the advance delay
xlph1a ph1a ph1a_b VDDA clockgen_latch_fast
xsph1a ph1a_b a1 nsph1a VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; two in series
xsph1as nsph1a a0 VSS VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrph1a ph1a a0b VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrph1a1 ph1a a1b VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* phci, out of the loop from phi2a until phi1a falls, except in reset
xlphci phci phci_b VDDA clockgen_latch_fast
xsphci phci_b a1b nsphci VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; two in series
xsphcis nsphci a0b VSS VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsphci1 phci_b rc nsc VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u      ; two in series
xsphci2 nsc a1 VSS VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrphci1 phci rcn nrc VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u       ; rcn and either a0 or a1
xrphci2 nrc a0 VSS VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrphci3 nrc a1 VSS VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrphci4 phci a0 nra VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u        ; a0 and a1b
xrphci5 nra a1b VSS VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u

xlph2s ph2s ph2s_b VDDA clockgen_latch
xsph2s ph2s_b clkb nsph2s VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; two in series
xsph2ss nsph2s a3b VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrph2s ph2s clk VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrph2s1 ph2s a3 VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

xlprst prst prst_b VDDA clockgen_latch
xsprst prst_b rc nsprst VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; two in series
xsprsts nsprst p1 VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrprst prst p1b VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrprst1 prst rcn VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* cmp_clk rises through the fast falling side of its latch and a strong inverter
xlcmp cmp_q cmp_b VDDA clockgen_latch
xscmp cmp_b clk nscmp VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u       ; two in series
xscmps nscmp a3b VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrcmp cmp_q a3 VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrcmp1 cmp_q clkb VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xncmp cmp_clk cmp_b VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcmp cmp_clk cmp_b VDDA VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; within 5 ns of clk at ss_cold

* bottom-plate lines
* A line is on in p1 when its phi1 term holds and in p2 when its phi2 term holds, and low in the gaps.
* bank a, vbe_r in phi1, vbe_r or vbe_l by bs in phi2
xlpar pa_r pa_r_b VDDA clockgen_latch
xspar1 pa_r_b p1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xspar2 pa_r_b p2 nspar VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u      ; two in series
xspar3 nspar bs VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrpar1 pa_r p1b nrpar VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u       ; p1b and either p2b or bsb
xrpar2 nrpar p2b VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrpar3 nrpar bsb VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u

xlpal pa_l pa_l_b VDDA clockgen_latch
xspal1 pa_l_b p2 nspal VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u      ; two in series
xspal2 nspal bsb VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrpal1 pa_l p2b VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrpal2 pa_l bs VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* bank b, vbe_r in phi1 of a temperature conversion, vbe_l otherwise
xlpbr pb_r pb_r_b VDDA clockgen_latch
xspbr1 pb_r_b p1 nspbr1 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; two in series
xspbr2 nspbr1 mode0b VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xspbr3 pb_r_b p2 nspbr2 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; two in series
xspbr4 nspbr2 bs VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrpbr1 pb_r p1b nrpbr VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u       ; p1b or mode0, then p2b or bsb
xrpbr2 pb_r mode0 nrpbr VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrpbr3 nrpbr p2b VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrpbr4 nrpbr bsb VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u

xlpbl pb_l pb_l_b VDDA clockgen_latch
xspbl1 pb_l_b p1 nspbl1 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; two in series
xspbl2 nspbl1 mode0 VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xspbl3 pb_l_b p2 nspbl2 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; two in series
xspbl4 nspbl2 bsb VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrpbl1 pb_l p1b nrpbl VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u       ; p1b or mode0b, then p2b or bs
xrpbl2 pb_l mode0b nrpbl VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrpbl3 nrpbl p2b VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrpbl4 nrpbl bs VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* cb, ground in phi1, vbe_l or ground by bs in phi2
xlpcl pc_l pc_l_b VDDA clockgen_latch
xspcl1 pc_l_b p2 nspcl VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u      ; two in series
xspcl2 nspcl bs VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrpcl1 pc_l p2b VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrpcl2 pc_l bsb VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

xlpcg pc_g pc_g_b VDDA clockgen_latch
xspcg1 pc_g_b p1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xspcg2 pc_g_b p2 nspcg VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u      ; two in series
xspcg3 nspcg bsb VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrpcg1 pc_g p1b nrpcg VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u       ; p1b and either p2b or bs
xrpcg2 nrpcg p2b VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrpcg3 nrpcg bs VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* cv, ground except in phi1 of a supply conversion, when pv_vb is low and ties it to VDDA
xlpvg pv_g pv_g_b VDDA clockgen_latch
xspvg1 pv_g_b p1 nspvg VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u      ; two in series
xspvg2 nspvg mode1b VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xspvg3 pv_g_b p2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrpvg1 pv_g p1b nrpvg VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u       ; p1b or mode1, then p2b
xrpvg2 pv_g mode1 nrpvg VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrpvg3 nrpvg p2b VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u

xlpvb pv_vb_b pv_vb VDDA clockgen_latch
xspvb1 pv_vb p1 nspvb VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u       ; two in series
xspvb2 nspvb mode1 VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrpvb1 pv_vb_b p1b VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrpvb2 pv_vb_b mode1b VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* static controls
xlen en_a en_a_b VDDA clockgen_latch
xsen en_a_b en VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xren en_a enb VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

xlswap swap_a swap_a_b VDDA clockgen_latch
xsswap swap_a_b swap VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrswap swap_a swapb VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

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
xwrcn rcn VSS cparasitic c=2f
xwp1 p1 VSS cparasitic c=5f
xwp1b p1b VSS cparasitic c=5f
xwp2 p2 VSS cparasitic c=5f
xwp2b p2b VSS cparasitic c=5f
xwbsb bsb VSS cparasitic c=3f
xwmode0b mode0b VSS cparasitic c=2f
xwmode1b mode1b VSS cparasitic c=2f
xwenb enb VSS cparasitic c=1f
xwswapb swapb VSS cparasitic c=1f
xwcmpq cmp_q VSS cparasitic c=1f
xwcmpb cmp_b VSS cparasitic c=1f
xwparb pa_r_b VSS cparasitic c=1f
xwpcgb pc_g_b VSS cparasitic c=1f
xwpalb pa_l_b VSS cparasitic c=1f
xwpclb pc_l_b VSS cparasitic c=1f
xwpbrb pb_r_b VSS cparasitic c=1f
xwpblb pb_l_b VSS cparasitic c=1f
xwpvgb pv_g_b VSS cparasitic c=1f
xwpvbb pv_vb_b VSS cparasitic c=1f
xwenab en_a_b VSS cparasitic c=1f
xwswapab swap_a_b VSS cparasitic c=1f
xwnsph1a nsph1a VSS cparasitic c=0.5f
xwnsphci nsphci VSS cparasitic c=0.5f
xwnsc nsc VSS cparasitic c=0.5f
xwnrc nrc VSS cparasitic c=0.5f
xwnra nra VSS cparasitic c=0.5f
xwnsph2s nsph2s VSS cparasitic c=0.5f
xwnsprst nsprst VSS cparasitic c=0.5f
xwnscmp nscmp VSS cparasitic c=0.5f
xwnspar nspar VSS cparasitic c=0.5f
xwnrpar nrpar VSS cparasitic c=0.5f
xwnspal nspal VSS cparasitic c=0.5f
xwnspbr1 nspbr1 VSS cparasitic c=0.5f
xwnspbr2 nspbr2 VSS cparasitic c=0.5f
xwnrpbr nrpbr VSS cparasitic c=0.5f
xwnspbl1 nspbl1 VSS cparasitic c=0.5f
xwnspbl2 nspbl2 VSS cparasitic c=0.5f
xwnrpbl nrpbl VSS cparasitic c=0.5f
xwnspcl nspcl VSS cparasitic c=0.5f
xwnspcg nspcg VSS cparasitic c=0.5f
xwnrpcg nrpcg VSS cparasitic c=0.5f
xwnspvg nspvg VSS cparasitic c=0.5f
xwnrpvg nrpvg VSS cparasitic c=0.5f
xwnspvb nspvb VSS cparasitic c=0.5f
.ends clockgen

* cross-coupled load of one level shifter, the nmos pull-downs are placed by the caller
.subckt clockgen_latch q qb VDDA
xpq q qb VDDA VDDA sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; a fifth of the nmos at ss_cold, so a 1.08 V gate wins
xpqb qb q VDDA VDDA sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u    ; a fifth of the nmos at ss_cold, so a 1.08 V gate wins
.ends clockgen_latch

* faster load for the auto-zero and Ci1 lines, whose slow edge sets the phase advance and the gap
.subckt clockgen_latch_fast q qb VDDA
xpq q qb VDDA VDDA sg13_hv_pmos w=0.6u l=1u as=0.2p ad=0.2p ps=1.88u pd=1.88u     ; four times the plain latch, the nmos are twice as wide
xpqb qb q VDDA VDDA sg13_hv_pmos w=0.6u l=1u as=0.2p ad=0.2p ps=1.88u pd=1.88u
.ends clockgen_latch_fast
