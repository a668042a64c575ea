# Design failures

Each entry is a circuit or bench that did not work on its first try, with its cause and its fix. All runs are schematic.

## Front end

### The 1 ms ramp stopped the solver
The tt start-up run stopped with 'timestep too small' in a pair npn13G2 at 384 µs, with VDDA near 1.27 V. The kit's self-heating network of npn13G2 stalls at near-zero current. Every npn13G2 now runs with selft=0, because at a few microamps the device heats by far less than a millikelvin.

### The disabled operating point failed at ss_cold
With en_a low, vcm floated with both follower devices off and the cold operating point went to NaN. An NMOS on en_n now holds vcm at VSS.

### Disabled leakage at ff_hot
The supply drew 0.24 µA with en_a low, because the follower gate floated to 0.37 V. A second NMOS on en_n holds that gate low, and the disabled current is 0.4 nA.

### Trim step of 2.48%
The trim DAC drains sat on the pair gate, which moves 4.9 mV a step, and DIBL took part of each step. A cascode now holds the DAC drains at a fixed voltage, which gives 2.489% and removes an 8% DIBL boost of the pair current. The pair reference PMOS was narrowed to 1.83 µm to put code 16 back at 2.0 µA.

### Noise of the reference chain on vcm
The .noise estimate of benches/noise.sp gave 2.2 mV rms at u1 a cycle at tt, which reads as 0.97 C rms. The current noise of the reference chain's mirror flows into the chain's high impedance and reaches vcm through both followers, and vcm enters u1 with a gain of about 4.3. 100 pF at the follower gates in a copy brought u1 down to 0.6 mV, what the first OTA leaves with every front-end node quiet. A 1 pF cap_cmim from each follower gate to VSS now gives 1.03 mV and 0.45 C rms at tt. 2 pF gave 0.34 C rms but slowed the start-up to 0.1% to 41 µs at ss_cold, and its 1 ms ramp stopped with 'timestep too small', so it is not used. With 1 pF the start-up takes 21.6, 25.9 and 17.7 µs at tt, ss_cold and ff_hot.

### 1:5 ratio of the pair currents
The six 4/4 µm PMOS units of the pair sources run at a gm/Id of 6.8 V⁻¹ at ss_cold and gave 0.57% σ of the ratio over 10 mismatch samples, against the 0.5% of the budget. The swap does not cancel it, because the small and large sources are fixed units. The units are now 6/12 µm and the reference 2.77/12 µm, which keeps the mirror ratio, the currents and the trim step. benches/mismatch_frontend.sp gives 0.30%, 0.39% and 0.25% σ at tt, ss_cold and ff_hot over 10 samples (0.30% at ss_cold over 30), and the row pair_ratio holds it.

### vcm too slow at ss_cold
With a 2 µA follower, vcm had 23.4 kΩ and a 50 ns time constant at ss_cold. A 3 µA follower gave 15.6 kΩ, and a single follower would need about 8 µA for 4 kΩ, which put the front end at 25.4 µA. A complementary pair of source followers, each matched in density to a diode of the reference chain, now drives vcm from both rails with no loop. It gives 3.8 kΩ at tt and 4.3 kΩ at ss_cold for a front-end current of 23.8 µA at tt (`make bench-frontend`).

### First-cut currents 11% high
The core's effective ideality and the mirror drain voltages raised every current. The core rppd was lengthened from 206 µm to 230 µm.

### The start-up latch slammed the core
The latch's 1/1 µm kick device pulled mirror_gate to 0.15 V, and the integrator amplifiers woke abruptly. A fixed trickle of about 0.5 µA now feeds nbias, so the bias outputs are on before the core takes over, and a kick mirror of half the trickle pulls mirror_gate. Once the core runs, a copy of its current takes the whole trickle.

### The kick outlasted the operating point
A kick of twice the trickle (0.6 µA) exceeded the 0.47 µA tail of the core amplifier, so mirror_gate overshot by 72 mV and vcm reached 2.0 V at tt. The kick is half the trickle.

