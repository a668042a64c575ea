# tsmon circuit design

tsmon converts with a second-order incremental sigma-delta modulator in a CIFF loop. The first integrator balances charge from a diode-connected npn13G2 pair, so the reference Vref = VBE + 16·ΔVBE exists only as the average charge removed when the bit is 1. Every analog block is a hand-written subcircuit under `spice/` with sg13_hv MOS on VDDA. The clock decode runs on VDDL with sg13_lv MOS.

## Supplies and signal levels

| net | range | use |
|---|---|---|
| VDDA | 3.0 to 3.6 V | every analog block, level-shifter outputs, all switch gates |
| VDDL | 1.08 to 1.32 V | clock input, control logic, clock decode, comparator output |
| VSS | 0 V | common ground and substrate |

## Block ports

### frontend

| port | dir | level | function |
|---|---|---|---|
| VDDA, VSS | supply | | |
| en_a | in | VDDA | high runs the core; low turns every current off |
| swap_a | in | VDDA | 0 is state A (2 µA into side A, 10 µA into side B), 1 is state B |
| trim4 .. trim0 | in | VDDA | pair current scale 1 + 0.025·(code − 16), code 16 nominal |
| vbe_l | out | 0.55 to 0.95 V | VBE of the side that carries 2 µA, in either state |
| vbe_r | out | 0.6 to 1.0 V | VBE of the side that carries 10 µA |
| vcm | out | 1.4 V ±0.1 V | common mode, decoupled by cap_cmim |
| ibias_ota1 | out | sinks 2 µA | bias of integrator1 (pin sits one PMOS VGS below VDDA) |
| ibias_ota2 | out | sinks 1 µA | bias of integrator2 |
| ibias_cmp | out | sinks 1 µA | bias of the comparator |

The trim step is 2.5% exactly, so five bits cover −40% to +37.5%.

A fixed trickle of about 0.5 µA feeds the NMOS bias, so the bias outputs are on before the PTAT core takes over, and a kick mirror of half that current pulls the core's mirror gates until a copy of the core current takes the whole trickle. vcm is a VBE plus a PTAT drop, driven from both rails by a complementary pair of source followers with no loop, so its output resistance is about 4 kΩ. Each follower gate carries 1 pF to VSS, which keeps the current noise of the reference chain off vcm. The six pair units are 6/12 µm PMOS, for 0.4% σ of the 1:5 ratio at worst. Every trim unit is steered either into the DAC sum or to VDDA, so no unit is left floating, and the DAC cascode takes its gate from vcm.

### integrator1

| port | dir | function |
|---|---|---|
| VDDA, VSS | supply | |
| vbe_l, vbe_r, vcm | in | pair voltages and common mode |
| ibias | in | 2 µA drawn out of the block by the front end |
| ph1a, ph1a_b | in | auto-zero switch (summing node to az) |
| phci, phci_b | in | Ci1 switch (Ci1 plate to fb) |
| pa_r, pa_l | in | bank A bottom plate to vbe_r, to vbe_l |
| pb_r, pb_l | in | bank B bottom plate to vbe_r, to vbe_l |
| pc_l, pc_g | in | Cb bottom plate to vbe_l, to VSS |
| pv_vb, pv_g | in | Cv bottom plate to VDDA (active low), to VSS |
| out | out | OTA output, u1 |
| fb | in | Ci1 switch terminal, joined to out one level up |
| az | in | auto-zero switch terminal, joined to out one level up |

Capacitors are unit cap_cmim instances of Cu = 5 fF: bank A 80, bank B 80, Cb 10, Cv 1 and Ci1 40, so a1 = 10·Cu/Ci1 = 0.25.

### integrator2

| port | dir | function |
|---|---|---|
| VDDA, VSS | supply | |
| u1, vcm | in | first-integrator output and common mode |
| ibias | in | 1 µA drawn out of the block by the front end |
| ph2s, ph2s_b | in | sampling of u1 |
| ph1, ph1_b | in | transfer to Ci2 |
| prst, prst_b | in | reset of Ci2 |
| out | out | u2 |

The sampling capacitor is 4 Cu and Ci2 is 8 Cu, so a2 = 0.5.

### comparator

| port | dir | function |
|---|---|---|
| VDDA, VDDL, VSS | supply | |
| u1, u2, vcm | in | loop-filter outputs and common mode |
| ibias | in | 1 µA drawn out of the block by the front end |
| cmp_clk | in | VDDA level, evaluates on the rising edge, resets while low |
| cmp | out | VDDL level, 1 when (u1 − vcm) + (u2 − vcm) > 0, held until the next decision |

With a1 = 0.25 and a2 = 0.5, the weights k1 = 2/a1 and k2 = 1/(a1·a2) are equal, so both input pairs are the same size. The sum is formed in a continuous-time differential-difference preamplifier (two equal PMOS pairs, each device on its own 0.5 µA tail, into one shared load), because two pairs inside the StrongARM latch turn on at different moments when their common modes differ. A StrongARM latch follows, and a set/reset latch on VDDL holds the decision.

### clockgen

| port | dir | level | function |
|---|---|---|---|
| VDDA, VDDL, VSS | supply | | |
| clk | in | VDDL | 1 MHz, φ1 while high |
| bs | in | VDDL | bit that selects the φ2 nodes |
| mode1, mode0 | in | VDDL | 00 temperature, 01 grounded, 11 supply |
| rst | in | VDDL | resets both integrators in the next φ1 |
| run | in | VDDL | low holds every phase static in the reset state |
| swap, en | in | VDDL | static controls, shifted to swap_a and en_a |
| phase outputs | out | VDDA | listed below |
| cmp_clk | out | VDDA | comparator clock |
| en_a, swap_a | out | VDDA | shifted copies of en and swap |

