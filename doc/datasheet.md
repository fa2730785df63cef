# Furrow-Spread datasheet

Furrow-Spread makes the core clock of a many-core accelerator on SKY130. A 50 MHz reference is multiplied by N.frac = 7.96 to 16 in a type-II, third-order charge-pump PLL, and a MASH 1-1 modulator dithers the divider between ratios 6 and 17. With spread on, N.frac follows a 0.5% triangle down from its set value over 1600 reference cycles (31.25 kHz). The oscillator is a five-stage inverter ring on a regulated supply (vreg). The loop filter's voltage (vctrl) drives a two-stage Miller amplifier whose PMOS pass device makes vreg, so the loop tunes the ring through its supply. A 4-bit bank of MIM capacitors on every ring node sets 16 overlapping bands, band 0 being the fastest. The logic calibrates the band and the pump current at every start, declares lock, and carries a frequency monitor for self-test.

```
 ref_in ─► PFD ─► CP ─► LPF ─ vctrl ─► REG (OTA + pass device, Cc, Rz) ─ vreg ─► RING + BAND BANK ─► CLKBUF ─► clk_out
            ▲      ▲ icp[5:0]   ▲ preset                ▲ force_sel                   ▲ band[3:0]        ├─► DIVIDER ─► clk_div
            │      │            │                       │                             │                  └─► ÷8 ─► clk_mon
            └──────┴────────────┴───────────────────────┴─── furrow_logic ◄───────────┴── clk_div, clk_mon
 BIAS (beta multiplier, V/R pump reference, VLO/VMID/VHI ladder) feeds CP, REG and the LPF preset.
```

## How the loop works

The phase detector is built from two `dfrtp_1` flops with a reset delay of about 0.7 ns, long enough that the pump turns fully on for any phase error. The pump steers current. Its PMOS and NMOS mirrors run all the time, and each mirror's drain feeds two matched cascodes, one into vctrl and one into a rail, whose gates switch in opposite phase. The mirror nodes therefore never move, which keeps the static offset inside a few tens of picoseconds at every code. The pump's current is a 6-bit code times 0.5 uA, and its reference is a fraction of VDD forced across a `res_high_po` resistor matched to the loop filter's, so the product of pump current and filter resistance follows VDD and nothing else. The loop filter is R = 6 kOhm, C1 = 240 pF and C2 = 6 pF, which puts the zero near 110 kHz and the pole near 4.5 MHz.

The calibration points VLO, VMID and VHI are 0.52, 0.60 and 0.68 of VDD. The pump code is set from clk_mon counts (VCO/8) over 128 reference cycles at VLO and VHI by icp = floor(100 N / (count_hi - count_lo) + 1/2), clamped to 8..45. The counts, the pump's LSB and the bracket all scale with VDD, so VDD, R and the oscillator's gain cancel from the loop gain, and the crossover stays near 0.52 MHz whatever the band. The crossover is set this low by the spread profile. Near N 8 the MASH 1-1 leaves a pattern at 0.6 to 1.3 MHz while the triangle holds the fraction at 0.97 to 0.99, and a loop that passes it puts 32-cycle windows over 0.04% off the ideal triangle. The trim's gain was 154 (0.8 MHz) until a spread-off cold start at 8.0 with spread turned on after lock read 0.0518% at ff_cold in the model.

The regulator follows vctrl within 10 mV over the whole of the reg bench's sweep, 0.60 to 1.45 V, which holds the 0.80 to 1.30 V that the loop uses. Those are the sweep's own ends, so the regulator follows at least that far, and where it stops following has not been measured. Its compensation is Cc = 1.25 pF in series with Rz = 2.9 kOhm from vreg to the pass device's gate. While the ring is stopped a 0.5 mA sink holds the pass device's transconductance up, and a permanent 0.3 mA load does the same for the light load of the ring's DC point.

The divider is four TSPC 2/3 cells, dividing by M = 2^(2+x) + p. The logic registers p and x together on the divider's rising edge, and the divider takes the new word at its next rising edge for the division after that, so each ratio acts two divisions after the MASH produced it. The integer part of N.frac is registered beside the MASH's first carry, because the modulator passes the fraction on one division late. Integer and fraction therefore reach the ratio together, and the divider's phase does not step when N.frac crosses a whole number (spread turned on at 8.0, or a triangle from 12.03 that crosses 12.0 every period). The same alignment keeps the ratio within 6 to 17 at FREQ = 16.0 with spread on, since at integer 16 the fraction is 0. Both registers reset to 16, so after reset the divider runs two divisions of 16 before the commanded sequence.

## Cold start

After rst_n rises the logic runs the start-up sequence on clk_ref. Every count has a timeout in clk_ref, so a ring or prescaler that has stopped ends the sequence in cal_fail instead of a hang.

