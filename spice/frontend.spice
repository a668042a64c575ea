.subckt frontend VDDA VSS en_a swap_a trim4 trim3 trim2 trim1 trim0 vbe_l vbe_r vcm ibias_ota1 ibias_ota2 ibias_cmp
xbody VDDA VSS en_a swap_a trim4 trim3 trim2 trim1 trim0 vbe_l vbe_r vcm ibias_ota1 ibias_ota2 ibias_cmp mirror_gate mirror_gate frontend_open
.ends frontend

* The core loop is open between amp_out and mirror_gate, and frontend joins them.
* The loops bench places its probe between these two pins.
* Every npn13G2 runs with selft=0. Its self-heating network stalls the solver at
* near-zero current on a slow supply ramp, and at these currents it heats by far
* less than a millikelvin.
.subckt frontend_open VDDA VSS en_a swap_a trim4 trim3 trim2 trim1 trim0 vbe_l vbe_r vcm ibias_ota1 ibias_ota2 ibias_cmp amp_out mirror_gate

* control inverters
xen_p en_n en_a VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum length
xen_n en_n en_a VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum size
xswap_p swap_n swap_a VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives four switch gates
xswap_n swap_n swap_a VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives four switch gates

* ptat core
xcore_pa core_a mirror_gate VDDA VDDA sg13_hv_pmos w=2u l=4u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two mirror units, long for matching
xcore_pb core_b mirror_gate VDDA VDDA sg13_hv_pmos w=2u l=4u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two mirror units, long for matching
xcore_qa1 core_a core_a core_amid VSS npn13G2 Nx=1 selft=0 $ unit emitter
xcore_qa2 core_amid core_amid VSS VSS npn13G2 Nx=1 selft=0 $ unit emitter
xcore_r core_b core_r VSS rppd w=0.5u l=230u $ 2 ln8 kT/q over it sets 0.94 uA at 27 C
xcore_qb1 core_r core_r core_bmid VSS npn13G2 Nx=8 selft=0 $ eight emitters
xcore_qb2 core_bmid core_bmid VSS VSS npn13G2 Nx=8 selft=0 $ eight emitters

* core amplifier
xamp_nb ota_mirror core_b ota_tail VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion, low offset
xamp_na amp_out core_a ota_tail VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion, low offset
xamp_pm ota_mirror ota_mirror VDDA VDDA sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ density of a mirror unit
xamp_po amp_out ota_mirror VDDA VDDA sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ density of a mirror unit
xamp_tail ota_tail tail_bias VSS VSS sg13_hv_nmos w=0.5u l=4u m=20 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 20 bias units, 0.47 uA
xamp_c amp_out VDDA cap_cmim w=26u l=26u $ 1 pF dominant pole, 85 degrees

* nmos bias
* nbias carries the heavy output mirrors and lags mirror_gate at low current. The
* amplifier tail, the start-up sense and the sink of the common-mode chain run from
* tail_bias, a lightly loaded copy that follows mirror_gate closely during start-up.
xbias_p nbias mirror_gate VDDA VDDA sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one mirror unit
xbias_n nbias nbias VSS VSS sg13_hv_nmos w=0.5u l=4u m=20 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 20 bias units
xtail_p tail_bias mirror_gate VDDA VDDA sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one mirror unit
xtail_n tail_bias tail_bias VSS VSS sg13_hv_nmos w=0.5u l=4u m=20 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 20 bias units

* bias outputs
xout_ota1 ibias_ota1 nbias VSS VSS sg13_hv_nmos w=0.5u l=4u m=80 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 80 bias units, 2 uA
xout_ota2 ibias_ota2 nbias VSS VSS sg13_hv_nmos w=0.5u l=4u m=40 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 40 bias units, 1 uA
xout_cmp ibias_cmp nbias VSS VSS sg13_hv_nmos w=0.5u l=4u m=40 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 40 bias units, 1 uA

