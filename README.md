# Furrow-Spread

Furrow-Spread is a spread-spectrum clock generator IP for SKY130. It is a fractional-N charge-pump PLL that multiplies a 50 MHz reference by N.frac = 7.96 to 16, giving 400 to 800 MHz, and can sweep its output down by 0.5% in a 31.25 kHz triangle. The oscillator is a five-stage inverter ring whose supply comes from a linear regulator, and the loop tunes the ring by moving that supply. A 4-bit bank of MIM capacitors on the ring's nodes sets sixteen bands.

```
 ref_in ─► PFD ─► CP ─► LPF ─ vctrl ─► REG (OTA + pass device, Cc, Rz) ─ vreg ─► RING + BAND BANK ─► CLKBUF ─► clk_out
            ▲      ▲ icp[5:0]          ▲ force                              ▲ band[3:0]             ├─► DIVIDER (4 × 2/3) ─► clk_div
            │      │                   │                                    │                       └─► PRESCALER ÷8 ─► clk_mon
            └──────┴───────────────────┴──── logic: registers, calibration, lock, profile, MASH 1-1, monitor ◄─┘
 BIAS (beta multiplier, V/R pump reference, VLO/VMID/VHI ladder) feeds CP, REG and the LPF preset.
```

The circuits are hand-written SPICE subcircuits in `cells/`, one block a file. The logic is SystemVerilog in `rtl/` (top `furrow_logic`: registers, cold-start calibration with band search and pump trim, lock detector, spread profile, MASH 1-1 and divider control, frequency monitor) and enters the transistor decks through Icarus (ngspice's d_cosim) and `sky130_fd_sc_hd__buf_2` cells. The benches are plain ngspice decks in `benches/`, and the Python that measures, fits and runs the loop is in `model/`. The design's own notes are in `doc/`: the datasheet, the design review table (`doc/design_review.rst`) and the design failures met so far (`doc/failures.md`). The vco block is drawn by one Magic script, `layout/vco.tcl` (`make gds` writes `build/gds/vco.gds`), and every bench that holds the vco simulates the netlist that signoff extracts from it.

## Blocks

| Block | Source | Simulated as | Bench |
|---|---|---|---|
| bias | `cells/bias.spice` | schematic | bias |
| pfd | `cells/pfd.spice` | schematic | pfd |
| cp | `cells/cp.spice` | schematic | cp |
| lpf | `cells/lpf.spice` | schematic | lpf |
| vco (regulator, Cc, Rz, decap, force select, stopped-ring sink, ring and band bank) | `cells/vco.spice`, drawn by `layout/vco.tcl` | extracted from `build/gds/vco.gds` (capacitance only) in every bench that holds it | vco, reg, and the loop, power, model, linear and noise benches |
| clkbuf | `cells/clkbuf.spice` | schematic | clkbuf |
| div23, divider | `cells/div23.spice`, `cells/divider.spice` | schematic | divider |
| prescaler | `cells/prescaler.spice` | schematic | prescaler |
| logic | `rtl/` | RTL in Icarus | logic, and through d_cosim in the loop and model benches |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 497cff8 with an empty HOME (`signoff run` whole on `signoff/furrow.toml` and on `signoff/vco.toml`, 4560 s on 8 cores; verdicts SIGNOFF OPEN for furrow, every failed item on the pending list, and SIGNOFF PASS for vco). The vco is simulated as the netlist extracted from its layout (capacitance only) in every bench that holds it: vco, reg, loop, power, model, linear and noise. The other blocks are schematics with junction areas. The loop, model and noise rows come from models whose figures are measured on those netlists at each corner. Corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 125 C, high R and C) and ff_cold (1.89 V, -40 C, low R and C). Mismatch rows ran 10 fixed-seed samples at tt.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| range_low (vco.cover_low_mhz) | at most 398 MHz | 188.8 | 124.2 | 305.5 | vco bench, extracted vco |
| range_high (vco.cover_high_mhz) | at least 800 MHz | 1211 | 853.8 | 1723 | vco bench, extracted vco |
| band_overlap (vco.overlap_min_pct) | at least 10% | 82.3 | 80.9 | 83.4 | vco bench, extracted vco |
| band_overlap_mismatch | at least 10% | least 82.1 over 10 samples | | | vco bench, extracted vco |
| reg_pm (reg.pm_min_deg) | at least 60 deg | 75.4 | 79.4 | 73.1 | reg bench, Middlebrook, extracted vco alone with the bias block's currents; worst case the stopped ring at every corner |
| reg_pm_extracted (signoff/vco.toml) | at least 60 deg | 75.4 | 79.4 | 73.1 | the same bench in the vco's own configuration, on extracted netlists only |
| reg_pm_mismatch | at least 60 deg | least 74.5 over 10 samples | | | reg bench, extracted vco |
| reg_psr, stretch (reg.psr_1mhz_db) | at least 20 dB | 31.9 | 29.2 | 34.2 | reg bench, extracted vco |
| power (power.total_mw) | at most 25 mW | 7.80 | | | power bench, whole IP in lock near 800 MHz (extracted vco, other blocks schematic), logic not included |
| lock_typical (loop.locked) | 1 | 1 | | | loop bench, two-run form (below) |
| lock_corners (loop.locked) | 1 | 1 | 1 | 1 | loop bench, two-run form (below) |
| logic_bench (logic.failures) | 0 | 0 | | | logic bench, RTL around a behavioural loop, no corner |
| logic_cases (logic.cases) | at least 8 | 33 | | | the same run |
| logic_reset (logic.reset_unknowns) | 0 | 0 | | | reset test in Icarus, RTL |
| model_agreement (loop.step_err_pct) | at most 20% | 3.7 | 7.5 | 2.6 | loop bench, model against transistors (extracted vco) over 16 cycles after the step |
| loop_bw_low, loop_bw_high, loop_peaking, jitter, cold_start, spread_profile, monitor_accuracy, monitor_spread_flag | | below | | | linear, noise and model benches |
| flow_setup_slack, flow_hold_slack, flow_violations | | pending | | | the logic's flow script is not built yet (`signoff/pending`) |

