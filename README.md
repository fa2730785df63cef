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

RESULTS_TABLE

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