| output | logic (φ1a and φ2a are the auto-zero and Ci1 phases, φ1 and φ2 the bottom-plate phases, φ2s is φ2 ending at the rising clk edge) |
|---|---|
| ph1, ph1_b | φ1 |
| ph1a, ph1a_b | φ1a |
| phci, phci_b | φ2a or (rst and φ1a) |
| ph2s, ph2s_b | φ2s |
| prst, prst_b | rst and φ1 |
| pa_r | φ1 or (φ2 and bs) |
| pa_l | φ2 and not bs |
| pb_r | (φ1 and not mode0) or (φ2 and bs) |
| pb_l | (φ1 and mode0) or (φ2 and not bs) |
| pc_l | φ2 and bs |
| pc_g | φ1 or (φ2 and not bs) |
| pv_vb | not (φ1 and mode1) |
| pv_g | (φ1 and not mode1) or φ2 |

While run is low, φ1, φ1a and rst are forced on, every φ2 term is off and cmp_clk is low.

The phases come from the two clk edges through three RC delays on VDDL: x, which sets the Ci1 opening after the rising edge and is emptied at the falling edge, then a1 for the advance of φ1a and φ2a, then a3 for the non-overlap gap. Each RC node drives a plain inverter with no feedback. The bottom-plate lines are decoded from two windows, p1 while a1 and a3 are high and p2 while both are low, together with bs, mode0, mode1 and their complements. Every 3.3 V line is a cross-coupled PMOS pair whose two sides are pulled to VSS by complementary hv NMOS networks driven from VDDL, so one side is always held low, and no transistor has its source on a logic node.

## Timing

A cycle starts at the rising clk edge. The comparator decides at that edge on u1, which has settled in φ2 with Ci1 still in the loop, and on u2, which holds from φ1. φ2 does not end at the clk edge. Ci1 stays in the loop for at least 100 ns after it, so that the kickback of the comparator and the charge of the second-integrator sampling switch have settled before Ci1 is opened.

The OTA of integrator1 is never left without feedback for more than a few nanoseconds. The auto-zero switch closes as soon as Ci1 has opened, and Ci1 joins the loop as soon as the auto-zero switch has opened. This is safe because Ci1 floats while it is out of the loop, so the moment at which the auto-zero closes does not change its charge. The charge is fixed by two instants alone: the opening of the auto-zero switch, while the bottom plates still sit on their φ1 nodes, and the opening of the Ci1 switch, before any bottom plate leaves its φ2 node. Without a feedback path u1 would swing to a rail in every gap and recover slowly.

| event, from the rising clk edge | at every corner |
|---|---|
| cmp_clk rises, φ2s falls | within 5 ns |
| φ2a falls (Ci1 opens) | 100 to 200 ns |
| φ1a rises (auto-zero closes) | 2 to 10 ns after φ2a falls |
| φ2 bottom-plate lines fall | at least 5 ns after φ2a falls |
| φ1 bottom-plate lines and ph1 rise | at least 15 ns after the last φ2 line falls |
| cmp_clk falls | when φ1 rises |

| event, from the falling clk edge | at every corner |
|---|---|
| φ1a falls (auto-zero opens) | within 10 ns |
| φ2a rises (Ci1 joins the loop) | 2 to 10 ns after φ1a falls |
| φ1 bottom-plate lines and ph1 fall | at least 5 ns after φ1a falls |
| φ2 bottom-plate lines and φ2s rise | at least 15 ns after the last φ1 line falls |

The control logic registers the comparator and changes bs, mode, rst and run on the falling clk edge. bs enters only φ2 terms, which rise at least 15 ns later, so the decode is free of glitches. A mode change reaches bank B while the auto-zero is open, and the bit that the last cycle of a conversion produces is discarded, so the change never corrupts a result.

## Conversion

A conversion is 128 cycles k = 0 … 127. φ1 of cycle 0 resets both integrators, and the bit of cycle 0 is forced to 0. The bit of cycle k ≥ 1 is the decision taken at the rising edge of cycle k. The sinc² result is

D = Σ (128 − k)·b_k over k = 0 … 127, and μ = D / 8256.

On the behavioural model of the loop in tools/ideal_loop.py, this estimate is within 2.7e-4 of the input ratio over μ = 0.15 to 0.85.

## Control logic

rtl/tsmon_control.sv is synthesised by Yosys onto sg13g2_stdcell (flow/synth.tcl, `make`), and the whole-circuit deck runs that gate-level netlist with the kit's cell models through d_cosim. The bench wrapper benches/cosim/control_cosim.sv reads only the logic's ports. flow/run_flow.py places and routes the same netlist with the kit's stock OpenROAD flow and times it at the slow and fast corners with a 5% derate.

## Model

model/tsmon_analog.sv is a real-number model of the analog part. Each cycle it forms the charge of the banks, Cb and Cv from the pair voltages of the present swap state, adds the summing-node charge of the mode, and integrates it on Ci1 with the OTA's finite gain. The comparator decides on the equal-weight sum of u1 and u2 at the rising clk edge. The model runs in Icarus with the real tsmon_control, and the model bench (tsmon/model_bench.py) takes its parameters from block simulations of the same corner and mismatch sample, trims it at 27 C and 3.3 V and reads its codes with the product conversion.

