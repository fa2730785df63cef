* Furrow-Spread analog top level: instances only
.subckt furrow vdd vss ref_in clk_out div_out mon_out
+ c0 c1 c2 c3 c4 c5 cp_en preset f0 f1 ring_en b0 b1 b2 b3 p0 p1 p2 p3 x0 x1

* logic inputs
xbc0 c0 vss vss vdd vdd c0_buf sky130_fd_sc_hd__buf_2
xbc1 c1 vss vss vdd vdd c1_buf sky130_fd_sc_hd__buf_2
xbc2 c2 vss vss vdd vdd c2_buf sky130_fd_sc_hd__buf_2
xbc3 c3 vss vss vdd vdd c3_buf sky130_fd_sc_hd__buf_2
xbc4 c4 vss vss vdd vdd c4_buf sky130_fd_sc_hd__buf_2
xbc5 c5 vss vss vdd vdd c5_buf sky130_fd_sc_hd__buf_2
xben cp_en vss vss vdd vdd cp_en_buf sky130_fd_sc_hd__buf_2
xbpr preset vss vss vdd vdd preset_buf sky130_fd_sc_hd__buf_2
xbf0 f0 vss vss vdd vdd f0_buf sky130_fd_sc_hd__buf_2
xbf1 f1 vss vss vdd vdd f1_buf sky130_fd_sc_hd__buf_2
xbre ring_en vss vss vdd vdd ring_en_buf sky130_fd_sc_hd__buf_2
xbb0 b0 vss vss vdd vdd b0_buf sky130_fd_sc_hd__buf_2
xbb1 b1 vss vss vdd vdd b1_buf sky130_fd_sc_hd__buf_2
xbb2 b2 vss vss vdd vdd b2_buf sky130_fd_sc_hd__buf_2
xbb3 b3 vss vss vdd vdd b3_buf sky130_fd_sc_hd__buf_2
xbp0 p0 vss vss vdd vdd p0_buf sky130_fd_sc_hd__buf_2
xbp1 p1 vss vss vdd vdd p1_buf sky130_fd_sc_hd__buf_2
xbp2 p2 vss vss vdd vdd p2_buf sky130_fd_sc_hd__buf_2
xbp3 p3 vss vss vdd vdd p3_buf sky130_fd_sc_hd__buf_2
xbx0 x0 vss vss vdd vdd x0_buf sky130_fd_sc_hd__buf_2
xbx1 x1 vss vss vdd vdd x1_buf sky130_fd_sc_hd__buf_2

* loop
xbias vdd vss ib_cp ib_reg vlo vmid vhi bias
xpfd vdd vss ref_in div up dn pfd
xcp vdd vss up dn cp_en_buf ib_cp c0_buf c1_buf c2_buf c3_buf c4_buf c5_buf vctrl cp
xlpf vdd vss vctrl vmid preset_buf lpf
xvco vdd vss vctrl vlo vmid vhi f0_buf f1_buf ring_en_buf b0_buf b1_buf b2_buf b3_buf ib_reg vreg vreg ring vco
xclk vdd vss vreg ring clk_out ck_div ck_mon clkbuf
xdiv vdd vss ck_div p0_buf p1_buf p2_buf p3_buf x0_buf x1_buf div divider
xpre vdd vss ck_mon mon_out prescaler

* logic outputs
xbdo div vss vss vdd vdd div_out sky130_fd_sc_hd__buf_2

* wire loads (estimates)
cw_div div vss 10f
cw_vctrl vctrl vss 20f
.ends
