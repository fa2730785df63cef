* beta-multiplier bias, V/R pump reference and divider ladder
.subckt bias vdd vss ib_cp ib_reg vlo vmid vhi

* core mirror
xm3 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT, as the standard pfet's threshold leaves no headroom at 1.71 V cold; small gate area keeps start-up fast
xm4 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm3
xm1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit device, 10 uA
xm2 pg ng ns vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ K = 4 against xm1
xrs ns vss vss sky130_fd_pr__res_high_po_1p41 l=33.1 $ 7.9 kOhm, trimmed for 10 uA at tt

* start-up
xmsu su vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, 1 to 2 uA
xmsd su ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copies xm1, so it sinks 10 uA against the pull-up
xmsi pg su ng vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick from pg into ng, off once su falls

* regulator tail reference
xm5 ib_reg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with xm4

* divider ladder
xl1 vdd vhi vss sky130_fd_pr__res_high_po_5p73 l=15.65 $ 0.32 of 3 kOhm
xl2 vhi vmid vss sky130_fd_pr__res_high_po_5p73 l=2.95 $ 0.08 of 3 kOhm
xl3 vmid vlo vss sky130_fd_pr__res_high_po_5p73 l=2.95 $ 0.08 of 3 kOhm
xl4 vlo vss vss sky130_fd_pr__res_high_po_5p73 l=26.23 $ 0.52 of 3 kOhm; vmid Thevenin 0.72 kOhm

* V/R amplifier
xm6 tail ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 of xm1; 4 uA slews the Miller cap during the supply ramp
xm7 da x tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide pair keeps its source 0.2 V above vss at ss, -40 C
xm8 og vlo tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xm7
xm9 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong-inversion load, small gm against the pair's
xm10 og da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xm9
xcc og cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF Miller cap splits the og and x poles
xrz cz x vss sky130_fd_pr__res_high_po_0p35 l=40 $ 41 kOhm, above 1/gm of xm11, puts the Miller zero in the left half-plane

* V/R reference and pump output
xm11 x og vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 12 uA into R_ref; long for matching to xm12
xm12 ib_cp og vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5/12 of xm11, 5 uA at 1.8 V
xr1 x r1 vss sky130_fd_pr__res_high_po_1p41 l=24.81 $ R_ref: 13 units equal to the loop filter's 6 kOhm
xr2 r1 r2 vss sky130_fd_pr__res_high_po_1p41 l=24.81 $ unit
xr3 r2 r3 vss sky130_fd_pr__res_high_po_1p41 l=24.81 $ unit
xr4 r3 r4 vss sky130_fd_pr__res_high_po_1p41 l=24.81 $ unit
xr5 r4 r5 vss sky130_fd_pr__res_high_po_1p41 l=24.81 $ unit
xr6 r5 r6 vss sky130_fd_pr__res_high_po_1p41 l=24.81 $ unit
xr7 r6 r7 vss sky130_fd_pr__res_high_po_1p41 l=24.81 $ unit
xr8 r7 r8 vss sky130_fd_pr__res_high_po_1p41 l=24.81 $ unit
xr9 r8 r9 vss sky130_fd_pr__res_high_po_1p41 l=24.81 $ unit
xr10 r9 r10 vss sky130_fd_pr__res_high_po_1p41 l=24.81 $ unit
xr11 r10 r11 vss sky130_fd_pr__res_high_po_1p41 l=24.81 $ unit
xr12 r11 r12 vss sky130_fd_pr__res_high_po_1p41 l=24.81 $ unit
xr13 r12 vss vss sky130_fd_pr__res_high_po_1p41 l=24.81 $ unit

* wire loads
cw1 pg vss 5f
cw2 ng vss 5f
cw3 og vss 5f
cw4 x vss 5f
cw5 vmid vss 20f
.ends
