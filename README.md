# Furrow-Spread

Furrow-Spread is a spread-spectrum clock generator IP for SKY130. It is a fractional-N charge-pump PLL that multiplies a 50 MHz reference by N.frac = 7.96 to 16, giving 400 to 800 MHz, and can sweep its output down by 0.5% in a 31.25 kHz triangle. The oscillator is a five-stage inverter ring whose supply comes from a linear regulator, and the loop tunes the ring by moving that supply. A 4-bit bank of MIM capacitors on the ring's nodes sets sixteen bands.

```
 ref_in ─► PFD ─► CP ─► LPF ─ vctrl ─► REG (OTA + pass device, Cc, Rz) ─ vreg ─► RING + BAND BANK ─► CLKBUF ─► clk_out
            ▲      ▲ icp[5:0]          ▲ force                              ▲ band[3:0]             ├─► DIVIDER (4 × 2/3) ─► clk_div
            │      │                   │                                    │                       └─► PRESCALER ÷8 ─► clk_mon
            └──────┴───────────────────┴──── logic: registers, calibration, lock, profile, MASH 1-1, monitor ◄─┘
 BIAS (beta multiplier, V/R pump reference, VLO/VMID/VHI ladder) feeds CP, REG and the LPF preset.
```

The circuits are hand-written SPICE subcircuits in `cells/`, one block a file. The logic is SystemVerilog in `rtl/` (top `furrow_logic`: registers, cold-start calibration with band search and pump trim, lock detector, spread profile, MASH 1-1 and divider control, frequency monitor) and enters the transistor decks through Icarus (ngspice's d_cosim) and `sky130_fd_sc_hd__buf_2` cells. It also goes through the kit's stock OpenROAD flow (`flow/`), and its routed netlist runs the logic bench again. The benches are plain ngspice decks in `benches/`, each with the Python that drives and measures it beside it (`benches/measure.py` holds the measurement code they share), and `model/` holds the model alone: the phase-domain oscillators in Verilog-A, the linear loop, the noise budget and the behavioural loop's deck. The design's own notes are in `doc/`: the datasheet, the design review table (`doc/design_review.rst`) and the design failures met so far (`doc/failures.md`). The vco block is drawn by one Magic script, `layout/vco.tcl` (`make gds` writes `build/gds/vco.gds`), and every bench that holds the vco simulates the netlist that signoff extracts from it, with each device's parallel fingers merged into one device (`layout/merge_fingers.py`, run by `make gds`).

## Blocks

| Block | Source | Simulated as | Bench |
|---|---|---|---|
| bias | `cells/bias.spice` | schematic | bias |
| pfd | `cells/pfd.spice` | schematic | pfd |
| cp | `cells/cp.spice` | schematic | cp |
| lpf | `cells/lpf.spice` | schematic | lpf |
| vco (regulator, Cc, Rz, decap, force select, stopped-ring sink, ring and band bank) | `cells/vco.spice`, drawn by `layout/vco.tcl` | extracted from `build/gds/vco.gds` (capacitance only, fingers merged) in every bench that holds it | vco, reg, and the loop, power, model, linear, noise and peaking benches |
| clkbuf | `cells/clkbuf.spice` | schematic | clkbuf |
| div23, divider | `cells/div23.spice`, `cells/divider.spice` | schematic | divider |
| prescaler | `cells/prescaler.spice` | schematic | prescaler |
| logic | `rtl/`, placed and routed by the stock OpenROAD flow from `flow/` | RTL in Icarus, and the routed netlist in Icarus | logic, flow, and through d_cosim in the loop and model benches |

## Results

The loop, model, linear, noise, peaking, logic and flow figures below come from one run of `.ci/run` on a clean clone of commit 8261552 with an empty HOME, on 8 cores (`signoff run` whole on `signoff/furrow.toml` and on `signoff/vco.toml`), and the pump and phase detector rows from `signoff sim` at each corner on 5eba7e7. The rows of the vco, regulator, bias, filter, clock buffer, divider and prescaler, whose circuits did not change, are quoted from the CI run of 88f60eb, unless a line names another run. The datasheet holds every row at every corner from the same run. The vco is simulated as the netlist extracted from its layout (capacitance only, with parallel fingers merged into one device each) in every bench that holds it: vco, reg, loop, power, model, linear, noise and peaking. The other blocks are schematics with junction areas. The loop, model and noise rows come from models whose figures are measured on those netlists at each corner. Corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 125 C, high R and C) and ff_cold (1.89 V, -40 C, low R and C). Mismatch rows ran 10 fixed-seed samples at tt.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| range_low (vco.cover_low_mhz) | at most 398 MHz | 188.7 | 124.2 | 305.6 | vco bench, extracted vco |
| range_high (vco.cover_high_mhz) | at least 800 MHz | 1211 | 853.8 | 1723 | vco bench, extracted vco |
| band_overlap (vco.overlap_min_pct) | at least 10% | 82.3 | 80.9 | 83.4 | vco bench, extracted vco |
| band_overlap_mismatch | at least 10% | least 82.2 over 10 samples | | | vco bench, extracted vco |
| reg_pm (reg.pm_min_deg) | at least 60 deg | 75.5 | 79.4 | 73.0 | reg bench, Middlebrook, extracted vco fed by the bias cell; worst case the stopped ring at every corner |
| reg_pm_extracted (signoff/vco.toml) | at least 60 deg | 75.4 | 79.4 | 73.1 | the vco's own configuration, extracted vco alone with an ideal 10.3 uA of bias |
| reg_pm_mismatch | at least 60 deg | least 74.0 over 10 samples (the stopped ring and the 16 DC-point cases at VLO, every case within a quarter of the least nominal margin) | | | reg bench, extracted vco |
| reg_psr, stretch (reg.psr_1mhz_db) | at least 20 dB | 31.9 | 29.3 | 34.3 | reg bench, extracted vco |
| power (power.total_mw) | at most 25 mW | 7.81 | | | power bench, whole IP in lock near 800 MHz (extracted vco, other blocks schematic), logic not included |
| lock_typical (loop.locked) | 1 | 1 | | | loop bench, two-run form (below) |
| lock_corners (loop.locked) | 1 | 1 | 1 | 1 | loop bench, two-run form (below) |
| logic_bench (logic.failures) | 0 | 0 | | | logic bench, RTL around a behavioural loop, no corner |
| logic_cases (logic.cases) | at least 8 | 60 | | | the same run |
| logic_reset (logic.reset_unknowns) | 0 | 0 | | | reset test in Icarus, RTL |
| model_agreement (loop.step_err_pct) | at most 20% | 5.1 | 6.1 | 4.2 | loop bench, model against transistors (extracted vco) over 16 cycles after the step |
| loop_bw_low, loop_bw_high, loop_peaking, jitter, cold_start, spread_profile, monitor_accuracy, monitor_spread_flag | | below | | | linear, noise and model benches |
| flow_setup_slack (flow.setup_slack_ns) | at least 0 ns | 0.208 | | | flow bench, routed logic, worst of ss_100C_1v60 and ff_n40C_1v95 with a 5% derate (below) |
| flow_hold_slack (flow.hold_slack_ns) | at least 0 ns | 0.114 | | | the same run |
| flow_violations (flow.violations) | 0 | 0 | | | the same run, DRC after detailed routing and antenna nets |

