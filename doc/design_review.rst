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