| Step | What happens | Time |
|---|---|---|
| start | bias and regulator start, vctrl and C1 preset to VMID, ring running | 1.5 us |
| search | 4 successive-approximation steps at VMID, each 0.3 us of settling and a clk_mon count over 64 reference cycles against 8 N; the band whose count lies nearest the target is kept | 6.3 us |
| trim | clk_mon counts over 128 cycles at VLO and VHI, the bracket check, the pump code | 6.1 us |
| acquire | preset released, pump enabled at twice its code for 256 reference cycles and then at its code, lock detector settling for 400 reference cycles | 8 us |
| declare | divider and reference counts equal in 4 windows of 32 cycles after a first window | 3.2 us |

cal_fail rises, and lock stays low, when the target count over 128 cycles (16 N) lies outside the chosen band's counts at VLO and VHI (possible only at band 0 or 15), when a count times out, or when lock does not come after two calibrations. The logic bench at tt (behavioural ring from the vco bench's tuning curves) reaches lock in 25.8 to 25.9 us from cold starts at N = 16, 15.8 and 7.96, and in 25.8 us at 8.0 with spread on.

## Lock

Lock means that the clock is within the specification's accuracy: while lock is high and the reference is steady, every 32-cycle window of the output lies within 0.05% of its ideal (N.frac times the reference, or the ideal triangle with spread on). A counter cannot read that in the time a cold start allows, so lock is a counted settling time followed by matching windows. The detector waits 400 reference cycles from the preset's release, and again after every window that differs, then needs four windows of 32 reference cycles in a row whose divider count is exactly 32. It samples the divider's Gray count on the falling edge of clk_ref, 10 ns away from the edge that the phase detector lines up, so the modulator's few nanoseconds of edge movement never split a window. The linear loop is within 0.01% 6.5 us after release at every corner, and the model bench judges every window from the moment lock rises (lock_accuracy in the README).

Lock falls on a window that differs (a slip), on a FREQ write, and on a lost clock. A watchdog on clk_mon, which keeps running with the ring when the reference stops, drops lock 32 clk_mon cycles after the last reference edge, about 0.4 us at N.frac 15.8 and about twice that at 7.96, where clk_mon runs at half the rate. A watchdog on clk_ref catches a stopped clk_mon within 16 reference cycles. Each side passes a 3-bit Gray count of its own edges to the other, since a single toggle sampled by a clock near its rate can look still (clk_mon runs at 50 MHz in lock at N = 8).

Every wait of the sequencer is counted. After calibration it waits 1023 reference cycles for lock, and if lock does not come, or clk_mon stops while the pump is on, it calibrates once more and then raises cal_fail. A reference lost during calibration starts calibration again. Once locked, what happens after lock falls depends on auto-relock.

| Cause | auto-relock set | auto-relock clear |
|---|---|---|
| slip | new calibration from the preset | the pump keeps tracking and the detector settles again, so lock can rise by itself within 1023 cycles |
| reference or clk_mon lost | new calibration from the preset once the reference returns | lock stays low |

With auto-relock clear, a CTRL write that sets auto-relock while lock is low starts a new calibration, as it does after cal_fail. status[3:0] says why lock fell, and its bits stay set until the next FREQ write: bit 0 the reference was lost, bit 1 clk_mon stopped, bit 2 a window slipped, bit 3 lock did not come within its wait. In the logic bench at N.frac 15.8 lock falls 0.4 us after the reference or clk_mon stops, the loop locks again 25.8 to 25.9 us after the reference returns (2 and 50 us outages), and a ring that stalls at acquire ends in cal_fail after 30.0 us, one that runs at half speed after 70.1 us.

### Reference steps

Lock assumes a steady reference, one whose frequency moves slowly against the loop's bandwidth of 0.69 to 0.80 MHz (a crystal's drift, for example). The detector sees slips alone, so when the reference steps while locked, lock stays high until the divider's edge has moved about half a reference period against the falling-edge sample, and in the meantime the output can be well outside 0.05%. A step small enough to leave lock high therefore breaks the accuracy that lock stands for, for a few microseconds. Scaled from the 1% case below, that happens for any step above about 0.2%.

The logic bench steps the reference up and down while locked at N.frac = 7.96 and 16 (behavioural loop at the tt band curves, RTL, auto-relock clear) and brings it back to 50 MHz after each step. Because the outcome depends on where the step lands in the detector's 32-cycle window, each size is placed at 2 to 8 evenly spaced points of the window in each direction. From `make logic` on commit 88d2fbf (58 cases, no failures):

| Reference step | N.frac 7.96 | N.frac 16 |
|---|---|---|
| 1% | held at 4 of 4, windows up to 0.24% off for 2.6 us | held at 4 of 4, up to 0.24% off for 2.3 us |
| 3% | held at 8 of 8, up to 0.71% off for 4.0 us | held at 8 of 8, up to 0.74% off for 3.6 us |
| 5% | held at 8 of 8, up to 1.18% off for 4.4 us | held at 8 of 8, up to 1.24% off for 4.3 us |
| 6% | held at 4 of 4, up to 1.43% off for 4.7 us | fell at 2 of 4, within 0.70 us, and held at 2, up to 1.48% off for 4.5 us |
| 8% | fell at 8 of 8, within 0.76 us | fell at 8 of 8, within 0.89 us |
| 10% | fell at 16 of 16, within 0.91 us | fell at 16 of 16, within 0.82 us |

