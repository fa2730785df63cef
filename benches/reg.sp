reg bench: regulator loop gain by Middlebrook injection, supply rejection and follower window

.param point=0 bit0=0 bit1=0 bit2=0 bit3=0 running=1 injection=1 ripple=0
vdd vdd 0 dc {vdd} ac {ripple}

* bias and the pump's reference diode
xbias vdd 0 ib_cp ib_reg vlo vmid vhi bias
xcp_diode ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

vctrl vctrl 0 {(0.52 + 0.04 * point) * vdd}

* digital inputs, each through a buf_2
ven_source en_source 0 {running * vdd}
vf_source f_source 0 0
vb0_source b0_source 0 {bit0 * vdd}
vb1_source b1_source 0 {bit1 * vdd}
vb2_source b2_source 0 {bit2 * vdd}
vb3_source b3_source 0 {bit3 * vdd}
xben en_source 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbf f_source 0 0 vdd vdd f sky130_fd_sc_hd__buf_2
xbb0 b0_source 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbb1 b1_source 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbb2 b2_source 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbb3 b3_source 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2

xdut vdd 0 vctrl vlo vmid vhi f f en b0 b1 b2 b3 ib_reg vreg vfb out vco

* injection between the output and the feedback gate
vinj vfb vreg dc 0 ac {injection}

* next stage, whose tap buffer also runs from vreg, with its own loads as estimates
xclk vdd 0 vreg out clk_out ck_div ck_mon clkbuf
cclk_out clk_out 0 1p
cck_div ck_div 0 25f
cck_mon ck_mon 0 10f
cvlo vlo 0 50f
cvhi vhi 0 50f

.control
set num_threads=1

* loop gain of every band at both ends of the bracket
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $band
  let bit = code % 2
  alterparam bit0 = $&bit
  let bit = floor(code / 2) % 2
  alterparam bit1 = $&bit
  let bit = floor(code / 4) % 2
  alterparam bit2 = $&bit
  let bit = floor(code / 8)
  alterparam bit3 = $&bit
  foreach point 0 4
    alterparam point = $point
    if $point eq 0
      set end = lo
    else
      set end = hi
    end
    reset
    ac dec 20 1k 10g
    let tl = -v(vreg) / v(vfb)
    wrdata lg_b{$band}_{$end}.dat tl
  end
end

* ring stopped, sink on, at VLO
alterparam running = 0
alterparam point = 0
reset
op
let stop_vreg = v(vreg)
print stop_vreg
ac dec 20 1k 10g
let tl = -v(vreg) / v(vfb)
wrdata lg_stop.dat tl

* supply rejection at VMID
alterparam running = 1
alterparam point = 2
alterparam injection = 0
alterparam ripple = 1
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $band
  let bit = code % 2
  alterparam bit0 = $&bit
  let bit = floor(code / 2) % 2
  alterparam bit1 = $&bit
  let bit = floor(code / 4) % 2
  alterparam bit2 = $&bit
  let bit = floor(code / 8)
  alterparam bit3 = $&bit
  reset
  ac dec 20 1k 10g
  let h = v(vreg) / v(vdd)
  wrdata psr_b{$band}.dat h
end

* follower window, band 0 with the ring at its DC point
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam bit3 = 0
alterparam ripple = 0
reset
dc vctrl 0.6 1.45 0.005
let err = v(vreg) - v(vctrl)
wrdata dcw.dat err
.endc
.end
