Design review
=============

The plan was reviewed before any circuit existed, against the specification alone. Each fault below was shown on a worked case and fixed in the plan. The right-hand column names the test or run that covers the fix now, or the stage at which it will be covered.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - serious
     - Every npn13G2 carries an area spread of 10% σ that does not shrink with Nx. Left alone it is a ΔVBE gain error of 8.8% σ, about 14 C σ, beyond any one-point trim.
     - Four separate npn13G2 a side, and the 2 µA and 10 µA currents swapped between the sides on alternate T, G, S sequences. A reading averages the last A and B results. A swap inside a conversion was rejected in the review of the plan.
     - ``make bench-frontend`` prints ΔVBE in both swap states, and the row pair_dvbe holds the spread of their average over 10 mismatch samples at every corner. The rows swap_sides and swap_outputs of the sequence bench fail unless the logic's swap moves both currents and keeps the outputs. The model bench runs temperature_error on each mismatch sample.
   * - 2
     - serious
     - Correlated double sampling does not remove the charge of the switches that open on the summing node, about 0.3 fC a cycle, which is −2.9 C and follows VDDA.
     - The product uses μT' = 2·(μT − μ0), in which charge common to the modes cancels. Auto-zero and Ci1 switches are transmission gates with half-size dummies.
     - ``make bench-charge`` prints the summing-node charge per cycle at each corner. reading_typical runs the whole circuit at tt.
   * - 3
     - serious
     - A model of VBE, ΔVBE, OTA gain and capacitor ratios alone misses the summing-node charge, so model and transistors differ by up to 1.3e-2 in μ.
     - The model also takes the summing-node charge and the OTA offset, measured at the same corner.
     - The model bench takes the summing-node charge of each mode, the OTA gain and its offset from integrator1 at the same corner and sample. The agreement bench needs whole-circuit conversions in signoff (pending).
   * - 4
     - serious
     - A loop probe at fb covers only φ2. In φ1 the OTA runs at unity gain into about 1 pF, the harder loop.
     - The OTA side of the auto-zero switch is pin az, joined to out one level up. Both loops are probed.
     - ota bench, whose phase_margin_deg holds both loops.
   * - 5
     - serious
     - No phase opened the auto-zero switch before the bottom-plate switches. A 1 ns early Cv switch leaves about 0.75 fC, 150 mV referred to VDD.
     - An advanced phase φ1a opens the auto-zero switch at least 5 ns ahead of every φ1 bottom-plate switch, and φ2a opens Ci1 ahead of every φ2 bottom-plate switch.
     - ``make bench-clocks`` prints the advances and the non-overlap gap at each corner.
   * - 6
     - serious
     - A start-up figure counted against the run's own final value passes a core that stays dead.
     - The startup bench starts from a forced zero state and judges each output against its .op value. An output that ends more than 5% away prints the run's length.
     - startup bench at 1 µs and 1 ms ramps, and the planted fault tests/faults/startup_kick_gate.patch, which it catches.
   * - 7
     - moderate
     - A straight-line conversion leaves ±1.2 C of curvature.
     - T = a·μT'/(1 − b·μT') + c, fitted by tools/fit_constants.py.
     - tests/test_conversion.py, and the reading of the sequence bench at −40, 27 and 85 C.
   * - 8
     - moderate
     - An unsigned G − S code reads −2006 as 14378.
     - supply_code = D_S − D_G, signed.
     - tests/test_conversion.py (sign), sequence bench (codes checked against the three conversions).
   * - 9
     - moderate
     - With the mismatch samples first, CI reached about 35 minutes.
     - Long transistor runs come first in the locked rows. The CPU time of one sequence run is recorded.
     - doc/cpu.md, and the CI time printed by .ci/run.
   * - 10
     - moderate
     - Noise and quantization were missing from the supply budget.
     - Noise lines from .noise estimates, reported apart from the offset.
     - benches/noise.sp, rows reading_noise and supply_noise (the temperature figure is over the plan's budget, listed in signoff/pending).

A second review of the plan and the specification added four cases.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 11
     - serious
     - Every whole-circuit row ran at 3.3 V, so a comparator or level shifter that is too slow at 3.0 V and ss with 1.08 V logic would pass every row.
     - The project's row pair_error_supply_ends runs the whole circuit at ss_cold with 3.0 V and at ff_hot with 3.6 V, with the same ±1.5% limit.
     - sequence bench, row pair_error_supply_ends.
   * - 12
     - serious
     - The output codes did not say which swap state they belong to, so a host that reads every second set averages two A results.
     - The logic outputs state, a valid strobe and paired with every set, and updates the set together. A reading needs one A and one B set, and paired rises once both exist since enable.
     - tests/test_conversion.py (a reading refuses two sets of one state), and the logic bench, which checks state, valid and paired against the model's sequences with enable dropped and raised again.
   * - 13
     - serious
     - The logic did not output the grounded result, so μ0 could not be recovered from temperature_code and supply_code.
     - temperature_code is D_T − D_G of the same sequence, signed, and supply_code is D_S − D_G. The product conversion uses the two codes alone.
     - sequence bench (the codes are checked against the three conversions), and the model bench, which reads the logic's two codes alone through the product conversion.
   * - 14
     - serious
     - No run toggled swap from the logic through clockgen's shifter to the front end, so a swap tied low passed every row.
     - The sequence deck runs on after the supply conversion, when the logic swaps, and measures both sides of the pair and both outputs.
     - rows swap_sides and swap_outputs of the sequence bench.

A review of the first whole-circuit landing read every netlist and bench and ran diagnostic decks at tt and 27 C. Its findings stand in the table below with their state.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 15
     - serious
     - The gap-reset devices of the bottom-plate latches in the clock generator, and the set devices of ph1a_b and phci_b, have their sources on VDDL logic nodes and act as source followers. pc_g rises to 0.72 V in a bit-1 φ2, Cb's bottom plate drains vbe_l, and every bit 1 removes 1.56 fC too little, which reads +6 C.
     - Every line of the clock generator is now a latch whose two sides are pulled to VSS by complementary NMOS networks, decoded from the windows p1 and p2 and the controls with their complements, so one side is always held low and no source sits on a logic node (done).
     - The clocks bench at every corner, with rows for the gap, the advances, the Ci1 opening, the auto-zero gap, the levels at its sample points and its missing edges. The reading on transistors is not measured on this version: the row needs a sequence run in signoff (reading_typical, in signoff/pending).
   * - 16
     - serious
     - A sequence run costs about 3 h of one thread. Every looser step setting ends in 'timestep too small' with a NaN solution: for the kit's OSDI MOS, ngspice retries a failed Newton attempt from the failed iterate, so one non-convergence at a long step ends the run, and the long steps fail at the clock generator's events, which fall between the breakpoints of the sources.
     - A front end without floating nodes or a latch that slams the core (done). A clock generator whose events no long step can cross unresolved, on its real loads (open: a 148-MOS draft with slow first stages runs its own bench at reltol=1e-3 at every corner, but not with the integrators as its load). About 250 MOS in the whole circuit (open).
     - benches/frontend_load.sp at reltol=1e-3 at every corner. doc/cpu.md records the cost of a device, the points of a cycle and each attempt, and shows that even the points of ideal phases cost 3.2 s a converting cycle with the present 349 MOS, past the budget. The sequence rows stay in signoff/pending until a run completes within its limit.
   * - 17
     - serious
     - The clocks, decision, charge and frontend benches gate nothing, so a clock generator that overlaps its phases or a comparator of the wrong polarity passes CI.
     - Their figures become rows of signoff/tsmon.toml.
     - Rows on the clocks bench (gap, advances, Ci1 opening, auto-zero gap, cmp_clk and φ2s edges, level errors, missing edges), on the decision bench (polarity errors, glitches, failed measures), on the frontend bench (trim step and range), on the settling bench and on the mismatch benches, at every corner. The figures of the frontend_load bench are not rows yet (signoff/pending).
   * - 18
     - serious
     - The ota, charge, loops and decision benches bias the blocks with resistors and an ideal vcm, so the OTA's unity-gain frequency at ss_cold reads 15.4 MHz against 11.5 MHz with the real bias.
     - Every block bench takes vcm and its bias currents from the real front end.
     - The ota, charge, settling, noise, decision, loops and mismatch benches do, each copy on its own front end.
   * - 19
     - moderate
     - Integrator1 leaks about 1.3e-3 of u1 a cycle at ss_cold, most likely through the Ci1 switch.
     - The leak goes into tools/ideal_loop.py, and the switch shrinks if it costs more than 1e-4 of μ.
     - tools/ideal_loop.py takes the leak of each bit measured by benches/charge_error.sp. It moves μ by 9.4e-5 at most (tt) and μT' by 0.011% at most (ss_cold), so the switch stays (tests/test_ideal_loop.py).
   * - 20
     - moderate
     - The 4/4 µm PMOS units of the pair currents give 0.84% σ for the 1:5 ratio at ss_cold, against 0.5%.
     - Units of 6/12 µm and a reference of 2.77/12 µm, with the same currents and trim step.
     - benches/mismatch_frontend.sp, row pair_ratio: 0.30%, 0.39% and 0.25% σ at tt, ss_cold and ff_hot over 10 samples.
   * - 21
     - moderate
     - The comparator draws 3 µA against the plan's 2 µA, and its input pairs reach their knees at the ends of u2's range at ss_cold.
     - None yet. The supply budget holds the extra 1 µA.
     - Open, listed in signoff/pending.

Later runs on the drawn integrator1 and the .noise estimate found three more cases, and a reading of the results tables a fourth.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 22
     - serious
     - The comparator's offset referred to u1 reached 63.7 mV in one sample at ss_cold against 60 mV. The current mismatch of the preamplifier's small NMOS loads through the 1 MΩ load resistors was about 50 mV σ referred to the input.
     - Loads of 1/8 µm, four times the first area.
     - benches/mismatch_comparator.sp, row comparator_offset: 15.9 to 16.7 mV σ, 37.9 mV at worst over 10 samples at every corner. The slower recovery of the preamplifier from the latch's kick leaves 1.27e-4 of settling error at ss_cold (row settling, listed in signoff/pending).
   * - 23
     - serious
     - The .noise estimate of a reading was 0.97 C rms at tt. The current noise of the reference chain reached vcm through both followers, and vcm enters u1 with a gain of about 4.3.
     - 1 pF from each follower gate to VSS, which gives 0.47 C rms at tt. The rest is mostly the first OTA, whose output noise is set by its load and feedback factor.
     - benches/noise.sp, row reading_noise (over the plan's 0.13 C rms, listed in signoff/pending).
   * - 24
     - serious
     - In the drawn integrator1 the Ci1 bottom plate, which floats in φ1, couples by 26.8 fF to Cb's bottom plate and by 52 to 60 fF to the bank bottom plates. When Cb returns from vbe_l to VSS after a bit 1, Ci1 keeps about −9 fC, so a second bs = 1 cycle steps u1 by −205.6 mV against −161.8 mV.
     - The summing-node and Ci1 switches sit in their own row under the array, so sum and plate never enter a channel. VSS metal4 lies under the whole array, VSS tracks run beside every plate track, and Ci1 stands in ten 2 × 2 blocks ringed with VSS metal5. The extracted plate couples 0 fF to the bank plates and sum 0.14 fF to az, fb and out.
     - benches/charge.sp at tt: two bs = 1 cycles step by −160.92 and −160.85 mV. Rows summing_charge (−0.008 to +0.075 fC over 30 samples) and summing_charge_modes (−0.003 to +0.003 fC) on the extracted integrator1.
   * - 25
     - moderate
     - The results tables gave three whole-circuit figures from the previous version's schematic as this circuit's.
     - They read "not measured on this version".
     - The rows pair_error and reading_typical in signoff/pending.
