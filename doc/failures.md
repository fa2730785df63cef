# Design failures

Each entry gives what failed, the cause and the fix. Figures name their run.

## Two Icarus instances in one deck

A loop deck with the logic and a behavioural divider as two d_cosim instances stopped with "This VVP simulation has already run and can not be reused" and then a segmentation fault. ngspice's Icarus interface runs one simulation a process. The behavioural divider was moved into the same Verilog top as the divider control, and the transistor loop has the logic as its only d_cosim instance. The settling run now keeps its divider in the phase-domain oscillator (model/oscillator.va), so it too has one d_cosim instance.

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

The first pump showed 700 to 900 ps of static phase offset at code 20 and tt (pfd bench). After each pulse the charge stored between each source switch and its cascode drained into the output for tens of nanoseconds. The cascode gates now park at the rail while a branch is idle, and a non-overlap sequence closes each source switch before its cascode opens and opens it after the cascode has parked. The offset then read 5 to 23 ps at code 20 and up to 99 ps at code 10 (tt), but those figures came from a 20 ps time step that integrated the pump's edge spikes badly (see Offset read at too coarse a step).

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

## Pump mismatch with device mismatch

With PMOS mirrors of 16/0.5 um and NMOS mirrors of 3/0.5 um, UP and DN differed by up to 18.0% at code 10 and 15.4% at code 16 over 10 fixed-seed samples (cp bench, tt, sigma 4.7% and 4.0%), and DN spread twice as much as UP because it passes two more mirrors. The PMOS mirrors are now 64/2 um and the NMOS mirrors 6/5 um, at the same W/L, so the headroom at 1.30 V out is unchanged. The worst sample is 2.1%.

## Offset read at too coarse a step

The pfd bench read 11.2 ps of static offset at code 20 and tt with a 20 ps time step. At 5 ps and 2 ps the same pump read -0.25 and -0.62 ps, because the 35 uA spikes at the switching edges were integrated badly. At 5 ps the old pump read 65.9, 16.8 and -0.25 ps at codes 10, 16 and 20. The bench now runs at 5 ps.

## Large mirrors in the source-switched pump

With the 64 um PMOS mirrors behind source switches the offset was 672 ps at code 10 and tt, and the dead-zone charge gains were -5.8 and 13 (pfd bench). The idle mirror's nodes sat about 0.1 V from their on-state values and dumped their charge at every pulse. Clamping the idle drains to the reference branch instead dropped the pump current to 0.16 uA at code 10, because the floating mirror source drained about 0.7 pF of gate charge into the reference every cycle. The pump now steers current: the mirrors run all the time, and each mirror's drain feeds an output cascode and a matched dump cascode into a rail, whose gates switch in opposite phase.

## Cascode gate kicks in the steering pump

With 0.8 pF on vcp and vcn the steering pump's offsets were -72, -47 and -44 ps at codes 10, 16 and 20 (tt) and down to -95 ps at ss_hot, with dead-zone gains of 0.52 to 1.63 (pfd bench). Each gate parked at a rail kicked vcp by about 25 mV. Diode loads on the dump drains gave -44 and -22 ps at tt. Cascodes of 4/0.15 and 1/0.15 um gave -185 and -83 ps and cut the current to 4.3 uA. 3.6 pF of decoupling gave -40 and -20 ps at tt but -95 and -57 ps at ss_hot, because a 2 um switch pulled the up cascode's gate down slowly, and a 6 um switch with 3.6 pF left dead-zone gains of 0.43 to 1.35 at ss_hot. The up cascode's switch is 6 um and vcp and vcn carry 7.2 pF each.

## Offset spread from the cascode pair

With 3/0.35 um NMOS cascodes the offset ranged from -75 to +96 ps over 10 samples at tt (worst at code 10), because the Vt mismatch between the output and dump cascodes moves the mirror drain at each edge (13 mV in the worst sample). At 6/0.7 um the worst sample reads 64.9 ps.

## Ring speed after the floorplan's wire estimates

With wire loads estimated from a floorplan of the vco (15 fF on each ring node in place of 4 fF) band 0 at ss_hot and VHI fell from 1018 to 902 MHz (vco bench, schematic), which leaves room for only 11% extraction loss. Ring devices 1.25 times wider gave 984 MHz, but band 15 at VLO and ff_cold rose from 310 to 374 MHz and the bands spanned only 2.7 to 1. With the bank 1.2 times larger too, band 0 reaches 971 MHz, band 15 at ff_cold 326 MHz, and the bands span 3.1 to 1.

## Coupling node's initial charge in the vco bench

The clock buffer's coupling node started half a swing below the receiver's trip point instead of above, so ck_div was stuck for about 25 ns at ss_hot and the deck's own edge count read two thirds of the true frequency. The figures survived only because the post read the last 60% of each record. The sign is fixed and the deck times five periods with a measure.

## Duty read too early in the clock buffer bench

Driven by the ring, the clock buffer's duty read 20 ns after the ring started was 0.5 points lower than at 80 ns (ss_hot), because the receiver's bias still creeps for about 35 ns. Each case is read from 60 ns.

## Load model left on between regulator cases

The first running-load reg bench carried one case's load model into the next band's transients, and band 15's stopped current read 2.36 mA instead of 0.93 mA. Every case now clears it first. In ngspice's control language a vector made with let is gone after the next analysis, so values that cross runs are kept with set.

## Stale count after a FREQ write

In the logic bench, a FREQ write during the VLO count at N = 12.0 picked band 9 instead of 5, because the running count finished late and was taken as band 8's search count. The settle states now wait for the counter to be idle. The same case then locked at 36.1 us, over 30 us, because the settle timer kept counting while it waited and wrapped to 511 cycles. It now holds at zero while it waits, and the case locks at 26.4 us.

## Ratio read on the divider edge in the logic bench's model

The monitor case at 8 periods read 25283 against 25280. A model step that landed exactly on a divider edge read the old p and x, so about one division in 20,000 ran at the previous ratio. The model reads the ratio 10 ps after the edge, and a case checks every model division against 2^(2+x) + p.

## Reset edge missing in the logic bench

In the first logic bench run the cold start at N = 16 never locked, because rst_n started at 0 from its declaration and no falling edge reached the clk_div domain's asynchronous reset, so p stayed unknown. The bench drives rst_n from unknown to 0. FREQ writes made right after reset release were also dropped, because the clk_ref reset synchroniser holds the registers for two cycles, so writes are taken from the third clk_ref cycle after rst_n rises.

