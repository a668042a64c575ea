# CPU time

All times are of one ngspice thread on the project's machine, with several runs sharing its cores, on the schematic.

## Whole circuit

The sequence deck (benches/sequence.sp) simulates the five blocks on transistors, the seven sg13g2_buf_2 output buffers and the control logic in Icarus through d_cosim. Its time steps are set by reltol=1e-4 and chgtol=1e-14.

| part of the run | cost | run that measured it |
|---|---|---|
| wait cycle (phases static, clock input toggling) | about 2.8 s a cycle | sequence deck at tt, −40 C, stopped by 'timestep too small' at 66 µs with reltol=5e-4 (185 s for the 66 µs of power-up and wait) |
| converting cycle | about 27.6 s a cycle | run A of the README: the sequence deck at tt, 27 C, with a 4-cycle wait and one temperature conversion (3557 s of analysis for 135 µs, run beside eight other simulations) |
| one sequence (64 wait and 384 converting cycles) | about 3 h, estimated from the two lines above | none complete |

The plan allows 20 minutes. The sequence bench is therefore stopped after 20 minutes, and its rows stand in signoff/pending. `make run` uses the same deck as the bench conversion, which has no such limit. Looser time steps would cut the converting cycle to about 10 s, but they stop the run in the bias core (doc/failures.md, "Looser time steps stop in the bias core").

A converting cycle costs about 900 accepted time points in the clock generator's edges, about 4.7 Newton iterations a point, and about 3.7 ms an iteration for about 300 PSP transistors and 13 npn13G2.

## CI

.ci/run prints its own duration. With the sequence bench stopped at 20 minutes, .ci/run took 1289 s on 8 cores in a clean clone (SIGNOFF OPEN), because its eight whole-circuit runs proceed side by side. On a machine with two cores the same runs take four rounds, about 85 minutes.