### Late release of the kick and a vcm overshoot
The start-up sense and the sink of the vcm chain ran from nbias, which lags mirror_gate at low current behind its heavy mirror load, so the kick released late and vcm overshot to 2.25 V. They now run from tail_bias, a lightly loaded copy of nbias.

### Disabled current of 2.3 µA
Pulling ref_bot to VDDA forward-biased the well of the PMOS follower. ref_bot is pulled to VSS while disabled.

### start_gate below VSS during the ramp
The channel charge of the long trickle PMOS pulled start_gate to −0.45 V on the supply ramp. The enable device now sits between them.

### Floating trim units
The DAC units of bits that were off sat at the edge of cut-off with floating drains. Each unit is now steered to dac_sum or dumped to VDDA, and the DAC cascode takes its gate from vcm.

## Integrators

### Low OTA gain
The first cascode bias left the fold nodes at 0.25 V, so the current sinks ran near triode (gm/gds of 15) and the gain was 70 dB. A weaker bias diode (W 0.3 µm, L 12 µm at 0.5 µA) lifts the fold nodes to 0.45 to 0.5 V and gives 79.6 dB.

### Phase margin of integrator2
Its holding loop is close to unity feedback into about 20 fF, which gave 46° at 84 MHz. A 97 fF cap_cmim on the output brought it to about 80°.

### Charge of the integrator2 switches
NMOS-only switches at vcm put about 1 fC a cycle on Ci2 and moved u2 by 27 mV a cycle at ff_hot. PMOS partners of twice the width bring this to about 10 mV.

### Loop probes that shared sources
Copies of the loop in one bench that shared vcm, u1 or phase lines picked up the injection of another copy and showed wrong margins. Each copy now has its own sources, and the phase is taken relative to its value at 100 Hz.

### Settling read against the decision
The charge bench measured the settling of u1 against its own value at the comparator decision and at the Ci1 opening, so neither time could exceed its window. A copy of integrator1 now keeps Ci1 in the loop after the Ci1 opening of a full-scale bs = 1 cycle, and its u1 1 µs later is the final value (benches/charge.sp, settle_error_frac).

### Charge that ngspice loses on a node of many cap_cmim units
With Ci1 held in the loop and every input static, u1 kept falling by about 56 µV/µs (11 pA into the summing node) at tt. The devices on the summing node leak only fA at those voltages. A node with 200 cap_cmim units to fixed sources and nothing else drifts the same way, in proportion to its voltage and independent of reltol, abstol, chgtol and the step, while 200 plain capacitors do not drift. It is rounding in the 55 mΩ series resistor of the kit's cap_cmim. gear, trap, KLU and maxord=1 gave 56, 27, 185 and 205 µV/µs on the same circuit. The settling measure takes the final value from a line through two late points of u1, which gave −3.3e-4 and −3.2e-4 with gear and maxord=1, and prints the drift apart (final_drift_frac). Charges of integrator1 below about 0.01 fC a cycle are within this error.

### Mode charge measured in sequence
The first mismatch_charge deck ran integrator1 in temperature mode for five cycles and then in grounded mode, and read a mode difference of −0.29 fC at tt on the extracted cell. The charge of the extracted cell depends on u1, which walked 10 mV a cycle, so the difference came from u1 and not from the mode. The modes now alternate T, T, G, G, T, which puts both at the same mean u1, and the difference is 0.0001 fC.

