# Design failures

Each entry gives what failed, the cause and the fix. Figures name their run.

## Two Icarus instances in one deck

A loop deck with the logic and a behavioural divider as two d_cosim instances stopped with "This VVP simulation has already run and can not be reused" and then a segmentation fault. ngspice's Icarus interface runs one simulation a process. The behavioural divider was moved into the same Verilog top as the divider control (model/loop_model_logic.v), and the transistor loop has the logic as its only d_cosim instance.

## Stand-in oscillator without a DC path

The first behavioural oscillator (two capacitors driven by behavioural currents) gave "singular matrix: check node xvco.ny" at the operating point. Each integrator node now has a 1 GOhm resistor to ground.
