.subckt comparator VDDA VDDL VSS u1 u2 vcm ibias cmp_clk cmp

* tail bias from the 1 uA that the front end draws
xpbias ibias ibias VDDA VDDA sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; 1 uA at a modest vsg
xpmirror vbn ibias VDDA VDDA sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 1 uA copy
xnbias vbn vbn VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; tail reference

* two input pairs with their own clocked tails
* Each pair has its own current-source tail, so a large u1 - vcm does not change the current of the u2 pair.
xin1 dp u1 tail1 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u        ; equal pairs, small gates for little kickback
xin2 dn vcm tail1 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xin3 dp u2 tail2 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xin4 dn vcm tail2 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xcs1 tail1 vbn sw1 VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u        ; 20 uA, twenty times the bias diode
xcs2 tail2 vbn sw2 VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xtail1 sw1 cmp_clk VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; switch, little drop
xtail2 sw2 cmp_clk VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* regenerative latch, xa falls when the sum is positive
xnla xa xb dp VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnlb xb xa dn VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpla xa xb VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xplb xb xa VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsa xa cmp_clk VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; dp and dn follow through the latch nmos
xrsb xb cmp_clk VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xeq dp cmp_clk dn VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; clears what the last decision left on dp and dn

* buffers give xa and xb the same load whatever the held decision
* Gates of the hold latch hung straight on xa and xb load them by the held state and gave 20 mV of hysteresis.
xias sa xa VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiap sa xa VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xibs sb xb VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xibp sb xb VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold latch, set and reset overpower weak keepers
xset qb sa VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst q sb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkqn q qb VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u                 ; weak keeper
xkqp q qb VDDA VDDA sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u               ; weak keeper
xkbn qb q VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u                 ; weak keeper
xkbp qb q VDDA VDDA sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u               ; weak keeper

* down-shift to VDDL
xnout cmp qb VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xpout cmp qb VDDL VDDL sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u       ; only 1.08 V of vsg at ss_cold

* wire loads
xwdp dp VSS cparasitic c=2f
xwdn dn VSS cparasitic c=2f
xwt1 tail1 VSS cparasitic c=1f
xwt2 tail2 VSS cparasitic c=1f
xwsw1 sw1 VSS cparasitic c=0.5f
xwsw2 sw2 VSS cparasitic c=0.5f
xwxa xa VSS cparasitic c=2f
xwxb xb VSS cparasitic c=2f
xwq q VSS cparasitic c=1f
xwqb qb VSS cparasitic c=1f
xwsa sa VSS cparasitic c=1f
xwsb sb VSS cparasitic c=1f
xwbias ibias VSS cparasitic c=2f
xwvbn vbn VSS cparasitic c=2f
.ends comparator
