# CPU time

All times are of one ngspice thread on the project's machine, with several runs sharing its cores, on the schematic.

## Cost of a device

Device evaluation is about 80% of a whole-circuit run, and the matrix size does not matter. Two decks outside the project, each with 100 devices driven by sine sources for 20 µs at reltol=1e-3, give the cost of one device in one Newton iteration.

| device | model | cost an iteration |
|---|---|---|
| sg13_hv_nmos (and every other MOS of the kit) | PSP 103 through OSDI | about 11 µs |
| npn13G2 | VBIC, built in | about 5.5 µs |

ngspice's bypass option changes nothing for the OSDI devices. The whole circuit holds 349 MOS (clockgen 165, the eight sg13g2_buf_2 of the logic 32, front end 69, integrator1 32, integrator2 25, comparator 26) and 13 npn13G2, so an iteration costs about 3.9 ms, and a converting cycle costs that times its accepted points and its iterations a point.

## Whole circuit

The sequence deck (benches/sequence.sp) simulates the five blocks on transistors, the seven sg13g2_buf_2 output buffers and the control logic in Icarus through d_cosim. Its time steps are set by reltol=1e-4 and chgtol=1e-14, the loosest settings at which the whole circuit converges (doc/failures.md, "Looser time steps end in a NaN that the run cannot leave").

| part of the run | cost | run that measured it |
|---|---|---|
| wait cycle (phases static, clock input toggling) | about 2.8 s a cycle | sequence deck at tt, −40 C, stopped by 'timestep too small' at 66 µs with reltol=5e-4 (185 s for the 66 µs of power-up and wait) |
| converting cycle | about 27.6 s a cycle, about 1100 accepted points | run A, outside signoff, on the schematic of an earlier version: the sequence deck at tt, 27 C, with a 4-cycle wait and one temperature conversion (3557 s of analysis for 135 µs, run beside eight other simulations) |
| converting cycle, single conversions of an earlier version | 3400 to 3900 s for 143 µs, 14 µs of power-up and a 12-cycle wait and 129 converting cycles, so about 27 s a cycle | runs C, outside signoff, on the schematic before integrator1 was drawn: eleven single conversions at tt, ss_cold and ff_hot, sharing eight cores |
| converting cycle at reltol=1e-4, chgtol=1e-14, xtrtol=7 and a 50 ns step limit | 13.6 s a cycle: 582 accepted points, 3019 iterations, 4.5 ms an iteration, 28% of the steps rejected | the sequence deck with a 4-cycle wait outside signoff, five converting cycles (7 to 12 µs) at tt and 27 C; the same settings stop the sequence deck at 105.5 µs (27 C) and 68.5 µs (−40 C) |
| one sequence (64 wait and 384 converting cycles) | about 3 h, estimated from the lines above | none complete |

The plan allows 20 minutes, about 2.5 s a converting cycle. Since no run can end within that, the sequence bench is stopped after 10 minutes, which keeps CI within its time on two cores, and its rows stand in signoff/pending. `make run` uses the same deck as the bench conversion, which has no such limit.

## Where the time must come from

The analog blocks alone reach the budget at loose step control. A deck outside the project with the integrators, the comparator, the front end and the logic on transistors, but with its phases made by XSPICE gates and dac_bridge in place of the clock generator, converted a temperature, grounded and supply sequence at tt and 27 C in 730 s for 395 cycles: 1.85 s a cycle, 252 accepted points and 3.3 iterations a point, at reltol=1e-3, chgtol=1e-13, xtrtol=7 and a 50 ns step limit. Its edges cost about 20 points each, in six groups a cycle: the rising clk edge with the comparator's decision, the Ci1 opening with the auto-zero and the φ2 lines, the φ1 lines, the falling clk edge with the auto-zero opening and Ci1 joining, the φ1 lines falling and the φ2 lines rising.

The clock generator must therefore cost few devices and converge at reltol=1e-3 with trtol=7 on its real loads. At 3.9 ms an iteration the whole circuit needs about 3.2 s a cycle even at 252 points, so the MOS count has to fall as well, to about 250 in all for 2.5 s a cycle.

## Floor of a sequence run

