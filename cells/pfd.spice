* phase-frequency detector
.subckt pfd vdd vss ref div up dn

* reference input buffer
xrefap refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ p/n ratio puts the threshold near mid-supply
xrefan refb ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small load on the 50 ohm source
xrefbp refck refb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ restores a sharp edge for the flop clock
xrefbn refck refb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores a sharp edge for the flop clock

* divider input buffer, a copy of the reference buffer to match its delay
xdivap divb div vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ copy of the reference buffer
xdivan divb div vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of the reference buffer
xdivbp divck divb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ copy of the reference buffer
xdivbn divck divb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of the reference buffer

* flops
xffup refck vdd rstb vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1  $ kit flop, D tied high
xffdn divck vdd rstb vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1  $ kit flop, D tied high

* reset
* The reset pulse is the nand, two slow inverters and the flop's reset-to-Q. It must leave both
* pump branches fully on at the fast corner and stay under 1.2 ns at the slow one.
xreset qup qdn vss vss vdd vdd rsta sky130_fd_sc_hd__nand2_1  $ smallest nand, the inverters set the delay
xdelay1p rstd1 rsta vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ long channel sets the reset delay
xdelay1n rstd1 rsta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long channel sets the reset delay
xdelay2p rstb rstd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ long channel sets the reset delay
xdelay2n rstb rstd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long channel sets the reset delay

* output buffers
xupap upb qup vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ light load on the flop output
xupan upb qup vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ light load on the flop output
xupbp up upb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ drives the pump inputs
xupbn up upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the pump inputs
xdnap dnb qdn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ light load on the flop output
xdnan dnb qdn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ light load on the flop output
xdnbp dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ drives the pump inputs
xdnbn dn dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the pump inputs

* wire load estimates
cwrefck refck vss 2f
cwdivck divck vss 2f
cwqup qup vss 2f
cwqdn qdn vss 2f
cwrstb rstb vss 2f
cwup up vss 5f
cwdn dn vss 5f
.ends
