# tsmon

tsmon is the temperature and supply monitor of an optical transceiver's digital diagnostics, on IHP SG13G2. It reads the die temperature and its own 3.3 V rail with a second-order incremental sigma-delta modulator whose reference Vref = VBE + 16·ΔVBE exists only as the average charge that the first integrator removes when the bit is 1. A diode-connected npn13G2 pair at a current ratio of 5 gives VBE and ΔVBE, and the 2 µA and 10 µA currents are swapped between the two sides of the pair on alternate sequences, so that a reading that averages both states cancels the area spread of the bipolars.

```
           trim[4:0] en_a swap_a
                |     |    |
          +-----v-----v----v-------+  vbe_l, vbe_r, vcm   +-------------+  u1   +-------------+  u2
 VDDA --->| frontend               |--------------------->| integrator1 |------>| integrator2 |-----+
          | PTAT core, start-up,   |  ibias_*             | CDS, FC OTA |       | FC OTA      |     |
          | npn13G2 pair 1:5, vcm  |--------------------->| cap array   |---+   +-------------+     |
          +------------------------+                      +------^------+   |  u1                 |
                                                                 |          +-----------+         |
 clk 1.2 V ---+   +----------------------------------+  phases   |                      v         v
              +-->| clockgen                          |-----------+-------------->+---------------------+
 bs, mode, ------>| non-overlap, decode at 1.2 V,     |  cmp_clk                  | comparator          |
 rst, run,        | level shifters to 3.3 V           |-------------------------->| two-input StrongARM |
 swap, en     +---+----------------------------------+                            +----------+----------+
              |                                                                              | cmp (1.2 V)
         +----+-----------------------------------------------------+                        |
         | control (sg13g2_stdcell gates, in ngspice via d_cosim)   |<-----------------------+
         | 64-cycle wait, T/G/S in state A then B, sinc² sums       |---> temperature_code, supply_code,
         +----------------------------------------------------------+     state, valid, paired
```

## Results

The whole circuit converts on transistors in ngspice, but none of its sequence runs ends inside signoff: one run needs about 3 h of one thread at the only step settings that converge, against the plan's 20 minutes, so the whole-circuit rows stand in signoff/pending and their figures are not measured on this version (doc/cpu.md). Everything else is judged row by row in `signoff run signoff/tsmon.toml`: the model fed by the transistor blocks of each corner and mismatch sample, the first integrator as drawn and extracted, the other blocks as schematics, and the logic on sg13g2_stdcell with its flow. Only a run whose last line is SIGNOFF PASS is signed off, and the open rows are listed in signoff/pending.

| figure | specification | tt | ss_cold | ff_hot | source and run |
|---|---|---|---|---|---|
| temperature error after the one-point trim, −40 to 85 C, worst of 10 mismatch samples and the nominal run | ±3 C | −0.47 to +0.54 C | −0.21 to +0.54 C | −0.56 to +0.54 C | model, bench model |
| supply reading error after the gain trim, 3.0 to 3.6 V, −40 to 85 C, 10 samples and the nominal run | ±1.5% | −0.37 to −0.23% | −0.47 to −0.20% | −0.36 to −0.19% | model, bench model |
| residual offset after the pair subtraction | ±10 mV | not measured | | | model (signoff/pending) |
| first-integrator OTA DC gain, worst of the φ2 and φ1 points and u1 at vcm ± 0.6 V | ≥ 66 dB | 74.4 dB | 75.7 dB | 71.6 dB | extracted integrator1, bench ota |
| first-integrator phase margin, worst of the φ2 and φ1 loops | ≥ 60° | 94.0° | 96.1° | 91.3° | extracted integrator1, bench ota |
| phase margin of the other loops, worst of integrator2 and the bias core | ≥ 45° | 76.3° | 78.1° | 74.0° | schematic, bench loops |
| bias start-up to 0.1%, 1 µs ramp (1 ms ramp: 0 µs) | ≤ 50 µs | 21.6 µs | 25.9 µs | 17.7 µs | schematic, bench startup |
| supply current, mean over the first eight cycles of a temperature conversion, whole circuit | ≤ 120 µA | 57.4 µA | 41.4 µA | 75.5 µA | extracted integrator1, bench supply_current |
| noise of a temperature reading, rms (.noise estimate) | | 0.47 C | 0.36 C | 0.58 C | extracted integrator1, bench noise |
| noise of a rail reading, rms (.noise estimate) | | 4.3 mV | 3.8 mV | 5.0 mV | extracted integrator1, bench noise |
| σ of the 1:5 pair current ratio, 10 samples | ≤ 0.5% | 0.35% | 0.46% | 0.29% | schematic, bench mismatch_frontend |
| σ of the A and B average of ΔVBE before the trim, 10 samples | ≤ 0.7 C | 0.67 C | 0.68 C | 0.66 C | schematic, bench mismatch_frontend |
| trim step at code 16 / range of codes 0 to 31 | 2.5% | 2.49% / −39.9 to +37.3% | 2.49% | 2.49% | schematic, bench frontend |
| summing-node charge a cycle with X = 0, 10 samples (temperature minus grounded mode: −0.003 to +0.003 fC against ±0.005) | ±0.5 fC | −0.000 to +0.045 fC | −0.008 to +0.021 fC | +0.009 to +0.075 fC | extracted integrator1, bench mismatch_charge |
| u1 at the Ci1 opening against its final value, full-scale step | ±1e-4 | 2.0e-5 | 1.27e-4 | 3.5e-5 | extracted integrator1, bench settling |
| comparator offset referred to u1, σ and worst of 10 samples | ±60 mV | 15.9 / 33.7 mV | 16.7 / 30.3 mV | 15.9 / 37.9 mV | schematic, bench mismatch_comparator |
| non-overlap gap of the bottom-plate lines | ≥ 15 ns | 21.0 ns | 27.1 ns | 16.9 ns | schematic, bench clocks |
| advance of φ1a and φ2a over the bottom-plate lines | ≥ 5 ns | 6.9 ns | 8.7 ns | 5.4 ns | schematic, bench clocks |
| auto-zero and Ci1 switches both open | 2 to 10 ns | 7.0 to 8.2 ns | 9.7 to 11.8 ns | 5.4 to 6.4 ns | schematic, bench clocks |
| Ci1 opening after the comparator edge | 100 to 200 ns | 133 ns | 165 ns | 107 ns | schematic, bench clocks |
| comparator polarity errors and glitches | 0 | 0 | 0 | 0 | schematic, bench decision |
| logic bench failures / conversions checked | 0 / ≥ 6 | 0 / 15 | | | model and RTL, bench logic |
| unknown outputs after reset | 0 | 0 | | | gate netlist, bench reset |
| routing violations / worst setup and hold slack, slow and fast corners with 5% derate | 0 / ≥ 0 | 0 / 98.66 ns / 0.125 ns | | | OpenROAD flow, bench flow |
| temperature read from μT' = 2·(μT − μ0), nominal trim, state A, at −40 / 27 / 85 C | ±3 C | not measured on this version | | | sequence bench (signoff/pending) |
| μS − μ0 of a supply and a grounded conversion at 3.3 V, against VDD/(10·Vref) | ±1.5% | not measured on this version | | | sequence bench (signoff/pending) |
| supply current at 3.3 V, mean over a temperature conversion | ≤ 120 µA | 55.7 µA at 27 C (44.2 at −40 C, 65.5 at 85 C) | | | schematic of the previous version, runs D |
| offset of the grounded conversion referred to VDD, before subtraction | reported | not measured on this version | | | sequence bench (signoff/pending) |

