* type-II loop filter with preset to vmid

* row of 30 x 30 um MIM units (the largest the kit draws), 1.82 pF each
* c1 is the metal3 bottom plate, so every unit has it on vss
.subckt lpf_mim_row top bottom
xc0 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xc5 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xc6 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xc7 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xc8 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xc9 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xc10 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xc11 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
.ends

.subckt lpf vdd vss vctrl vmid preset

* zero resistor
xr vctrl c1_top vss sky130_fd_pr__res_high_po_1p41 l=24.81 $ 6 kOhm, same unit as R_ref in the bias

* C1, 11 rows of 12 units, 240 pF: fz about 110 kHz at tt, 150 kHz at ff_cold
* A smaller C1 lifts the peaking over 2 dB at ff_cold, where R and C are both low.
xc1_row0 c1_top vss lpf_mim_row $ 21.8 pF
xc1_row1 c1_top vss lpf_mim_row $ 21.8 pF
xc1_row2 c1_top vss lpf_mim_row $ 21.8 pF
xc1_row3 c1_top vss lpf_mim_row $ 21.8 pF
xc1_row4 c1_top vss lpf_mim_row $ 21.8 pF
xc1_row5 c1_top vss lpf_mim_row $ 21.8 pF
xc1_row6 c1_top vss lpf_mim_row $ 21.8 pF
xc1_row7 c1_top vss lpf_mim_row $ 21.8 pF
xc1_row8 c1_top vss lpf_mim_row $ 21.8 pF
xc1_row9 c1_top vss lpf_mim_row $ 21.8 pF
xc1_row10 c1_top vss lpf_mim_row $ 21.8 pF

* C2
xc2_0 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 $ 1.5 pF, four make 6 pF
xc2_1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 $ 1.5 pF, four make 6 pF
xc2_2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 $ 1.5 pF, four make 6 pF
xc2_3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 $ 1.5 pF, four make 6 pF

* preset complement
xinvn preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.15 pF of gate load, timing not critical
xinvp preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for mobility

* preset gate on C1
xtn1 c1_top preset vmid vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ LVT: vmid leaves only 0.7 V of gate drive at ss_hot
xtp1 c1_top preset_b vmid vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ LVT at its minimum length, twice xtn1 for mobility

* preset gate on vctrl
xtn2 vctrl preset vmid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ only C2 and the loads, a fifth of xtn1
xtp2 vctrl preset_b vmid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xtn2

* wire loads
cw1 vctrl vss 20f
cw2 c1_top vss 50f
cw3 preset_b vss 5f
.ends
