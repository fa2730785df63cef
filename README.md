# Furrow-Spread

Furrow-Spread is a spread-spectrum clock generator IP for SKY130. It is a fractional-N charge-pump PLL that multiplies a 50 MHz reference by N.frac = 7.96 to 16, giving 400 to 800 MHz, and can sweep its output down by 0.5% in a 31.25 kHz triangle. The oscillator is a five-stage inverter ring whose supply comes from a linear regulator, and the loop tunes the ring by moving that supply. A 4-bit bank of MIM capacitors on the ring's nodes sets sixteen bands.

```
 ref_in ─► PFD ─► CP ─► LPF ─ vctrl ─► REG (OTA + pass device, Cc, Rz) ─ vreg ─► RING + BAND BANK ─► CLKBUF ─► clk_out
            ▲      ▲ icp[5:0]          ▲ force                              ▲ band[3:0]             ├─► DIVIDER (4 × 2/3) ─► clk_div
            │      │                   │                                    │                       └─► PRESCALER ÷8 ─► clk_mon
            └──────┴───────────────────┴──── logic: MASH 1-1 and divider control (clk_div) ◄─────────────────┘
 BIAS (beta multiplier, V/R pump reference, VLO/VMID/VHI ladder) feeds CP, REG and the LPF preset.
```