The block figures come from `signoff run signoff/tsmon.toml` of this version (the supply current from `signoff sim signoff/tsmon.toml supply_current` at each corner). Runs D are single conversions in state A of the sequence deck's circuit, sources and step settings (reltol=1e-4, chgtol=1e-14, 10 ns step limit) in plain ngspice, outside signoff, on the schematic of the previous version: the clock generator of this version, but the first integrator before it was drawn, with its estimated wire loads, the front end before its 6/12 µm pair units and follower-gate capacitors, the comparator before its 1/8 µm loads, and the logic as RTL. Only the supply current of their temperature conversions is given; at 27 C it is within 3% of the 57.4 µA that the bench supply_current reads on this version. The datasheet (doc/datasheet.md) holds the pins, the sequence, the curves and the area.

## Layout

integrator1 is drawn in Magic by layout/integrator1.py, with no router or generator library. The OTA stands in two rows of hv devices, and the summing-node and Ci1 switches with their dummies in a row of their own under the array, so that the summing node and the Ci1 plate never enter a routing channel. The 211 cap_cmim units of 1.775 µm stand in a 15 × 15 common-centroid array at a pitch of 3.66 µm with a ring of dummy units: banks A and B, Cb and Cv unit by unit and Ci1 in ten 2 × 2 blocks, every group centred. VSS metal4 under the array and VSS shields beside the plate tracks keep the floating Ci1 plate off the bank plates. The cell measures 101.5 × 106.5 µm, 10823 µm² (figure integrator1.area_um2 of `signoff run signoff/integrator1.toml`), passes the kit's KLayout DRC with no error and matches its schematic in LVS. Every bench of signoff/tsmon.toml simulates its extracted netlist.

![integrator1](layout/integrator1.png)

## Use

Two commands do all the set-up and work on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `make run` | builds the logic, converts once on the whole circuit at tt (state A) and prints the temperature and the rail; it takes about 3 h |
| `make test` | runs the unit tests (pytest), then `signoff run` on each configuration in signoff/ |

The project needs ngspice with its d_cosim and Icarus shim, Icarus Verilog, Yosys, OpenROAD with the kit's flow under FLOW_HOME, Magic, Python 3 with NumPy and pytest, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the machine's sign-off command. `make datasheet` (outside CI, with matplotlib) redraws the curves of the datasheet. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints. `.ci/run` installs what is missing and calls `make test`.

## Layout of the repository

| path | contents |
|---|---|
| spice/ | one block a file (frontend, integrator1, integrator2, comparator, clockgen) and the top cell tsmon.spice |
| rtl/ | conversion-control logic |
| flow/ | synthesis onto sg13g2_stdcell (`make`), and the OpenROAD flow script with its configuration |
| model/ | real-number model of the modulator, its runner and the self-checking logic bench |
| benches/ | ngspice testbenches, the d_cosim wrapper of the logic, the reset test and the decks of the model bench |
| tsmon/ | product conversion of the codes to degrees and volts, the model bench and the figures of the sequence bench |
| tools/fit_constants.py | generator of tsmon/constants.json from the front end at tt |
| tools/ideal_loop.py | behavioural model of the loop that checks the sinc² weights |
| tools/datasheet.py | generator of the datasheet's curves in doc/plots/ (`make datasheet`) |
| layout/ | integrator1.py, which draws integrator1 in Magic (`make layout`), and its picture |
| tools/crossings.py, tools/crossings.toml | the shortest benches at the crossings of the ranges (`make crossings`, outside CI), recorded in doc/crossings.md |
| signoff/ | configurations (tsmon.toml for the whole monitor, integrator1.toml for the drawn integrator1), the copy of the locked limits, and the list of open items |
| doc/ | datasheet, circuit design, design review, design failures and CPU time |
