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

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 20f7ae3 with an empty HOME (`signoff run signoff/furrow.toml`, whole, 50 minutes on 8 cores; verdict SIGNOFF OPEN, every failed item on the pending list). Everything is simulated on the schematic netlists with wire loads estimated from the vco's floorplan, and the loop, model and noise rows come from models whose figures are measured on those schematics; nothing is extracted yet. Corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 125 C, high R and C) and ff_cold (1.89 V, -40 C, low R and C). Mismatch rows ran 10 fixed-seed samples at tt.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| range_low (vco.cover_low_mhz) | at most 398 MHz | 201.5 | 133.3 | 325.6 | vco bench, schematic |
| range_high (vco.cover_high_mhz) | at least 800 MHz | 1374 | 971.0 | 1945 | vco bench, schematic |
| band_overlap (vco.overlap_min_pct) | at least 10% | 80.0 | 78.5 | 81.6 | vco bench, schematic |
| band_overlap_mismatch | at least 10% | least 79.6 over 10 samples | | | vco bench, schematic |
| reg_pm (reg.pm_min_deg) | at least 60 deg | 75.4 | 79.3 | 73.2 | reg bench, Middlebrook, schematic; worst case the stopped ring at every corner |
| reg_pm_mismatch | at least 60 deg | least 74.9 over 10 samples | | | reg bench, schematic |
| reg_psr, stretch (reg.psr_1mhz_db) | at least 20 dB | 32.6 | 30.1 | 35.0 | reg bench, schematic |
| power (power.total_mw) | at most 25 mW | 7.84 | | | power bench, whole IP on the schematic in lock near 800 MHz, logic not included |
| lock_typical (loop.locked) | 1 | 1 | | | loop bench, two-run form (below) |
| lock_corners (loop.locked) | 1 | 1 | 1 | 1 | loop bench, two-run form (below) |
| logic_bench (logic.failures) | 0 | 0 | | | logic bench, RTL around a behavioural loop, no corner |
| logic_cases (logic.cases) | at least 8 | 33 | | | the same run |
| logic_reset (logic.reset_unknowns) | 0 | 0 | | | reset test in Icarus, RTL |
| model_agreement (loop.step_err_pct) | at most 20% | 0.4 | 1.6 | 0.4 | loop bench, model against transistors over 16 cycles after the step |
| loop_bw_low, loop_bw_high, loop_peaking, jitter, cold_start, spread_profile, monitor_accuracy, monitor_spread_flag | | below | | | linear, noise and model benches |
| flow_setup_slack, flow_hold_slack, flow_violations | | pending | | | the logic's flow script is not built yet (`signoff/pending`) |