"Off for" is the time from the step to the last 32-cycle window outside 0.05%. A step of 10% or more drops lock within 1.2 us (0.16 to 0.91 us in the bench, by where the step lands), and steps of 3% or less leave lock high, at both ends of the range. The bench checks both. Between them the outcome depends on where the step lands, so no single size can be given. The smallest step that dropped lock in this run was 6% at N.frac 16 and 8% at 7.96. At a fractional N the modulator moves the divider's edge by a VCO cycle or two (2.5 ns each at 398 MHz), which takes from the margin, and when these cases ran alone, which leaves the modulator in another state, a 5% step at 7.96 dropped lock at one of 16 places. Every drop was a slip (status bit 2), and the loop locked again by itself once the reference returned. The phase-error monitor that the specification lists as later work is what would catch the smaller steps.

## Ports

| Port | Dir | Description |
|---|---|---|
| ref_in | in | 50 MHz reference, CMOS levels (benches drive it through 50 Ohm with 0.5 ns edges) |
| rst_n | in | asynchronous reset, active low |
| wr_en, wr_addr[2:0], wr_data[23:0] | in | register write, sampled on ref_in |
| clk_out | out | core clock, 1 pF load |
| lock | out | lock flag |
| cal_fail | out | no band brackets the target, a count timed out, or lock did not come after two calibrations |
| status[3:0] | out | why lock fell, held until the next FREQ write (bit 0 reference lost, bit 1 clk_mon stopped, bit 2 slip, bit 3 no lock within the wait) |
| wr_err | out | the last write was refused (held until a good write) |
| mon_count[19:0], mon_done, mon_pass | out | monitor result |
| vdd, vss | supply | 1.8 V |

Inside the IP the logic (`furrow_logic`) drives the analog blocks through `sky130_fd_sc_hd__buf_2` cells: the pump code icp[5:0], cp_en, preset, ring_en, force_sel[1:0] (0 vctrl, 1 VLO, 2 VMID, 3 VHI into the regulator), band[3:0] and the divider word p[3:0], x[1:0].

## Registers

| Addr | Register | Reset | Function |
|---|---|---|---|
| 0 | FREQ | 16.0 | N.frac in 5.16 fixed point, 7.96 to 16 (codes 521667 to 1048576), or 8.0 to 16 with spread on; a write starts a new calibration |
| 1 | CTRL | 0 | bit 0 spread_en, bit 1 monitor start (acted on when written, not stored), bit 2 auto-relock; bits 3 to 23 must be 0 |
| 2 | MON_WINDOW | 8 | monitor window in whole profile periods of 1600 reference cycles, 1 to 40 |
| 3 | MON_LOW | 0 | lowest passing count |
| 4 | MON_HIGH | 2^20 - 1 | highest passing count |

A write outside these ranges, a write to addresses 5 to 7, FREQ under 8.0 with spread on, and spread on while FREQ is under 8.0 are refused. A refused write leaves every register as it was and sets wr_err until the next good write. Writes are taken from the third ref_in cycle after rst_n rises, because the reset synchroniser holds the registers for two cycles.

The monitor waits for the top of the triangle and counts clk_mon over MON_WINDOW whole profile periods, so spread averages out exactly: the count is 200 N a period (25,600 for 8 periods at N = 16) and 0.25% lower with spread on. mon_done falls at a start and rises at the end, and mon_pass is set when the count lies within MON_LOW and MON_HIGH. A start during a count is ignored. A stopped clk_mon, or a top that never comes, ends the run with count 0 and mon_pass low.

## Drawn vco

The vco block (regulator, Cc, Rz, decap, force select, stopped-ring sink, the five ring stages and their band banks) is drawn by one Magic script, `layout/vco.tcl`, which places the kit's devices through Magic's sky130 generators and draws every wire itself. `make gds` writes `build/gds/vco.gds`, and `signoff/vco.toml` checks it: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match against `cells/vco.spice`, and a capacitance-only extraction that every bench holding the vco then simulates in place of the schematic.

![vco layout](plots/vco_layout.png)

The five ring stages are one tile (22.4 by 35.5 um), drawn alike, with stage 1's tile adding the enable devices in the same footprint. Each tile holds its inverter between the vreg and vss rails and its band bank below, and the band lines b0 to b3 run through the tiles by abutment. The tiles sit in the order 1, 5, 2, 4, 3, so each ring node runs at most two tile pitches along a metal2 track above the row. The decap (six 28.7 um MIM units) sits over the row with its vreg strip nearest the stages, which takes vreg down into every tile's rail at four points. The regulator is to the right of the decap, and the force select is beside the ring.