### vcm has a 200 ns tail
u1 at the Ci1 opening of a full-scale bs = 1 cycle is 3.3e-4 of the step from its final value at tt on the schematic. The OTA itself has settled: sum − vcm moves by 0.5 µV after the opening. vcm is still 9 µV above its final value. The φ2 edges kick vcm by up to 0.6 mV, the kick reaches ref_top and ref_bot through the gates of the vcm followers, and ref_mid, which sits behind the 1545 µm rppd of the reference chain, returns with a time constant of about 200 ns. u1 follows the summing node with a gain of about 5.7. A 1 pF cap_cmim (26 µm square) across xref_r now lets the npn diode take the kick with a time constant near 30 ns and leaves the operating point alone. On the schematic at tt, benches/settling.sp now reads 0.26 µV of vcm left at the opening and a settling error of 4e-7 of the step, with the follower-gate caps of the next note in place.

### The charge error of a cycle depends on where u1 ends φ2
The step of Ci1 moves with the level of u1 at the end of φ2, by a slope of 0.2e-3 to 2.2e-3 and a curvature of up to 9e-3 a volt, differently after bit 0 and bit 1. The first charge_error deck fitted one common leak on a fixed pattern, and at ss_cold its bit-1 minus bit-0 error read 0.29 or 0.37 mV depending on the fit, because every bit-1 cycle of the pattern ended below vcm. The bits now leave u1 on both sides of the levels at which the behavioural loop leaves it after each bit, and tsmon/charge_error.py fits a slope and a curvature for each bit and averages the error over the loop's own distribution of u1. The fit forms agree within 0.02 mV.

### Operating point of the clocked circuit at ss_cold
The operating point of the front end, the integrators, the comparator and the clock generator together fails at ss_cold in gmin stepping, source stepping and the transient op, and converges without the clock generator. The charge_error deck ramps both supplies from zero with uic, holds run low for 15 µs and reads the static pair voltages at 15.9 µs, and its post-processing refuses a run whose pair voltages still move by 5 µV over the last 2 µs.

### Open-loop gaps of integrator1
With the first phase timing, the OTA of integrator1 had no feedback for 20 to 40 ns between φ1a and φ2a, and u1 swung to 2.7 to 3.4 V in every gap. Its recovery cost settling time and many small time steps. The auto-zero switch now closes 2 to 10 ns after Ci1 opens, and Ci1 joins 2 to 10 ns after the auto-zero switch opens. Ci1 floats in between, so its charge does not depend on that timing.

## Comparator

### Decision error off the centre
The first cut summed u1 and u2 in two NMOS pairs inside the StrongARM latch. The pairs turned on at different moments when their common modes differed, so the sum was wrong by up to 0.1 V, and at ss_cold the u2 pair cut off near 0.5 V. A differential-difference preamplifier with two equal PMOS pairs, each device on its own tail, now forms the sum in one shared load before the latch.

### Load resistors to VSS
With 1 MΩ rhigh loads to VSS, the preamplifier output followed rhigh over the corners from 0.73 V to 1.64 V and left the input PMOS no headroom at ss_cold. NMOS loads whose gates sit at the midpoint of two resistors across the outputs hold the level at one VGS.

### Slow settling with 2 MΩ loads
The capacitance of a 676 µm rhigh gave a 75 ns output time constant, and a decision after the φ1 step of u1 still held 2 mV of the previous sum. Loads of 1 MΩ settle to 0.01 mV within 100 ns.

### Tail knee at ss_cold
With W 2 µm, L 4 µm tails the pair sources rose near the tail knee at 3.0 V and left a common-mode dependent error of 0.8 mV. Tails of W 8 µm, L 8 µm cut it to 0.5 mV.

### Comparator offset of the preamplifier load
The comparator's offset referred to u1 was 21 to 32 mV σ over 10 samples, and one sample at ss_cold reached 63.7 mV against 60 mV. A latch pair of 2/1 µm in place of 1/0.45 µm left it at 32.5 mV σ at ss_cold, so the latch was not the cause. The 0.5/4 µm NMOS loads of the preamplifier run near weak inversion, and their current mismatch through the 1 MΩ load resistors is about 50 mV referred to the input. Loads of 1/16 µm, in strong inversion with eight times the area, gave 14.1 to 15.6 mV σ, but the preamplifier then recovered from the latch's kick so slowly that u1 at the Ci1 opening moved 1.34e-4 and 1.71e-4 of a full step at tt and ss_cold on the extracted integrator1 (benches/settling.sp), against 5.0e-5 at tt with the first loads. Loads of 1/8 µm, four times the first area at the same inversion, give 15.9 to 16.7 mV σ with 37.9 mV in the worst sample, and 2.0e-5, 1.27e-4 and 3.5e-5 of settling error at tt, ss_cold and ff_hot. The decision bench makes no polarity error and no glitch with either.

