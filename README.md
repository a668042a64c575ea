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

Every figure below is from the schematic, simulated in ngspice with the kit's models. The whole-circuit rows of the specification are not met inside signoff yet: one sequence run on transistors needs about 3 h of one thread at the only step settings that converge, and every looser setting ends in a NaN that ngspice cannot leave (doc/cpu.md, doc/failures.md). Single conversions of the whole circuit outside signoff (runs C below) read the temperature within 1 C at −40, 27 and 85 C. The open rows are listed in signoff/pending with the model, the logic flow and the layout.

| figure | specification | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| first-integrator OTA DC gain, worst of the φ2 and φ1 points and u1 at vcm ± 0.6 V | ≥ 66 dB | 74.9 dB | 76.2 dB | 72.9 dB | signoff, bench ota |
| first-integrator phase margin, φ2 loop / φ1 loop | ≥ 60° | 116.9° / 98.6° | 114.2° / 98.2° | 117.0° / 98.1° | signoff, bench ota |
| phase margin of the other loops, worst of integrator2 and the bias core | ≥ 45° | 76.6° | 77.1° | 75.5° | signoff, bench loops |
| bias start-up to 0.1%, 1 µs ramp / 1 ms ramp | ≤ 50 µs | 5.26 / 0 µs | 7.05 / 0 µs | 4.65 / 0 µs | signoff, bench startup |
| ΔVBE in state A / state B | | 42.675 / 42.675 mV | 32.785 / 32.785 mV | 51.406 / 51.406 mV | `make bench-frontend` |
| pair current ratio | 5 | 4.9996 | 4.9997 | 4.9994 | `make bench-frontend` |
| trim step at code 16 | ≤ 2.5% | 2.492% | 2.496% | 2.488% | `make bench-frontend` |
| vcm output resistance | | 3.8 kΩ | 4.3 kΩ | 3.5 kΩ | `make bench-frontend` |
| front-end supply current | | 23.8 µA | 16.6 µA | 31.9 µA | `make bench-frontend` |
| front end under its switched loads at reltol=1e-3, accepted points a cycle | | 241 | 239 | 239 | `signoff sim signoff/tsmon.toml frontend_load` |
| summing-node charge per cycle with X = 0 (temperature and grounded modes alike) | | +0.0052 fC | −0.0157 fC | −0.0028 fC | `make bench-charge` |
| non-overlap gap of the bottom-plate lines | ≥ 15 ns | 21.7 ns | 28.7 ns | 17.8 ns | `make bench-clocks` |
| lead of φ1a and φ2a over the bottom-plate lines | ≥ 5 ns | 6.2 ns | 5.9 ns | 5.1 ns | `make bench-clocks` |
| Ci1 opening after the comparator edge | 100 to 200 ns | 133 ns | 168 ns | 105 ns | `make bench-clocks` |
| comparator polarity errors over u1 − vcm of ±0.35 V and u2 − vcm of ±0.5 V at ±2 mV | 0 | 0 | 0 | 0 | `make bench-decision` |
| supply current at 3.3 V, mean over a temperature conversion | ≤ 120 µA | 55.6 µA at 27 C (44.2 at −40 C, 65.5 at 85 C) | | | runs C |
| μT of a temperature conversion at 27 C, against 16·ΔVBE/Vref from the front end's operating point | | 0.51211 against 0.51338 | | | runs C |
| μ0 of a grounded conversion at 27 C, against 8·ΔVBE/Vref | | 0.25581 against 0.25669 | | | runs C |
| temperature read from μT' = 2·(μT − μ0), nominal trim, state A, at −40 / 27 / 85 C | ±3 C | −0.39 / −0.60 / −0.98 C | | | runs C |
| μS − μ0 of a supply and a grounded conversion at 3.3 V, against VDD/(10·Vref) | ±1.5% | −0.023% | −0.056% | −0.030% | runs C |
| offset of the grounded conversion referred to VDD, before subtraction | reported | −11.7 mV | −7.0 mV | +10.0 mV | runs C |

The ss_cold and ff_hot figures of the block benches come from `signoff sim` at those corners, and the tt figures of `make bench-*` from the same command at tt. Runs C are the sequence deck's circuit, sources and step settings (reltol=1e-4, chgtol=1e-14, 10 ns step limit) in plain ngspice, outside signoff, on the present design at tt. Each ran one conversion in state A after a wait cut to 12 cycles, with the logic's first mode set to temperature, grounded or supply in a test build (temperature, grounded and supply at tt and 27 C, temperature and grounded at tt and −40 and 85 C, grounded and supply at ss_cold and ff_hot with 3.3 V; 3400 to 3900 s of one thread each, up to eleven runs sharing eight cores). A reading combines the temperature and grounded runs at the same temperature. The first landing's runs on the first clock generator read +5.96 C at 27 C; the source-follower gap resets that caused it are mended (doc/failures.md, "The whole-circuit reading is 6 C high").

## Use

Two commands do all the set-up and work on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `make run` | builds the logic, converts once on the whole circuit at tt (state A) and prints the temperature and the rail; it takes about 3 h |
| `make test` | runs the unit tests (pytest), then `signoff run` on each configuration in signoff/ |

The project needs ngspice with its d_cosim and Icarus shim, Icarus Verilog, Python 3 with NumPy and pytest, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the machine's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints. `.ci/run` installs what is missing and calls `make test`.

## Layout of the repository

| path | contents |
|---|---|
| spice/ | one block a file (frontend, integrator1, integrator2, comparator, clockgen) and the top cell tsmon.spice |
| rtl/ | conversion-control logic |
| benches/ | ngspice testbenches, and the d_cosim wrapper of the logic |
| tsmon/ | product conversion of the codes to degrees and volts, and the figures of the sequence bench |
| tools/fit_constants.py | generator of tsmon/constants.json from the front end at tt |
| tools/ideal_loop.py | behavioural model of the loop that checks the sinc² weights |
| signoff/ | configuration, the copy of the locked limits, and the list of open items |
| doc/ | circuit design, design review, design failures and CPU time |