| Figure | Value | Source |
|---|---|---|
| vco.area_um2 | 18119 um2 | signoff pex of `build/gds/vco.gds`, CI run of 88f60eb |
| vco.wiring_fF | 1308 fF | the same |

The extraction counts the MIMs' own plate-edge capacitance as wiring: about 435 fF on the decap, 56 fF on Cc and 24 fF on each ring node's bank (top plate to bottom plate, in series with its switch). The table compares the extracted capacitance of each net (every wiring capacitor on it, coupling ones included) with the floorplan's estimates that the schematic carried before the block was drawn (`python3 model/wiring.py`).

| net | extracted (fF) | estimate (fF) |
|---|---|---|
| r1 | 52.7 | 15 |
| r2 | 51.9 | 15 |
| r3 | 46.8 | 15 |
| r4 | 50.6 | 15 |
| out | 49.6 | 21 |
| vreg | 685.9 | 30 |
| ng | 32.8 | 6 |
| nd | 13.5 | 3 |
| low | 4.7 | 3 |
| high | 4.6 | 3 |
| vsel | 24.0 | 5 |
| b0 | 20.2 | 10 |
| b1 | 25.0 | 10 |
| b2 | 28.6 | 10 |
| b3 | 26.5 | 10 |

The estimates were low for every net, mostly because the generated devices' own strips and straps carry more capacitance than the floorplan counted (about 9 fF on each ring node's drains and 33 fF on ng, much of it to the neighbouring source strips). The extracted regulator still keeps its margin (reg_pm_extracted in the README). The ring runs slower than with the estimates but keeps range_high. Band 0 at ss_hot and VHI reaches 854 MHz on the extracted vco against 971 MHz on the schematic with estimated wires (vco bench). The tuning curves below (drawn from the vco bench's records of the CI run of 093fc2e, whose range and overlap figures every later run repeats) show the extracted vco in solid lines and the bare schematic (no wire loads, `make tuning-schematic`, signoff sim of the vco bench on the schematic at each corner, run outside CI) dashed. The extracted ring runs at 0.74 to 0.75 of the bare schematic in band 0 at VHI and at about 0.91 in band 15 at VLO, where the bank's capacitance outweighs the wiring.

![Tuning curves, extracted and schematic](plots/tuning.png)

| Corner | band 0 at VHI, bare schematic | band 0 at VHI, extracted | ratio |
|---|---|---|---|
| tt | 1630 MHz | 1211 MHz | 0.743 |
| ss_hot | 1144 MHz | 854 MHz | 0.746 |
| ff_cold | 2311 MHz | 1723 MHz | 0.746 |

## Logic block

The logic is placed and routed by the kit's stock OpenROAD flow on sky130_fd_sc_hd (`flow/`, run by the flow bench). It is timed with clk_ref at 50 MHz, clk_div at 100 MHz and clk_mon at 200 MHz at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) libraries with a 5% derate. In the clean-clone CI run of 8261552 it closed with the figures below. Its routed netlist (`6_final.v`, the kit's cell Verilog at zero delay in Icarus) passes all 60 cases of the logic bench in its port-only mode and the reset test. The picture shows metal 1 to 5 of a run of the same flow on commit 54dc651 (`make logic-plot`), whose figures were the same.

| Figure | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|
| setup slack | 0.007 ns | 1.924 ns |
| hold slack | 0.212 ns | 0.081 ns |

| Figure | Value | Source |
|---|---|---|
| DRC violations after detailed routing | 0 | flow bench, CI run of 8261552 |
| logic cells (without taps and fill) | 5638 | the same |
| core area, die area | 168904, 172823 um2 | the same |
| vco area, for comparison | 18119 um2 | signoff pex of the drawn vco, the same run |

The worst setup path runs from the divider control's x[1] register to its port, whose output delay leaves 3 ns of the 10 ns clk_div period for the buffers and the divider.

Every block that has nothing to do in lock runs from one of the kit's integrated clock gates (`sky130_fd_sc_hd__dlclkp_1`): the registers between writes, the sequencer's counts and its control while it tracks, the trim, both frequency counters outside their windows, the monitor between runs and the clk_ref side of the register crossing. Each gate is opened from outside the block it clocks, so the block can always wake. For example, the sequencer's control clock stops in TRACK while lock holds and starts again on the cycle after a FREQ write, a lost clock or a slip. In lock the 10 gates hold 445 of the 769 flops still. The calibration counter has 10 bits (551 counts at 215 MHz over 128 reference cycles) and the monitor's 19 (275200 counts over 40 profile periods), and the profile's step is formed from five adds of shifted copies.

The setup slack at ss_100C_1v60 is 7 ps, on the x[1] port path. Before the gating (CI run of 88f60eb) the logic had 6186 cells and 0.208 ns of setup slack.

## Power