### The latch repeated its last decision
The hold latch loaded the StrongARM nodes unevenly with its stored state, which shifted the threshold by 20 mV or more. Buffer inverters and a set/reset latch with weak keepers removed the effect.

## Clock generator

### φ2a too late
The gate that reads the slow RC node switches near 0.6·VDDL, and the node never fully charged, so φ2a fell 235 ns after the clk edge at tt. The resistor was lowered from 137 kΩ to 91 kΩ.

### Level shifters too slow at ss_cold
Shifter PMOS of 0.3/0.8 µm were nearly as strong as an NMOS driven from 1.08 V, and the gap went to −1.2 ns at ss_cold. Longer PMOS (0.3/2 µm) and a stronger discharge of the delay node fixed it.

### Delay stages that snapped inside one time step
The advance and gap delays read their RC node through an inverter with a feedback resistor from its output, and the φ2a delay node x had a PMOS that pulled it up once its inverter switched. Each snap is a regenerative event that happens inside one time step. At reltol=1e-3 the clocks bench stopped at the snap of the gap delay (xd3) 160 ns after a rising clk edge, and the whole circuit stopped at the same snaps. Every RC node now drives a plain inverter. Without the feedback the nodes cross the threshold later, so the advance resistor went from 35 kΩ to 45 kΩ and the gap resistor from 80 kΩ to 100 kΩ, which keeps the gap at 16.9 to 27.1 ns and the advance of φ1a and φ2a at 5.4 to 8.7 ns over the corners (`make bench-clocks`). The clock generator of that stage (137 MOS, before the complementary networks of the next note) ran its clocks bench through at reltol=1e-3, with 480 accepted points a cycle against 915 at reltol=1e-4.

### Lines that must be low were held by charge alone
Each 3.3 V line is a cross-coupled PMOS pair, and its NMOS set and reset networks did not cover every state. In φ2 with bs low neither network of pa_r conducted, so pa_r stayed low only on its own charge, and ph1a, phci, prst, pv_vb and ph1 floated in the same way for part of a cycle. The bottom-plate lines are now decoded from two windows, p1 while a1 and a3 are high and p2 while both are low, and the two networks of every latch are complements of each other, so one side is always pulled to VSS. The controls get their complements from inverters, and no source sits on a logic node. The clock generator grew from 137 to 165 MOS.

### Reset race
rst changes just after the falling clk edge while φ1 is still high, which gave a short extra prst pulse. The reset term is gated by clk.

## Layout of integrator1

### Unit capacitor from Magic's generator
Magic's cap_cmim generator clamps w and l to 2.00 µm, so the 1.775 µm unit cannot come from it. The script paints the unit itself (metal5, mimcap, mimcc, metal6).

### Missing via cuts
The GDS lacked 176 via cuts, because via regions centred on half-grid points rounded down to 0.195 µm and Magic found no room for a contact. Centres are snapped to the grid first, and every via region is 0.21 µm.

### MIM enclosure off the grid
MIM.c failed on 291 units. A 1.775 µm MIM placed by its centre has its edges on half-grid points. Units are now placed by the lower-left corner of the MIM.

### No Vmim cut in the contact region
MIM.h failed on every unit, because a mimcc region of 1.055 µm holds no Vmim cut with its 0.36 µm border. The contact region is the MIM less 0.1 µm.

