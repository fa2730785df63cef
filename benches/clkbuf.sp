Clock buffer: duty cycle and delay from a ring-like tap

.param vreg=0.95 fin=800e6
.include $ROOT/cells/divider.spice

* supplies
vdd vdd 0 {vdd}
vreg vreg 0 {vreg}

* ring tap imitation: edges of an eighth of a period, about the ring stage's output resistance
vtap tap 0 pulse(0 {vreg} 0 {0.125/fin} {0.125/fin} {0.375/fin} {1/fin})
rtap tap in 500

xbuf vdd 0 vreg in clk_out ck_div ck_mon clkbuf

* loads: output pad, divider at ratio 16, prescaler and the counter's clock input
cpad clk_out 0 1p
vword word 0 0
vwordx1 word_x1 0 {vdd}
xbp0 word 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
xbp1 word 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
xbp2 word 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
xbp3 word 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
xbx0 word 0 0 vdd vdd x0 sky130_fd_sc_hd__buf_2
xbx1 word_x1 0 0 vdd vdd x1 sky130_fd_sc_hd__buf_2
xdiv vdd 0 ck_div p0 p1 p2 p3 x0 x1 fout divider
cfout fout 0 15f
xpre vdd 0 ck_mon mon prescaler
xmon mon 0 0 vdd vdd mon_buf sky130_fd_sc_hd__buf_2

.options method=trap

.control
set num_threads=1
set duty_min = 100
set duty_max = 0
set delay_max = 0
set edge_max = 0
set failed = 0
foreach f 800e6 400e6
  foreach vr 0.95 1.2
    alterparam fin=$f
    alterparam vreg=$vr
    reset
    let tstep = 0.02 / $f
    let tstop = 60 / $f
    tran $&tstep $&tstop

    let vmid = v(vdd)[0] / 2
    let v10 = 0.2 * vmid
    let v90 = 1.8 * vmid
    let vtap = $vr / 2
    let tstart = 40 / $f

    * duty over five cycles after the coupling has settled
    let high = 0
    let first = -1
    let last = -1
    meas tran first when v(clk_out)=$&vmid rise=1 td=$&tstart
    let t = tstart
    let k = 0
    while k < 5
      let rise = -1
      let fall = -1
      meas tran rise when v(clk_out)=$&vmid rise=1 td=$&t
      meas tran fall when v(clk_out)=$&vmid fall=1 td=$&rise
      if rise < 0 or fall < 0
        let failures = $failed + 1
        set failed = "$&failures"
      end
      let high = high + fall - rise
      let t = rise + 0.1 / $f
      let k = k + 1
    end
    meas tran last when v(clk_out)=$&vmid rise=1 td=$&t
    if first < 0 or last < 0
      let failures = $failed + 1
        set failed = "$&failures"
    end
    let duty = 100 * high / (last - first)

    * tap to clk_out, and 10-90 % edges of clk_out
    let tin = -1
    let tout = -1
    meas tran tin when v(in)=$&vtap rise=1 td=$&tstart
    meas tran tout when v(clk_out)=$&vmid fall=1 td=$&tin
    let rise10 = -1
    let rise90 = -1
    let fall90 = -1
    let fall10 = -1
    meas tran rise10 when v(clk_out)=$&v10 rise=1 td=$&tstart
    meas tran rise90 when v(clk_out)=$&v90 rise=1 td=$&rise10
    meas tran fall90 when v(clk_out)=$&v90 fall=1 td=$&tstart
    meas tran fall10 when v(clk_out)=$&v10 fall=1 td=$&fall90
    let edge_rise = rise90 - rise10
    let edge_fall = fall10 - fall90
    if tin < 0 or tout < 0 or rise10 < 0 or rise90 < 0 or fall90 < 0 or fall10 < 0
      let failures = $failed + 1
        set failed = "$&failures"
    end
    let delay = (tout - tin) * 1e12
    let edge = max(edge_rise, edge_fall) * 1e12
    echo "$f Hz, vreg $vr V: duty $&duty %, delay $&delay ps, edges $&edge_rise $&edge_fall s"

    if duty < $duty_min
      set duty_min = "$&duty"
    end
    if duty > $duty_max
      set duty_max = "$&duty"
    end
    if delay > $delay_max
      set delay_max = "$&delay"
    end
    if edge > $edge_max
      set edge_max = "$&edge"
    end
  end
end

* a measure that did not run voids the figures
if $failed > 0
  set duty_min = -1
  set duty_max = -1
  set delay_max = -1
  set edge_max = -1
end
echo "duty_min_pct = $duty_min"
echo "duty_max_pct = $duty_max"
echo "delay_ps = $delay_max"
echo "edge_ps = $edge_max"
.endc

.end
