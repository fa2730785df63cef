# Furrow-Spread datasheet

Furrow-Spread makes the core clock of a many-core accelerator on SKY130. A 50 MHz reference is multiplied by N.frac = 7.96 to 16 in a type-II, third-order charge-pump PLL, and a MASH 1-1 modulator dithers the divider between ratios 6 and 17. The oscillator is a five-stage inverter ring on a regulated supply (vreg). The loop filter's voltage (vctrl) drives a two-stage Miller amplifier whose PMOS pass device makes vreg, so the loop tunes the ring through its supply. A 4-bit bank of MIM capacitors on every ring node sets 16 overlapping bands, band 0 being the fastest.

## How the loop works

The phase detector is built from two `dfrtp_1` flops with a reset delay of about 0.7 ns, long enough that the pump turns fully on for any phase error. The pump is cascoded with its switches at the sources, and its current is a 6-bit code times 0.5 uA. The pump's reference current is a fraction of VDD forced across a `res_high_po` resistor matched to the loop filter's, so the product of pump current and filter resistance follows VDD and nothing else. The loop filter is R = 6 kOhm, C1 = 109 pF and C2 = 6 pF, which puts the zero near 240 kHz and the pole near 4.7 MHz.

The calibration points VLO, VMID and VHI are 0.52, 0.60 and 0.68 of VDD. The band search picks the band whose frequency at VMID is nearest the target, and the pump code is set from the frequency counts at VLO and VHI by icp = round(K N / (count_hi - count_lo)) with K = 1235, which holds the crossover near 0.8 MHz whatever the band's gain. A smaller C1 than a classic 72-degree design keeps the slow tail of a phase step short, at the cost of about 1.7 dB of peaking. In this release the band, the code and the preset are found by the loop bench from the transistor blocks at each corner. The sequencer and the band search in logic come later.

The regulator follows vctrl within a few millivolts from 0.6 to 1.45 V. Its compensation is Cc = 1.25 pF in series with Rz = 2.9 kOhm from vreg to the pass device's gate. While the ring is stopped a 0.5 mA sink holds the pass device's transconductance up, and a permanent 0.3 mA load does the same for the light load of the ring's DC point.

The divider is four TSPC 2/3 cells, dividing by M = 2^(2+x) + p. The logic registers p and x together on the divider's rising edge, and the divider takes the new word at its next rising edge for the division after that, so each ratio acts two divisions after the MASH produced it.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_in | in | 50 MHz reference, CMOS levels |
| clk_out | out | core clock, 1 pF load |
| div_out | out | divider output, clock of the MASH and divider control |
| mon_out | out | VCO / 8, clock of the frequency counter |
| c0 to c5 | in | pump code, 0.5 uA a step |
| cp_en | in | pump enable |
| preset | in | ties vctrl and C1 to VMID |
| f0, f1 | in | regulator input select: vctrl, VLO, VMID or VHI |
| ring_en | in | runs the ring; low stops it and switches on the 0.5 mA sink |
| b0 to b3 | in | band |
| p0 to p3, x0, x1 | in | divider word |
| vdd, vss | supply | 1.8 V |

Every digital input passes a `sky130_fd_sc_hd__buf_2` at the top level (`cells/furrow.spice`).

## Measured figures

The figures and the runs that made them are in the README's table of results. In short, on the schematic at tt, ss_hot and ff_cold: the 16 bands cover 127 to 2078 MHz with 76% least overlap, the regulator's least phase margin is 73.6 degrees, the loop locks at tt by the two-run lock test, and the whole IP takes 7.3 mW at 800 MHz (tt, logic not included).

## Plots

Tuning curves from the vco bench in the same CI run (schematic):

![Tuning curves](plots/tuning.png)

The settling run of the loop bench at tt in the same CI run:

![Lock transient](plots/lock.png)