* common mode
* vcm is a VBE plus a ptat drop. A complementary pair of followers, each matched in
* density to a diode of the reference chain, drives it from both rails without a loop.
xref_p ref_top mirror_gate VDDA VDDA sg13_hv_pmos w=2u l=4u m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three mirror units, 1.41 uA
xref_n ref_top ref_top ref_mid VSS sg13_hv_nmos w=8u l=1u m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ three follower fingers
xref_r ref_mid ref_low VSS rppd w=0.5u l=1545u $ centres vcm at 1.4 V over the corners
xref_c ref_mid ref_low cap_cmim w=25.8u l=25.8u $ 1 pF, ref_mid returns from the phi2 kick within the phase
xref_q ref_low ref_low VSS VSS npn13G2 Nx=1 selft=0 $ unit emitter, 0.94 uA
xref_pd ref_mid ref_bot ref_bot ref_mid sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one follower finger at 0.47 uA
xref_sink ref_bot tail_bias VSS VSS sg13_hv_nmos w=0.5u l=4u m=20 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 20 bias units, tracks ref_p in start-up
xref_top_c ref_top VSS cap_cmim w=25.8u l=25.8u $ 1 pF, keeps the noise of the reference chain off the follower gates
xref_bot_c ref_bot VSS cap_cmim w=25.8u l=25.8u $ 1 pF, as on ref_top; more slows the start-up past 30 us
xvcm_n VDDA ref_top vcm VSS sg13_hv_nmos w=8u l=1u m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ ten fingers, about 5 uA in weak inversion
xvcm_p VSS ref_bot vcm vcm sg13_hv_pmos w=8u l=1u m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ ten fingers, well on its source
xvcm_c vcm VSS cap_cmim w=36.5u l=36.5u $ 2 pF decoupling

* trim dac
* Each switched unit always conducts and is steered to dac_sum or dumped to VDDA,
* so no unit source or drain is left floating at the edge of cut-off.
xdac_base dac_sum nbias VSS VSS sg13_hv_nmos w=0.5u l=4u m=24 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 24 units, scale 0.6
xdac_0 trim_d0 nbias VSS VSS sg13_hv_nmos w=0.5u l=4u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1 unit, 2.5% step
xdac_1 trim_d1 nbias VSS VSS sg13_hv_nmos w=0.5u l=4u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2 units
xdac_2 trim_d2 nbias VSS VSS sg13_hv_nmos w=0.5u l=4u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 4 units
xdac_3 trim_d3 nbias VSS VSS sg13_hv_nmos w=0.5u l=4u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 8 units
xdac_4 trim_d4 nbias VSS VSS sg13_hv_nmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 16 units
xtrim_0 dac_sum trim0 trim_d0 VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small drop at 24 nA
xtrim_1 dac_sum trim1 trim_d1 VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small drop at 47 nA
xtrim_2 dac_sum trim2 trim_d2 VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small drop at 94 nA
xtrim_3 dac_sum trim3 trim_d3 VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small drop at 0.19 uA
xtrim_4 dac_sum trim4 trim_d4 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small drop at 0.38 uA
xdump_0 trim_d0 trim0 VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ takes the unit when the bit is low
xdump_1 trim_d1 trim1 VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ takes the units when the bit is low
xdump_2 trim_d2 trim2 VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ takes the units when the bit is low
xdump_3 trim_d3 trim3 VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ takes the units when the bit is low
xdump_4 trim_d4 trim4 VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ takes the units when the bit is low

* cascode on vcm keeps the dac drains still as pair_gate moves with the code
xdac_cascode pair_gate vcm dac_sum VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, drains sit one VGS below vcm

* pair sources
xpair_ref pair_gate pair_gate VDDA VDDA sg13_hv_pmos w=2.77u l=12u as=0.942p ad=0.942p ps=6.22u pd=6.22u $ sets 2 uA a unit at code 16, 27 C
xunit_0 source_small pair_gate VDDA VDDA sg13_hv_pmos w=6u l=12u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2 uA unit, 72 um2 keeps the ratio sigma under 0.5%
xunit_1 source_large pair_gate VDDA VDDA sg13_hv_pmos w=6u l=12u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2 uA unit
xunit_2 source_large pair_gate VDDA VDDA sg13_hv_pmos w=6u l=12u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2 uA unit
xunit_3 source_large pair_gate VDDA VDDA sg13_hv_pmos w=6u l=12u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2 uA unit
xunit_4 source_large pair_gate VDDA VDDA sg13_hv_pmos w=6u l=12u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2 uA unit
xunit_5 source_large pair_gate VDDA VDDA sg13_hv_pmos w=6u l=12u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2 uA unit

* current steering
xsteer_sa pair_a swap_n source_small VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ low node, small drop at 2 uA
xsteer_sb pair_b swap_a source_small VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ low node, small drop at 2 uA
xsteer_la pair_a swap_a source_large VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drop is outside the sensed path
xsteer_lb pair_b swap_n source_large VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drop is outside the sensed path