The circuits are hand-written SPICE subcircuits in `cells/`, one block a file. The logic is SystemVerilog in `rtl/` and enters the transistor decks through Icarus (ngspice's d_cosim) and `sky130_fd_sc_hd__buf_2` cells. The benches are plain ngspice decks in `benches/`, and the Python that measures, fits and runs the loop is in `model/`. The design's own notes are in `doc/`: the datasheet, the design review table (`doc/design_review.rst`) and the design failures met so far (`doc/failures.md`).

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit d8afb36 (`signoff run signoff/furrow.toml`, whole, 66 minutes on 8 cores), on the schematic netlists with estimated wire loads. That run's verdict was FAIL only because lock_corners was not yet in `signoff/pending`; it is listed now. The divider, clock buffer and prescaler rows were added after it, from `signoff sim` runs of their benches. Nothing is extracted yet. Corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 125 C, high R and C) and ff_cold (1.89 V, -40 C, low R and C). Mismatch rows ran 10 fixed-seed samples at tt.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| range_low (vco.cover_low_mhz) | at most 398 MHz | 194.1 | 127.0 | 319.1 | vco bench, transistors |
| range_high (vco.cover_high_mhz) | at least 800 MHz | 1449 | 1016 | 2078 | vco bench, transistors |
| band_overlap (vco.overlap_min_pct) | at least 10% | 77.3 | 76.0 | 79.0 | vco bench, transistors |
| band_overlap_mismatch | at least 10% | least 77.05 over 10 samples | | | vco bench, transistors |
| reg_pm (reg.pm_min_deg) | at least 60 deg | 75.7 | 79.8 | 73.6 | reg bench, Middlebrook, transistors |
| reg_pm_mismatch | at least 60 deg | least 74.6 over 10 samples | | | reg bench, transistors |
| reg_psr, stretch (reg.psr_1mhz_db) | at least 20 dB | 32.6 | 30.1 | 35.0 | reg bench, transistors |
| power (power.total_mw) | at most 25 mW | 7.31 | | | power bench, whole IP on transistors at 800 MHz, logic not included |
| lock_typical (loop.locked) | 1 | 1 | | | loop bench, two-run form (below) |
| lock_corners | 1 | 1 | not run | not run | loop bench, tt only in CI for now |
| loop_bw_low, loop_bw_high, loop_peaking, cold_start, spread_profile, monitor_accuracy, monitor_spread_flag, jitter, model_agreement, logic and flow rows | | pending | | | parts not built yet |

The project's own rows, from the same run:

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| bias_start (bias.start_us, from a 1 us ramp from 0 V) | at most 2.0 us | 1.26 | 1.34 | 1.18 |
| pump_reference_tracking (bias.icp_r_mv_per_v) | 16.3 to 17.0 mV/V | 16.63 | 16.54 | 16.57 |
| lpf_preset (lpf.preset_us) | at most 2.0 us | 0.52 | 0.72 | 0.37 |
| pfd_reset_pulse (pfd.reset_ns) | 0.4 to 1.2 ns | 0.71 | 0.99 | 0.52 |
| cp_static_offset (pfd.pump_offset_abs_ps, code 20) | at most 50 ps | 11.2 | 23.3 | 4.9 |
| cp_mismatch (cp.mismatch_max_pct) | at most 5% | 0.36 | 0.47 | 0.38 |
| reg_ugf (reg.ugf_min_mhz) | at least 20 MHz | 33.4 | 25.9 | 40.7 |
| reg_window_low, reg_window_high (vreg within 10 mV of vctrl) | 0.80 to 1.30 V inside | 0.60 to 1.45 | 0.60 to 1.45 | 0.60 to 1.45 |
| cosim_mean_ratio (cosim_check.mean_ratio, N.frac = 15.8) | 15.79 to 15.80 | 15.796 | 15.796 | 15.796 |

### How the lock is judged

The whole transistor deck (about 800 MOSFETs, with the MASH 1-1 and divider control in Icarus through d_cosim) runs at about 2 s of CPU a nanosecond at tt, so the full 5.5 us lock run would take about three hours a corner (timed over 30 ns and 310 ns, see `doc/failures.md`). The loop bench therefore uses the two-run form, at tt in CI for now:

1. The bench measures the 16 bands at VMID and the chosen band at VLO and VHI on the transistor vco, bias and clock buffer, picks the band nearest 790 MHz, sets the preset vctrl and the pump code by the trim rule.
2. Ten reference cycles on the whole transistor deck, started in lock (a first run with the pump off finds the VCO's frequency and the divider's phase, and the judged run puts the reference on that phase). Every division's count of VCO edges must equal the ratio that the logic set two divisions earlier, at least two ratios must occur, and the filter's charge over each cycle must have the sign of that cycle's phase error. At tt: 9 divisions checked with no miscount, ratios 15 and 17, and 10 cycles judged with no wrong sign (606 s of CPU for the judged run).
3. The settling run: transistor bias, phase detector, pump and filter, with the oscillator fitted to the tuning points just measured and the divider in the logic's Icarus model with its delay from step 2. It settles 1.5 us, takes a 2 ns reference step and runs 4 us more. locked needs the divider's mean frequency within 0.01% of the reference, the mean phase error within 150 ps and less than 20 ps of movement between the last two 1 us windows, with the MASH's known phase removed. At tt: frequency error 0.00004%, mean phase error 14.5 ps, moved 7.3 ps, so locked = 1. The plot `doc/plots/lock.png` shows this run.

`make loop-full CORNER=tt` runs the whole transistor loop through settle and step. It was not run to the end here. `make loop-time` times its first 100 ns.


## Getting started

On a fresh machine with the tools below on the path, this runs the main job, the lock of the whole loop at the typical corner:

```
apt-get install -y make && python3 -m pip install -r requirements.txt && make lock
```

and this passes the tests, which are the measurement code's unit tests, the logic's Icarus bench and `signoff run signoff/furrow.toml` whole:

```
apt-get install -y make && python3 -m pip install -r requirements.txt && make test
```

CI runs `.ci/run`, which installs the same packages, runs `make test` and prints `signoff/pending`.

While working, run one bench at one corner, for example `make vco CORNER=ss_hot`. Each run leaves its deck and log under `build/signoff/furrow.sim.BENCH/`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command: it runs every bench at the corners and judges each figure against the specification's limits in `signoff/furrow.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| ngspice 45 with d_cosim and OpenVAF | circuit simulation, with the logic in Icarus |
| Icarus Verilog 13, Yosys with read_slang | logic bench and synthesis check |
| SKY130A in `$PDK_ROOT` | device models and `sky130_fd_sc_hd` cells |
| Python 3 with numpy, scipy, matplotlib, pytest | measurement, fitting, plots and tests (`requirements.txt`) |

## Pending

`signoff/pending` lists every row of the specification that is not met yet, and every cell, bench, logic part, model part, layout and fault that is not built yet, each with its reason. CI prints it at the end of every run.
