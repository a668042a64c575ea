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

## Integrators

### Low OTA gain
The first cascode bias left the fold nodes at 0.25 V, so the current sinks ran near triode (gm/gds of 15) and the gain was 70 dB. A weaker bias diode (W 0.3 µm, L 12 µm at 0.5 µA) lifts the fold nodes to 0.45 to 0.5 V and gives 79.6 dB.

### Phase margin of integrator2
Its holding loop is close to unity feedback into about 20 fF, which gave 46° at 84 MHz. A 97 fF cap_cmim on the output brought it to about 80°.

### Charge of the integrator2 switches
NMOS-only switches at vcm put about 1 fC a cycle on Ci2 and moved u2 by 27 mV a cycle at ff_hot. PMOS partners of twice the width bring this to about 10 mV.

### Loop probes that shared sources
Copies of the loop in one bench that shared vcm, u1 or phase lines picked up the injection of another copy and showed wrong margins. Each copy now has its own sources, and the phase is taken relative to its value at 100 Hz.

### Settling of integrator1 not within 100 ns
u1 reaches 1e-4 of a full step 254 to 402 ns after the start of φ2, and 106 to 125 ns after the kick of the comparator edge. The time constant is about C_in/gm (1.2 pF over 90 µS), and u1 follows vcm with a gain of 1/β. The phase timing keeps Ci1 in the loop for 105 to 195 ns after the comparator edge, so the margin is thin. A stiffer vcm is the nearest fix, and it is still open.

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

### The latch repeated its last decision
The hold latch loaded the StrongARM nodes unevenly with its stored state, which shifted the threshold by 20 mV or more. Buffer inverters and a set/reset latch with weak keepers removed the effect.

## Clock generator

### φ2a too late
The gate that reads the slow RC node switches near 0.6·VDDL, and the node never fully charged, so φ2a fell 235 ns after the clk edge at tt. The resistor was lowered from 137 kΩ to 73 kΩ.

### Level shifters too slow at ss_cold
Shifter PMOS of 0.3/0.8 µm were nearly as strong as an NMOS driven from 1.08 V, and the gap went to −1.2 ns at ss_cold. Longer PMOS (0.3/2 µm) and a stronger discharge of the delay node fixed it.

### Reset race
rst changes just after the falling clk edge while φ1 is still high, which gave a short extra prst pulse. The reset term is gated by clk.

## Whole circuit

### The operating point of the whole circuit failed
With the new comparator, the operating point at t = 0 (logic disabled, bias core off) failed in gmin and source stepping, and the transient fallback failed too. The sequence deck now starts from the all-zero state with VDDA and VDDL ramping up over 1 µs, as at power-up, and the front end's start-up brings the core up.

### The first comparator decided one cycle late
With the first comparator, every decision in the whole circuit matched the sum of u1 and u2 of the cycle before, so the loop swung to ±0.6 V. The comparator with the preamplifier decides on the current cycle, and u1 and u2 then stay within 0.2 V of vcm.

### Looser time steps stop in the bias core
The whole-circuit run costs about 28 s of one thread a converting cycle at reltol=1e-4, about 3 h for the sequence. Every looser setting that was tried (reltol of 3e-4, 5e-4 or 1e-3, chgtol of 1e-13, xtrtol=7 in place of the trtol of 1 that XSPICE devices force, Backward Euler) stops with 'timestep too small' in the top npn13G2 of the current-driven branch of the PTAT core, at tt, ss_cold and ff_hot, within the first cycles. Decoupling the core nodes, a larger emitter, an ideal supply and gmin=1e-11 did not help. With that device shorted, the failure moves to the next npn13G2 of the branch. The core must be rearranged so that no diode-connected npn13G2 hangs on a current-source node alone, and the sequence bench then run with the looser step. Until then the bench is stopped at 40 minutes.

### The CPU time of the clock generator
The clock generator costs about 900 accepted time points a cycle in its own bench. A second design with fewer devices (125 MOS against 152) saved 6%, and chains of fast inverters in place of the short delay stages made it slower. Most points go into the slow ramp of the 100 to 200 ns delay and into the cross-coupled level-shifter latches.

### The whole-circuit reading is 6 C high
Two runs of the sequence deck outside signoff, at tt and 27 C, converted one temperature and one grounded sequence on transistors. μT came out 3.8e-3 above 16·ΔVBE/Vref of the front end's operating point, and μ0 4e-4 below 8·ΔVBE/Vref, so μT' is 1.6% high and the reading is +5.96 C. An error common to the modes would cancel in μT', so this one comes from a part that differs between the modes, which is bank B's φ1 node. A bit applied one cycle late shifts μT by +6.1e-4 and μ0 by −7.3e-4 on the behavioural model of tools/ideal_loop.py, too little and of the wrong pattern. In a 22 µs run of the temperature mode with the first clock generator, the u1 step of a bit 0 is 171.5 mV against 4·ΔVBE = 170.7 mV, and that of a bit 1 is −161.0 mV against −VBE/4 = −161.8 mV. Both are shifted by about +0.8 mV, which is about 0.16 fC a cycle on Ci1. vbe_l and vbe_r are within 10 µV of their static values at both sampling instants, and with X = 0 the charge bench finds only 0.005 fC a cycle, so this charge grows with ΔVBE. The cause is still open.

## Control logic in ngspice

### Outputs past 32 bits were misplaced
The first d_cosim wrapper put both 16-bit codes on its output vector (42 bits). ngspice's Icarus shim mapped bit 0 to the tenth node of the list and hung once a code bit above 9 changed. The output vector now carries the ten control and status bits, and the wrapper prints the codes with $display. The nodes of both vectors are listed most significant bit first.

### Figures lost in the progress line
ngspice prints its progress without a newline, so a line written by $display could land behind it and not be read. Each $display now starts with a newline.