| Part | Power at tt | Source |
|---|---|---|
| analog IP: bias, pump, filter, regulator, ring, clock buffer and dividers, in lock near 800 MHz | 7.75 mW | power bench, transistors with the vco extracted, two reference cycles (CI run of 8261552) |
| logic, in lock at N.frac = 16 with spread on (clk_ref and clk_div at 50 MHz, clk_mon at 100 MHz) | 2.03 mW (sequential 0.87, clock 0.97, combinational 0.19) | flow bench, OpenROAD's report on the routed logic with parasitics, switching from 10 us of the routed netlist in Icarus with each clock at its period in the record (CI run of 8261552) |
| logic at 7.96 without spread (clk_mon at 49.75 MHz) | 1.76 mW (0.79, 0.83, 0.14) | the same run |
| whole IP | 9.8 mW | the sum of the analog IP and the logic at 16, against the specification's 25 mW, whose row the power bench judges on the analog IP alone |


![Routed logic](plots/logic_layout.png)

## Measured figures

The table below gives every row at every corner, from one `.ci/run` on a clean clone. In short, with the vco extracted from its layout and the other blocks as schematics, at tt, ss_hot and ff_cold: the 16 bands cover 124 to 1723 MHz inside the calibration bracket with at least 80.9% overlap, the regulator's least phase margin is 73.0 degrees (stopped ring, ff_cold), the pump's UP/DN mismatch is at most 2.1% over 10 mismatch samples, the loop locks at every corner by the two-run lock test, the model follows the transistors' response to a 2 ns step within 5.4% RMS, and the whole analog IP takes 7.8 mW near 800 MHz at tt.

## Every row by corner

<!-- rows: begin -->
Every row of the specification and the project's own rows, from CI run of 8261552 (`benches/results_table.py`, which writes this table from the run's folders).