The cost of a converting cycle is the device count times the accepted points times the iterations a point. The phases of the whole circuit need at least the six edge groups that the source-driven deck resolved with 252 points and 3.3 iterations a point, at the loosest step control that holds there. With the present 349 MOS and 13 npn13G2, that floor is 252 × 3.3 × 3.9 ms = 3.2 s a converting cycle, so the 384 converting cycles of a sequence alone cost about 1240 s, past the 20 minutes before the wait is counted. Even a clock generator as cheap in points as ideal sources therefore leaves the sequence over its budget. The 165 MOS of the clock generator are close to the least that its 21 lines at VDDA need in this style (16 latches of four MOS, their decode networks and the timing on VDDL), so the budget can only be reached with fewer level-shifted lines, a cheaper MOS evaluation or a simulator that restarts a failed Newton attempt from the last accepted point.

## Attempts at a complete sequence run

| attempt | design and settings | result |
|---|---|---|
| 1 | first blocks, reltol=1e-4, chgtol=1e-14, trtol=1 | about 28 s a converting cycle; every run stopped at the 20-minute limit of the bench |
| 2 | first blocks, reltol from 3e-4 to 1e-3, chgtol=1e-13, xtrtol=7, Backward Euler, decoupling, gmin | 'timestep too small' within the first converting cycles at every setting |
| 3 | either front end, draft clock generator of 146 MOS, reltol=1e-4 through power-up and the wait, then reltol=1e-3, chgtol=1e-13, xtrtol=7, step limits of 10 to 50 ns | 'timestep too small' 73 ns after the first converting clk edge, at the φ2a delay |
| 4 | present blocks, reltol=1e-4, chgtol=1e-14, xtrtol=7, 50 ns step limit (trtol=7 where the deck forced 1) | 13.6 s a converting cycle, half of attempt 1, but 'timestep too small' at 105.5 µs (27 C) and 68.5 µs (−40 C) |
| 5 | draft clock generator of 148 MOS with slow first stages (not in the project), reltol=1e-3, chgtol=1e-13, xtrtol=7, step limits of 5 to 50 ns | its own clocks bench runs 30 cycles at every corner; with the integrators as its load it stops at the first events after run rises |
| 6 | the clocks bench alone under the deck options listed in doc/failures.md | none but reltol=1e-4 with trtol=7 or less lets it run through |
| 7 | clock generator without the snapping delay stages (137 MOS, not in the project), reltol=1e-4 through power-up and the wait, then reltol=1e-3, chgtol=1e-15, xtrtol=7 and a 10 ns step limit, switched in the deck's control script | its clocks bench runs through at reltol=1e-3; a whole-circuit run converted 25 cycles at 9.2 s a cycle (460 accepted points, six runs sharing eight cores), but full sequences stopped with 'timestep too small' at 68.2 µs and 71.5 µs with two tunings of the delays, and chgtol=1e-14 or a step limit of 20 or 50 ns stopped within the first converting cycle |
| 8 | the present clock generator (165 MOS, complementary networks on every line), settings of attempt 7 | 27 converting cycles at 14.5 s a cycle, then 'timestep too small' at 93.1 µs, 127 ns after a rising clk edge, where the φ2a delay node crosses its inverter's threshold |

A failed Newton attempt is fatal to a run of this kit's MOS in ngspice: the retry starts every OSDI device at the failed iterate, and the run never leaves the NaN that follows (doc/failures.md, "Looser time steps end in a NaN that the run cannot leave"). Loose step control pays only when no step it takes can cross an event of the circuit unresolved. The blocks with source-driven phases meet that; the clock generator, whose events fall between the breakpoints of the sources, does not yet. Attempts 7 and 8 show that removing the regenerative snaps moves the stops to the plain threshold crossings of the RC delays, and that a run of a few tens of cycles at a loose setting proves nothing about a whole sequence. The sequence therefore keeps attempt 1's settings, and its rows stay in signoff/pending.

## CI

.ci/run prints its own duration. On a clean clone with an empty HOME, .ci/run of this design took 1931 s on 8 cores (commit 2c6b546) and ended SIGNOFF OPEN with 33 of 45 spec items passed; its spec group took 1276 s. In the working tree, `signoff run signoff/tsmon.toml` of the same circuits took 2079 s on 8 cores and 172 minutes of CPU. The eight sequence runs, each stopped after 10 minutes, take 80 of those minutes, the model bench with its 33 runs and the planted pair-ratio fault, which runs them again, about 55, and the OTA, charge and comparator mismatch benches most of the rest. On a machine with two cores the same work needs about 90 minutes, with signoff/integrator1.toml and the unit tests on top. The longest runs that end in CI are the OpenROAD flow (about 3.6 minutes) and each model bench run (40 to 63 s); the eight sequence runs are the longest of all and are stopped at 10 minutes.
