# Design failures

Each entry gives what failed, the cause and the fix. Figures name their run.

## Two Icarus instances in one deck

A loop deck with the logic and a behavioural divider as two d_cosim instances stopped with "This VVP simulation has already run and can not be reused" and then a segmentation fault. ngspice's Icarus interface runs one simulation a process. The behavioural divider was moved into the same Verilog top as the divider control (model/loop_model_logic.v), and the transistor loop has the logic as its only d_cosim instance.

## Stand-in oscillator without a DC path

The first behavioural oscillator (two capacitors driven by behavioural currents) gave "singular matrix: check node xvco.ny" at the operating point. Each integrator node now has a 1 GOhm resistor to ground.

## Bias stack too tall for a standard pfet

With pfet_01v8 in the beta multiplier, a diode at 10 uA (L = 2 um) needed about 1.3 V when cold, so the stack failed at 1.71 V. Every PMOS in the bias is pfet_01v8_lvt.

## Pump reference mismatch

The first ib_cp mirror ran in weak inversion (W/L = 24/10 and 10/10 um) and its random spread was 2.5% (one sigma, 10 samples at tt). A strong-inversion mirror at L = 8 um brings it to 0.7%.

## Slow start of the pump reference

The V/R amplifier's 1 uA tail slewed its 1.8 pF Miller capacitor, and ib_cp took 2.1 us to settle at tt and 3.5 us at ss and -40 C (bias bench, from the start of the supply ramp). A 4 uA tail with a 41 kOhm nulling resistor gives 1.1 to 1.6 us over the crossings.

## Reset pulse of the phase detector too short

With the NAND driving RESET_B directly the reset pulse was 0.18, 0.25 and 0.35 ns at ff_cold, tt and ss_hot (pfd bench), too short to turn the pump on. Two inverters at L = 0.6 um in the reset path give 0.52 to 0.99 ns.

## Static offset of the source-switched pump

The first pump showed 700 to 900 ps of static phase offset at code 20 and tt (pfd bench). After each pulse the charge stored between each source switch and its cascode drained into the output for tens of nanoseconds. The cascode gates now park at the rail while a branch is idle, and a non-overlap sequence closes each source switch before its cascode opens and opens it after the cascode has parked. The offset is 5 to 23 ps at code 20. At code 10 it is still up to 99 ps at tt, from about 0.5 fC of leftover charge a cycle.

## Pump mismatch at the top code

With a fixed 5 uA cascode bias the PMOS mirror kept only about 0.1 V at code 45, and UP and DN differed by 2.5 to 2.9%. The cascode bias branch now carries a copy of the DAC current, and the mismatch is 0.5% or less at every code and corner.

## Pump cascode gate switch at ss and -40 C

The transmission gate that passes vcn (about 1.0 V) to the DN cascode had almost no gate drive at ss and -40 C, and the static offset grew to 212 ps. Its devices are LVT, and the offset there is -0.7 ps.

## Ring too slow at ss_hot

With nfet_01v8 at L = 0.3 um the ring peaked at about 725 MHz at ss_hot and VHI with the bank off, so 800 MHz was out of reach. The ring's NMOS are nfet_01v8_lvt at L = 0.15 um, and band 0 reaches 1032 MHz there. The flicker noise of the shorter device has not been estimated yet.

## Regulator margin at light load in .ac

The ring's DC point at VLO draws only about 0.1 mA, so gm6 was about 1.3 mS, the second pole sat near 20 MHz and the mirror left saturation. The margin was 60 degrees and the follower's window began at 1.05 V at ss_hot. A permanent 0.3 mA load on vreg and a wider mirror (16/1) give at least 73 degrees at the three corners.

## Regulator unity gain and crossings

With Cc = 1.5 pF the unity-gain frequency was 19 MHz at ss_hot, under the 20 MHz that the loop needs. Cc is 1.25 pF (26 MHz). Rz = 1.5 kOhm then gave 55.5 degrees at ss and -40 C, so Rz is 2.9 kOhm, and the worst crossing gives 67.6 degrees.

## Reset value of the divider control taken from an input