| Row | Figure | Limit | tt | ss_hot | ff_cold | Source | Status |
|---|---|---|---|---|---|---|---|
| range_low | vco.cover_low_mhz | at most 398 MHz | 188.74 | 124.21 | 305.63 | transistors, vco extracted | pass |
| range_high | vco.cover_high_mhz | at least 800 MHz | 1211 | 853.82 | 1722.6 | transistors, vco extracted | pass |
| band_overlap | vco.overlap_min_pct | at least 10 % | 82.28 | 80.92 | 83.42 | transistors, vco extracted | pass |
| band_overlap_mismatch | vco.overlap_min_pct | at least 10 % | 82.16 to 82.36 over 10 samples |  |  | transistors, vco extracted | pass |
| reg_pm | reg.pm_min_deg | at least 60 deg | 75.53 | 79.38 | 72.95 | transistors, vco extracted | pass |
| reg_pm_mismatch | reg.pm_min_deg | at least 60 deg | 74.01 to 76.16 over 10 samples |  |  | transistors, vco extracted | pass |
| reg_psr | reg.psr_1mhz_db | at least 20 dB | 31.87 | 29.32 | 34.34 | transistors, vco extracted | pass (stretch) |
| loop_bw_low | linear.bw_min_mhz | at least 0.6 MHz | 0.6936 | 0.7094 | 0.7002 | linear model from the blocks | pass |
| loop_bw_high | linear.bw_max_mhz | at most 1.6 MHz | 0.7695 | 0.7976 | 0.772 | linear model from the blocks | pass |
| loop_peaking | linear.peaking_max_db | at most 2 dB | 1.334 | 1.06 | 1.685 | linear model from the blocks | pass |
| cold_start | model.lock_us | at most 30 us | 26.01 | 26.01 | 25.931 | model fitted to the blocks, with the RTL | pass |
| spread_profile | model.profile_err_pct | at most 0.05 % | 0.0342 | 0.0395 | 0.0389 | model fitted to the blocks, with the RTL | pass |
| monitor_accuracy | model.monitor_err_pct | at most 0.02 % | 0.0032 | 0.0032 | 0.0032 | model fitted to the blocks, with the RTL | pass |
| monitor_spread_flag | model.monitor_flags | at least 1 | 1 | 1 | 1 | model fitted to the blocks, with the RTL | pass |
| jitter | noise.jitter_ps | at most 40 ps rms | 21.03 | 20.55 | 19 | estimate from device noise and sensitivities | pass |
| jitter_stretch | noise.jitter_ps | at most 30 ps rms | 21.03 | 20.55 | 19 | estimate from device noise and sensitivities | pass (stretch) |
| power | power.total_mw | at most 25 mW | 7.747 |  |  | transistors, vco extracted | pass |
| lock_typical | loop.locked | at least 1 | 1 |  |  | transistors and model (two-run form), vco extracted | pass |
| lock_corners | loop.locked | at least 1 | 1 | 1 | 1 | transistors and model (two-run form), vco extracted | pass |
| model_agreement | loop.step_err_pct | at most 20 % | 5.1 | 6.1 | 4.2 | transistors and model (two-run form), vco extracted | pass |
| logic_bench | logic.failures | at most 0 | 0 |  |  | RTL in Icarus | pass |
| logic_cases | logic.cases | at least 8 | 60 |  |  | RTL in Icarus | pass |
| logic_reset | logic.reset_unknowns | at most 0 | 0 |  |  | RTL in Icarus | pass |
| flow_setup_slack | flow.setup_slack_ns | at least 0 ns | 0.007 |  |  | routed logic (OpenROAD) | pass |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.081 |  |  | routed logic (OpenROAD) | pass |
| flow_violations | flow.violations | at most 0 | 0 |  |  | routed logic (OpenROAD) | pass |
| loop_peaking_ends | peaking.peaking_max_db | at most 2 dB | 1.259 | 1 | 1.602 | linear model from the blocks | pass |
| lock_accuracy | model.lock_window_err_pct | at most 0.05 % | 0.0358 | 0.0384 | 0.0397 | model fitted to the blocks, with the RTL | pass |
| spread_profile_margin | model.profile_err_pct | at most 0.04 % | 0.0342 | 0.0395 | 0.0389 | model fitted to the blocks, with the RTL | pass |
| lock_accuracy_margin | model.lock_window_err_pct | at most 0.04 % | 0.0358 | 0.0384 | 0.0397 | model fitted to the blocks, with the RTL | pass |
| spread_scan | model.scan_worst_pct | at most 0.04 % | 0.0379 | 0.0389 | 0.0368 | model fitted to the blocks, with the RTL | pass |
| spread_reduction | model.spread_reduction_db | at least 13 dB | 14.47 | 14.45 | 14.44 | model fitted to the blocks, with the RTL | pass |
| loop_pump_slope | loop.slope_ratio | 0.75 to 1.25 | 0.955 | 0.953 | 0.968 | transistors and model (two-run form), vco extracted | pass |
| netlist_failures | flow.netlist_failures | at most 0 | 0 |  |  | routed netlist in Icarus | pass |
| netlist_cases | flow.netlist_cases | at least 46 | 60 |  |  | routed netlist in Icarus | pass |
| netlist_reset | flow.netlist_reset_unknowns | at most 0 | 0 |  |  | routed netlist in Icarus | pass |
| logic_power | flow.power_mw | at most 1.5 mW | 2.026 |  |  | routed logic (OpenROAD) | pending |
| bias_start | bias.start_us | at most 2 us | 1.2625 | 1.3175 | 1.1825 | transistors, schematic | pass |
| bias_start_crossings | bias.start_us | at most 2 us | 1.0575 to 1.4323 over 4 crossings | 1.1925 to 1.6125 over 4 crossings | 1.0675 to 1.2957 over 4 crossings | transistors, schematic | pass |
| pump_reference_tracking | bias.icp_r_mv_per_v | 16.3 to 17 mV/V | 16.611 | 16.605 | 16.576 | transistors, schematic | pass |
| pump_reference_tracking_mismatch | bias.icp_r_mv_per_v | 16.2 to 17.2 mV/V | 16.404 to 16.877 over 10 samples |  |  | transistors, schematic | pass |
| regulator_reference | bias.ib_reg_ua | 8 to 13 uA | 10.157 | 10.426 | 10.409 | transistors, schematic | pass |
| regulator_reference_crossings | bias.ib_reg_ua | 6 to 17 uA | 8.236 to 12.688 over 4 crossings | 6.9633 to 10.595 over 4 crossings | 10.226 to 16.091 over 4 crossings | transistors, schematic | pass |
| ladder_vlo | bias.vlo_frac | 0.515 to 0.525 | 0.51995 | 0.52141 | 0.51875 | transistors, schematic | pass |
| ladder_vmid | bias.vmid_frac | 0.595 to 0.605 | 0.59997 | 0.60051 | 0.59952 | transistors, schematic | pass |
| ladder_vhi | bias.vhi_frac | 0.675 to 0.685 | 0.67999 | 0.67961 | 0.6803 | transistors, schematic | pass |
| bias_supply | bias.bias_ma | at most 1 mA | 0.65284 | 0.525 | 0.81487 | transistors, schematic | pass |
| lpf_preset | lpf.preset_us | at most 2 us | 1.119 | 1.5546 | 0.79283 | transistors, schematic | pass |
| pfd_reset_pulse_min | pfd.reset_ns | at least 0.4 ns | 0.70847 | 0.98551 | 0.51824 | transistors, schematic | pass |
| pfd_reset_pulse_max | pfd.reset_ns | at most 1.2 ns | 0.70847 | 0.98551 | 0.51824 | transistors, schematic | pass |
| pfd_polarity_up | pfd.up_lead_ok | at least 1 | 1 | 1 | 1 | transistors, schematic | pass |
| pfd_polarity_dn | pfd.dn_lead_ok | at least 1 | 1 | 1 | 1 | transistors, schematic | pass |
| pfd_dead_zone | pfd.dead_zone_gain_min | at least 0.75 | 1.0079 | 0.9112 | 0.98825 | transistors, schematic | pass |
| pfd_dead_zone_gain_high | pfd.dead_zone_gain_max | at most 1.25 | 1.0739 | 1.1254 | 1.0612 | transistors, schematic | pass |
| cp_mismatch | cp.mismatch_max_pct | at most 5 % | 0.18177 | 0.23687 | 0.19165 | transistors, schematic | pass |
| cp_mismatch_samples | cp.mismatch_max_pct | at most 5 % | 0.34326 to 2.2552 over 10 samples |  |  | transistors, schematic | pass |
| cp_leakage | cp.leak_na | at most 1 nA | 0.00030569 | 0.061788 | 0.00021 | transistors, schematic | pass |
| cp_static_offset | pfd.pump_offset_abs_ps | at most 50 ps | 15.661 | 35.252 | 12.272 | transistors, schematic | pass |
| cp_static_offset_samples | pfd.pump_offset_abs_ps | at most 150 ps | 8.6556 to 66.267 over 10 samples |  |  | transistors, schematic | pass |
| reg_window_low | reg.window_lo_v | at most 0.8 V | 0.6 | 0.6 | 0.6 | transistors, vco extracted | pass |
| reg_window_high | reg.window_hi_v | at least 1.3 V | 1.45 | 1.45 | 1.45 | transistors, vco extracted | pass |
| reg_ugf | reg.ugf_min_mhz | at least 20 MHz | 28.88 | 20.78 | 36.17 | transistors, vco extracted | pass |
| cosim_mean_ratio | cosim_check.mean_ratio | 15.79 to 15.8 | 15.796 | 15.796 | 15.796 | transistors and RTL (d_cosim), schematic | pass |
| cosim_first_ratio | cosim_check.first_ratio | 15 to 15 | 15 | 15 | 15 | transistors and RTL (d_cosim), schematic | pass |
| cosim_reset_word | cosim_check.reset_ratio | 16 to 16 | 16 | 16 | 16 | transistors and RTL (d_cosim), schematic | pass |
| cosim_levels | cosim_check.undefined_levels | at most 0 | 0 | 0 | 0 | transistors and RTL (d_cosim), schematic | pass |
| cosim_update | cosim_check.update_delay_ns | at most 3 ns | 0.42809 | 0.4479 | 0.395 | transistors and RTL (d_cosim), schematic | pass |
| clkbuf_duty_low | clkbuf.duty_min_pct | at least 45 % | 51.109 | 51.866 | 50.465 | transistors, ring extracted | pass |
| clkbuf_duty_high | clkbuf.duty_max_pct | at most 55 % | 52.461 | 53.836 | 51.148 | transistors, ring extracted | pass |
| clkbuf_edge | clkbuf.edge_ps | at most 200 ps | 156.27 | 183.21 | 133.86 | transistors, ring extracted | pass |
| divider_counts | divider.miscounts | at most 0 | 0 | 0 | 0 | transistors, schematic | pass |
| divider_checked | divider.divisions | at least 50 | 60 | 60 | 60 | transistors, schematic | pass |
| divider_sweep_ratios | divider.sweep_ratios | at least 12 | 12 | 12 | 12 | transistors, schematic | pass |
| divider_sweep_rate | divider.sweep_rate_ratio | at least 1 | 1.01 | 1.01 | 1.01 | transistors, schematic | pass |
| prescaler_top | prescaler.pass_1200 | at least 1 | 1 | 1 | 1 | transistors, schematic | pass |
| prescaler_calibration | prescaler.pass_calibration | at least 1 | 1 | 1 | 1 | transistors, schematic | pass |
| reg_pm_extracted | reg.pm_min_deg | at least 60 deg | 75.38 | 79.44 | 73.09 | transistors, vco extracted (signoff/vco.toml) | pass |
<!-- rows: end -->