### Thick-oxide markers between narrow devices
TGO.f failed at the 0.3 µm wide devices, whose grown markers left strips 0.84 µm tall between neighbours. The far sides of all devices of a row are aligned 1.3 µm from the tap strip, so the markers merge into one region.

### Small gate pads and line ends
M1.d failed on the gate pads of the 0.45 µm devices, and V2.c1 and M4.c1 where lines ended exactly on a track. Pads are at least 0.43 µm wide, and every line runs 0.2 µm past its track centre.

### Top-metal notches at the spare units
TM1.a and TM1.b failed at the spare corner units, whose stubs covered only the gap and left a 0.04 µm notch against the contact metal. The stubs cover both units.

### Cv coupled more to the summing node than the other groups
Extraction gave Cv 0.97 fF of coupling to sum against 0.39 fF for a unit of the other groups, 7.8% on Cv/Cb. bot_v was reached from both sides of the block, and its long left-side tracks ran beside the sum drops. bot_v now leaves on the right only, metal6 bars fill every row gap and VSS metal4 covers every column gap, which gives 0.389, 0.387, 0.384, 0.413 and 0.432 fF a unit for bank A, bank B, Cb, Cv and Ci1.

### LVS refused the wire loads
LVS treats the schematic's cparasitic wire loads as ideal elements that cannot be drawn. Once integrator1 is drawn its wire loads leave the schematic, and the extracted netlist carries the real ones.

### Switch lines and bank plates coupled into the summing node and the Ci1 plate
The first drawn integrator1 ran the plate track of every array row under the metal5 bottom plates of the bank units and beside the other groups' tracks. It also put sum next to az, and ph1a, ph1a_b, plate, fb, phci and phci_b side by side in the metal3 channels. The extracted plate coupled to bot_a, bot_b and bot_c by 59.8, 52.3 and 26.8 fF, sum to az by 6.0 fF, phci to fb by 9.7 fF and ph1a_b to plate by 2.3 fF. Two equal bs = 1 cycles stepped by −162.4 and −205.6 mV (benches/charge.sp at tt), and the cell left −1.8 fC a cycle with X = 0. The summing-node and Ci1 switches now sit in the row under the array, with their NMOS halves in a p-substrate gap between two n-wells, so sum and plate run only in metal3 lines on the far side of that row and never enter a channel. The array has VSS metal4 under it, open only at each unit's own via, and VSS metal3 tracks beside every plate track. Each Ci1 block is ringed with VSS metal5. The extracted couplings of plate to the bank plates are now 0, sum to az, fb and out 0.14 fF in all, and sum to every switch line at most 0.035 fF. The two steps are −160.40 and −160.32 mV, and charge_fc is +0.147 fC (benches/charge.sp at tt, extracted).

### Metal5 spacing beside a plate edge
A VSS metal5 line between bottom plates at the 3.3 µm pitch broke M5.e, which asks 0.24 µm beside lines wider than 0.195 µm over a parallel run of more than 1 µm. The pitch is now 3.66 µm, which leaves 0.24 µm on both sides of a 0.205 µm line.

### Ci1 plate load slowed the settling
With a VSS metal5 line around every Ci1 unit and a shielded plate track in every row, the plate carried 337 fF to VSS. This load sits on the OTA output in φ2, and settle_error_frac was 2.15e-4 at tt (benches/settling.sp, extracted). The same deck with that capacitor taken out of the netlist read −2.0e-5, and with 100, 150, 200 and 250 fF it read 1.1e-5, 4.0e-5, 7.9e-5 and 1.22e-4. The bank bottom plates' load to VSS moved it only to 1.95e-4. Ci1 now sits in ten 2 × 2 blocks, so a block needs VSS metal5 on its outer edges only. A row pair shares one plate track in its gap, which cuts the plate tracks from 780 µm to about 200 µm. The plate carries 140 fF to VSS, and settle_error_frac is 2.5e-5, 6.5e-6 and 2.5e-5 at tt, ss_cold and ff_hot.

