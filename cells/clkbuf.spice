* Clock buffer: ring tap to full-swing clock
.subckt clkbuf vdd vss vreg in clk_out ck_div ck_mon

* tap buffer on the ring supply
xt1 a in vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT at its minimum length to run from 0.9 V, 5x the NMOS; about 7 fF on the tap
xt2 a in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ LVT minimum, light load on the ring tap

* AC coupling into a self-biased inverter
* The tap swings to vreg only. The resistor biases the receiver at its own trip
* point, so it switches at the middle of the coupled swing for any vreg.
xcc a b sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, 8x the receiver input
xrf c b vss sky130_fd_pr__res_xhigh_po_0p35 l=60 $ about 350 kohm, coupling corner far below 400 MHz
xr1 c b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ trip point near mid-supply
xr2 c b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ receiver

* clk_out driver, inverted from the tap
xd1 d c vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ taper of 2.5
xd2 d c vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ taper of 2.5
xd3 e d vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ taper of 3.2
xd4 e d vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ taper of 3.2
xd5 clk_out e vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=0.15 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ 1 pF in about 150 ps
xd6 clk_out e vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1 pF in about 150 ps

* divider and monitor branches
xf1 f d vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 25 fF of divider clock
xf2 f d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 25 fF of divider clock
xf3 ck_div f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 25 fF of divider clock
xf4 ck_div f vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 25 fF of divider clock
xg1 g d vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ prescaler clock, about 10 fF
xg2 g d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ prescaler clock, about 10 fF
xg3 ck_mon g vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ prescaler clock, about 10 fF
xg4 ck_mon g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ prescaler clock, about 10 fF

* wire and plate estimates
cb b vss 5f
cd d vss 5f
cf ck_div vss 5f
cg ck_mon vss 5f
.ends clkbuf
