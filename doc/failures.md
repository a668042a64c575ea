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

### vcm too slow at ss_cold
With a 2 µA follower, vcm had 23.4 kΩ and a 50 ns time constant at ss_cold. The follower now runs at 3 µA, which gives 15.6 kΩ and 32 ns.

### First-cut currents 11% high
The core's effective ideality and the mirror drain voltages raised every current. The core rppd was lengthened from 206 µm to 230 µm.

## Control logic in ngspice

### Outputs past 32 bits were misplaced
The first d_cosim wrapper put both 16-bit codes on its output vector (42 bits). ngspice's Icarus shim mapped bit 0 to the tenth node of the list and hung once a code bit above 9 changed. The output vector now carries the ten control and status bits, and the wrapper prints the codes with $display. The nodes of both vectors are listed most significant bit first.

### Figures lost in the progress line
ngspice prints its progress without a newline, so a line written by $display could land behind it and not be read. Each $display now starts with a newline.