The project's own rows, from the same run:

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| loop_pump_slope (loop.slope_ratio, over the pump current measured at the trim's code) | 0.75 to 1.25 | 0.955 | 0.953 | 0.968 |
| logic_power (flow.power_mw, routed logic at 16 with spread, each clock at its record's period) | at most 1.5 mW | not met: 1.964 in run C of the logic flow's table below, the committed flow (1.363 in run A, which missed setup by 0.737 ns) | | |
| loop_peaking_ends (peaking.peaking_max_db, N = 7.96 and 16 after trim) | at most 2 dB | 1.259 | 1.000 | 1.602 |
| lock_accuracy (model.lock_window_err_pct, worst 32-cycle window from the moment lock rises, first lock and relock) | at most 0.05% (project's aim 0.040%) | 0.0358 | 0.0384 | 0.0397 |
| bias_start (bias.start_us, from a 1 us ramp from 0 V) | at most 2.0 us | 1.26 | 1.32 | 1.18 |
| bias_start_crossings (both ends of temperature and supply) | at most 2.0 us | 1.06 to 1.61 over the 12 crossings | | |
| pump_reference_tracking (bias.icp_r_mv_per_v) | 16.3 to 17.0 mV/V | 16.61 | 16.61 | 16.58 |
| lpf_preset (lpf.preset_us) | at most 2.0 us | 1.12 | 1.55 | 0.79 |
| pfd_reset_pulse (pfd.reset_ns) | 0.4 to 1.2 ns | 0.71 | 0.99 | 0.52 |
| pfd_dead_zone, pfd_dead_zone_gain_high (pump charge for a 20 ps lead over its ideal, codes 8, 10, 16, 20, signoff sim at each corner on 5eba7e7) | 0.75 to 1.25 | 1.01 to 1.07 | 0.91 to 1.13 | 0.99 to 1.06 |
| cp_static_offset (pfd.pump_offset_abs_ps, worst of codes 8, 10, 16, 20, signoff sim at each corner on 5eba7e7) | at most 50 ps | 15.7 | 35.3 | 12.3 |
| cp_static_offset_samples | at most 150 ps | worst 66.3 over 10 samples (codes 8, 10, 16 and 20, all within a quarter of the least nominal margin, signoff sim at tt on 5eba7e7) | | |
| cp_mismatch (cp.mismatch_max_pct, codes 8, 10, 16, 20, 45, 0.80 to 1.30 V, signoff sim at each corner on 5eba7e7) | at most 5% | 0.18 | 0.24 | 0.19 |
| cp_mismatch_samples | at most 5% | worst 2.26 over 10 samples, at code 8 (signoff sim at tt on 5eba7e7) | | |
| reg_ugf (reg.ugf_min_mhz, DC-point, running and stopped loads, extracted vco, bias cell) | at least 20 MHz | 28.9 | 20.8 | 36.2 |
| reg_window_low, reg_window_high (vreg within 10 mV of vctrl, band 0's running load, extracted vco) | 0.80 to 1.30 V inside | 0.60 to 1.45 | 0.60 to 1.45 | 0.60 to 1.45 |
| clkbuf duty (extracted ring driving the buffer near 400 and 800 MHz) | 45 to 55% | 51.1 to 52.5 | 51.9 to 53.8 | 50.5 to 51.1 |
| clkbuf_edge (clkbuf.edge_ps, 10-90% into 1 pF) | at most 200 ps | 156 | 183 | 134 |
| divider_counts (miscounts over 60 divisions and the 6 to 17 sweep) | 0 | 0 | 0 | 0 |
| divider_sweep_rate (sweep input over 1.2 times band 0 at VHI, measured on the extracted vco in the same run) | at least 1 | 1.010 (1473 MHz) | 1.010 (1037 MHz) | 1.010 (2097 MHz) |
| prescaler_calibration (divides by 8 at 1.2 times band 0 at VHI) | 1 | 1 | 1 | 1 |
| cosim_mean_ratio (N.frac = 15.8) | 15.79 to 15.80 | 15.796 | 15.796 | 15.796 |
| cosim_reset_word, cosim_first_ratio (ratio after the first and the second edge after reset) | 16, 15 | 16, 15 | 16, 15 | 16, 15 |
| cosim_update (second edge to x1 after its buf_2) | at most 3 ns | 0.43 | 0.45 | 0.39 |

The pump and phase detector rows are judged at code 8 as well, because the trim's floor falls to 8 with the lower crossover of review finding P1. By code, on the schematic (signoff sim at each corner on 5eba7e7, samples at tt):

| Code | static offset (ps) tt, ss_hot, ff_cold | dead-zone gains, lead and lag, tt / ss_hot / ff_cold | cp mismatch (%) tt, ss_hot, ff_cold | worst of 10 samples: offset (ps), cp mismatch (%) |
|---|---|---|---|---|
| 8 | -6.3, -5.7, -12.3 | 1.056, 1.008 / 1.110, 0.917 / 0.988, 1.054 | 0.14, 0.14, 0.15 | 63.3, 2.26 |
| 10 | -0.1, 5.9, -6.9 | 1.047, 1.016 / 1.113, 0.911 / 0.997, 1.060 | 0.15, 0.15, 0.15 | 63.0, 2.12 |
| 16 | 12.1, 26.9, 4.6 | 1.074, 1.015 / 1.125, 0.925 / 1.015, 1.061 | 0.16, 0.17, 0.17 | 64.5, 1.81 |
| 20 | 15.7, 35.3, 9.1 | 1.072, 1.013 / 1.112, 0.959 / 1.026, 1.056 | 0.16, 0.17, 0.17 | 66.3, 1.67 |
| 45 |  |  | 0.18, 0.24, 0.19 | 1.16 |

The offset in picoseconds grows with the code and changes sign between codes 8 and 16, so code 8 sets cp_static_offset at ff_cold and code 20 at tt and ss_hot. A constant offset charge would instead give more picoseconds at the low codes. Code 10 stays in both benches, because it sets pfd_dead_zone at ss_hot (its lag gain, 0.911 against 0.917 at code 8), so no code decides every row alone.

The drawn vco in `signoff/vco.toml`, from the same run: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of the extracted layout against `cells/vco.spice`, an area of 18119 um2 (vco.area_um2) and 1308 fF of extracted wiring capacitance (vco.wiring_fF, which counts the MIMs' own plate edges too; the datasheet splits it by net). reg_pm_extracted is met at every corner. The benches simulate the extracted netlist with each device's parallel fingers merged into one device of `m` fingers (224 fingers into 60 devices), which signoff matches against the schematic and whose capacitance it holds to Magic's (1308 fF, all of it kept). Merged this way the vco bench ran 2.2 times faster and the reg bench 3 times, with every figure within its scatter and the 20th clk_out edge of band 8 within 0.01 ps at every corner. Merging into nf instead would move each device into the kit's size bin of its total width, and put that edge 2.67 ns early (doc/failures.md).

The planted faults were all caught in the same run. In `signoff/furrow.toml`: the inverted band-search comparison (`tests/faults/band_search_inverted.patch`) fails logic_bench, and the loop resistor at half its length (`tests/faults/loop_resistor_half.patch`) fails loop_peaking_ends, the peaking bench's row at N = 7.96 and 16, with 2.40 dB at tt and 2.98 dB at ff_cold (1.94 dB at ss_hot). In `signoff/vco.toml`, where the drawn vco is judged: Rz shorted (`tests/faults/rz_shorted.patch`, which shorts Rz in `layout/vco.tcl` and `cells/vco.spice` together and remakes the GDS and its merged netlist with `make gds`) fails reg_pm_extracted with 45.3 to 49.5 degrees, and a via2 left out of the layout script (`tests/faults/layout_contact_missing.patch`) fails the vco's LVS.

### Linear loop, noise budget and behavioural model

These rows come from the same CI run. The blocks are simulated at each corner (the vco extracted, the others schematic), and each bench measures what it needs itself. The linear loop (`model/linear.py`, run by `benches/linear_bench.py`) takes R, C1 and C2 from an `.ac` fit of the lpf cell, the pump's current at the code in use, each chosen band's gain, the regulator's fitted step response and its input capacitance on vctrl, and the band and code that the logic's own search and trim (in Icarus) pick from the corner's counts, for N = 7.96 to 16 in steps of 0.25. Each bench measures only the tuning points that the logic's search and trim read, and every point of a band they choose. The regulator's step is taken once, in the band of the highest N, because the bands' fitted poles scatter between 20 and 26 MHz with no trend, which moves the bandwidth by about 1%. The jitter is an estimate from simulated sensitivities and device noise (`.noise` at the operating points and 13 charge kicks a ring node over one cycle), because ngspice has no periodic noise analysis and its devices are silent in a transient. The model bench (`benches/model_bench.py` around the deck of `model/behavioural.py`) runs the whole logic (`rtl/`) in Icarus through d_cosim around the phase detector and pump as XSPICE flops and B-source currents with the measured figures, the lpf cell, the regulator's fitted response and the phase-domain ring of `model/ring_model.va`, in two runs a corner.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| loop_bw_low (linear.bw_min_mhz) | at least 0.6 MHz | 0.694 | 0.709 | 0.700 | linear bench, model from the blocks (vco extracted) |
| loop_bw_high (linear.bw_max_mhz) | at most 1.6 MHz | 0.770 | 0.798 | 0.772 | linear bench |
| loop_peaking (linear.peaking_max_db) | at most 2 dB | 1.33 | 1.06 | 1.69 | linear bench |
| jitter (noise.jitter_ps) | at most 40 ps rms (stretch 30) | 21.03 | 20.55 | 19.00 | noise bench, estimate (vco extracted) |
| cold_start (model.lock_us, worst of N = 16, 7.96, 15.8 and the scan's worst words) | at most 30 us | 26.01 | 26.01 | 25.93 | model bench |
| spread_profile (model.profile_err_pct, worst window from each write of spread at 15.8 and the scan's worst words, four periods at least) | at most 0.05% (project's aim 0.040%) | 0.0342 | 0.0395 | 0.0389 | model bench |
| lock_accuracy_margin (model.lock_window_err_pct) | at most 0.040% | 0.0358 | 0.0384 | 0.0397 | model bench |
| spread_scan (model.scan_worst_pct, 1181 words, three histories) | at most 0.040% | 0.0379 | 0.0389 | 0.0368 | model bench, sampled linear loop |
| spread_reduction (model.spread_reduction_db, 790 MHz, 120 kHz RBW, average detector) | at least 13 dB | 14.47 | 14.45 | 14.44 | model bench |
| monitor_accuracy (model.monitor_err_pct, 8 periods, spread on at 15.8 and off at 8.0) | at most 0.02% | 0.0032 | 0.0032 | 0.0032 | model bench |
| monitor_spread_flag (model.monitor_flags) | 1 | 1 | 1 | 1 | model bench |

| Jitter by source (ps rms, 10 kHz to 25 MHz at 790 MHz) | tt | ss_hot | ff_cold |
|---|---|---|---|
| MASH 1-1 quantisation (the RTL's own sequence at N = 15.8) | 11.76 | 10.48 | 13.01 |
| regulator OTA | 15.88 | 15.95 | 12.68 |
| loop filter R | 6.29 | 6.45 | 4.76 |
| ring (impulse sensitivity and device noise, flicker included) | 2.51 | 2.96 | 2.02 |
| pump | 2.05 | 2.39 | 1.53 |
| MASH residue folded by 5% pump mismatch | 1.11 | 1.08 | 1.13 |
| bias | 0.73 | 0.78 | 0.39 |
| phase detector | 0.09 | 0.13 | 0.06 |

With the crossover near 0.52 MHz (trim K = 100) the MASH's line fell from 15.7 to 19.9 ps to 10.5 to 13.0 ps and the OTA's rose from 10.0 to 13.1 ps to 12.7 to 16.0 ps, so the total fell by about 2 to 4 ps. The free-running extracted ring is -107.8 dBc/Hz at 1 MHz at tt.

The model bench first runs the spread scan (below) on the blocks it has measured, and then two runs with the scan's worst words.

| Model bench runs | What they show |
|---|---|
| run1: cold starts from reset at N = 16, 7.96 and 15.8, a kick of 100 uA for 50 ns into vctrl at 15.8 that slips the loop, a period with spread off, spread on at 15.8 with a window of 8 periods and bounds for spread on, then a cold start at the scan's worst word after a spread-off start (9.045, 8.0 and 8.075 at tt, ss_hot and ff_cold) with spread turned on after lock for four periods | cold starts 25.75 to 26.01 us, relock 11.3 to 11.9 us after the kick, spread at 790 MHz lowers the peak in a 120 kHz RBW by 14.44 to 14.47 dB (average detector) and 6.85 to 7.22 dB (peak detector) |
| run2: a cold start with spread on at the scan's worst spread-on word (8.0, 8.0 and 8.0425) held for four periods from lock, the same kick, a window of 8 periods with spread off and bounds for spread on, then a window of 4 periods with spread turned on again and bounds for spread off | both monitor flags right, spread at 400 MHz lowers the peak by 11.95 to 11.97 dB (average) |

| Worst 32-cycle window (%) | tt | ss_hot | ff_cold |
|---|---|---|---|
| first lock at 16, 7.96 and 15.8, from the moment lock rises | 0.0024, 0.0189, 0.0075 | 0.0101, 0.0154, 0.0087 | 0.0002, 0.0190, 0.0169 |
| relock after the kick at 15.8 | 0.0060 | 0.0065 | 0.0123 |
| spread-on start at the scan's word, from the moment lock rises, and its relock | 0.0358, 0.0300 | 0.0384, 0.0303 | 0.0397, 0.0352 |
| spread turned on at 15.8, after a spread-off start at the scan's word, and after a sweep at run 2's word, from the write | 0.0275, 0.0324, 0.0342 | 0.0300, 0.0395, 0.0321 | 0.0272, 0.0290, 0.0389 |

N = 7.96 and 16 are the bracket's edges of review finding R2 (398 MHz at ff_cold, 800 MHz at ss_hot), and every target runs at every corner. The lock times hardly move between corners, because the sequencer's steps are counted in reference cycles. The worst windows fall near a whole N with spread on. At the top the MASH 1-1 leaves a pattern near 0.6 to 1.3 MHz, and at the bottom of the triangle from 8.0425 the fraction is 0.002 to 0.01, whose pattern lies inside the loop, where the loop also lags the triangle's corner (doc/failures.md). The divider control registers N.frac's integer part beside the modulator's first carry, so turning spread on at 8.0 or a triangle that crosses a whole number leaves no step in the divider's phase (review finding R32; before, the first window at 8.0 read 0.415%). The model bench's cold start at 12.03 gave way to the scan's worst word after a spread-off start, whose triangle crosses 9.0 at tt and 8.0 at ff_cold, and the logic bench keeps its case at 12.03. The monitor's count over 8 periods at 15.8 is 25,216, where one count is 0.004%.

With the loop resistor built at half its length (tests/faults/loop_resistor_half.patch) the peaking at N = 7.96 and 16 (the peaking bench, `benches/peaking_bench.py`, from the lpf's `.ac` fit, the pump's current and those bands' tuning points) rises to 2.40 dB at tt and 2.98 dB at ff_cold, over the 2 dB of its row, and to 1.94 dB at ss_hot. The whole linear bench read 2.46, 1.99 and 3.05 dB with the same patch in the run of 497cff8. The peaking bench judges the ends of the range only, and the linear bench's largest peaking can lie elsewhere (N = 15.5 at tt, 0.973 against 0.946 dB). The crossings of process, temperature, supply and passives were run once outside CI and are recorded in doc/crossings.md: every block meets its rows at every crossing, after the pump's cascode bias was mended for the dead zone at ss, -40 C, 1.71 V.

### How the lock is judged

The whole transistor deck (about 840 MOSFETs with the vco's fingers merged, and the MASH 1-1 and divider control in Icarus through d_cosim) runs at about 0.6 s of CPU a nanosecond with KLU, so the full run through settling, the 2 ns step and 8 us more would take about an hour and a half a corner. The loop bench therefore uses the two-run form at tt, ss_hot and ff_cold:

1. The bench runs the logic's own band search (`build/rtl/calibration_run.vvp`) and measures only the tuning points that it asks for, the VMID count of each band it visits and the chosen band's VLO and VHI, on vco-bench records of the transistor vco, bias and clock buffer. The pump code comes from those clk_mon counts (VCO/8 over 128 reference cycles, with the counter's floor) through the logic's own trim (`build/rtl/trim_run.vvp`).
2. Reference cycles on the whole transistor deck, started in lock. A pump-off start with the logic held in reset and no reference finds the VCO's frequency and the divider's phase. The transistor run then takes over from every node of the start 2 ns after its last divider edge, with vctrl and C1 corrected to the target, and the logic counted as released 1 ns before the second-last edge. After reset the divider runs three divisions of the reset word 16 (the word it held, and the first word that the divider control loads, since its integer register also resets to 16), so the record begins at the fourth edge after the release with the first commanded division (review findings R39 and R45), and the reference is placed where the MASH's known phase puts it in lock. A reference pulse after the second-last start edge clears the phase detector. After two cycles the reference steps 2 ns late, followed by 16 more cycles. Every division from the release must follow the commanded sequence, and in the first ten after the step every division's count of VCO edges must equal the ratio the logic set two divisions earlier, at least two ratios must occur, every cycle's filter charge must have the sign of its phase error, and the slope of charge against phase error must lie within 25% of the current that the bench measures on the pump at the trim's code and corner, the mean of up and down (slope_ratio, row loop_pump_slope, review finding R34). The bench keeps the state at the step (band, code, vctrl, phase, the MASH's place) for the model's comparison.
3. The settling run: transistor bias, phase detector, pump and filter around the phase-domain oscillator (`model/oscillator.va`, built with OpenVAF), whose divider edge is a threshold on the integrated phase that the logic's ratio moves. It settles 1.5 us, takes the 2 ns step and runs 8 us more. locked needs the divider's mean frequency within 0.01% of the reference over the last 1 us, the mean phase error within 150 ps, and less than 20 ps of movement from the 1 us before, with the MASH's known phase removed.
4. The model's comparison (model_agreement, review findings R6, R27 and R40): the ring's gain comes from a 10 mV step run less a run without the step on the transistor vco at the state's band and vctrl, so the ring's slow creep does not enter it, and the same pair gives the regulator and ring two fitted poles. The fit counts the step run's edges from 10 ns before the step and needs 30 of them, so the record runs 80 ns at 15.8 and is stretched below about 560 MHz to hold 30 edges at 10% under the target (104 ns at N.frac 7.96, review finding R50). The behavioural front with the pump bench's currents and the pfd bench's delays, the kit's filter, that response and the phase-domain oscillator held to that gain start from the transistor state at the step, with the divider control in Icarus advanced to the same MASH state, and take the same step. The RMS difference of the two phase trajectories over the 16 cycles, with the MASH's known phase removed, over the RMS of the transistor trajectory is step_err_pct. Models with half and twice the pump current are scored the same way, to show that the record tells a wrong bandwidth apart. The bench prints the step gain against the tuning fit's slope and the model's largest edge error over the record.

| Loop bench (extracted vco, other blocks schematic; steps 3 and 4 on the model) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, pump code (counts at VLO / VHI) | 1, 15 (181 / 344) | 0, 19 (147 / 273) | 5, 15 (180 / 340) |
| preset vctrl | 1.062 V | 1.117 V | 1.121 V |
| divisions from reset off the commanded sequence; count errors of 15, sign errors of those judged | 0; 0, 0 of 9 | 0; 0, 0 of 9 | 0; 0, 0 of 9 |
| pump slope / current measured at the code; slope_ratio | 7.32 / 7.51 uA; 0.975 | 7.25 / 7.59 uA; 0.955 | 9.29 / 9.44 uA; 0.985 |
| ring gain from the step / from the tuning fit / from the cycles' edges | 1766 / 1766 / 1687 MHz/V | 1407 / 1440 / 1414 MHz/V | 1641 / 1649 / 1476 MHz/V |
| regulator and ring poles from the step | 33.0, 99.8 MHz | 25.2, 96.1 MHz | 38.1, 205.2 MHz |
| settling run: frequency error, phase error, moved | 0.00015%, 30.8 ps, 5.0 ps | 0.00021%, 40.6 ps, 4.1 ps | 0.00002%, 16.9 ps, 6.1 ps |
| locked | 1 | 1 | 1 |
| step_err_pct (model_agreement, at most 20%) | 4.7 | 5.4 | 3.1 |
| half and twice the pump current, scored the same way | 42.2, 39.9 | 39.7, 39.0 | 41.2, 39.8 |
| model's largest edge error over the 16 cycles | 81 ps | 92 ps | 55 ps |
| CPU: tuning, start, transistor cycles, settling run, whole bench | 22, 45, 180, 150, 422 s | 24, 46, 152, 142, 387 s | 22, 59, 225, 166, 496 s |

`make lock` runs the loop bench at tt (about 10 minutes of one core) and shows its steps as they finish. It exits 0 and prints `make lock: LOCKED at tt (locked = 1)` when the bench printed locked = 1, and exits 1 with NOT LOCKED when the loop did not lock or the bench failed. signoff's own verdict is not the exit status, because `signoff sim` judges every row of the bench, model_agreement and loop_pump_slope too, and the job is the lock. `make loop-start CORNER=tt` runs the start alone at N.frac 15.8 and 7.96, with six cycles of the pump on (outside CI; run once at tt on commit 05340d8, 332 s of CPU: no division off the commanded sequence at either N.frac, and a largest phase error over the six cycles, with the MASH's phase removed, of 70 ps at 15.8 and 166 ps at 7.96; a further run at 11.3 gave no division off and 168 ps). A run at tt on commit 07d0d36, after the ring-step record was stretched, gave the same figures (band 1 at 15.8 and band 9 at 7.96, code 15 at both). `make loop-slope CORNER=ff_cold` runs the transistor cycles with the deck's pump code a third below the trim's and passes when slope_ratio falls outside 0.75 to 1.25 (outside CI; run once at ff_cold on commit cb65a61 through `signoff sim`, 317 s of CPU: code 10 against the trim's 15, a slope of 6.090 uA against 9.436 uA measured at code 15, slope_ratio 0.645, so the row catches a code left a third low). `make loop-full CORNER=tt` runs the whole transistor loop to the end (hours; not run here), and `make loop-time` times its first 100 ns.

### Spread scan

The spread scan (`benches/spread_scan.py`) finds the spread words and register histories whose 32-cycle windows lie furthest from the ideal triangle, cheaply enough to run inside the model bench. The ratios come bit-exact from the RTL. A Verilator driver (`benches/spread_sequence.sv` and `benches/spread_sequence.cpp`, built by `make rtl`) holds triangle_profile and divider_control as furrow_logic wires them behind the register crossing, eight cases to one model, and writes the ratio of every division with the edges of each top and of each change of spread. Each word's band and pump code are the ones that the logic's own search and trim pick from the corner's counts, for all words in one Icarus run (`benches/calibration_batch.sv`).

The loop is closed once a reference period (`SampledLoop` in `model/linear.py`). At each edge the pump puts Icp·e/f_vco on vctrl, where e is the divider's phase less the oscillator's in VCO cycles, and the filter, the regulator's fitted response and the ring run exactly between edges. We build the transfer function from the disturbance (the cumulative ratio less the word times the edge) to e once a word and run every history of that word through it. A window's error is the oscillator's cycles over 32 edges against the integral of the ideal triangle over the same span, with N.frac flat before the top where spread turns on, as the model bench judges it. Note that the sampled loop's step response leads `Loop.step` by about one period, because the pump's charge lands at the edge, where the continuous model takes it half a period late and spread over the period.

The words run from 8.0 to 16, 0.0025 apart where the sweep from W down to 0.995 W comes within 0.05 of a whole number and 0.01 apart elsewhere, 1181 in all. Each history starts from reset with the profile loaded at the word.

| History | Registers | Judged |
|---|---|---|
| spread_on_start | spread on from the load | from the load to 1300 cycles and four periods later |
| spread_on_after_off | spread off from the load, then on from the 1st, 2nd, 3rd or 4th top | from the write, one edge before that top, to four periods after it |
| spread_on_after_sweep | on for 1 or 2 periods, off for 1 or 2, then on again | from the last write to four periods after the top where spread restarts |

The loop is taken as locked at the word at the load, and each history is filtered from 800 cycles before its judged span, where spread is off. A unit test checks that this agrees within 1e-6% with filtering each history from the load. The scan runs as a command bench with the linear bench's cells (`benches/spread_scan.toml`, run by `signoff sim benches/spread_scan.toml scan --corner tt -j 1 --out build/signoff/scan`), measures the blocks as the linear bench does and saves them in `figures.json`. Given such a file (`spread_scan.py FIGURES.json`) it measures nothing and lets the logic choose again, which is how a change of the trim is scanned. `spread_scan.model_bench_scan(corner, figures)` runs the scan on the figures that the model bench has measured and returns the worst row of each history.

The scan with the trim at K = 100, from the model on the blocks measured at each corner with the vco extracted (`signoff sim` of the scan as a command bench, commit c388868 at tt and 2fce332 at ss_hot and ff_cold):

| Scan | tt | ss_hot | ff_cold |
|---|---|---|---|
| spread_on_start: worst word, window | 8.0, 0.0362% | 8.0, 0.0372% | 8.0425, 0.0361% |
| spread_on_after_off: worst word (top), window | 9.045 (3rd), 0.0366% | 8.0 (1st), 0.0372% | 8.075 (4th), 0.0364% |
| spread_on_after_sweep: worst word (periods on, off), window | 8.0 (2, 2), 0.0391% | 8.0 (2, 2), 0.0382% | 8.0 (2, 2), 0.0396% |
| crossover over the words | 0.486 to 0.544 MHz | 0.487 to 0.545 MHz | 0.492 to 0.547 MHz |
| bandwidth over the words | 0.689 to 0.780 MHz | 0.703 to 0.802 MHz | 0.698 to 0.779 MHz |
| CPU: sequences, judging | 8.0, 4.8 s | 8.0, 5.0 s | 5.4, 3.7 s |

The worst windows lie at a top where spread turns on or the triangle turns back at a word whose fraction is zero (8.0, 9.0), or near the bottom of the sweep at words just above a whole number. The same scan at ff_cold with the earlier trim (K = 154, floor 10, on the blocks of the same run) read 0.0484% for 8.0 with spread on after spread off, at the first top, against 0.0518% from the model bench in that history, and 0.0508% at 9.01 after a sweep. Its crossover was 0.753 to 0.807 MHz and its bandwidth 1.101 to 1.193 MHz.

Inside the model bench the scan costs 23.1 s of CPU at ff_cold (commit 55223d5, `scan_model` in `benches/spread_scan.toml`, which measures the blocks as the model bench does): 5.5 s for the logic's choices and the filter's `.ac`, 10.2 s for the sequences and 6.5 s for judging. There the bands that the model bench never brackets (6 to 8 and 10 to 14 at ff_cold) carry VLO and VHI scaled from their neighbours, and the worst windows read 0.0362%, 0.0366% and 0.0397% for the three histories, within 0.0002% of the scan on fully measured bands.

### Logic flow

The flow bench (`benches/flow_bench.py`) runs the stock OpenROAD-flow-scripts in `$FLOW_HOME` on `flow/config.mk` from synthesis to the final report, on one thread up to the clock tree and on four from global routing on, in its own run folder (`build/flow` for `make flow`). Yosys reads the Makefile's LOGIC_RTL list through read_slang and maps each module on its own, because on the flat design ABC turned the MASH's and the counters' adders into ripple chains that missed the slow corner (doc/failures.md). The constraints are `flow/furrow_logic.sdc`: clk_ref at 50 MHz, clk_div at 100 MHz and clk_mon at 200 MHz, a 5% derate early and late on cells and nets, a bound with no hold check on every crossing and on rst_n, and delays on every port, each with its reason. The flow times and repairs at ss_100C_1v60 and ff_n40C_1v95 together (CORNERS = slow fast) with 0.1 ns of setup and hold margin. The bench then reads the routed database again in OpenROAD (`flow/report.tcl`) with the committed SDC and the parasitics that the flow extracted from the routed layout, runs the logic bench (all 60 cases, in its port-only mode) and the reset test on the routed netlist (`6_final.v`) with the kit's cell Verilog in Icarus at zero delay, and takes power at tt from two 10 us records of that netlist's switching in lock: at N.frac = 16 with spread on (clk_ref and clk_div at 50 MHz, clk_mon at 100 MHz) and at 7.96 without spread (clk_mon at 49.75 MHz). OpenSTA takes the activity of a clock pin from its clock's period, not from the VCD, so the bench measures each clock's mean period in the record and `flow/report.tcl` defines the clocks again at those periods before it reads the VCD. The bench fails if OpenSTA still warns that a period differs (STA-1452).

Every block that has nothing to do in lock runs from one of the kit's integrated clock gates (`sky130_fd_sc_hd__dlclkp_1`, instantiated in `rtl/`): the registers between writes, the sequencer's counts and its control while it tracks, the trim, both frequency counters outside their windows, the monitor between runs and the clk_ref side of the register crossing between loads. Each gate is opened from outside the block it clocks, and the synchronisers stay on the free clocks. The RTL runs in Icarus get the gate's function from `benches/clock_gate_cell.v`, and `make rtl-synth` takes it as a blackbox from the kit's Liberty. In lock the 10 gates hold 445 of the 769 flops still. The clock tree has a clkbuf_16 at each root and clkbuf_4 leaves, with no dummy loads.

The port-only mode (`PORTS_ONLY`) leaves out the checks that read the logic's inner registers: the calibration counts and the trim rule (band and code are still checked), the registers after a refused write, the divider's mean phase against its words, and the exact top, bottom and spacing of the profile's words. The triangle is checked instead from the ratio's 400-division mean at its top and bottom, and spread at 8.0 from ratios of 7.

The table compares the CI run of 88f60eb, before the gating, with three runs of the flow bench (`python3 -u benches/flow_bench.py`) on this machine with the gated logic. Run A is the RTL of eac87ce with a tree of clkbuf_2 and clkbuf_4 under a clkbuf_4 root (never committed), run B is commit ab3b0b2 with clkbuf_4 and clkbuf_8 under clkbuf_16 roots and clkbuf_8 leaves, and run C is the committed flow: the RTL of 7236d34, clkbuf_4 leaves under clkbuf_16 roots and no dfstp_1. The power of 88f60eb was read at the SDC's periods, and the design review's 4.06 mW is the same netlist at the record's periods.

| Figure | 88f60eb | run A | run B | run C |
|---|---|---|---|---|
| setup slack, ss_100C_1v60 / ff_n40C_1v95 (ns) | 0.208 / 1.971 | -0.737 / 1.650 | -0.083 / 1.868 | 0.056 / 1.946 |
| hold slack, ss_100C_1v60 / ff_n40C_1v95 (ns) | 0.325 / 0.114 | 0.239 / 0.092 | 0.247 / 0.098 | 0.269 / 0.083 |
| DRC violations after detailed routing, antenna nets | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| logic cells (without taps and fill) | 6186 | 5695 | 5677 | 5710 |
| cell area, core area, die area (um2) | 59379, 180743, 185459 | 53700, 169471, 173831 | 55203, 169471, 173831 | 55366, 169282, 173764 |
| power at 16 with spread: total (sequential, clock, combinational) (uW) | 5621, or 4060 (1870, 2030, 160) at the record's periods | 1363 (737, 452, 175) | 1689 (737, 777, 175) | 1964 (830, 961, 173) |
| power at 7.96 without spread (uW) | | 1156 (655, 386, 116) | 1404 (655, 633, 116) | 1679 (746, 816, 117) |
| logic bench on the routed netlist: cases, failures | 46, 0 | 48, 0 | 48, 0 | 48, 0 |
| reset test on the routed netlist: unknown outputs | 0 | 0 | 0 | 0 |
| CPU: flow, netlist simulations, report, whole bench (s) | 702, 137, 9, 848 | 1979 for the flow | 2156, 470, 29, 2655 | 1527, 221, 19, 1767 |

The worst setup path in every run is control/x[1] to port x[1], whose output delay leaves 3 ns of the clk_div period for the clock tree, the set flop's clock to Q (1.16 ns at ss_100C_1v60) and the output buffer. In run B the tree took 1.60 ns of it, 0.40 ns of which was the split buffer that CTS places between a clock's gates and its registers. The clk_div side of the register crossing therefore runs from the free clock in run C, and the set flops are no smaller than dfstp_2. Run C meets setup and hold at both corners, but its clock tree takes 0.96 mW and the logic 1.96 mW, over the project's 1.5 mW (logic_power, in `signoff/pending`). Run A shows that the gated logic itself fits in 1.5 mW with a tree of small buffers, so what is left is a clk_div tree that is both small and fast enough for the x and p ports (doc/failures.md).

The CPU figures of runs A to C do not compare with the CI run. The machine was shared, and the unchanged logic bench took 288 s of CPU on it where the CI run read 56 s.

The bench takes about eight times its 200 s line (1582 s of CPU in the clean-clone run of 1466935), and its wall time is over a third of the 30-minute time-out (`signoff/pending`). On one thread the flow's wall time was about its CPU, and in two clean-clone runs of 2017d9f on a busier machine the bench ran out of its time-out. Pin access and detailed routing, most of the flow's CPU, now run on four threads and give every stage's database the same hash as one thread does, so the layout and every figure are unchanged. `make flow` on bca677c took 14.7 minutes of wall time for 1570 s of CPU on an idle machine. Pin access runs three times, for about 85 s each time. Global routing needs it, detailed routing runs it again because the antenna repair's diodes would have no stored access points, and the repair's second routing runs it once more. The attempts are in doc/failures.md. `make logic-plot` draws metal 1 to 5 of the last `make flow` run into `doc/plots/logic_layout.png`.

### CPU time

Each run is one ngspice (or Icarus) process on one core. Decks print `cpu_s` for their whole ngspice run, and command benches print the CPU of each child run and `cpu_s` for all of them. `.ci/run` prints the machine's cores, the CPU of every process under `make test` and a table of every bench's runs by configuration and fault (`benches/cpu_table.py`, from the `cpu_s` lines in the run folders).

The clean-clone CI run of 8261552 (8 cores, empty HOME, exit 0, SIGNOFF OPEN for `signoff/furrow.toml` with only logic_power failing and pending, SIGNOFF PASS for `signoff/vco.toml`) took 3009 s of wall time and 17566 s of CPU, over the 10,000 s line. The benches whose decks did not change read 2.2 to 2.6 times their CPU of the run of 88f60eb on the same 8 cores (divider 1195 against 452 s, vco 1855 s with samples of 121 to 166 s, reg 629 s), so this machine ran slower than in that run. The benches that changed moved by about the same factor or less: the model bench (scan and the new plan) 1048, 970 and 1011 s against 466, 453 and 488 s, the loop bench 1211, 1184 and 1391 s, the linear bench 183, 101 and 216 s, the noise bench 217, 235 and 222 s, the flow bench 1435 s against 848 s, and the logic bench 166 s against 56 s. Every bench over its line stands in `signoff/pending`, and no run on an idle machine or on two cores was made of this commit. The table below is that of the run of 88f60eb.


| Bench | before: tt, ss_hot, ff_cold (CI run of 497cff8, 8 cores) | now: tt, ss_hot, ff_cold (CI run of 88f60eb, 8 cores) | budget a corner | runs in CI now |
|---|---|---|---|---|
| loop | 920, 848, 1120 | 448, 419, 547 | 600 | 3 |
| model | 899, 856, 984 | 466, 453, 488 | 600 | 3 |
| linear | 625, 515, 799 | 64, 44, 89 | 200 | 3 (the resistor fault no longer reruns it) |
| noise | 538, 484, 688 | 90, 95, 99 | 200 | 3 |
| peaking | | 33, 34, 38 | 150 (a fault's bench) | 3, and 3 for the resistor fault (34, 35, 41) |
| divider | 346, 321, 366 | 141, 146, 165 | 200 | 3 |
| power | 509 | 129 | 200 | 1 |
| reg | 231, 231, 274; samples 2345 in all | 79, 75, 92; samples 1.2 to 1.3 s each | 150 (a fault's bench); sample 60 | 13, and 3 in signoff/vco.toml (66, 74, 96) and 3 for the Rz fault there (72, 72, 86) |
| vco | 210, 187, 245; samples 2086 in all | 60, 53, 70; samples 53.3 to 55.6 s each (12-cycle records) | 200; sample 60 | 13 |
| pfd | 77, 88, 79; samples 810 in all | 36, 35, 36; samples 35.0 to 38.2 s each | 200; sample 60 | 13 |
| clkbuf | 151, 124, 220 | 17, 16, 20 | 200 | 3 |
| logic (Icarus, no corner) | 32 | 56 | 200 | 1, and 1 for the search fault (27) |
| flow (no corner) | | 848 (flow 702, routed netlist in Icarus 137); the gated logic's run C on a shared machine read 1767 (flow 1527, netlist 221), which does not compare | 200 | 1 |
| prescaler, cosim_check, lpf, cp, bias | 16 or less | 19 or less | 200 | 3 each, and 22 more for bias and 10 for cp |

| Whole CI | before (497cff8) | now |
|---|---|---|
| CPU of all runs | about 22,000 s (sum of the table above) | 7571 s on 8 cores (88f60eb, with the flow), 6516 s (2dcbfac, before it), 6704 s on two cores (093fc2e) |
| wall time on 8 cores | 4560 s (76 minutes) | 1520 s (25.3 minutes, 88f60eb), 1153 s (2dcbfac, before the flow) |
| wall time on two cores (`taskset -c 0,1`, clean clone, empty HOME) | not run (over three hours by its CPU) | 4593 s (76.6 minutes, ab7b3b0, with the flow; 8545 s of CPU, SIGNOFF PASS for both configurations), 3701 s (093fc2e, before it) |

In the two-core run of 093fc2e every bench's CPU lay within 8% of the 8-core figures of its own commit. Every bench in the run of 88f60eb is inside its line except the flow bench (`signoff/pending`). A later clean-clone run of 9a7dc9d, with the same figures, read every bench's CPU 10 to 15% higher (8101 s of all runs, 1586 s of wall time), which put the loop bench at ff_cold at 626 s and one vco sample at 60.5 s, over their lines, so both stand in `signoff/pending` again. The flow bench runs about 14 minutes on one core, so it sets much of the 8-core wall time.

Where the time went at tt, before (read from the logs of the run of 497cff8, and from runs of 89f759f on this machine) and now (the run of 2dcbfac):

| Bench at tt | before | now |
|---|---|---|
| loop | tuning 194 (169 on 89f759f), start 97, transistor cycles 472, settling about 160 | tuning 22, start 45, transistor cycles 180, settling 150, pump, phase detector, ring step and model runs 23 |
| model | band measurement 605 (457 on 89f759f), regulator fits 50, two runs 385 and 370 | bands 40, regulator 18, pump, phase detector and bias 14, two runs 202 and 187 |
| linear | per-band regulator steps 261, the 16 bands at three points and the rest about 360 | bands 48, one regulator step and its base 8, the rest 2 (63 in all, with Python) |
| noise | phase detector trip sweep 156, ring kicks 228, the rest about 150 | bands 13, ring kicks 42, phase detector 17, regulator 10, ring `.noise` 3, the rest 3 |
| power | tuning, start and 10 cycles, 509 | tuning 22, start 33, power run of 2 cycles 58 |

The gains came from these changes, each checked against the figures before it (doc/failures.md):
- the vco's extracted netlist with its parallel fingers merged, which every bench that holds the vco simulates;
- `.options klu` in the transistor decks (not in decks that run `.noise`, which KLU breaks), and cases switched with `alter` instead of `reset`, which reloads the kit's models each time;
- tuning points on the vco bench's records, only where the logic's search and trim read them;
- records that hold only what the figures read, and in the model's ring a divider whose registers load within one time step;
- mismatch samples that run the cases whose nominal margin at tt lies within a quarter of the least one (for reg_pm_mismatch the stopped ring and the DC-point cases at VLO; for band_overlap_mismatch every case qualifies, so its samples run whole, and for cp_static_offset_samples every code does, but a sample stops after the two 1 ns leads, which is all that the offset reads), each printing the nominal margins by case;
- the Rz fault judged only in `signoff/vco.toml`, and the loop-resistor fault on the short peaking bench.

The linear, noise and model rows stay in three benches, each measuring its own blocks, because the locked rows read their figures as `linear.*`, `noise.*` and `model.*`, and signoff names a figure by the bench that prints it.


## Getting started

On a fresh machine with the tools below on the path, this runs the main job, the lock of the whole loop at the typical corner:

```
apt-get install -y make && python3 -m pip install -r requirements.txt && make lock
```

and this passes the tests, which are the measurement code's unit tests, the synthesis check of the whole logic, the logic's Icarus benches and `signoff run` whole on each configuration in `signoff/`:

```
apt-get install -y make && python3 -m pip install -r requirements.txt && make test
```

CI runs `.ci/run`, which installs the same packages, runs `make test`, and prints the CPU of its runs and `signoff/pending`.

While working, run one bench at one corner, for example `make vco CORNER=ss_hot`. Each run leaves its deck and log under `build/signoff/furrow.sim.BENCH/`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command: it runs every bench at the corners and judges each figure against the specification's limits in `signoff/furrow.limits.toml`, and checks the drawn vco in `signoff/vco.toml` against `signoff/vco.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| ngspice 45 with d_cosim and OSDI | circuit simulation, with the logic in Icarus |
| Icarus Verilog 13, Yosys with read_slang | logic benches and synthesis check |
| Verilator 5.046 | the spread scan's sequences of the profile and divider control (`benches/spread_sequence.cpp`) |
| OpenROAD 26Q2 and OpenROAD-flow-scripts in `$FLOW_HOME` | the logic's flow (`flow/`) from synthesis to routing, and its timing, antenna check and power (`flow/report.tcl`) |
| Magic 8.3, Netgen, KLayout | draw the vco from `layout/vco.tcl` with the kit's device generators; signoff runs DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction with them, and `make gds` merges the extraction's fingers (`layout/merge_fingers.py`); `layout/layout_png.py` draws the layout plots |
| OpenVAF | compiles the phase-domain oscillator (`model/oscillator.va`) and the model's banded ring (`model/ring_model.va`) for ngspice |
| SKY130A in `$PDK_ROOT` | device models and `sky130_fd_sc_hd` cells |
| Python 3 with numpy, scipy, matplotlib, pytest | measurement, fitting, plots and tests (`requirements.txt`) |

## Pending

`signoff/pending` lists every row of the specification that is not met yet, and every cell, bench, logic part, model part, layout and fault that is not built yet, each with its reason. CI prints it at the end of every run.