## Loop dynamics, noise and the model

The linear loop in the CI run of 8261552 (model from the blocks at each corner with the vco extracted, N = 7.96 to 16 with the band and code that the calibration picks) gives a closed-loop bandwidth of 0.69 to 0.80 MHz over every band and corner and at most 1.69 dB of peaking, with the crossover near 0.52 MHz that the spread profile needs. The calibration re-fits the loop to the extracted ring by itself, because the pump code comes from clk_mon counts at VLO and VHI. The jitter estimate from 10 kHz to 25 MHz at 790 MHz is 19.0 to 21.0 ps rms over the corners, from simulated sensitivities and device noise, not from a noisy transient. The regulator's OTA gives most of it (12.7 to 16.0 ps) and the MASH 1-1 the next (10.5 to 13.0 ps). In the behavioural model (model bench, same run), a cold start from reset release to lock, band search and trim included, takes at most 26.01 us at N = 7.96 to 16. The spread scan runs every legal spread word (8.0 to 16, 1181 words) and three histories through each corner's sampled linear loop with the RTL's own ratios, and its worst 32-cycle window is 0.0368 to 0.0389%. At the scan's worst words the model keeps every window within 0.0395% of the ideal triangle from each write of spread and within 0.0397% from the moment lock rises, and the monitor's count over its default window lies within 0.0032% of the loop's mean frequency. Spread lowers the peak of the spectrum at 790 MHz in a 120 kHz RBW by 14.44 to 14.47 dB (average detector) and at 400 MHz by 11.95 to 11.97 dB.