When the ratio register's reset value followed N.frac, Yosys built flops with an asynchronous load, which the stock flow does not map. The register resets to 16, the reset value of FREQ, and the first edge after reset loads int(N.frac).

## Two adders in one cycle of the MASH

A first MASH 1-1 chained both accumulators' adders in one clk_div cycle, about -7 ns of slack at the slow library with plain Yosys mapping (a rough estimate, not the flow). The second stage now takes the registered first-stage sum, with the first carry delayed to match.

## Icarus and ngspice traps met in the logic benches

Icarus 13's $isunknown returned 1 for a concatenation of known vectors, so each vector is tested on its own. ngspice lowers the case of d_cosim's sim_args, so a path with capitals fails silently with every output at 0, and one ngspice process runs one Icarus simulation once: a second analysis leaves the outputs at 0 and still exits 0. The loop bench names its .vvp through a link in the run folder and runs one analysis a process.

## Simulation time of the transistor loop

The whole transistor deck (885 MOSFETs at the time, with the MASH in d_cosim) took 140 s of CPU for its first 30 ns at tt, and 657 s for 310 ns with the bypass option. The full run of 5.5 us would take about three hours a corner. The DAC units of the pump were merged into one multi-finger device a bit (159 to 84 MOSFETs, pump bench figures unchanged to four digits), and the lock is judged by the two-run form: a settling run with the oscillator and divider fitted at the corner, and ten reference cycles on transistors alone.

## Slow tail of the phase step in the lock test

With the planned filter (C1 = 240 pF, fz = 110 kHz, crossover 0.7 MHz) the loop bench's settling run at tt locked in frequency (0.0027%) and phase (31 ps), but the mean phase error still moved 39.7 ps between the last two 1 us windows, against 20 ps. The phase step leaves a slow term at about fz whose share of the step grows with fz/fc, and a linear step response of the same loop gives 41.8 ps, so the plan's estimate of 15 ps for this tail was low. Over crossovers of 0.6 to 1.0 MHz the linear response moves 7 ps or less with C1 = 109 pF (fz = 243 kHz) and the crossover raised to 0.8 MHz (trim constant K = 1235), with a closed-loop bandwidth of 0.9 to 1.5 MHz. C1 is now five rows of MIM units. The peaking is 1.5 to 1.9 dB for crossovers of 0.7 to 1.0 MHz but 2.2 dB at 0.6 MHz, so the trim must hold the crossover within -15% of its 0.8 MHz target, which the linear bench must show when it is built.

## Tuning record too short at ss_hot

The loop bench's band search recorded 45 ns a band, and at ss_hot the slowest bands (188 MHz at VMID) gave only five edges in the measured part of the record, so the run stopped. The record is 70 ns.

## Divider word applied as it arrived

In the first divider the cells took a new p and x at different points of the cycle, so a change of ratio could give a wrong division: 7 to 8 gave 4, and 8 to 6 cut a cycle short (divider bench, tt). Each cell now captures its p bit and enable on the rising edge of fout, so a word written after edge k sets the division from edge k+2 to k+3 at every ratio.

## Bypassed divider cell left mid-cycle

A cell switched out of the chain stopped wherever it was. It now finishes its cycle and holds with q1 and m high, ready to re-enter, and its ho output holds the unclocked cell above it. A cell that powered up disabled held fout high, so no capture edge ever came; cells 0 and 1 are always enabled through the on input.

## Duty cycle of the clock buffer

A tap buffer on vreg ahead of the coupling capacitor had uneven edges at vreg = 0.95 V and gave 43 to 60% duty at ss_hot and 1.1 GHz. The ring tap now drives the coupling capacitor directly, and the self-biased receiver is sized 4.3:1, for 48 to 51% over the clkbuf bench's cases.

## Delay inside Verilog under d_cosim

A delay inside the divider bench's Verilog let Icarus run ahead of a time step that ngspice then rejected ("time reversal in Icarus Shim VPI"), and signoff voids such a run. The Verilog is zero-delay, and the update delay is d_cosim's delay parameter. An adc_bridge with unequal thresholds passed each edge through an unknown state and so twice, so its thresholds are equal.