* diode pair
xpair_a1 pair_a pair_a VSS VSS npn13G2 Nx=1 selft=0 $ separate instances average the area spread
xpair_a2 pair_a pair_a VSS VSS npn13G2 Nx=1 selft=0 $ separate instances average the area spread
xpair_a3 pair_a pair_a VSS VSS npn13G2 Nx=1 selft=0 $ separate instances average the area spread
xpair_a4 pair_a pair_a VSS VSS npn13G2 Nx=1 selft=0 $ separate instances average the area spread
xpair_b1 pair_b pair_b VSS VSS npn13G2 Nx=1 selft=0 $ separate instances average the area spread
xpair_b2 pair_b pair_b VSS VSS npn13G2 Nx=1 selft=0 $ separate instances average the area spread
xpair_b3 pair_b pair_b VSS VSS npn13G2 Nx=1 selft=0 $ separate instances average the area spread
xpair_b4 pair_b pair_b VSS VSS npn13G2 Nx=1 selft=0 $ separate instances average the area spread

* output steering
* The outputs are sensed apart from the steering switches, so no bias current
* flows in the switch that feeds vbe_l or vbe_r.
xsense_al vbe_l swap_n pair_a VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 3 kohm, bank settling
xsense_bl vbe_l swap_a pair_b VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 3 kohm, bank settling
xsense_ar vbe_r swap_a pair_a VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 3 kohm, bank settling
xsense_br vbe_r swap_n pair_b VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 3 kohm, bank settling

* disable
xoff_gate mirror_gate en_a VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum size
xoff_pair pair_gate en_a VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum size
xoff_bias nbias en_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum size
xoff_vcm vcm en_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ a floating vcm stops the cold operating point
xoff_ref ref_top en_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ follower off, not leaking into xoff_vcm
xoff_refb ref_bot en_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pmos follower off
xoff_tail tail_bias en_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum size

* start-up
* A fixed trickle from VDDA flows into nbias until the core runs, so the bias outputs
* are already on when the core takes over and barely move. The kick device mirrors
* half the trickle from mirror_gate into nbias, less than the amplifier tail, so
* the amplifier takes over the kick near the operating point. Once the core runs,
* a copy of its current takes the whole trickle, start_gate falls below nbias and
* both devices are held off with a negative gate-source voltage.
xstart_pull start_feed VSS VDDA VDDA sg13_hv_pmos w=0.3u l=60u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.5 uA trickle at every corner
xstart_en start_gate en_n start_feed VDDA sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series enable, shields start_gate from the channel charge of xstart_pull
xstart_diode start_gate start_gate nbias VSS sg13_hv_nmos w=0.5u l=4u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two bias units, feed the trickle into nbias
xstart_kick mirror_gate start_gate nbias VSS sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the trickle, below the amplifier tail
xstart_sense start_gate tail_bias VSS VSS sg13_hv_nmos w=0.5u l=4u m=40 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 40 units, 1.5 times the trickle at ss_cold
xstart_off start_gate en_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum size

* wire loads
xwire_en en_n VSS cparasitic c=2f
xwire_swap swap_n VSS cparasitic c=4f
xwire_gate mirror_gate VSS cparasitic c=5f
xwire_amp amp_out VSS cparasitic c=2f
xwire_core_a core_a VSS cparasitic c=3f
xwire_core_b core_b VSS cparasitic c=3f
xwire_core_amid core_amid VSS cparasitic c=1f
xwire_core_bmid core_bmid VSS cparasitic c=1f
xwire_core_r core_r VSS cparasitic c=2f
xwire_tail ota_tail VSS cparasitic c=1f
xwire_mirror ota_mirror VSS cparasitic c=1f
xwire_nbias nbias VSS cparasitic c=8f
xwire_ref_top ref_top VSS cparasitic c=2f
xwire_ref_mid ref_mid VSS cparasitic c=2f
xwire_ref_low ref_low VSS cparasitic c=1f
xwire_ref_bot ref_bot VSS cparasitic c=2f
xwire_tail_bias tail_bias VSS cparasitic c=2f
xwire_pair_gate pair_gate VSS cparasitic c=4f
xwire_dac_sum dac_sum VSS cparasitic c=3f
xwire_trim_d0 trim_d0 VSS cparasitic c=1f
xwire_trim_d1 trim_d1 VSS cparasitic c=1f
xwire_trim_d2 trim_d2 VSS cparasitic c=1f
xwire_trim_d3 trim_d3 VSS cparasitic c=1f
xwire_trim_d4 trim_d4 VSS cparasitic c=1f
xwire_small source_small VSS cparasitic c=2f
xwire_large source_large VSS cparasitic c=3f
xwire_pair_a pair_a VSS cparasitic c=4f
xwire_pair_b pair_b VSS cparasitic c=4f
xwire_feed start_feed VSS cparasitic c=1f
xwire_start start_gate VSS cparasitic c=2f
.ends frontend_open