## Registers of the first phase-domain oscillator

OpenVAF keeps no state between time points, so the oscillator holds its next threshold and its two pending ratios on nodes. In the first version those nodes were pulled to the nearest integer and settled halfway (a threshold of 368.67), and the output stopped after 21 edges in a 4 us trial. They are now bare capacitors between updates, read by rounding. The output flag also went high in the first step after the crossing, so edges came up to 7 ps early; it is now set at the top of the rising ramp.

## Step bound of the oscillator

A `$bound_step` that shrank toward the next threshold made ngspice reject steps and restart at 1 ps, for 143 steps a division and 81 s of CPU for the 256 us oscillator test. A floor of a third of a VCO period on the bound gives 56 steps a division and 34 to 39 s, with every edge within 0.003 ps of the analytic integral.

## Pump kick at the start of the transistor cycles

In the first judged transistor run at tt the reference started after the pump was enabled, while an early divider edge had already set DN. vctrl fell 136 mV, the first cycle read -9.9 ns and -219 fC, and slope_ratio was 1.98. The reference now starts on the divider's edge and the pump 2 ns later. At ff_cold a 40 ns pump-off start held no whole division (divider start-up edges at 0, 5.8, 10.7 and 20.7 ns), so the start is 50 ns.

## Bias operating point of the whole deck

In the whole transistor deck the operating point left ib_cp at 0.86 V instead of 0.62 V and vbn at 1.05 V instead of 0.78 V, still settling after 100 ns, so the pump gave 44 uA down and 19 uA up at code 15 (7.5 uA) and slope_ratio read 2.16, 1.68 and 1.77 at tt, ss_hot and ff_cold. A small deck of bias, phase detector, pump and filter reaches the steady state first, and its node voltages set the .ic of the bias and pump nodes in the larger decks. slope_ratio is now 0.93, 0.81 and 1.14.

## Oscillator output edge near the reference's falling edge

In the settling run at ff_cold the model's square divider output fell within 0.2 ns of the reference's falling edge. DN then came on for 10 ns at 8.93 us (about 100 fC), and the run read 0.035% of frequency error, 226 ps of movement and locked = 0. The model's output now stays high for one VCO cycle, as the transistor divider's pulse does.

## Power bench without a start run

With no start run the power bench's VCO ran at 766.9 MHz in its window (7.43 mW at tt). With the loop bench's pump-off start it runs at 794.1 MHz (7.67 mW). Ten cycles after the pump is enabled are still too few for the loop to remove the last 0.7% of the preset's error.

## Division spanning a reset in the logic bench

With the tuning curves of the resized ring, the logic bench at tt failed its check that every model division follows p and x, with 1 of 204,806 divisions wrong (7 ring cycles against a ratio of 16, at the start of the stopped-clk_mon case). The model reads p and x just after the clk_div rising edge and the check read them at the falling edge, and the reset that sets the word to 16 fell between the two. The division that spans a reset is left out of the check, and 0 of 204,800 are wrong.

## CPU time of decks that reset

The decks first printed their CPU time with ngspice's `rusage time`, which restarts its count at every `reset`, so the vco bench reported 2 s for a run of over 100 s. Each deck now ends with `benches/cpu_time.sh`, which reads the CPU time of the whole ngspice process and prints it as cpu_s.

## Model, linear loop, noise budget and crossings

