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
     - ``make bench-frontend`` prints ΔVBE in both swap states. The rows swap_sides and swap_outputs of the sequence bench fail unless the logic's swap moves both currents and keeps the outputs. Mismatch samples of temperature_error wait for the model bench (pending).
   * - 2
     - serious
     - Correlated double sampling does not remove the charge of the switches that open on the summing node, about 0.3 fC a cycle, which is −2.9 C and follows VDDA.
     - The product uses μT' = 2·(μT − μ0), in which charge common to the modes cancels. Auto-zero and Ci1 switches are transmission gates with half-size dummies.
     - ``make bench-charge`` prints the summing-node charge per cycle at each corner. reading_typical runs the whole circuit at tt.
   * - 3
     - serious
     - A model of VBE, ΔVBE, OTA gain and capacitor ratios alone misses the summing-node charge, so model and transistors differ by up to 1.3e-2 in μ.
     - The model also takes the summing-node charge and the OTA offset, measured at the same corner.
     - Agreement and model benches (pending, with the model).
   * - 4
     - serious
     - A loop probe at fb covers only φ2. In φ1 the OTA runs at unity gain into about 1 pF, the harder loop.
     - The OTA side of the auto-zero switch is pin az, joined to out one level up. Both loops are probed.
     - ota bench, whose phase_margin_deg holds both loops.
   * - 5
     - serious
     - No phase opened the auto-zero switch before the bottom-plate switches. A 1 ns early Cv switch leaves about 0.75 fC, 150 mV referred to VDD.
     - An advanced phase φ1a opens the auto-zero switch at least 5 ns ahead of every φ1 bottom-plate switch, and φ2a opens Ci1 ahead of every φ2 bottom-plate switch.
     - ``make bench-clocks`` prints the leads and the non-overlap gap at each corner.
   * - 6
     - serious
     - A start-up figure counted against the run's own final value passes a core that stays dead.
     - The startup bench starts from a forced zero state and judges each output against its .op value. An output that ends more than 5% away prints the run's length.
     - startup bench at 1 µs and 1 ms ramps. Its planted fault is pending.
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
     - .noise estimate of integrator1 (pending).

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
     - tests/test_conversion.py (a reading refuses two sets of one state). The logic bench is pending.
   * - 13
     - serious
     - The logic did not output the grounded result, so μ0 could not be recovered from temperature_code and supply_code.
     - temperature_code is D_T − D_G of the same sequence, signed, and supply_code is D_S − D_G. The product conversion uses the two codes alone.
     - sequence bench (the codes are checked against the three conversions). The model bench must use only these codes (pending).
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
     - The clocks bench at every corner, with rows for the gap, the leads, the Ci1 opening, the auto-zero gap, the levels at its sample points and its missing edges. Single whole-circuit conversions outside signoff (README, runs D) read −0.23, −0.43 and −0.79 C at −40, 27 and 85 C; the row itself needs a sequence run in signoff (reading_typical, in signoff/pending).
   * - 16
     - serious
     - A sequence run costs about 3 h of one thread. Every looser step setting ends in 'timestep too small' with a NaN solution: for the kit's OSDI MOS, ngspice retries a failed Newton attempt from the failed iterate, so one non-convergence at a long step ends the run, and the long steps fail at the clock generator's events, which fall between the breakpoints of the sources.
     - A front end without floating nodes or a latch that slams the core (done). A clock generator whose events no long step can cross unresolved, on its real loads (open: a 148-MOS draft with slow first stages runs its own bench at reltol=1e-3 at every corner, but not with the integrators as its load). About 250 MOS in the whole circuit (open).
     - benches/frontend_load.sp at reltol=1e-3 at every corner. doc/cpu.md records the cost of a device, the points of a cycle and each attempt. The sequence rows stay in signoff/pending until a run completes within its limit.
   * - 17
     - serious
     - The clocks, decision, charge and frontend benches gate nothing, so a clock generator that overlaps its phases or a comparator of the wrong polarity passes CI.
     - Their figures become rows of signoff/tsmon.toml.
     - Rows on the clocks bench (gap, leads, Ci1 opening, auto-zero gap, cmp_clk and φ2s edges, level errors, missing edges) and on the decision bench (polarity errors, glitches, failed measures) at every corner. The charge and frontend rows are open, listed in signoff/pending.
   * - 18
     - serious
     - The ota, charge, loops and decision benches bias the blocks with resistors and an ideal vcm, so the OTA's unity-gain frequency at ss_cold reads 15.4 MHz against 11.5 MHz with the real bias.
     - Every block bench takes vcm and its bias currents from the real front end.
     - The ota, charge and decision benches and the mismatch benches do, each copy on its own front end. The integrator2 copies of the loops bench still have an ideal vcm (open, listed in signoff/pending).
   * - 19
     - moderate
     - Integrator1 leaks about 1.3e-3 of u1 a cycle at ss_cold, most likely through the Ci1 switch.
     - The leak goes into tools/ideal_loop.py, and the switch shrinks if it costs more than 1e-4 of μ.
     - tools/ideal_loop.py takes the leak of each bit measured by benches/charge_error.sp. It moves μ by 9.4e-5 at most (tt) and μT' by 0.011% at most (ss_cold), so the switch stays (tests/test_ideal_loop.py).
   * - 20
     - moderate
     - The 4/4 µm PMOS units of the pair currents give 0.84% σ for the 1:5 ratio at ss_cold, against 0.5%.
     - Larger units, or rotation of the small unit among the six.
     - Open, listed in signoff/pending.
   * - 21
     - moderate
     - The comparator draws 3 µA against the plan's 2 µA, and its input pairs reach their knees at the ends of u2's range at ss_cold.
     - None yet. The supply budget holds the extra 1 µA.
     - Open, listed in signoff/pending.
