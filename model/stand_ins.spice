* Behavioural stand-ins for closing the loop before the transistor cells; ports as the cells

* oscillator: amplitude-held quadrature integrators, f = fmid(band) (1 + gain (vctrl - 0.6 vdd))
.subckt vco_model vdd vss vctrl vlo vmid vhi f0 f1 en b0 b1 b2 b3 ib_reg vreg vfb out
+ fslow=440e6 ffast=1150e6 gain=1.5
bfollow vreg vss v = v(vctrl)
bcode code vss v = (v(b0)>0.9) + 2*(v(b1)>0.9) + 4*(v(b2)>0.9) + 8*(v(b3)>0.9)
bw w vss v = 6.2832e-9*(ffast - (ffast - fslow)*v(code)/15)*(1 + gain*(v(vctrl) - 1.08))
cx nx vss 1p
cy ny vss 1p
rx nx vss 1g
ry ny vss 1g
bx vss nx i = 1e-12*1e9*v(w)*(-v(ny) + 0.2*v(nx)*(1 - v(nx)*v(nx) - v(ny)*v(ny)))
by vss ny i = 1e-12*1e9*v(w)*(v(nx) + 0.2*v(ny)*(1 - v(nx)*v(nx) - v(ny)*v(ny)))
ikick vss nx pulse(0 1m 0 10p 10p 50p 1)
bout out vss v = 0.5*v(vreg)*(1 + tanh(20*v(nx)))
.ends

* level shift and fan-out
.subckt clkbuf_model vdd vss vreg in clk_out ck_div ck_mon
bsq sq vss v = 0.5*v(vdd)*(1 + tanh(40*(v(in) - 0.5*v(vreg))))
rsq sq clk_out 50
rdiv sq ck_div 50
rmon sq ck_mon 50
.ends

* pump: ideal currents from the pfd's outputs
.subckt cp_model vdd vss up dn en ib_cp c0 c1 c2 c3 c4 c5 out
bi vss out i = 0.5e-6*((v(c0)>0.9) + 2*(v(c1)>0.9) + 4*(v(c2)>0.9) + 8*(v(c3)>0.9) + 16*(v(c4)>0.9) + 32*(v(c5)>0.9))
+ *(v(en)>0.9)*(0.5*(1 + tanh(20*(v(up) - 0.9))) - 0.5*(1 + tanh(20*(v(dn) - 0.9))))
.ends

* loop filter with ideal parts
.subckt lpf_model vdd vss vctrl vmid preset
r1 vctrl nz 6k
c1 nz vss 109p
c2 vctrl vss 6p
.ends

* ladder
.subckt bias_model vdd vss ib_cp ib_reg vlo vmid vhi
blo vlo vss v = 0.52*v(vdd)
bmid vmid vss v = 0.60*v(vdd)
bhi vhi vss v = 0.68*v(vdd)
.ends

* phase detector: two flops reset through a 0.6 ns delay
.subckt pfd_model vdd vss ref div up dn
ain [ref div] [ref_d div_d] pfd_in
.model pfd_in adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
aup one ref_d zero reset_d up_d nup pfd_flop
adn one div_d zero reset_d dn_d ndn pfd_flop
.model pfd_flop d_dff(clk_delay=100p set_delay=100p reset_delay=100p ic=0 rise_delay=50p fall_delay=50p)
aone one pfd_one
.model pfd_one d_pullup(load=1e-15)
azero zero pfd_zero
.model pfd_zero d_pulldown(load=1e-15)
aboth [up_d dn_d] both pfd_and
.model pfd_and d_and(rise_delay=500p fall_delay=100p)
abuf both reset_d pfd_buf
.model pfd_buf d_buffer(rise_delay=1p fall_delay=1p)
aout [up_d dn_d] [up dn] pfd_out
.model pfd_out dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p)
.ends

* oscillator fitted to one band: f = fmid + slope (vctrl - vmid) + bend (vctrl - vmid)^2
.subckt vco_fitted vdd vss vctrl vreg out fmid=800e6 slope=1e9 bend=0 vmid=1.08
bfollow vreg vss v = v(vctrl)
bw w vss v = 6.2832e-9*(fmid + slope*(v(vctrl) - vmid) + bend*(v(vctrl) - vmid)*(v(vctrl) - vmid))
cx nx vss 1p
cy ny vss 1p
rx nx vss 1g
ry ny vss 1g
bx vss nx i = 1e-3*v(w)*(-v(ny) + 0.2*v(nx)*(1 - v(nx)*v(nx) - v(ny)*v(ny)))
by vss ny i = 1e-3*v(w)*(v(nx) + 0.2*v(ny)*(1 - v(nx)*v(nx) - v(ny)*v(ny)))
ikick vss nx pulse(0 1m 0 10p 10p 50p 1)
bout out vss v = 0.5*v(vreg)*(1 + tanh(20*v(nx)))
.ends

* settling loop: transistor bias, pfd, pump and filter around the fitted oscillator;
* the divider runs in the logic's d_cosim instance (ck_div out, div in)
.subckt furrow_settle vdd vss ref_in clk_out ck_div div c0 c1 c2 c3 c4 c5 cp_en preset
+ fmid=800e6 slope=1e9 bend=0 vmid=1.08
xbc0 c0 vss vss vdd vdd c0_buf sky130_fd_sc_hd__buf_2
xbc1 c1 vss vss vdd vdd c1_buf sky130_fd_sc_hd__buf_2
xbc2 c2 vss vss vdd vdd c2_buf sky130_fd_sc_hd__buf_2
xbc3 c3 vss vss vdd vdd c3_buf sky130_fd_sc_hd__buf_2
xbc4 c4 vss vss vdd vdd c4_buf sky130_fd_sc_hd__buf_2
xbc5 c5 vss vss vdd vdd c5_buf sky130_fd_sc_hd__buf_2
xben cp_en vss vss vdd vdd cp_en_buf sky130_fd_sc_hd__buf_2
xbpr preset vss vss vdd vdd preset_buf sky130_fd_sc_hd__buf_2
xbias vdd vss ib_cp ib_reg vlo vmid vhi bias
xpfd vdd vss ref_in div up dn pfd
xcp vdd vss up dn cp_en_buf ib_cp c0_buf c1_buf c2_buf c3_buf c4_buf c5_buf vctrl cp
xlpf vdd vss vctrl vmid preset_buf lpf
xvco vdd vss vctrl vreg ring vco_fitted fmid={fmid} slope={slope} bend={bend} vmid={vmid}
xclk vdd vss vreg ring clk_out ck_div ck_mon clkbuf_model
cw_div div vss 10f
cw_vctrl vctrl vss 20f
.ends