- Linear bench, pump deck at tt: "pump code 22 was not measured", because ngspice's note on dynamic gmin stepping landed inside the value echoed right after an op. Each value is now kept in a variable and all are echoed after the last op.
- Linear bench, regulator step at tt, band 2: the first one-pole fit gave a gain of 1.033 because vreg still crept after the ring's start, and two runs in one deck (alterparam and reset) did not start from the same state (gains of 0.913 at bands 8 and 10). Two separate decks, with and without the 10 mV step, are now subtracted, which gives gains of 0.96 to 1.01.
- Noise bench, ring kicks at tt: a line fitted to the edges before each kick read -116 to -220 fs in empty slots against shifts of 1 to 2 ps, because vreg wanders slowly. A quadratic-plus-step fit over 5 edges each side, with 8-cycle slots, brings the empty slots under 90 fs at every corner.
- Noise bench, budget by source: the MASH 1-1 gives 15.4 to 20.1 ps against the plan's 13 ps, because the 1.15 to 1.22 MHz bandwidth passes more of it than planned, and the regulator's OTA gives 9.3 to 14.5 ps against 6.5 ps (its input pair and the force-select gates in series with xm2's gate). The total of 22.4 to 22.7 ps still meets the 40 ps row and the 30 ps stretch. A trial copy with 4 times wider force gates gave 11.4 ps for the OTA, and one with a larger input pair and an 80 uA tail gave 8.3 ps; neither has been through the reg bench, so the cells are unchanged.
- Noise bench, phase detector trip sweep: 117 to 333 s of CPU, because vctrl had no DC path and every point stepped gmin. A 1 Tohm hold and a 2 mV step cut it, but it is still the bench's largest part; the cause is not found.
- Ring model, clk_mon test: one extra clk_mon edge on each stop and restart of the ring, because the output delay term used the gated frequency. It now uses the band's frequency whether or not the ring runs.
- Model bench deck, tt, run 1 cut to 30 reference cycles with a plain RC stand-in and a one-pole regulator: no time step past the initial transient solution before the 120 s CPU limit. Cutting the deck down piece by piece (`interp` off, the s_xfer regulator, the force-mux B-source, the front, the lpf cell and the ring model each replaced) still stalled, and a stack trace showed ngspice spinning in d_cosim's Icarus link. benches/model_logic.v drove d_cosim through one 49-bit output port, and the link handles a port as one 32-bit value, so the first change of a bit above 31 left ngspice looping at t = 0. The wrapper now has two output ports (29 control bits and 20 count bits), and the same deck ran 30 us in 32 s of CPU.
- Model bench schedule: model_logic refused its schedule ("unreadable at character 4"), because ngspice splits sim_args at commas. The fields are now joined by underscores.
- Model bench regulator: with the stall mended, an s_xfer regulator left vctrl in lock at 1.14 to 1.19 V against 1.075 V with first-order B-source sections, so the sections are used here as in the loop bench's comparison.
- Model bench speed: the first working deck took 0.48 s of CPU a microsecond, and clk_mon's exact edges were about a fifth of the time points. The ring model's `mon_exact = 0` bounds its step to 1.5 VCO cycles instead, enough for counting, which gives 0.375 s a microsecond.
- Model bench, lost divider edge: run 2 at tt read a 3.0% profile error because the divider lost an edge at 469.89 us. The ring model's registers held whole cycle counts (about 1.9e5), where ngspice's relative Newton tolerance is about 190 cycles, so a half-loaded register survived when the load flag fell. The registers now count modulo 64 and the error is 0.041%. The new unit test (a divider at a phase of 700,000) passes on the old model too, so only the closed-loop rerun shows the mend.
- Model bench, spread at ss_hot: the CTRL write that set spread and started the monitor landed 20 ns before a top, so spread started a period late and the window was wrong. A change of spread is now written on its own, a period and 50 cycles ahead of the monitor's start.
- Model bench, stop time: run 1 at ss_hot failed the bench's check that the run reached its end (431.148 of 431.150 us). The stop time is now written to the picosecond with five output steps of slack, and a failed run no longer stops the other.
- Model bench, spread turned on at a whole N.frac: at N = 8.0 the first 32-cycle windows after spread turned on read 0.41 to 0.42% (0.274% at 12.0), and at 12.03, whose triangle crosses 12.0 every period, 0.28% recurred in every period. An earlier note put this down to the first accumulator's start at 0. The true cause was in the divider control: it applied the integer part of N.frac at once, while the MASH passes the fraction's carry on one division late, so each time N.frac crossed a whole number the ratio's integer and fraction moved a division apart and the divider's phase stepped by one VCO cycle. The bench hid it by judging from one period after the enable and running no N.frac whose triangle crosses a whole number. The integer part is now registered beside the first carry, and the bench judges from the first window after the write at 8.0, 15.8 and 12.03. In the logic bench the 64-division mean of the divider's phase now moves by at most 0.03 VCO cycles across the crossings at 8.0, 12.0 and 12.03, where the old control moved it by 1.0 cycle. The same alignment took away the ratio of 18 at FREQ = 16.0 with spread on (14 to 18 before, 14 to 17 now over 20 periods).
- Loop bench model comparison, tt, with the regulator as an XSPICE s_xfer: the phase-domain oscillator lost 0.4 to 1.2 cycles at divider edges once the pump switched. First-order B-source sections in its place matched the transistor edges within 40 ps.
- Model comparison, reset edge: at ff_cold the comparison stopped at a guard that refused any divider edge within 2 ns of reset release, because the first edge came 0.71 ns after it (40.96 ns against 40.25 ns), too soon to clock the logic. The first edge after release is now left out and the second is numbered by matching the ratios read from it onward to the MASH's sequence, among the three numbers its count allows. ff_cold then runs with advance 2.
- Model comparison, record length: over 10 cycles, models with half and twice the pump current scored 18.0 and 29.3% at tt, 16.5 and 26.8% at ss_hot and 23.1 and 34.2% at ff_cold, so half the bandwidth was not told apart by more than 20%. The start's leftover frequency is not the cause (model runs from the tt state with the ring set to exactly 790 MHz scored 18.5% against 18.1%). The loop barely moves in the first three cycles after the step (-2.404, -2.405, -2.364 ns at tt), and those shared values set the RMS. Model against model from the same states, half the current scored 23.6, 28.7 and 33.6% over 12, 14 and 16 cycles at tt. An earlier note gave 15.5 to 20.3% over 10 to 22 cycles, which these runs do not reproduce (18.1% at 10 cycles rising to 49.7% at 24). The record is now 16 cycles, the first ten still judged for counts, signs and slope: half and twice scored 31.4 and 41.9% at tt, 30.7 and 41.3% at ss_hot and 37.0 and 42.7% at ff_cold, for 67 to 105 s more CPU a corner.
- Crossings, pfd bench at ss, -40 C, 1.71 V, high R and C: dead-zone gains 1.33 and 0.64 miss the 0.75 to 1.25 rows, because the pump's switching transients have not settled at the end of the 0.88 ns reset. Down cascode switches 3 times wider gave 1.44 and 0.26, and reset-delay inverters at L = 0.8 gave 1.19 and 0.75 with a 1.19 ns reset, too close to the 1.2 ns limit at ss_hot. Neither was kept.
- Crossings, pfd at ss, -40 C, 1.71 V, third attempt (kept): the 1.33 and 0.64 gains came from a drift of the pump's cascode bias, not from slow switching. The four cascode gates that swing each cycle draw 4 to 6 uA on average from vcp and vcn, near half the diodes' 11 uA, so vcn sagged 100 mV with a time constant of about 11 cycles, and the bench's cycles 2 to 6 were read at different points of that drift. After 30 aligned cycles the old pump read gains of 1.00 and 1.10 but an offset of 51.4 ps at ss_cold (code 16) and 53.8 ps at ss_hot (code 20), over the 50 ps row that the bench had read as 32.5 ps. Both bias branches now run at four times their current with devices four times wider, so vcn sags about 20 mV: 0.91 to 1.22 and 28.2 ps at ss_cold, and every pfd and cp row holds at tt, ss_hot and ff_cold. Eight times gave 57 to 59 ps of offset at ff_cold. The pfd bench still starts each code from its operating point, because a warm-up long enough to settle would about double its CPU time.
- Crossings, reg bench at ff, 125 C, 1.71 V and at ss with low R and C: no figure, because the bench's edge threshold read v(vdd) from the previous .ac plot, where it is 0 V. The supply is now kept in a variable after the stopped-ring op. The ff, 125 C, 1.71 V case then gives pm 71.6 deg, ugf 33.0 MHz and window 0.665 to 1.45 V.
- Crossings, reg bench at ss, 125 C, 1.71 V, low R and C: with the threshold fixed the run was voided again at band 13 and VLO, because the first edge found from td = 20 ns was interpolated to 19.996 ns, before the saved record began, so `find ... at=` failed. The record now starts 1 ns before the measured window: 70.2 deg, 35.8 MHz, 35.0 dB and a window of 0.60 to 1.45 V.
- Noise bench, regulator OTA (third attempt, not kept): 12.85, 14.50 and 9.30 ps at tt, ss_hot and ff_cold against the plan's 6.5 ps. A device-by-device `.noise` split at tt put about 66% in the input pair (white and flicker about equal near the loop bandwidth), 24% in the pfets of the two force-select gates in series with xm2's gate (about 3.7 kOhm each) and 8% in the mirror. A 120 uA tail, a 400/1 pair, a 48/1 mirror, force gates of 8/0.15 and 32/0.35, Cc raised to 4 pF and Rz cut to 0.9 kOhm (so the unity gain and the zero stay put) gave 5.00, 5.94 and 3.61 ps and a jitter estimate of 19.6, 18.2 and 21.1 ps, with every reg, vco and noise row met (without the new Cc, 80 and 120 uA tails left 22 and 4 degrees of margin with the ring stopped at ss_hot). The clean-clone CI run of 9405bb4 then showed what it costs the loop. The regulator's input on vctrl grew from about 0.1 to 1 pF, and the lock test's settling run at tt moved 19.2 ps between its last two windows against the 20 ps rule (4.1 ps before) with a mean phase error of 83.6 ps (32.1 before). The model comparison at ff_cold told half the pump current apart by only 18.3% (20% needed, 37.0% before), and the loop bench took 969 to 1281 s of CPU a corner against the 15-minute line. The cells are back as they were, so the OTA stays at 9.3 to 14.5 ps, over its line in the budget but inside the jitter row and its stretch. A quieter first stage needs a smaller input capacitance on vctrl, or a loop bench whose start holds vctrl through the first nanosecond (below).
- Reg bench at ff_cold with the wider OTA: no figure, because in band 12 at VLO the first ring edge came 44 ps after the 20 ns start, before the first saved point, and the find at that edge was out of its interval. Edges are now counted from two steps in, which also covers the crossing case above.
- Loop bench at ss_hot with the wider OTA: loop_pump_slope read 0.721 against its 0.75 floor, because the charge counted C1 and C2 only while the regulator's input on vctrl had grown from 0.1 to about 1 pF. The bench now measures that input by `.ac` at the preset and adds it to C2 (0.790 then), and the linear loop adds it to C2 as well. The mend stays with the cells as they are, where it adds about 0.1 pF.
- Transistor decks' first nanosecond (open): the whole-loop deck starts with every kit buffer near 0.85 V. As the buffers settle, the regulator's input pulls vctrl down, by 1 mV at tt with the cells as they are. With the wider OTA's 1 pF the pull was 35 mV, so the pump-off start read the ring about 5% low (768 against 809 MHz) and the preset was corrected 20 to 30 mV too far, and the power bench's window ran at 820.8 MHz instead of about 794, and the slope at ss_hot fell from 0.819 to 0.790. Setting vsel's initial condition alone kicks vctrl 26 mV the other way, so the deck's initial point needs mending as a whole.

## Logic states, lock and lost clocks

- Sequencer without a way out: the sequencer left tracking only when lock fell from 1 to 0 with auto-relock set. A loop that never locked after calibration (a ring stalled or too slow at acquire), or auto-relock set after lock had already fallen, left it waiting forever with neither lock nor cal_fail. The wait for lock is now counted (1023 reference cycles), one more calibration follows, then cal_fail, and a CTRL write that sets auto-relock while lock is low starts a search. A hold state keeps the reason in status[3:0].
- Lock frozen with the reference stopped: the lock detector runs on clk_ref, so with the reference gone its state froze and lock stayed high. A watchdog counted on clk_mon now gates lock 32 clk_mon cycles after the last reference edge, and one counted on clk_ref catches a stopped clk_mon.
- Watchdog toggles sampled at their own rate: the first watchdogs passed a toggle flop from each clock to the other. In lock at N = 16 clk_mon runs at 100 MHz, so its toggle ran at exactly 50 MHz and every clk_ref sample saw the same level. The ring watchdog then fired at every lock, and the logic bench's cold starts at 16 and 15.8 never locked. Each side now passes a 3-bit Gray count of its edges, which changes at every sample unless the clock runs at exactly eight times the sampling one.
- Lock declared before the loop had settled: with auto-relock clear, lock rose again after a slip as soon as four windows matched, while the 32-cycle mean was still 0.051% off. The detector now waits 400 reference cycles after the enable and after every window that differs before it judges windows.
- Logic bench, divider phase: the first count of the divider's phase against its words random-walked by up to 95 VCO cycles, because it read the ratio from a variable that another process updated on the same falling edge, so some divisions were counted twice and others not at all. It now reads p and x itself.
- Lock accuracy at N = 8.0 with spread on, ff_cold: an earlier plan of the model bench read 0.0502% in one 32-cycle window 8.1 us after lock rose, against the 0.05% of row lock_accuracy. The record around it shows the loop settled from 6 us before the rise, and windows of 0.02 to 0.036% on both sides, so the flag did not rise early. The peaks come where the triangle takes N.frac just under 8.0 (fraction 0.974 to 0.987), where the MASH 1-1 leaves a pattern near 0.6 to 1.3 MHz that the loop passes and the 32-cycle window's first response peak (0.78 MHz) reads. The pump's up and down currents in the model differ by 0.1% at code 15, so folding by pump mismatch is not the cause. spread_profile, judged from the write at 8.0, read 0.0450 to 0.0460% at the three corners in that plan, so its margin at 8.0 is small too (0.0376 to 0.0465% in the CI run of 2dcbfac). With the bench's final plan the CI run of 2dcbfac reads 0.0491% in the same window at ff_cold (0.0431 and 0.0387% at tt and ss_hot), which meets the row with 0.0009 points to spare. The margin comes from the modulator, so a MASH 1-1-1 or a dither on the fraction near whole numbers is where it would be widened. Neither has been built.

## Drawn vco

- Ring tile, shared guard-ring tap: overlapping the tap strips of the xn1 and xne guard rings to share one side broke licon spacing (licon.2), because the two generators place their contacts at different pitches. The rings now sit 0.35 um apart, and xn1's ring has its own metal2 tie to vss.
- Ring tile, gate loop: a metal1 gate loop 0.26 um past the last source strip hit the 0.32 um via1 pads on the source strips (m1.2). The loop now runs 0.31 um past the last strip.
- Ring tile, bank switch contacts: guard-ring metal1 on both the left and top sides of a one-finger switch put the corner mcons too close (mcon.2) and left a metal1 sliver. Only the left side carries metal1 now, strapped to the vss line.
- Ring tile, single gate pads: an unstrapped gate pad of a minimum-length device fails metal1 minimum area (m1.6). Each pad is extended by 0.04 to 0.06 um instead of strapped, which would load the stage's input.
- Force select, output strap: the inverters' output strap ran beside the drain strip, joined to it by a 0.2 um bar, and left a 0.115 um slot between two metal1 shapes of one net (met1.2, 8 errors in KLayout and 32 in Magic). The joining metal1 is now as tall as the drain strip, so the two merge.
- Regulator port labels: a label drawn over a rail with via1 cuts shrank to a small metal2 piece. Rail labels now sit on the rail's via-free outer strip.
- GDS left from an earlier build: a Tcl error stopped one Magic run before `gds write`, and the checks then judged the old GDS and passed. `make gds` now deletes the GDS first, feeds Magic no input, and fails unless the script prints that it wrote the GDS.
- Extracted vco, ring speed: band 0 at ss_hot and VHI fell from 971 MHz (schematic with the floorplan's wire estimates) to 854 MHz on the extracted vco (vco bench). The ring nodes carry 47 to 53 fF of extracted wiring capacitance against the estimate of 15 to 21 fF, but about 24 fF of it is the extractor's own plate-edge capacitance of the bank's MIMs, between the top plate and its bottom plate, which sits in series with the switch and adds little in band 0. range_high still holds with 6.7% to spare, so neither the layout nor the sizes were changed.
- Extracted vco, tuning record: the linear and model benches stopped at ss_hot with "only 5 rising edges", because the upper bands at VLO run down to 124 MHz on the extracted vco and the 70 ns tuning record kept only five edges in its last 60%. Bands 8 to 15 now get a 100 ns record; the linear bench at ss_hot then gave 1.30 MHz and 0.77 dB (signoff sim, extracted vco).
- vco configuration, reg bench: with bias and clkbuf listed in signoff/vco.toml without a layout, reg_pm_extracted failed with "bias, clkbuf has no layout yet", because a row of kind analog is judged only on extracted netlists. The reg bench now holds the vco alone, fed by a 10.3 uA source for ib_reg (10.16 to 10.43 uA over the corners in the bias bench) and the ladder's fractions of vdd, with the clock buffer's input as 20 fF. Both configurations run this one deck. At tt on the extracted vco it reads 75.38 degrees against 75.61 with the bias and clock buffer as schematics.

## Logic flow

- Ripple adders at the slow corner: flat synthesis with the platform's adder map built the MASH's accumulators and the clk_mon counters' increments as chains of ha and fa cells. The first full run closed at -2.48 ns of setup slack at ss_100C_1v60 (monitor_counter edges on the 5 ns clk_mon), and the MASH path from acc1 to x took 12.9 ns of its 10 ns. Without the adder map, ABC folded the flow's Kogge-Stone adders back into chains of maj3 cells on the flat design (12.6 ns on the same path before repair), although mash11 mapped alone gives 5.1 ns. Synthesis now maps each module on its own (SYNTH_HIERARCHICAL), which leaves 0.18 ns after the floorplan's repair, for 5942 cells where the flat design had 5448. Letting OpenROAD pick each adder's architecture (SWAP_ARITH_OPERATORS) took 95 s of synthesis alone and was dropped.
- Detailed routing on stored access points: ORFS runs pin access before global routing, and detailed routing ran it a second time (173 s of one core on the first layout). With `-no_pin_access` detailed routing took the stored points and gave the same 3199 violations after its first iteration. When a routed layout still broke the antenna rule, though, the flow's antenna repair placed diodes and routed again, and that second run stopped on an assertion in `GuideProcessor::coverPins`, because the new diodes had no access points. The option is not used.
- met1 shorts: global routing filled met1 to 80% of its tracks, and detailed routing began from 3116 violations, 1107 of them met1 shorts between pins and passing wires. With half of met1 kept for pin access (`flow/fastroute.tcl`) the count fell to 2613, and with two free sites beside each cell (CELL_PAD_IN_SITES_*) to 1715. The free sites also halved pin access (from 175 to 87 s), because cells that do not touch leave fewer neighbouring patterns to combine.
- Pins against the power grid: with the default 1 um core margin, two pins on met3 at the die's right edge (icp[2], p[0]) stayed 0.2 um from the VSS via stack of the last met4 stripe, and detailed routing spent 20 iterations on those two violations. The core margin is 2 um.
- Switching record for power: a VCD of the netlist's own nets (`$dumpvars` depth 1) gave activity to 82 of the 22318 pins, because OpenSTA matches a VCD to instance pins. The record now dumps every cell's ports (depth 2), which leaves one pin without activity, an antenna diode's, which only loads its net.
- Flow bench CPU, over its 200 s line after the attempts below. Each figure is the CPU of the flow alone on one core (`NUM_CORES=1`), and the netlist simulations add about 130 s (811 s for the whole bench in `signoff sim` of 54dc651). Pin access (82 to 181 s each time it runs) and detailed routing (at least 220 s) each take about as much as the whole line, for a block of about 6100 cells, so what is left is the block's size: fewer cells, or a flow that runs pin access once.

| Attempt | Settings | CPU of the flow | Result |
|---|---|---|---|
| 1 | stock: flat synthesis with the adder map, 40% utilisation, density 0.60 | 830 s (global route 211 with pin access 164, detailed route 529 with pin access 173) | routed clean, setup slack -2.48 ns |
| 2 | modules mapped on their own, 50%, 0.65 | stopped after about 640 s (global route 212, then pin access again 175 s and a first routing iteration of 175 s with 3199 violations) | - |
| 3 | 40%, 0.60, detailed routing on stored access points | stopped after about 700 s, 1272 violations after three routing iterations | - |
| 4 | and half of met1 kept free in global routing | 873 s (global route 208, detailed route 580) | routed clean, slack met |
| 5 | and one free site beside each cell, 35% | stopped after 717 s, two pin-to-grid violations left for 20 iterations | - |
| 6 | two free sites, 30%, 0.55, 2 um core margin | stopped at 433 s, when the antenna repair's second routing run failed | routed clean before the repair |
| 7 | one free site, 35%, 0.60, 2 um core margin | 612 s (global route 118, detailed route 397) | routed clean |
| 8 | attempt 6 with pin access in detailed routing again (kept) | 665 s (global route 122 with pin access 82; detailed route 459: pin access 84 and routing 220, then 137 for the antenna repair's second run, with pin access again) | routed clean, setup slack 0.208 ns, hold 0.114 ns |

- Flow bench past its time-out: in two clean-clone runs of 2017d9f global and detailed routing read 15 to 26% more CPU than in the run of 1466935 on the same code, the one-thread flow took about 25 minutes, and the routed netlist's simulations were cut off at 30 minutes. Pin access and detailed routing now run on four threads (the flow to the clock tree stays on one). Every stage's database kept its hash and every figure its value, and `make flow` on bca677c took 14.7 minutes on an idle machine. The CPU is unchanged, so the bench stays over its line.

## Logic power

- Power read at the constraint's clock periods: OpenSTA takes every clock pin's activity from the SDC's periods and not from the VCD, so clk_mon and clk_div counted twice (the record runs them at 10 and 20 ns, the SDC at 5 and 10 ns). The routed logic read 5.62 mW where the record's own periods give 4.06 mW. The flow bench now measures each clock's mean period in the record's VCD, `flow/report.tcl` defines the clocks again at those periods before `read_vcd`, and the bench fails when OpenSTA prints STA-1452. Timing keeps the SDC's periods. On the routed netlist of the first gated run, the SDC's periods gave 2.14 mW with two STA-1452 warnings, against 1.36 mW at the record's.
- Logic that never moves in lock: 630 of the 801 flops (sequencer, trim, both frequency counters, registers, register crossing, monitor) held still in lock, and with their share of the clock tree took 2.95 of the 4.06 mW. Each of those groups, except the clk_div side of the crossing (below), now sits behind the kit's integrated clock gate (`sky130_fd_sc_hd__dlclkp_1`), opened only while it has work, and the synchronisers stay on the free clocks so that no request or acknowledge is missed. The calibration counter is 10 bits and the monitor's 19, and the profile's step is formed from five adds of shifted copies instead of a multiplier (rtl/profile_step.sv, checked against the product for every 21-bit N.frac).
- Clock tree of clkbuf_16 with dummy loads: ORFS's CTS takes every clock buffer of the platform and put clkbuf_16 on every leaf, with 88 dummy loads, about half of the power. The tree is now built without dummy loads, and the x and p ports decide how small its buffers can be, because their 7 ns output delay leaves 3 ns of clk_div for the tree, the set flop's clock to Q (1.16 ns at ss_100C_1v60) and the output buffer. The runs so far, each with the gated logic on a shared machine:

| Run | Tree | Power at 16 (sequential, clock, combinational) | Setup slack at ss_100C_1v60 |
|---|---|---|---|
| A (RTL of eac87ce, tree never committed) | clkbuf_2 and clkbuf_4, clkbuf_4 root | 1363 uW (737, 452, 175) | -0.737 ns, 2.21 ns of tree |
| B (ab3b0b2) | clkbuf_4 and clkbuf_8, clkbuf_16 roots, clkbuf_8 leaves | 1689 uW (737, 777, 175) | -0.083 ns, 1.60 ns of tree |
| stopped | clkbuf_4, 8 and 16, clkbuf_8 root, and CTS chose clkbuf_16 leaves | stopped after CTS | -0.757 ns after CTS, against -0.439 for B |
| stopped | clkbuf_4 leaves under a clkbuf_8 root, no dfstp_1, crossing's clk_div side ungated | stopped in routing | -0.323 ns after global routing |
| C (RTL of 7236d34, the committed flow) | clkbuf_4 leaves under clkbuf_16 roots, no dfstp_1, crossing's clk_div side ungated | 1964 uW (830, 961, 173) | 0.056 ns |

  In A and B the clk_div tree began with a split buffer (0.39 and 0.40 ns), which CTS places between a clock's gates and its registers when the clock drives both. The only gate on clk_div was the register crossing's, so that side of the crossing runs from the free clock now, and the set flops are no smaller than dfstp_2. Run C meets timing at both corners, but at 1.96 mW it is over the 1.5 mW of logic_power, with 0.96 mW in the clock tree, so the row stays open. Run A shows the gated logic at 1.36 mW with small buffers. What is left is a clk_div tree that is small and still fast enough for the x and p ports, for example a gate again on the crossing's clk_div side with the macro split avoided, or the ports' flops placed on a short branch of their own.

## CPU of the benches

- Tuning records: the linear, noise and model benches measured each band at 20 ps steps over 70 to 100 ns records, in one deck through `reset`, which reloads the kit's models (about 0.9 s each time). The band deck now sets each case with `alter`, steps at a 50th of the period predicted from the cases before, and reads the last 60% of 14 cycles after a 20 ns settle, as the vco bench does. 12 cases at tt went from 117 to 58 s of CPU, and the frequencies moved by -0.04 to -0.32%, inside the method's own spread of about 0.3%.
- Tuning records at ss_hot: VMID had not settled 20 ns after the ring's start, and the period drifted 15% over the record, so band 0 at VMID read 681.5 MHz against 661.1. The linear bench's bandwidth at ss_hot then read 1.00 to 1.40 MHz and the jitter 19.08 ps. A record whose period drifts by more than 1% now runs again with three times the settle, and a case that never settles fails the bench.
- Band 0 at ss_hot: the search never counts band 0 at VMID, so a bench that measured only the counts the logic asked for stopped with a missing point when the trim chose it. The loop, linear and noise benches now measure all three points of a chosen band.
- Fingers merged with nf: ngspice picks the kit's size bin from the device's total width, so `w=15 nf=4` uses another bin than a 3.75 um finger. Its current at 0.9 V came out 7.9% higher, and the 20th clk_out edge at tt 2.67 ns early. The merged vco netlist (`layout/merge_fingers.py`) uses `m` with one finger's width, which gives the same DC current, `.noise` and edges within 0.01 ps as the separate fingers. The schematics still use nf in cells/cp.spice (21 devices) and cells/vco.spice (16), and so does the loop bench's regulator load, so those are simulated in the bin of their total width. That is not mended yet.
- `bypass=1` and the merged vco: with bypass on, as in the loop, power, model, linear and noise decks, the merged ring runs 0.2 to 0.5% faster than Magic's separate fingers (20th edge 51.514 against 51.444 ns), where without bypass the two agree within 0.01 ps. Each of those benches fits its model to its own tuning points, so the rows follow the ring it measures.
- Reg bench: 179 `reset`s a run, one for each case, cost about 160 s of model reloads. Cases are now switched with `alter`. `bypass=1` with `alter` read the loop gain at +90 degrees at 1 kHz and was dropped. A 12 ns settle in place of 20 ns cut 13% but moved the ring current 4% and one ugf from 29.29 to 30.41 MHz, and was dropped.
- vco bench without VMID: range_high at tt moved to 1214.04 MHz, because band 0's VHI record got longer and read later on vreg's slow creep. Band 0 at VHI keeps the record length it had when VMID came before it, and reads 1211.0 MHz again.
- pfd bench step: with its fixed 5 ps step the dead-zone gain at ff_cold read 1.172 for the lead at code 10, where a 2.5 ps step and reltol 1e-6 both give 1.058. The deck now takes its steps from reltol 1e-5 and trtol 1, which keeps every gain within 0.02 of the finer runs. reltol 5e-5 put the ss_hot gains 0.05 off, and `bypass=1` read an offset of -20 ps.
- Divider bench: `bypass=1` put fout 5 ns off, and a 30 ps step bound moved edges by 4 to 8 ps. The ring-tap trapezoids are now B-sources, so the pulse sources' breakpoints no longer force short steps, and the edges move by at most 4.9 ps at ff_cold.
- Model bench ring: the divider's registers in `model/ring_model.va` settled through a 25 ps time constant, which cost about 60 time steps at every divider edge. They now load within one time step, and the reference rises in 0.5 ns and falls over the rest of its cycle, so each run takes about half the CPU. A pulse source of zero width stays high in ngspice, so the reference is a repeating PWL. KLU fails the model deck's operating point ("timestep too small") and is not used there.
- Loop bench start at 7.96: the divider edges of the pump-off start leave the phase detector's down flop set, and with the reference ahead by more than the detector's reset time the next divider edge set it again. That gave about 16 ns of down current, a 2.5% dip in frequency and a 1.42 ns phase error. A reference pulse 3 ns after the second-last start edge now clears the detector, and the largest phase error of the start falls to 185 ps.
- Loop bench reference: placed on the divider edge, it started the loop 1.0 ns (at 7.96, 2.4 ns) away from where the MASH holds the divider in lock. The reference is now placed by the MASH's known phase at that edge.
- Loop bench CPU at ff_cold, over its 600 s line for three attempts and met at the fourth. First, tuning through the logic's own search on vco-bench records, KLU in the transistor, settling and model decks, and a record that ends 10 ns after its last cycle: 1120 s in the run of 497cff8 down to 692 s on a busy machine, and 612 s in the CI run of 153fb54 with the merged vco (509 and 469 s at tt and ss_hot). Second, solver settings on the transistor deck (trtol 14 to 30, itl4 = 50, ltereltol, newtrunc, a 50 ps largest step): no change in the count of time points, because the d_cosim bridges set the steps, and reltol 2e-3 moved edges by about 110 ps with no gain. Without the logic the deck takes 1071 time points instead of 2059 over 25 ns, but its edges move by 148 ps. Third, the settling run: `tau = 100p` on the oscillator, trtol and a 2.5 ns largest step gave no gain or moved edges by up to 12.7 ps, and only KLU's 10% was kept. The release three divisions before the record (R45) adds about 40 ns of transistor time at every corner. Fourth, the transistor run now takes over from the start's nodes instead of running the start's 54 to 59 ns again, and the CI run of 2dcbfac read 422, 387 and 496 s at tt, ss_hot and ff_cold. The CI runs of 88f60eb and 9a7dc9d then read 547 and 626 s at ff_cold on the same machine, so the line is met in some runs and missed in others, and the row is open again.
- vco bench samples: a sample runs the band pairs whose nominal overlap margin at tt lies within a quarter of the least one, and every one of the 15 pairs does (least margin 72.3 points, cut-off 100.3% overlap), so a sample is the whole bench at VLO and VHI. In the CI run of 153fb54 the ten samples took 57.9 to 60.6 s, three of them over the 60 s line. The attempts so far: first, cases switched with `alter`, KLU and VMID left out, since no figure reads it, which took a sample from 258 to between 120 and 128 s (with the band lines driven straight from sources, which are back behind their buffers now); second, `.options noopiter`, which left the figures as they were and saved about 7% on the reg bench; third, the finger-merged vco, about 60 s with the buffers back. In the CI run of 2dcbfac the ten samples took 57.1 to 59.9 s, all inside the line but with under 1 s to spare. A sample now records 12 cycles a case instead of 14, which still leaves seven edges in the part that is read: the ten samples took 51.6 to 55.9 s in a `signoff sim` of the vco bench at tt with two workers, and band_overlap_mismatch read 82.16 to 82.36% against 82.16 to 82.38% before. The CI run of 88f60eb read 53.3 to 55.6 s, and that of 9a7dc9d 56.3 to 60.5 s, one sample over the line, so the row is open again.

## Tone after spread turns off

With spread turned off at N.frac 10.5, the model's phase error held a 2.29 MHz tone, 28.5 ps rms against 13.2 ps after a cold start at 10.5 (review finding R52). The triangle does not sum to a whole number of the modulator's 2^-16 steps, so every period leaves acc1 a fixed amount further from where a cold start holds it: 752 LSB at 10.5, 759 at 9.5, 765 at 8.0 and about 730 at 12.25 and 15.75 (taken modulo the fraction's lattice). At a fraction of 0.5, acc1 then alternates between d and d + 32768 instead of 0 and 32768, and acc2 gains 4d every four divisions instead of nothing. Its period-4 carry pattern slides through a full turn every 65536/d divisions, which is a beat at d/65536 of the reference (0.574 MHz after one period, 1.147 MHz after two) with harmonics at 1.15, 2.29 and 4.59 MHz that the 1.2 MHz loop passes. Two periods at 10.5 (d = 1504) reproduce the finding: 29.2 ps rms with a 2.295 MHz line of 23.2 ps.

The same happens at every fraction whose lowest set bit is high, because acc1 then cycles through few values and any offset d from that lattice beats at d/65536 of 50 MHz. A whole N is the worst case, because acc1 stands still at d and acc2 carries once every 65536/d divisions: two periods at 8.0 left 69.1 ps rms with a 1.17 MHz line of 58.4 ps, against no MASH noise at all after a cold start. A fraction such as 12.03 has its lowest set bit at 2, so nothing beats. A new word written without a reset leaves the same kind of offset.

Clearing acc1 at the top would step the divider's phase by up to a VCO cycle, so mash11 walks it instead. Whenever the fraction equals the previous division's and acc1 is off the multiples of the fraction's lowest set bit (zero at a whole N), one LSB is added to the fraction in the next division, through the first adder's carry-in from a flop. That moves the fraction by one LSB (1.45 ppm of N at 10.5) for less than one lattice step of divisions (32768 at 0.5, 65536 at a whole N, so 0.66 and 1.3 ms at most), after which the sequence repeats exactly as after a cold start, so no frequency error remains. The walk only goes up because a step down would need frac - 1 in front of the adder. A first version that walked either way, with the decision in front of the adder, left -0.20 ns of setup slack after global routing (acc1 to control/x[1] and to carry1_prev), where the routed logic had +0.208 ns before.

While spread is on, the profiled word changes by at least 3 LSB every division, so the ratios with spread on and after every cold start are the same as before, bit for bit. The sequence differs only while acc1 walks after spread turns off or a word changes without reset, where the fraction gets +1 in each division until acc1 is on the lattice. A fraction that changes during a walk still gets one +1 in its first division. tb_mash checks the walk after three word changes without reset.

The figures below come from the RTL's own sequence (`benches/tone_sequence.sv` in Icarus) through the closed loop of the linear bench's tt table (`signoff sim` of the linear bench at tt on cce364c), read by `benches/spread_tone.py` over 16384 divisions after the walk (from 4000 divisions after the top before). "Before" is the modulator of cce364c.

| N.frac | History | Before | After |
|---|---|---|---|
| 10.5 | cold start | 12.9 ps, 12.5 MHz line | 12.9 ps, 12.5 MHz line |
| 10.5 | two periods, then off | 29.2 ps, 2.295 MHz line of 23.2 ps | 12.9 ps, 12.5 MHz line |
| 9.5 | two periods, then off | 30.4 ps, 2.316 MHz line of 24.1 ps | 13.5 ps, 12.5 MHz line |
| 12.25 | two periods, then off | 20.6 ps, 5.12 MHz line of 12.4 ps | 11.6 ps, 6.25 MHz line (22.2 ps after a cold start) |
| 15.75 | two periods, then off | 16.5 ps, 5.13 MHz line of 9.9 ps | 9.2 ps, 6.25 MHz line |
| 8.0 | two periods, then off | 69.1 ps, 1.17 MHz line of 58.4 ps | 0.0 ps |

While acc1 walks, it passes through offsets that the old modulator could hold for good after other histories, and a window can read what they gave. Over spread turned off after 1 to 12 periods, the worst 32-cycle window over the 68000 divisions from the top ranged over 0.0135 to 0.0367% before and 0.0326 to 0.0368% after at 8.0, and over 0.0106 to 0.0191% before and 0.0204 to 0.0208% after at 10.5. A single history can get worse during the walk (eight periods at 8.0 went from 0.0135 to 0.0326%). Spread turned on again after an off at 8.0 reads 0.0467% from a cold start in both, and 0.0327% after two periods against 0.0441% before. These windows come from the linear model at tt without the pump's mismatch, so they only compare the two modulators. The R46 row at ff_cold was not rerun.

## Spread windows near N 8

With the trim at K = 154 (crossover near 0.8 MHz) a cold start at 8.0 with spread off, and spread written on after lock, read 0.0518% in its worst 32-cycle window at ff_cold, over the specification's 0.05%. The model bench never held that history, so it had read 0.0441% there. Near a whole N the MASH 1-1 leaves a pattern at the fraction's distance from the integer times 50 MHz, and a 1.2 MHz loop passed the part at 0.6 to 1.3 MHz. The spread scan now finds the worst word of each history at every corner from the RTL's own ratios, and the model bench runs those words. Three trims were tried against the project's aim of 0.040% at every legal word and history, each read by the model bench's histories at ff_cold:

| K | Crossover at ff_cold | Worst window in the model | Where | loop_bw_low, loop_peaking at ff_cold |
|---|---|---|---|---|
| 154 | 0.75 to 0.81 MHz | 0.0518% | spread on after a spread-off start at 8.0, first top | 1.10 MHz, 1.23 dB |
| 100 | 0.49 to 0.55 MHz | 0.0418% | spread-on start at 8.0425, bottom of the fourth period | 0.70 MHz, 1.69 dB |
| 90 | 0.45 to 0.49 MHz | 0.0411% | the same case | 0.65 MHz, 1.78 dB |

Lowering the crossover removes the pattern at 0.6 to 1.3 MHz (spread on after a spread-off start at 8.075 read 0.0305% at K = 100), but not the worst case that is left. At the bottom of the triangle from 8.0425 the fraction is 0.002 to 0.01, so the pattern lies at 0.1 to 0.5 MHz, inside the loop at any usable crossover, and the loop also lags the triangle's corner by about 0.011%, which grows as the bandwidth falls. The trim stays at K = 100, which keeps 17% of margin on loop_bw_low where K = 90 kept 9%.

The lower crossover then slowed the acquire. At ss_hot the first lock at 16 rose with its first window 0.0785% off and at 15.8 0.0515%, over lock_accuracy, because the error still fell by e in about 1.7 us when the 400-cycle settle ended. The sequencer now runs the pump at twice its code for the first 256 cycles of the acquire. With that, the first windows at 16 and 15.8 read 0.0101 and 0.0087% at ss_hot, and the spread-on start at 8.0425 at ff_cold 0.0397%, just inside 0.040%.

The scan's ranking is not the model's: the scan put 8.0425 at 0.0361% and 8.0 after a sweep at 0.0396%, while the model read 0.0418% and 0.0370% (before the acquire's boost), so run 2 takes the scan's worst spread-on start, whose case decides lock_accuracy_margin. Runs: `signoff sim` at ff_cold of the model bench's histories alone on commits 9de274e (K = 100) and cd45d05 (K = 90), with the vco extracted.