### Gate fringe of the summing-node switches
The extraction counts about 0.014 fF between a full-length source or drain contact and its gate. In the first version of the new row, the ph1a gate lines of the narrow switches also ran 4 µm beside the sum poly of xm2, and the sum line passed over the gate ends of the switches, so sum to ph1a was 0.091 fF against 0.05 fF. The sum and plate sides of a switch now take one contact at the far end of the diffusion. The switches sit against the channel, so their gate lines are short, and the far-side line is 0.8 µm beyond the row. Sum to ph1a and ph1a_b is now 0.033 and 0.035 fF.

### Unequal top-plate wiring of the groups
After Ci1 moved into blocks and Cb moved inward, the mean extracted coupling of sum to a unit's bottom plate was 0.394, 0.402 and 0.439 fF for bank A, bank B and Cb. Units beside the dummy ring or a Ci1 block get less metal6 over their plate edges (0.25 to 0.44 fF, against 0.45 fF inside the array). The placement is now an explicit point-symmetric map in which A, B and Cb hold equal shares of such units. A VSS metal5 line also separates the sum plate of the exit unit from the bank B unit above it, which had added 0.3 fF to bot_b. The means are 0.4008, 0.4013 and 0.4001 fF.

## Whole circuit

### The operating point of the whole circuit failed
With the new comparator, the operating point at t = 0 (logic disabled, bias core off) failed in gmin and source stepping, and the transient fallback failed too. The sequence deck now starts from the all-zero state with VDDA and VDDL ramping up over 1 µs, as at power-up, and the front end's start-up brings the core up.

### The first comparator decided one cycle late
With the first comparator, every decision in the whole circuit matched the sum of u1 and u2 of the cycle before, so the loop swung to ±0.6 V. The comparator with the preamplifier decides on the current cycle, and u1 and u2 then stay within 0.2 V of vcm.

### Looser time steps end in a NaN that the run cannot leave
The whole-circuit run costs about 28 s of one thread a converting cycle at the deck's settings (reltol=1e-4, chgtol=1e-14, trtol forced to 1 by the XSPICE devices, 10 ns step limit), about 3 h for the sequence. Every looser setting stops with 'timestep too small'. The message always names xcore_qa1, the first npn13G2 of the netlist, or the node clk, the first node of the clocks bench; neither points at the fault. With `set ngdebug` the solution is NaN when the run stops, and it stays NaN while the step falls from nanoseconds to 6e-21 s.

Cause, as far as the runs and the simulator's source show it. Every MOS of the kit is PSP 103 through OSDI, and ngspice evaluates an OSDI device at the last Newton iterate (CKTrhsOld, src/osdi/osdiload.c), where its own devices start a time step from their predicted state. When Newton does not converge, dctran.c cuts the step by eight but leaves CKTrhsOld at the failed iterate. The retry therefore starts every MOS at the point where the last attempt broke off, and once one iterate has run away the NaN is never left. So one non-convergence at a long step ends the run, and a setting is usable only if no step it takes ever fails to converge.

