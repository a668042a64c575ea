# tsmon datasheet

tsmon reads the die temperature and its own 3.3 V rail for the digital diagnostics of an optical transceiver on IHP SG13G2. A second-order incremental sigma-delta modulator converts each quantity in 128 cycles of a 1 MHz clock. Its reference Vref = VBE + 16·ΔVBE exists only as the average charge that the first integrator removes when the bit is 1. A diode-connected npn13G2 pair at a current ratio of 5 gives VBE and ΔVBE, and the two currents change sides on alternate sequences, so that a reading which averages both states cancels the area spread of the bipolars. A one-point trim at 27 C and 3.3 V sets the pair current (five bits on pins) and the supply gain (in the product conversion).

Every figure below names the run that made it and says whether it comes from the model, the schematic or the extracted integrator1. Noise figures are .noise estimates.

## Block diagram

```
 trim[4:0] ---------------------------+
                                      v
 VDDA ---> frontend (PTAT core, pair 1:5 with swap, vcm, bias) --vbe_l, vbe_r, vcm--> integrator1 --u1--> integrator2 --u2--+
                                                                                       (drawn)      |                        |
 clk ----> clockgen (phases, decode, level shifters) --phases--> integrators, cmp_clk --> comparator <--+------------------------+
              ^                                                                             | cmp
              | bs, mode, rst, run, swap, en                                                 v
 enable --> control logic (sg13g2_stdcell) --> temperature_code, supply_code, state, valid, paired
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply, switch gates |
| VDDL | supply | 1.08 to 1.32 V | logic, clock decode, comparator output |
| VSS | supply | 0 V | ground and substrate |
| clk | in | VDDL | 1 MHz conversion clock |
| enable | in | VDDL | high runs the monitor; low resets the logic and turns every bias current off |
| trim[4:0] | in | VDDA | pair current 1 + 0.025·(code − 16), code 16 nominal |
| temperature_code[15:0] | out | VDDL | D_T − D_G of the last sequence, signed |
| supply_code[15:0] | out | VDDL | D_S − D_G of the last sequence, signed |
| state | out | VDDL | swap state of the last sequence, 0 for A and 1 for B |
| valid | out | VDDL | high for one cycle when a new sequence is out |
| paired | out | VDDL | high once a state A and a state B sequence exist since enable |

## Sequence

After enable rises the logic waits 64 cycles, so that the bias settles. It then repeats a temperature, a grounded and a supply conversion of 128 cycles each. Each conversion starts with both integrators in reset and its first bit forced to 0, and ends with the sinc² sum D = Σ (128 − k)·b_k. After the supply conversion the logic outputs the two codes with state, raises valid for one cycle and swaps the pair currents for the next sequence. A sequence takes 384 µs, and a reading, which needs one sequence in each state, is refreshed every 384 µs from the last two.

| step | cycles | time at 1 MHz |
|---|---|---|
| wait after enable | 64 | 64 µs |
| temperature conversion | 128 | 128 µs |
| grounded conversion | 128 | 128 µs |
| supply conversion | 128 | 128 µs |
| first reading (states A and B) | 64 + 768 | 832 µs |

## Conversion

With μ = D/8256 for each conversion, μT' = 2·(μT − μ0) from temperature_code, and μS − μ0 from supply_code, the product conversion (tsmon/conversion.py) reads

T = a·m/(1 − b·m) + c with m the average of μT' over states A and B,

VDD = g·160·ΔVBE(T)·(μS − μ0)/μT', averaged over both states, with ΔVBE(T) = n·(kT/q)·ln 5 + d.

tools/fit_constants.py fits a, b, c, n and d to the front end's sweep at tt (tsmon/constants.json). The one-point trim chooses the trim code whose reading is closest to 27 C and sets g so that the rail reads 3.3 V.

## Electrical characteristics

VDDA = 3.3 V, VDDL = 1.2 V and 27 C unless stated. The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, −40 C, worst-case passives and bipolars, 1.08 V logic) and ff_hot (ff, 3.6 V, 85 C, best-case passives and bipolars, 1.32 V logic).

| parameter | specification | tt | worst over the corners | source |
|---|---|---|---|---|
| temperature error after the one-point trim, −40 to 85 C, 10 mismatch samples | ±3 C | −0.47 to +0.54 C | −0.56 to +0.54 C (ff_hot) | model fed by the transistor blocks, bench model |
| supply reading error after the gain trim, 3.0 to 3.6 V, −40 to 85 C | ±1.5% | −0.37 to −0.23% | −0.47% (ss_cold) | model, bench model |
| residual offset after the pair subtraction, referred to VDD | ±10 mV | not measured | | model (signoff/pending) |
| μS − μ0 of a transistor conversion pair at 3.3 V against VDD/(10·Vref) | ±1.5% | not measured on this version | | sequence bench (signoff/pending) |
| temperature read on transistors, nominal trim, state A alone | ±3 C | not measured on this version | | sequence bench (signoff/pending) |
| offset of the grounded conversion before subtraction, referred to VDD | reported | not measured on this version | | sequence bench (signoff/pending) |
| model against transistors, μ at 27 C | ±0.001 | not measured | | signoff/pending |
| first-integrator OTA DC gain | ≥ 66 dB | 74.4 dB | 71.6 dB (ff_hot) | extracted integrator1, bench ota |
| first-integrator phase margin | ≥ 60° | 94.0° | 91.3° (ff_hot) | extracted integrator1, bench ota |
| phase margin of integrator2 and the bias core | ≥ 45° | 76.3° | 74.0° (ff_hot) | schematic, bench loops |
| bias start-up to 0.1% after a 1 µs ramp (1 ms ramp: 0 µs) | ≤ 50 µs | 21.6 µs | 25.9 µs (ss_cold) | schematic, bench startup |
| supply current, first eight converting cycles | ≤ 120 µA | 57.4 µA | 75.5 µA (ff_hot) | whole circuit, extracted integrator1, bench supply_current |
| noise of a temperature reading, rms | | 0.47 C | 0.58 C (ff_hot) | .noise estimate, bench noise |
| noise of a rail reading, rms | | 4.3 mV | 5.0 mV (ff_hot) | .noise estimate, bench noise |
| comparator offset referred to u1, σ of 10 samples | | 15.9 mV | 16.7 mV (ss_cold) | schematic, bench mismatch_comparator |
| trim step | 2.5% | 2.49% | 2.49% | schematic, bench frontend |

## Curves

Temperature error of the model, fed by the transistor blocks of each mismatch sample, after the one-point trim (`make datasheet`, bench model at each corner with 10 samples):

![temperature error](plots/temperature_error.png)

Supply reading error of the model over VDDA at −40, 27 and 85 C (same runs):

![supply error](plots/supply_error.png)

Loop gain of the first integrator in φ2, extracted integrator1 with its front end and loads (bench ota):

![loop gain](plots/loop_gain.png)

Start-up of the front end from the zero state on a 1 µs and a 1 ms ramp, schematic (bench startup):

![start-up](plots/startup.png)

Drawn integrator1 (layout/integrator1.py):

![integrator1](../layout/integrator1.png)

## Noise

benches/noise.sp runs .noise on the extracted integrator1 in φ2 with its switches, its own front end and its loads (schematics), and weights the output spectrum by the correlated double sampling, 4·sin²(π·f·0.63 µs), between the auto-zero and Ci1 openings. An input noise of one cycle enters the sinc² result with the weight of that cycle's bit, so one conversion divides it by 9.8. These are .noise estimates.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| u1 noise a cycle, rms | 1.07 mV | 0.86 mV | 1.30 mV |
| temperature reading, rms | 0.47 C | 0.36 C | 0.58 C |
| rail reading, rms | 4.3 mV | 3.8 mV | 5.0 mV |

The plan budgets 0.4 C at 3σ, about the kT/C of the 171 Cu of input capacitors alone, so the temperature figure stands in signoff/pending (row reading_noise). What is left is mostly the first OTA, whose output noise is set by its load capacitance and its feedback factor of about 0.17.

## Area

| block | area | source |
|---|---|---|
| integrator1, drawn | 10823 µm² (101.5 × 106.5 µm) | signoff/integrator1.toml, figure integrator1.area_um2 |
| frontend | 6894 µm² of devices | estimate from device area, not drawn |
| clockgen | 2062 µm² of devices | estimate from device area, not drawn |
| comparator | 1167 µm² of devices | estimate from device area, not drawn |
| integrator2 | 165 µm² of devices | estimate from device area, not drawn |
| control logic | 9355 µm² of cells, 187.9 µm square die after the flow | Yosys on sg13g2_stdcell, bench flow |

The device area is the sum of the MOS gate areas, the MIM plates, the resistor bodies and about 20 µm² for each npn13G2 (tools/datasheet.py). The drawn integrator1 is 13 times its own device area of 807 µm², which gives an idea of what the other blocks will take once drawn.

## Supply current

| corner | VDDA current | source |
|---|---|---|
| tt, 3.3 V, 27 C | 57.4 µA | mean over the first eight converting cycles of a temperature conversion, whole circuit, bench supply_current |
| ss_cold, 3.0 V, −40 C | 41.4 µA | as above |
| ff_hot, 3.6 V, 85 C | 75.5 µA | as above |
| tt, 3.3 V, 27 C | 55.7 µA | mean over a whole temperature conversion, runs D of the README (previous version, schematic) |

The specification allows 120 µA at 3.3 V, 27 C and typical process.