The project's own rows, from the same run:

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| loop_pump_slope (loop.slope_ratio) | 0.75 to 1.25 | 0.925 | 0.790 | 1.165 |
| bias_start (bias.start_us, from a 1 us ramp from 0 V) | at most 2.0 us | 1.26 | 1.32 | 1.18 |
| bias_start_crossings (both ends of temperature and supply) | at most 2.0 us | 1.06 to 1.61 over the 12 crossings | | |
| pump_reference_tracking (bias.icp_r_mv_per_v) | 16.3 to 17.0 mV/V | 16.61 | 16.61 | 16.58 |
| lpf_preset (lpf.preset_us) | at most 2.0 us | 1.12 | 1.55 | 0.79 |
| pfd_reset_pulse (pfd.reset_ns) | 0.4 to 1.2 ns | 0.71 | 0.99 | 0.52 |
| pfd_dead_zone, pfd_dead_zone_gain_high (pump charge for a 20 ps lead over its ideal, codes 10, 16, 20) | 0.75 to 1.25 | 1.01 to 1.10 | 0.90 to 1.12 | 1.00 to 1.17 |
| cp_static_offset (pfd.pump_offset_abs_ps, worst of codes 10, 16, 20) | at most 50 ps | 15.1 | 35.0 | 9.6 |
| cp_static_offset_samples | at most 150 ps | worst 66.1 over 10 samples | | |
| cp_mismatch (cp.mismatch_max_pct, codes 10, 16, 20, 45, 0.80 to 1.30 V) | at most 5% | 0.18 | 0.24 | 0.19 |
| cp_mismatch_samples | at most 5% | worst 2.11 over 10 samples | | |
| reg_ugf (reg.ugf_min_mhz, DC-point, running and stopped loads, extracted vco) | at least 20 MHz | 29.3 | 20.5 | 35.7 |
| reg_window_low, reg_window_high (vreg within 10 mV of vctrl, band 0's running load, extracted vco) | 0.80 to 1.30 V inside | 0.60 to 1.45 | 0.60 to 1.45 | 0.60 to 1.45 |
| clkbuf duty (extracted ring driving the buffer near 400 and 800 MHz) | 45 to 55% | 51.2 to 52.5 | 51.9 to 53.8 | 50.4 to 51.1 |
| clkbuf_edge (clkbuf.edge_ps, 10-90% into 1 pF) | at most 200 ps | 156 | 179 | 131 |
| divider_counts (miscounts over 60 divisions and the 6 to 17 sweep at 960 MHz) | 0 | 0 | 0 | 0 |
| cosim_mean_ratio (N.frac = 15.8) | 15.79 to 15.80 | 15.796 | 15.796 | 15.796 |

The drawn vco in `signoff/vco.toml`, from the same run: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of the extracted layout against `cells/vco.spice`, an area of 18119 um2 (vco.area_um2) and 1308 fF of extracted wiring capacitance (vco.wiring_fF, which counts the MIMs' own plate edges too; the datasheet splits it by net). reg_pm_extracted is met at every corner.

The planted faults were all caught in the same run. In `signoff/furrow.toml`: Rz shorted (`tests/faults/rz_shorted.patch`, which shorts Rz in `layout/vco.tcl` and `cells/vco.spice` together and remakes the GDS with `make gds`) brings reg_pm on the extracted vco down to 45.3 to 49.5 degrees, the inverted band-search comparison (`tests/faults/band_search_inverted.patch`) fails logic_bench, and the loop resistor at half its length (`tests/faults/loop_resistor_half.patch`) fails loop_peaking. In `signoff/vco.toml`: the same Rz patch fails reg_pm_extracted (45.3 to 49.5 degrees), and a via2 left out of the layout script (`tests/faults/layout_contact_missing.patch`) fails the vco's LVS.

### Linear loop, noise budget and behavioural model

These rows come from the same CI run. The blocks are simulated at each corner (the vco extracted, the others schematic), and each bench measures what it needs itself. The linear loop (`model/linear.py`) takes R, C1 and C2 from an `.ac` fit of the lpf cell, the pump's current at the code in use, each band's gain, the regulator's fitted step response and its input capacitance on vctrl, and the band and code that the logic's own search and trim (in Icarus) pick from the corner's counts, for N = 7.96 to 16 in steps of 0.25. The jitter is an estimate from simulated sensitivities and device noise (`.noise` at the operating points and 40 charge kicks over one ring cycle), because ngspice has no periodic noise analysis and its devices are silent in a transient. The model bench (`model/behavioural.py`) runs the whole logic (`rtl/`) in Icarus through d_cosim around the phase detector and pump as XSPICE flops and B-source currents with the measured figures, the lpf cell, the regulator's fitted response and the phase-domain ring of `model/ring_model.va`, in two runs a corner.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| loop_bw_low (linear.bw_min_mhz) | at least 0.6 MHz | 1.134 | 1.183 | 1.091 | linear bench, model from the blocks (vco extracted) |
| loop_bw_high (linear.bw_max_mhz) | at most 1.6 MHz | 1.230 | 1.299 | 1.183 | linear bench |
| loop_peaking (linear.peaking_max_db) | at most 2 dB | 0.97 | 0.77 | 1.23 | linear bench |
| jitter (noise.jitter_ps) | at most 40 ps rms (stretch 30) | 22.81 | 21.21 | 22.53 | noise bench, estimate (vco extracted) |
| cold_start (model.lock_us, worst of N = 16, 7.96, 15.8 and 8.0) | at most 30 us | 26.13 | 26.09 | 25.99 | model bench |
| spread_profile (model.profile_err_pct, worst of 15.8 and 8.0) | at most 0.05% | 0.0363 | 0.0383 | 0.0415 | model bench |
| monitor_accuracy (model.monitor_err_pct, 8 periods, spread on at 15.8 and off at 8.0) | at most 0.02% | 0.0007 | 0.0007 | 0.0007 | model bench |
| monitor_spread_flag (model.monitor_flags) | 1 | 1 | 1 | 1 | model bench |

| Jitter by source (ps rms, 10 kHz to 25 MHz at 790 MHz) | tt | ss_hot | ff_cold |
|---|---|---|---|
| MASH 1-1 quantisation (the RTL's own sequence at N = 15.8) | 17.83 | 15.30 | 19.69 |
| regulator OTA | 12.80 | 13.15 | 9.86 |
| loop filter R | 5.19 | 5.38 | 3.93 |
| ring (impulse sensitivity and device noise, flicker included) | 2.37 | 2.55 | 1.83 |
| pump | 1.83 | 2.17 | 1.34 |
| MASH residue folded by 5% pump mismatch | 1.46 | 1.41 | 1.48 |
| bias | 0.74 | 0.79 | 0.39 |
| phase detector | 0.11 | 0.16 | 0.08 |

The MASH and the OTA are over their lines in the plan's budget (13 and 6.5 ps), because the 1.18 to 1.23 MHz bandwidth passes more of the modulator's noise than the 0.8 MHz planned and because of the OTA's input pair and force-select gates. A quieter OTA was built and taken back (doc/failures.md), so the total stays inside the row and its stretch. The free-running extracted ring is -106.5 dBc/Hz at 1 MHz at tt (-107.1 on the schematic with estimated wires).

| Model bench runs, CPU of each (at most 300 s, review finding R28) | tt | ss_hot | ff_cold |
|---|---|---|---|
| run1: cold starts from reset at N = 16, 7.96 and 15.8, then spread on at 15.8 and a window of 8 periods with bounds for spread on | 214 s | 210 s | 212 s |
| run2: a cold start at 8.0, a window of 8 periods with spread off and bounds for spread on, then a window of 2 periods with spread on and bounds for spread off | 201 s | 197 s | 201 s |

N = 7.96 and 16 are the bracket's edges of review finding R2 (398 MHz at ff_cold, 800 MHz at ss_hot), and every target runs at every corner. The lock times hardly move between corners, because the sequencer's steps are counted in reference cycles. The profile at 8.0 is the worse one, since a VCO cycle of the modulator's phase error is a larger share of the reference period there. It is judged from one period after spread turns on to the end of the window. When spread is turned on at a whole N.frac (8.0), the modulator's first accumulator sits at 0 and wraps to nearly 1 at the first step down, so the divider's phase steps by one VCO cycle once, and the first period reads about 0.41% (0.416% at tt, 0.409% at ss_hot and 0.425% at ff_cold). The bench prints that figure beside the row's, and the datasheet lists it as a known limit.

With the loop resistor built at half its length (tests/faults/loop_resistor_half.patch) the peaking rises to 2.46 dB at tt and 3.05 dB at ff_cold, over the 2 dB of loop_peaking, and to 1.99 dB at ss_hot. The crossings of process, temperature, supply and passives were run once outside CI and are recorded in doc/crossings.md: every block meets its rows at every crossing, after the pump's cascode bias was mended for the dead zone at ss, -40 C, 1.71 V.

### How the lock is judged

The whole transistor deck (about 1000 MOSFETs, since the extracted vco gives each of its fingers a device of its own: 224 where the schematic has 60 devices with nf, with the MASH 1-1 and divider control in Icarus through d_cosim) runs at about 2 s of CPU a nanosecond, so the full run through settling, the 2 ns step and 8 us more would take about five hours a corner. The loop bench therefore uses the two-run form at tt, ss_hot and ff_cold:

1. The bench measures the 16 bands at VMID and the chosen band at VLO and VHI on the transistor vco, bias and clock buffer, picks the band nearest 790 MHz, and takes the pump code from clk_mon counts (VCO/8 over 128 reference cycles, with the counter's floor) through the logic's own trim, run in Icarus (`build/rtl/trim_run.vvp`).
2. Reference cycles on the whole transistor deck, started in lock. A 50 ns pump-off start finds the VCO's frequency and the divider's phase, the reference starts on the divider's edge, and after two cycles the reference steps 2 ns late, followed by 16 more cycles. In the first ten after the step, every division's count of VCO edges must equal the ratio the logic set two divisions earlier, at least two ratios must occur, every cycle's filter charge must have the sign of its phase error, and the slope of charge against phase error must lie within 25% of the code's current (slope_ratio, row loop_pump_slope). The bench also fits the ring's gain from all 16 cycles' edges against vctrl and keeps the state at the step (band, code, vctrl, phase, the MASH's place) for the model's comparison.
3. The settling run: transistor bias, phase detector, pump and filter around the phase-domain oscillator (`model/oscillator.va`, built with OpenVAF), whose divider edge is a threshold on the integrated phase that the logic's ratio moves. It settles 1.5 us, takes the 2 ns step and runs 8 us more. locked needs the divider's mean frequency within 0.01% of the reference over the last 1 us, the mean phase error within 150 ps, and less than 20 ps of movement from the 1 us before, with the MASH's known phase removed.
4. The model's comparison (model_agreement, review findings R6 and R27): the behavioural front with the pump bench's currents and the pfd bench's delays, the kit's filter, the regulator's fitted response and the phase-domain oscillator held to the ring gain of step 2 start from the transistor state at the step, with the divider control in Icarus advanced to the same MASH state, and take the same step. The RMS difference of the two phase trajectories over the 16 cycles, with the MASH's known phase removed, over the RMS of the transistor trajectory is step_err_pct. Models with half and twice the pump current are scored the same way, to show that the record tells a wrong bandwidth apart.

| Loop bench (extracted vco, other blocks schematic; steps 3 and 4 on the model) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, pump code (counts at VLO / VHI) | 1, 15 (181 / 344) | 0, 19 (147 / 273) | 5, 15 (180 / 340) |
| preset vctrl | 1.062 V | 1.118 V | 1.120 V |
| transistor cycles: count errors of 16, sign errors of 10 | 0, 0 | 0, 0 | 0, 0 |
| slope_ratio | 0.925 | 0.790 | 1.165 |
| ring gain from the cycles' edges / from the tuning fit | 1705 / 1769 MHz/V | 1402 / 1433 MHz/V | 1576 / 1651 MHz/V |
| settling run: frequency error, phase error, moved | 0.00005%, 30.7 ps, 4.0 ps | 0.00008%, 42.7 ps, 5.2 ps | 0.00014%, 17.2 ps, 6.6 ps |
| locked | 1 | 1 | 1 |
| step_err_pct (model_agreement, at most 20%) | 3.7 | 7.5 | 2.6 |
| half and twice the pump current, scored the same way | 38.6, 39.1 | 40.4, 36.5 | 37.6, 38.4 |
| CPU: transistor cycles with their start, settling run, whole bench | 569, 163, 920 s | 509, 157, 848 s | 708, 178, 1120 s |

`make lock` runs the loop bench at tt (about 15 minutes of one core) and shows its steps as they finish. It exits 0 and prints `make lock: LOCKED at tt (locked = 1)` when the bench printed locked = 1, and exits 1 with NOT LOCKED when the loop did not lock or the bench failed. signoff's own verdict is not the exit status, because `signoff sim` judges every row of the bench, model_agreement and loop_pump_slope too, and the job is the lock. `make loop-full CORNER=tt` runs the whole transistor loop to the end (about five hours; not run here), and `make loop-time` times its first 100 ns.

### CPU time

Each run is one ngspice (or Icarus) process on one core. Decks print `cpu_s` for their whole ngspice run, and command benches for all their child runs. From the clean-clone CI run of 497cff8, in seconds, with all 8 cores busy for most of it:

| Bench | tt | ss_hot | ff_cold | Samples at tt | Runs in CI |
|---|---|---|---|---|---|
| loop | 920 | 848 | 1120 | | 3 |
| model | 899 | 856 | 984 | | 3 |
| noise | 538 | 484 | 688 | | 3 |
| linear | 625 | 515 | 799 | | 3, and 3 more for the resistor fault |
| divider | 346 | 321 | 366 | | 3 |
| power | 509 | | | | 1 |
| reg | 231 | 231 | 274 | 2345 in all | 13, and 3 more in each configuration for the Rz fault |
| vco | 210 | 187 | 245 | 2086 in all | 13 |
| pfd | 77 | 88 | 79 | 810 in all | 13 |
| clkbuf | 151 | 124 | 220 | | 3 |
| logic (Icarus, no corner) | 32 | | | | 1, and 1 more for the search fault |
| prescaler, cosim_check, lpf, cp, bias | 16 or less | | | | 3 each, and 22 more for bias and 10 for cp |

The whole run took 4560 s (76 minutes) on 8 cores: 2655 s for the rows of `signoff/furrow.toml` and 1284 s for its three faults, then 277 s for the rows of `signoff/vco.toml` and 272 s for its two faults. That is over the 30 minutes that CI aims at. The extracted vco made the benches that hold it slower (about 1000 MOSFETs in the whole deck, and every band's tuning point on the extracted ring), and the faults now remake the GDS and rerun the reg bench in both configurations. The loop bench also runs over 15 minutes of CPU a corner at tt and ff_cold with every core busy, because its 16 transistor cycles and its 8 us settling run both slow down under load. Both stand in `signoff/pending` until the loop bench gets a shorter form.

## Getting started

On a fresh machine with the tools below on the path, this runs the main job, the lock of the whole loop at the typical corner:

```
apt-get install -y make && python3 -m pip install -r requirements.txt && make lock
```

and this passes the tests, which are the measurement code's unit tests, the synthesis check of the whole logic, the logic's Icarus benches and `signoff run` whole on each configuration in `signoff/`:

```
apt-get install -y make && python3 -m pip install -r requirements.txt && make test
```

CI runs `.ci/run`, which installs the same packages, runs `make test` and prints `signoff/pending`.

While working, run one bench at one corner, for example `make vco CORNER=ss_hot`. Each run leaves its deck and log under `build/signoff/furrow.sim.BENCH/`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command: it runs every bench at the corners and judges each figure against the specification's limits in `signoff/furrow.limits.toml`, and checks the drawn vco in `signoff/vco.toml` against `signoff/vco.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| ngspice 45 with d_cosim and OSDI | circuit simulation, with the logic in Icarus |
| Icarus Verilog 13, Yosys with read_slang | logic benches and synthesis check |
| Magic 8.3, Netgen, KLayout | draw the vco from `layout/vco.tcl` with the kit's device generators; signoff runs DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction with them; `layout/vco_png.py` draws the layout plot |
| OpenVAF | compiles the phase-domain oscillator (`model/oscillator.va`) and the model's banded ring (`model/ring_model.va`) for ngspice |
| SKY130A in `$PDK_ROOT` | device models and `sky130_fd_sc_hd` cells |
| Python 3 with numpy, scipy, matplotlib, pytest | measurement, fitting, plots and tests (`requirements.txt`) |

## Pending

`signoff/pending` lists every row of the specification that is not met yet, and every cell, bench, logic part, model part, layout and fault that is not built yet, each with its reason. CI prints it at the end of every run.