The project's own rows, from the same run:

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| loop_pump_slope (loop.slope_ratio) | 0.75 to 1.25 | 0.935 | 0.796 | 1.150 |
| bias_start (bias.start_us, from a 1 us ramp from 0 V) | at most 2.0 us | 1.26 | 1.32 | 1.18 |
| bias_start_crossings (both ends of temperature and supply) | at most 2.0 us | 1.06 to 1.61 over the 12 crossings | | |
| pump_reference_tracking (bias.icp_r_mv_per_v) | 16.3 to 17.0 mV/V | 16.60 | 16.63 | 16.57 |
| lpf_preset (lpf.preset_us) | at most 2.0 us | 1.12 | 1.55 | 0.79 |
| pfd_reset_pulse (pfd.reset_ns) | 0.4 to 1.2 ns | 0.71 | 0.99 | 0.52 |
| pfd_dead_zone, pfd_dead_zone_gain_high (pump charge for a 20 ps lead over its ideal, codes 10, 16, 20) | 0.75 to 1.25 | 1.01 to 1.10 | 0.90 to 1.12 | 1.00 to 1.17 |
| cp_static_offset (pfd.pump_offset_abs_ps, worst of codes 10, 16, 20) | at most 50 ps | 15.1 | 35.0 | 9.6 |
| cp_static_offset_samples | at most 150 ps | worst 66.1 over 10 samples | | |
| cp_mismatch (cp.mismatch_max_pct, codes 10, 16, 20, 45, 0.80 to 1.30 V) | at most 5% | 0.18 | 0.24 | 0.19 |
| cp_mismatch_samples | at most 5% | worst 2.11 over 10 samples | | |
| reg_ugf (reg.ugf_min_mhz, DC-point, running and stopped loads) | at least 20 MHz | 30.7 | 22.2 | 37.8 |
| reg_window_low, reg_window_high (vreg within 10 mV of vctrl, band 0's running load) | 0.80 to 1.30 V inside | 0.60 to 1.45 | 0.60 to 1.45 | 0.60 to 1.45 |
| clkbuf duty (ring driving the buffer near 400 and 800 MHz) | 45 to 55% | 51.1 to 52.4 | 52.0 to 53.9 | 50.3 to 51.1 |
| clkbuf_edge (clkbuf.edge_ps, 10-90% into 1 pF) | at most 200 ps | 159 | 180 | 133 |
| divider_counts (miscounts over 60 divisions and the 6 to 17 sweep at 960 MHz) | 0 | 0 | 0 | 0 |
| cosim_mean_ratio (N.frac = 15.8) | 15.79 to 15.80 | 15.796 | 15.796 | 15.796 |

The planted faults were all caught in the same run: Rz shorted (`tests/faults/rz_shorted.patch`) fails reg_pm, the inverted band-search comparison (`tests/faults/band_search_inverted.patch`) fails logic_bench, and the loop resistor at half its length (`tests/faults/loop_resistor_half.patch`) fails loop_peaking.

### Linear loop, noise budget and behavioural model

These rows come from the same CI run. The blocks are simulated on the schematic at each corner, and each bench measures what it needs itself. The linear loop (`model/linear.py`) takes R, C1 and C2 from an `.ac` fit of the lpf cell, the pump's current at the code in use, each band's gain, the regulator's fitted step response and its input capacitance on vctrl, and the band and code that the logic's own search and trim (in Icarus) pick from the corner's counts, for N = 7.96 to 16 in steps of 0.25. The jitter is an estimate from simulated sensitivities and device noise (`.noise` at the operating points and 40 charge kicks over one ring cycle), because ngspice has no periodic noise analysis and its devices are silent in a transient. The model bench (`model/behavioural.py`) runs the whole logic (`rtl/`) in Icarus through d_cosim around the phase detector and pump as XSPICE flops and B-source currents with the measured figures, the lpf cell, the regulator's fitted response and the phase-domain ring of `model/ring_model.va`, in two runs a corner.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| loop_bw_low (linear.bw_min_mhz) | at least 0.6 MHz | 1.127 | 1.178 | 1.087 | linear bench, model from schematic blocks |
| loop_bw_high (linear.bw_max_mhz) | at most 1.6 MHz | 1.217 | 1.285 | 1.175 | linear bench |
| loop_peaking (linear.peaking_max_db) | at most 2 dB | 0.97 | 0.77 | 1.23 | linear bench |
| jitter (noise.jitter_ps) | at most 40 ps rms (stretch 30) | 22.83 | 22.38 | 22.59 | noise bench, estimate |
| cold_start (model.lock_us, worst of N = 16, 7.96, 15.8 and 8.0) | at most 30 us | 26.09 | 26.13 | 25.97 | model bench |
| spread_profile (model.profile_err_pct, worst of 15.8 and 8.0) | at most 0.05% | 0.0387 | 0.0371 | 0.0391 | model bench |
| monitor_accuracy (model.monitor_err_pct, 8 periods, spread on at 15.8 and off at 8.0) | at most 0.02% | 0.0007 | 0.0032 | 0.0008 | model bench |
| monitor_spread_flag (model.monitor_flags) | 1 | 1 | 1 | 1 | model bench |

| Jitter by source (ps rms, 10 kHz to 25 MHz at 790 MHz) | tt | ss_hot | ff_cold |
|---|---|---|---|
| MASH 1-1 quantisation (the RTL's own sequence at N = 15.8) | 17.83 | 15.42 | 20.08 |
| regulator OTA | 12.85 | 14.50 | 9.30 |
| loop filter R | 5.18 | 6.05 | 3.72 |
| ring (impulse sensitivity and device noise, flicker included) | 2.27 | 2.77 | 1.74 |
| pump | 1.83 | 2.36 | 1.29 |
| MASH residue folded by 5% pump mismatch | 1.45 | 1.43 | 1.49 |
| bias | 0.70 | 0.92 | 0.34 |
| phase detector | 0.11 | 0.16 | 0.08 |

The MASH and the OTA are over their lines in the plan's budget (13 and 6.5 ps), because the 1.15 to 1.22 MHz bandwidth passes more of the modulator's noise than the 0.8 MHz planned and because of the OTA's input pair and force-select gates. A quieter OTA was built and taken back (doc/failures.md), so the total stays inside the row and its stretch. The free-running ring is -107.1 dBc/Hz at 1 MHz at tt.

| Model bench runs, CPU of each (at most 300 s, review finding R28) | tt | ss_hot | ff_cold |
|---|---|---|---|
| run1: cold starts from reset at N = 16, 7.96 and 15.8, then spread on at 15.8 and a window of 8 periods with bounds for spread on | 277 s | 258 s | 287 s |
| run2: a cold start at 8.0, a window of 8 periods with spread off and bounds for spread on, then a window of 2 periods with spread on and bounds for spread off | 236 s | 235 s | 268 s |

N = 7.96 and 16 are the bracket's edges of review finding R2 (398 MHz at ff_cold, 800 MHz at ss_hot), and every target runs at every corner. The lock times hardly move between corners, because the sequencer's steps are counted in reference cycles. The profile at 8.0 is the worse one, since a VCO cycle of the modulator's phase error is a larger share of the reference period there. It is judged from one period after spread turns on to the end of the window. When spread is turned on at a whole N.frac (8.0), the modulator's first accumulator sits at 0 and wraps to nearly 1 at the first step down, so the divider's phase steps by one VCO cycle once, and the first period reads about 0.41% (0.414% at tt, 0.409% at ss_hot and 0.426% at ff_cold). The bench prints that figure beside the row's, and the datasheet lists it as a known limit.

With the loop resistor built at half its length (tests/faults/loop_resistor_half.patch) the peaking rises to 2.46 dB at tt and 3.04 dB at ff_cold, over the 2 dB of loop_peaking, and to 1.98 dB at ss_hot. The crossings of process, temperature, supply and passives were run once outside CI and are recorded in doc/crossings.md: every block meets its rows at every crossing, after the pump's cascode bias was mended for the dead zone at ss, -40 C, 1.71 V.

### How the lock is judged

The whole transistor deck (about 800 MOSFETs, with the MASH 1-1 and divider control in Icarus through d_cosim) runs at about 2 s of CPU a nanosecond, so the full run through settling, the 2 ns step and 8 us more would take about five hours a corner. The loop bench therefore uses the two-run form at tt, ss_hot and ff_cold:

1. The bench measures the 16 bands at VMID and the chosen band at VLO and VHI on the transistor vco, bias and clock buffer, picks the band nearest 790 MHz, and takes the pump code from clk_mon counts (VCO/8 over 128 reference cycles, with the counter's floor) through the logic's own trim, run in Icarus (`build/rtl/trim_run.vvp`).
2. Reference cycles on the whole transistor deck, started in lock. A 50 ns pump-off start finds the VCO's frequency and the divider's phase, the reference starts on the divider's edge, and after two cycles the reference steps 2 ns late, followed by 16 more cycles. In the first ten after the step, every division's count of VCO edges must equal the ratio the logic set two divisions earlier, at least two ratios must occur, every cycle's filter charge must have the sign of its phase error, and the slope of charge against phase error must lie within 25% of the code's current (slope_ratio, row loop_pump_slope). The bench also fits the ring's gain from all 16 cycles' edges against vctrl and keeps the state at the step (band, code, vctrl, phase, the MASH's place) for the model's comparison.
3. The settling run: transistor bias, phase detector, pump and filter around the phase-domain oscillator (`model/oscillator.va`, built with OpenVAF), whose divider edge is a threshold on the integrated phase that the logic's ratio moves. It settles 1.5 us, takes the 2 ns step and runs 8 us more. locked needs the divider's mean frequency within 0.01% of the reference over the last 1 us, the mean phase error within 150 ps, and less than 20 ps of movement from the 1 us before, with the MASH's known phase removed.
4. The model's comparison (model_agreement, review findings R6 and R27): the behavioural front with the pump bench's currents and the pfd bench's delays, the kit's filter, the regulator's fitted response and the phase-domain oscillator held to the ring gain of step 2 start from the transistor state at the step, with the divider control in Icarus advanced to the same MASH state, and take the same step. The RMS difference of the two phase trajectories over the 16 cycles, with the MASH's known phase removed, over the RMS of the transistor trajectory is step_err_pct. Models with half and twice the pump current are scored the same way, to show that the record tells a wrong bandwidth apart.

| Loop bench (schematic; steps 3 and 4 on the model) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, pump code (counts at VLO / VHI) | 2, 15 (179 / 341) | 0, 17 (169 / 311) | 7, 16 (169 / 321) |
| preset vctrl | 1.069 V | 1.049 V | 1.150 V |
| transistor cycles: count errors of 16, sign errors of 10 | 0, 0 | 0, 0 | 0, 0 |
| slope_ratio | 0.935 | 0.796 | 1.150 |
| ring gain from the cycles' edges / from the tuning fit | 1751 / 1756 MHz/V | 1552 / 1619 MHz/V | 1514 / 1575 MHz/V |
| settling run: frequency error, phase error, moved | 0.00003%, 31.6 ps, 4.7 ps | 0.00001%, 35.5 ps, 4.0 ps | 0.00029%, 19.1 ps, 5.6 ps |
| locked | 1 | 1 | 1 |
| step_err_pct (model_agreement, at most 20%) | 0.4 | 1.6 | 0.4 |
| half and twice the pump current, scored the same way | 34.4, 41.9 | 32.0, 41.3 | 36.9, 42.4 |
| CPU: transistor cycles, settling run, whole bench | 648, 261, 1095 s | 567, 236, 983 s | 853, 239, 1307 s |

`make lock` runs the loop bench at tt (about 15 minutes of one core) and shows its steps as they finish. It exits 0 and prints `make lock: LOCKED at tt (locked = 1)` when the bench printed locked = 1, and exits 1 with NOT LOCKED when the loop did not lock or the bench failed. signoff's own verdict is not the exit status, because `signoff sim` judges every row of the bench, model_agreement and loop_pump_slope too, and the job is the lock. `make loop-full CORNER=tt` runs the whole transistor loop to the end (about five hours; not run here), and `make loop-time` times its first 100 ns.

### CPU time

Each run is one ngspice (or Icarus) process on one core. Decks print `cpu_s` for their whole ngspice run, and command benches for all their child runs. From the clean-clone CI run of 20f7ae3, in seconds, with all 8 cores busy for most of it:

| Bench | tt | ss_hot | ff_cold | Samples at tt | Runs in CI |
|---|---|---|---|---|---|
| loop | 1095 | 983 | 1307 | | 3 |
| model | 697 | 659 | 776 | | 3 |
| noise | 367 | 284 | 449 | | 3 |
| linear | 282 | 223 | 318 | | 3, and 3 more for the resistor fault |
| divider | 612 | 570 | 661 | | 3 |
| power | 490 | | | | 1 |
| reg | 208 | 206 | 258 | 2267 in all | 13, and 3 more for the Rz fault |
| vco | 131 | 107 | 142 | 1281 in all | 13 |
| pfd | 101 | 113 | 124 | 1220 in all | 13 |
| clkbuf | 150 | 127 | 238 | | 3 |
| logic (Icarus, no corner) | 39 | | | | 1, and 1 more for the search fault |
| prescaler, cosim_check, lpf, cp, bias | 16 or less | | | | 3 each, and 22 more for bias and 10 for cp |

The whole run took 2986 s (50 minutes) on 8 cores: 2439 s for the rows and 456 s for the three faults. That is over the 30 minutes that CI aims at, and the loop bench runs over 15 minutes of CPU a corner with every core busy (566 to 682 s on a lightly loaded machine), because its 16 transistor cycles and its 8 us settling run both slow down under load. Both stand in `signoff/pending` until the loop bench gets a shorter form.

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