What the failure needs and what it does not, from the clocks bench at tt (10 µs, 5 ns step limit) and a bench of the front end, the integrators, the comparator and the clock generator with its logic inputs from sources (benches outside the project):
- The clocks bench stops in the first microseconds at reltol=1e-3, 5e-4 and 2e-4, with trtol=1, with reltol=1e-4 and trtol=30 or 70, with Backward Euler, trapezoidal integration, abstol=1e-9, vntol=1e-3, gmin=1e-9, rshunt from 1e6 to 1e12 Ω, the KLU solver, pivrel up to 0.5, and with ideal capacitors and resistors in place of cap_cmim and rppd. It runs through at reltol=1e-4 with trtol=7. So the step length decides, not the convergence test.
- Removing parts of the clock generator moves the stop but does not end it. A delta-debugging search over its 108 device lines, judged on three runs each, came down only to 23 lines that still hold the φ2a delay, the gap delay and parts of five latches. The stops fall on its own events (the ramp of the φ2a delay reaching its first inverter, the φ1 lines falling), where a whole chain of stages switches within one step.
- A draft clock generator of 148 MOS, not in the project, with a weak first stage loaded by 50 fF after each ramp, every pull-down a stack to VSS and the decode gated by the 3.3 V φ1 and φ2 lines, runs through 30 cycles of the clocks bench at reltol=1e-3 at tt, ss_cold and ff_hot with 5 ns steps. With the integrators as its load it stops again 45 ns after run rises (integrator2 in place) or at 11.7 µs (integrator1 in place), and with both integrators replaced by capacitors it runs through. Its Ci1 delay is also 223 ns at ss_cold, against the 200 ns of the timing table.
- The analog blocks alone converge at reltol=1e-3. The same integrators, comparator and front end, with the control logic in d_cosim and the phases from XSPICE gates through dac_bridge (a deck outside the project), completed a temperature, grounded and supply conversion at tt and 27 C with reltol=1e-3, chgtol=1e-13, xtrtol=7 and a 50 ns step limit: 252 accepted points and 1.85 s of one thread a converting cycle. Its codes (D_T 4240, D_G 2121, D_S 4169) moved by at most one count against chgtol=1e-14, and μT' = 0.51357 lies 0.03% above 16·ΔVBE/Vref of the front end's operating point. Those phases change at breakpoints of the sources, where the simulator restarts with short steps; the clock generator's own events come at times the simulator cannot foresee.
- reltol=1e-4 with chgtol=1e-14, xtrtol=7 and a 50 ns step limit costs 13.6 s a converting cycle (582 accepted points, 3019 iterations, 4.5 ms an iteration) but also stops: at 105.5 µs at 27 C and at 68.5 µs at −40 C.

The fix is not in a deck option. The clock generator has to be built so that no step of a loose setting can cross one of its events unresolved: few stages that switch at a time, first stages whose output moves slowly enough for the error estimate to shorten the step before the fast stages follow, and no event far from the clk edges other than the φ2a delay. Until a design shows that on its real loads, the sequence deck keeps the settings that converge.

The integrators' fold nodes carry 1 to 2 fF and swing volts in one step during the reset slew and at bias turn-on. In benches/frontend_load.sp with a 50 ns step limit these nodes stop the run at ss_cold; 50 fF on each fold node removes most of those stops on a copy but cuts integrator2's phase margin from 76.6° to 54.9° at ff_hot, so it is not in the design yet.

### The CPU time of the clock generator
The clock generator costs about 900 accepted time points a cycle in its own bench. A second design with fewer devices (125 MOS against 152) saved 6%, and chains of fast inverters in place of the short delay stages made it slower. Most points go into the slow ramp of the 100 to 200 ns delay and into the cross-coupled level-shifter latches.

### The whole-circuit reading is 6 C high
Two runs of the sequence deck outside signoff, at tt and 27 C, converted one temperature and one grounded sequence on transistors. μT came out 3.8e-3 above 16·ΔVBE/Vref of the front end's operating point, and μ0 4e-4 below 8·ΔVBE/Vref, so μT' was 1.6% high and the reading +5.96 C. The cause is in the clock generator. Its gap-reset devices had their sources on the VDDL nodes a1b and a3b, which sit at VDDL in φ2, so each of them acted as a source follower and lifted a line that must be low to about VDDL − Vth. pc_g rose to 0.72 V in a bit-1 φ2, Cb's bottom plate then drained vbe_l, and every bit 1 removed about 1.56 fC too little. A charge missing from the reference scales μT and μ0 alike, so it does not cancel in μT'. The set devices of ph1a_b and phci_b were followers of the same kind and opened the PMOS halves of the auto-zero and Ci1 switches early. Every gap reset and both set devices are now series stacks to VSS. The clocks bench keeps every timing figure within the table of doc/design.md at tt, ss_cold and ff_hot with them, but the φ1a advance at ff_hot fell from 5.9 ns to 5.1 ns. The set devices of the other latches, and the reset devices of phci, en_a and swap_a, still had their sources on logic nodes. The rewrite of the clock generator with complementary networks to VSS on every line ("Lines that must be low were held by charge alone") removed them. The reading of the present circuit on transistors is not measured, because no sequence run ends inside signoff (reading_typical, in signoff/pending).

