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

RESULTS_TABLE

## Use

Two commands do all the set-up and work on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `make run` | builds the logic, converts once on the whole circuit at tt and prints the temperature and the rail |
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
| signoff/ | configuration, the copy of the locked limits, and the list of open items |
| doc/ | circuit design, design review, design failures and CPU time |
