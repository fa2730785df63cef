* Settling loop: transistor bias, phase detector, pump and filter. The phase-domain
* oscillator and divider (model/oscillator.va) sit outside and drive div from vctrl.
.subckt furrow_settle vdd vss ref_in div vctrl c0 c1 c2 c3 c4 c5 cp_en preset

* logic inputs
xbc0 c0 vss vss vdd vdd c0_buf sky130_fd_sc_hd__buf_2
xbc1 c1 vss vss vdd vdd c1_buf sky130_fd_sc_hd__buf_2
xbc2 c2 vss vss vdd vdd c2_buf sky130_fd_sc_hd__buf_2
xbc3 c3 vss vss vdd vdd c3_buf sky130_fd_sc_hd__buf_2
xbc4 c4 vss vss vdd vdd c4_buf sky130_fd_sc_hd__buf_2
xbc5 c5 vss vss vdd vdd c5_buf sky130_fd_sc_hd__buf_2
xben cp_en vss vss vdd vdd cp_en_buf sky130_fd_sc_hd__buf_2
xbpr preset vss vss vdd vdd preset_buf sky130_fd_sc_hd__buf_2

* loop
xbias vdd vss ib_cp ib_reg vlo vmid vhi bias
xpfd vdd vss ref_in div up dn pfd
xcp vdd vss up dn cp_en_buf ib_cp c0_buf c1_buf c2_buf c3_buf c4_buf c5_buf vctrl cp
xlpf vdd vss vctrl vmid preset_buf lpf

* The regulator's input and the div output buffer load these nodes in the IP.
xregload vss vctrl vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74 $ as the regulator's input device xm2, which vctrl drives
xdivload div vss vss vdd vdd div_out sky130_fd_sc_hd__buf_2

* wire loads (estimates)
cw_div div vss 10f
cw_vctrl vctrl vss 20f
.ends