## Control logic in ngspice

### Outputs past 32 bits were misplaced
The first d_cosim wrapper put both 16-bit codes on its output vector (42 bits). ngspice's Icarus shim mapped bit 0 to the tenth node of the list and hung once a code bit above 9 changed. The output vector now carries the ten control and status bits, and the wrapper prints the codes with $display. The nodes of both vectors are listed most significant bit first.

### Figures lost in the progress line
ngspice prints its progress without a newline, so a line written by $display could land behind it and not be read. Each $display now starts with a newline.

## Logic on sg13g2_stdcell

### Undriven outputs after synthesis
Yosys found 42 undriven outputs, because without the Liberty file the kit's cells were boxes with no port directions. flow/synth.tcl reads the Liberty file (read_liberty -lib) before it synthesises.

### Routing stuck at three violations
The detailed router ended with two Metal3 shorts and one spacing error between edge pins and VDD. The platform's core margin of 17.5 µm puts the outer TopMetal ring 1 µm inside the die edge, where the Metal3 edge pins reach its via stacks. A core margin of 20 µm routes with no violation.

### Clock root over its fanout limit
At a buffer distance of 100 µm the clock root drove 16 buffers against the Liberty fanout limit of 8. 50 µm gives a tree of four levels with no violator.

### No per-corner slack report
This OpenROAD has no corner option on its worst-slack report. flow/run_flow.py starts one OpenROAD run for each corner, with only that corner's Liberty file.

### A wrong clock name passed the flow
A wrong clock port name in the constraints ran through the whole stock flow with no error and left an infinite slack. flow/run_flow.py now fails on an infinite slack and on any warning of the timer or of check_setup.

## Tests

### The unit tests stopped at collection on a fresh machine
tools/datasheet.py imported matplotlib when loaded, and tests/test_datasheet.py loads it for the area count, but .ci/run does not install matplotlib, because the curves are drawn outside CI. matplotlib is now imported only by the functions that draw the curves.

## Model bench

### Supply reading 1.2% off over temperature
The product conversion took ΔVBE as n·kT/q·ln 5 with one fitted n. On the front end's typical sweep that form is 1.2% off at −40 C and 0.9% at 85 C, and the model bench read the rail 1.0 to 1.2% high at every corner. tools/fit_constants.py now fits an offset d beside n (d = −2.05 mV, 0.16% left over the sweep), and the rail error is −0.47 to −0.19% over the samples.

### A harmless singular matrix voided a sample
At ss_cold one sample's front-end sweep at −40 C printed "singular matrix" at its first iteration and then converged by gmin stepping. tsmon/model_bench.py failed the run on that line, which voided temperature_error at that corner. The warning is now passed over when gmin stepping completes within the next lines, and still fails the run otherwise.

### Leak of the extracted integrator1 in the charge figures
With one cycle a mode from the reset (T, G, S), q_t − q_g read −0.09 fC, because the extracted integrator1 lost about 4% of u1 − vcm a cycle before its layout was shielded. The charge deck places a grounded cycle on each side of the supply step, takes the leak from them and refers every step to u1 = vcm. The first step after the reset differs from later ones by about 0.05 mV and is left out.

### Front-end operating points too slow
Each op of the front end needed about 320 iterations of gmin stepping. Every trim candidate and every temperature is now one dc sweep over both swap states and the supplies from one operating point, in one ngspice process, so the mismatch sample holds through the trim search.