## Spectrum

A spread clock is judged by how far spread lowers the peak of its spectrum near the carrier. We read it from the oscillator's phase over four whole profile periods in lock (128 us at 1 ns, `benches/spectrum.py`). The phase is turned into exp(j 2 pi phase) with the line through its ends removed, so the record is periodic and the carrier sits at zero offset. Its FFT is swept with a Gaussian resolution bandwidth of 120 kHz at -6 dB (CISPR 16, bands C and D), and the power through the filter is summed over the bins (average detector). The reduction is the peak with spread off minus the peak with spread on, each in its own record. A peak detector takes the largest envelope over time of the signal through the same filter. It reads much less, because the triangle sweeps a line through the 120 kHz filter in about half a microsecond, well before the filter settles. Every figure says which detector it uses.

For 0.5% of 790 MHz a flat spectrum would give 10 log10(3.95 MHz / 90.3 kHz) = 16.4 dB, and the triangle's horns at its ends keep it below that. The ideal triangle gives:

| Carrier | Average detector | Peak detector |
|---|---|---|
| 790 MHz (N = 15.8) | 14.22 dB | 7.04 dB |
| 400 MHz (N = 8.0) | 11.66 dB | 4.60 dB |

Both detectors together take about 0.5 s of CPU for the two records of one carrier.

## Plots

The settling run of the loop bench at tt in the CI run of 8261552 (phase-domain oscillator around the transistor bias, phase detector, pump and filter, fitted to the extracted vco):

![Lock transient](plots/lock.png)

Closed-loop response over the bands from the linear bench in the CI run of 8261552 (model from the blocks, vco extracted):

![Closed-loop response](plots/closed_loop.png)

Output phase noise by source at tt from the noise bench in the CI run of 8261552 (estimate from `.noise` and charge kicks, vco extracted):

![Phase noise by source](plots/phase_noise.png)

The spectrum at 790 MHz in the 120 kHz RBW from the model bench at tt in the CI run of 8261552 (the model's oscillator phase over four periods with spread and one without, in lock), against the offset from the spread-off carrier:

![Spectrum with spread on and off](plots/spectrum.png)

## Known limits

The power bench averages the second and third reference cycles after the pump is enabled, with the VCO at 800.8 MHz at tt, and leaves the logic out. The logic's 2.03 mW (CI run of 8261552) is OpenROAD's estimate at tt from one 10 us record, not a transistor simulation, and it is over the project's 1.5 mW (logic_power). The same gated logic with a tree of clkbuf_2 and clkbuf_4 read 1.36 mW but missed setup by 0.74 ns at ss_100C_1v60. In a longer record, cycles 2 to 9 read 7.797 to 7.803 mW against 7.81 mW.

The flow's slack is read with one set of extraction rules for both library corners, not with separate maximum and minimum RC. The routed netlist runs the logic bench in its port-only mode, which leaves out the checks that read inner registers (the calibration counts and trim rule, the registers after a refused write, the divider's mean phase and the profile's exact words). Those are checked on the RTL. The cold start takes 26 us against the plan's aim of 20 us, inside the specification's 30 us. Near a whole N with spread on, single 32-cycle windows reach 0.034 to 0.040% of the carrier (model bench, CI run of 8261552), inside the specification's 0.05% with the project's 0.040% met by under 1% at ss_hot and ff_cold. The scan's ranking of words is not exactly the model's (doc/failures.md), so a word that the scan ranks a little lower can read a few thousandths of a percent more in the model. Lock means these windows only for a steady reference (Lock).

The vco is signed off on a capacitance-only extraction. Wire resistance, antennas, density and the voltage across each device are not checked, and the other analog blocks are still schematics with junction areas. The extraction also counts the MIMs' plate-edge capacitance beside the kit's own MIM model, which adds about 24 fF between each bank capacitor's plates and about 5% to Cc. The benches simulate that extraction with each device's parallel fingers merged into one device with `m`, which keeps every finger in its own size bin of the kit's models. The schematics of the pump and the vco give some devices as nf fingers, which ngspice places in the bin of their total width (a 15 um ring device as nf = 4 drew 7.9% more current than its four fingers), so the pump, which is simulated from its schematic, carries that error. In the clock buffer's bench the divider and the prescaler are replaced by their input capacitance (30 and 10 fF), where both in full moved the duty by up to 0.4 points and the edge by up to 5 ps.
