* Clock buffer: ring tap to full-swing clock
.subckt clkbuf vdd vss vreg in clk_out ck_div ck_mon

* level shift by AC coupling into a self-biased inverter
* The tap swings from 0 to vreg only. The resistor biases the receiver at its
* own trip point, so it switches at the middle of the coupled swing for any
* vreg, with no static current at the tap's high level. vreg is not used.
xcc in b sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, 4x the receiver node; the tap sees about 20 fF
xrf c b vss sky130_fd_pr__res_xhigh_po_0p35 l=60 $ about 350 kohm, with the receiver's gain a corner near 40 MHz
xr1 c b vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ 4.3x the NMOS, centres the duty cycle at 800 MHz
xr2 c b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ receiver, sharp edges into a light load

* clk_out driver, inverted from the tap
xd1 h c vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ light load on the receiver
xd2 h c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on the receiver
xd3 d h vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ taper of 2.7, also drives both branches
xd4 d h vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper of 2.7
xd5 e d vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ taper of 2.5
xd6 e d vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ taper of 2.5
xd7 clk_out e vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=0.15 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ 1 pF in about 150 ps
xd8 clk_out e vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1 pF in about 150 ps

* divider and monitor branches
xf1 f d vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ divider clock, about 30 fF
xf2 f d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ divider clock
xf3 ck_div f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ divider clock
xf4 ck_div f vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ divider clock
xg1 g d vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ prescaler clock, about 10 fF
xg2 g d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ prescaler clock
xg3 ck_mon g vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ prescaler clock
xg4 ck_mon g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ prescaler clock

* wire and plate estimates
cb b vss 5f
cd d vss 5f
ce e vss 5f
cf ck_div vss 5f
cg ck_mon vss 5f
.ends clkbuf
