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
         | control (SystemVerilog, runs in ngspice through d_cosim) |<-----------------------+
         | 64-cycle wait, T/G/S in state A then B, sinc² sums       |---> temperature_code, supply_code,
         +----------------------------------------------------------+     state, valid, paired
```

## Results

Every figure below is simulated in ngspice with the kit's models, on the schematic except where a row names the extracted integrator1. The whole-circuit rows of the specification are not met inside signoff yet: one sequence run on transistors needs about 3 h of one thread at the only step settings that converge, and every looser setting tried ends in a NaN that ngspice cannot leave (doc/cpu.md, doc/failures.md). Single conversions of the whole circuit outside signoff (runs D below) read the temperature within 1 C at −40, 27 and 85 C. The drawn integrator1 passes its own sign-off (`signoff run signoff/integrator1.toml`), but its extracted netlist still leaves about −1.8 fC a cycle on the summing node (signoff/pending). The open rows are listed in signoff/pending with the model and the logic flow.

| figure | specification | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| first-integrator OTA DC gain, worst of the φ2 and φ1 points and u1 at vcm ± 0.6 V, extracted integrator1 | ≥ 66 dB | 74.4 dB | 75.7 dB | 71.6 dB | signoff, bench ota |
| first-integrator phase margin, worst of the φ2 and φ1 loops, extracted integrator1 | ≥ 60° | 96.3° | 97.9° | 94.0° | signoff, bench ota |
| phase margin of the other loops, worst of integrator2 and the bias core | ≥ 45° | 76.6° | 77.1° | 75.5° | signoff, bench loops |
| bias start-up to 0.1%, 1 µs ramp / 1 ms ramp | ≤ 50 µs | 5.26 / 0 µs | 7.05 / 0 µs | 4.65 / 0 µs | signoff, bench startup |
| ΔVBE in state A / state B | | 42.675 / 42.675 mV | 32.785 / 32.785 mV | 51.406 / 51.406 mV | `make bench-frontend` |
| pair current ratio | 5 | 4.9996 | 4.9997 | 4.9994 | `make bench-frontend` |
| trim step at code 16 | ≤ 2.5% | 2.492% | 2.496% | 2.488% | `make bench-frontend` |
| vcm output resistance | | 3.8 kΩ | 4.3 kΩ | 3.5 kΩ | `make bench-frontend` |
| front-end supply current | | 23.8 µA | 16.6 µA | 31.9 µA | `make bench-frontend` |
| front end under its switched loads at reltol=1e-3, accepted points a cycle | | 241 | 239 | 239 | `signoff sim signoff/tsmon.toml frontend_load` |
| summing-node charge per cycle with X = 0, extracted integrator1 (+0.005 fC on the schematic at tt) | | −1.77 fC | −1.70 fC | −1.80 fC | signoff, bench charge |
| u1 at the Ci1 opening against its final value, full-scale step, extracted integrator1 | ±1e-4 | −1.9e-4 | −3.1e-4 | −1.6e-4 | signoff, bench charge |
| non-overlap gap of the bottom-plate lines | ≥ 15 ns | 21.0 ns | 27.1 ns | 16.9 ns | signoff, bench clocks |
| lead of φ1a and φ2a over the bottom-plate lines | ≥ 5 ns | 6.9 ns | 8.7 ns | 5.4 ns | signoff, bench clocks |
| auto-zero and Ci1 switches both open | 2 to 10 ns | 7.0 to 8.2 ns | 9.7 to 11.8 ns | 5.4 to 6.4 ns | signoff, bench clocks |
| Ci1 opening after the comparator edge | 100 to 200 ns | 133 ns | 165 ns | 107 ns | signoff, bench clocks |
| comparator polarity errors over u1 − vcm of ±0.35 V and u2 − vcm of ±0.5 V at ±2 mV | 0 | 0 | 0 | 0 | signoff, bench decision |
| supply current at 3.3 V, mean over a temperature conversion | ≤ 120 µA | 55.7 µA at 27 C (44.2 at −40 C, 65.5 at 85 C) | | | runs D |
| μT of a temperature conversion at 27 C, against 16·ΔVBE/Vref from the front end's operating point | | 0.51490 against 0.51338 | | | runs D |
| μ0 of a grounded conversion at 27 C, against 8·ΔVBE/Vref | | 0.25848 against 0.25669 | | | runs D |
| temperature read from μT' = 2·(μT − μ0), nominal trim, state A, at −40 / 27 / 85 C | ±3 C | −0.23 / −0.43 / −0.79 C | | | runs D |
| μS − μ0 of a supply and a grounded conversion at 3.3 V, against VDD/(10·Vref) | ±1.5% | −0.023% | −0.009% | −0.030% | runs D |
| offset of the grounded conversion referred to VDD, before subtraction | reported | +23.8 mV | +6.8 mV | +53.6 mV | runs D |

The ss_cold and ff_hot figures of the block benches come from `signoff sim` at those corners, and the tt figures of `make bench-*` from the same command at tt. Runs D are the sequence deck's circuit, sources and step settings (reltol=1e-4, chgtol=1e-14, 10 ns step limit) in plain ngspice, outside signoff, on the schematic of this version with the wire loads that integrator1 had before it was drawn. Each ran one conversion in state A after a wait cut to 12 cycles, with the logic's first mode set to temperature, grounded or supply in a test build: temperature, grounded and supply at tt and 27 C, temperature and grounded at tt and −40 and 85 C, grounded and supply at ss_cold and ff_hot with 3.3 V (3670 to 3750 s of one thread at 27 C, up to eleven runs sharing eight cores). A reading combines the temperature and grounded runs at the same temperature. Runs C, on the clock generator before its lines got complementary networks, read −0.39, −0.60 and −0.98 C at −40, 27 and 85 C, and the first landing's runs read +5.96 C at 27 C (doc/failures.md, "The whole-circuit reading is 6 C high").

## Layout

integrator1 is drawn in Magic by layout/integrator1.py, with no router or generator library: the OTA and the switches in two rows of hv devices, and the 211 cap_cmim units of 1.775 µm in a 15 × 15 common-centroid array with a ring of dummy units. It measures 95.4 × 106.2 µm, 10123 µm² (figure integrator1.area_um2 of `signoff run signoff/integrator1.toml`), passes the kit's KLayout DRC with no error and matches its schematic in LVS. Every bench of signoff/tsmon.toml simulates its extracted netlist.

![integrator1](layout/integrator1.png)

## Use

Two commands do all the set-up and work on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `make run` | builds the logic, converts once on the whole circuit at tt (state A) and prints the temperature and the rail; it takes about 3 h |
| `make test` | runs the unit tests (pytest), then `signoff run` on each configuration in signoff/ |

The project needs ngspice with its d_cosim and Icarus shim, Icarus Verilog, Magic, Python 3 with NumPy and pytest, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the machine's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints. `.ci/run` installs what is missing and calls `make test`.

## Layout of the repository

| path | contents |
|---|---|
| spice/ | one block a file (frontend, integrator1, integrator2, comparator, clockgen) and the top cell tsmon.spice |
| rtl/ | conversion-control logic |
| benches/ | ngspice testbenches, and the d_cosim wrapper of the logic |
| tsmon/ | product conversion of the codes to degrees and volts, and the figures of the sequence bench |
| tools/fit_constants.py | generator of tsmon/constants.json from the front end at tt |
| tools/ideal_loop.py | behavioural model of the loop that checks the sinc² weights |
| layout/ | integrator1.py, which draws integrator1 in Magic (`make layout`), and its picture |
| tools/crossings.py, tools/crossings.toml | the shortest benches at the crossings of the ranges (`make crossings`, outside CI), recorded in doc/crossings.md |
| signoff/ | configurations (tsmon.toml for the whole monitor, integrator1.toml for the drawn integrator1), the copy of the locked limits, and the list of open items |
| doc/ | circuit design, design review, design failures and CPU time |
