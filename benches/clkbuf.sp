Clock buffer driven by the ring: duty cycle, delay and edges near 400 and 800 MHz

.param share=0.6 bit0=0 bit1=0 bit2=0 bit3=0 couple=0
vdd vdd 0 {vdd}

* bias and the pump's reference diode
xbias vdd 0 ib_cp ib_reg vlo vmid vhi bias
xcp_diode ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvlo vlo 0 50f
cvhi vhi 0 50f

vctrl vctrl 0 {share * vdd}

* digital inputs, each through a buf_2
ven_source en_source 0 pwl(0 0 1n 0 1.2n {vdd})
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

xring vdd 0 vctrl vlo vmid vhi f f en b0 b1 b2 b3 ib_reg vreg vreg in vco
xbuf vdd 0 vreg in clk_out ck_div ck_mon clkbuf

* The coupling capacitor starts with its running charge: the stopped ring holds
* in at vreg and the running tap averages about vreg / 2.
.ic v(xbuf.b)={couple}

* loads: output pad, and the divider's and the prescaler's clock inputs
* The divider and the prescaler stand in as their input capacitance, which
* saves three quarters of the time. Against both in full (the divider at
* ratio 16) the duty moved by up to 0.4 points and the edge by up to 5 ps,
* no more than replacing either one alone or changing the solver moves them.
cpad clk_out 0 1p
cdiv ck_div 0 30f
cmon ck_mon 0 10f

.control
set num_threads=1
option method=trap

* The receiver's bias still creeps after the ring starts (a time constant of
* about 35 ns), and reading the duty 20 ns after the start gave it 0.5 points
* lower than at 80 ns, so each case is read from 60 ns.
set settle = 60e-9

* receiver trip point, from the stopped ring
op
let trip = v(xbuf.b)
set trip = $&trip
let supply = v(vdd)
set supply = $&supply

* Bands 0 and 15 at VLO and VHI, at 25 steps a cycle, which is enough to
* choose a band. Their periods, taken as linear in the band code, pick for each
* target the band and vctrl at the low and the high end of the bracket that
* reach it.
foreach band 0 15
  let bit = $band / 15
  alterparam bit0 = $&bit
  alterparam bit1 = $&bit
  alterparam bit2 = $&bit
  alterparam bit3 = $&bit
  foreach top 0 1
    if $top eq 0
      set share = 0.52
      set end = lo
    else
      set share = 0.68
      set end = hi
    end
    alterparam share = $share

    * band 0 at VLO runs 0.5 to 1.2 GHz over the corners, VHI 1.8 times that,
    * and band 15 a third of band 0
    if $band eq 0
      if $top eq 0
        set upper = 1.3e9
        set lower = 0.45e9
      else
        let upper = $probe_0_lo * 2.0
        let lower = $probe_0_lo * 1.5
        set upper = $&upper
        set lower = $&lower
      end
    else
      if $top eq 0
        let upper = $probe_0_lo / 2.5
        let lower = $probe_0_lo / 4.5
      else
        let upper = $probe_0_hi / 2.5
        let lower = $probe_0_hi / 4.5
      end
      set upper = $&upper
      set lower = $&lower
    end
    let start = $trip + $share * $supply / 2
    alterparam couple = $&start
    set tries = 0
    set found = 0
    while $tries lt 3
      reset
      let tmax = 1 / (25 * $upper)
      let tstop = 15e-9 + 7 / $lower
      tran $&tmax $&tstop 15e-9 $&tmax
      let level = (vecmax(v(in)) + vecmin(v(in))) / 2
      let span = -1
      meas tran span trig v(in) val=$&level rise=2 targ v(in) val=$&level rise=6
      if span gt 0
        let found = 4 / span
        set found = $&found
        if $found le $upper
          break
        end
        let upper = $found * 1.1
        set upper = $&upper
      else
        let lower = $lower / 1.6
        set lower = $&lower
      end
      let tries = $tries + 1
      set tries = $&tries
    end
    if $found eq 0
      echo error: band $band at the $end end, the ring does not run
    end
    set probe_{$band}_{$end} = $found
  end
end

set duty_min = 100
set duty_max = 0
set delay_max = 0
set edge_max = 0
set failed = 0
foreach target 800e6 400e6
  foreach top 0 1
    * band and vctrl for this target at this end of the bracket
    let period_lo = 1 / $probe_0_lo
    let period_hi = 1 / $probe_0_hi
    let step_lo = (1 / $probe_15_lo - period_lo) / 15
    let step_hi = (1 / $probe_15_hi - period_hi) / 15
    if $top eq 0
      let code = ceil((1 / $target - period_lo) / step_lo)
    else
      let code = floor((1 / $target - period_hi) / step_hi)
    end
    let code = code * (code gt 0)
    let code = code - (code - 15) * (code gt 15)
    let at_lo = 1 / (period_lo + step_lo * code)
    let at_hi = 1 / (period_hi + step_hi * code)
    let place = ($target - at_lo) / (at_hi - at_lo)
    let place = place * (place gt 0)
    let place = place - (place - 1) * (place gt 1)
    let share = 0.52 + 0.16 * place
    let bit = code % 2
    alterparam bit0 = $&bit
    let bit = floor(code / 2) % 2
    alterparam bit1 = $&bit
    let bit = floor(code / 4) % 2
    alterparam bit2 = $&bit
    let bit = floor(code / 8)
    alterparam bit3 = $&bit
    alterparam share = $&share
    let start = $trip + share * $supply / 2
    alterparam couple = $&start
    set band = $&code
    set share = $&share

    reset
    let tmax = 1 / (50 * $target)
    let tstop = $settle + 8 / $target
    tran $&tmax $&tstop $settle $&tmax

    let vmid = $supply / 2
    let v10 = 0.1 * $supply
    let v90 = 0.9 * $supply
    let vtap = mean(v(vreg)) / 2

    * duty over five cycles from the first rising edge of the record
    let first = -1
    let last = -1
    meas tran first when v(clk_out)=$&vmid rise=1 td=$settle
    meas tran last when v(clk_out)=$&vmid rise=6 td=$settle
    let high = 0
    let k = 1
    while k le 5
      let rise = -1
      let fall = -1
      meas tran rise when v(clk_out)=$&vmid rise=$&k td=$settle
      meas tran fall when v(clk_out)=$&vmid fall=$&k td=$&first
      if rise lt 0 or fall lt 0
        let failures = $failed + 1
        set failed = "$&failures"
      end
      let high = high + fall - rise
      let k = k + 1
    end
    if first lt 0 or last lt 0
      let failures = $failed + 1
      set failed = "$&failures"
    end
    let duty = 100 * high / (last - first)
    let frequency = 5 / (last - first) / 1e6

    * tap to clk_out, and 10-90% edges of clk_out
    let tin = -1
    let tout = -1
    meas tran tin when v(in)=$&vtap rise=1 td=$&first
    meas tran tout when v(clk_out)=$&vmid fall=1 td=$&tin
    let rise10 = -1
    let rise90 = -1
    let fall90 = -1
    let fall10 = -1
    meas tran rise10 when v(clk_out)=$&v10 rise=1 td=$&first
    meas tran rise90 when v(clk_out)=$&v90 rise=1 td=$&rise10
    meas tran fall90 when v(clk_out)=$&v90 fall=1 td=$&first
    meas tran fall10 when v(clk_out)=$&v10 fall=1 td=$&fall90
    let edge_rise = rise90 - rise10
    let edge_fall = fall10 - fall90
    if tin lt 0 or tout lt 0 or rise10 lt 0 or rise90 lt 0 or fall90 lt 0 or fall10 lt 0
      let failures = $failed + 1
      set failed = "$&failures"
    end
    let delay = (tout - tin) * 1e12
    let edge = max(edge_rise, edge_fall) * 1e12
    let vreg_mean = mean(v(vreg))
    echo "band $band, vctrl $share of VDD, vreg $&vreg_mean V, $&frequency MHz: duty $&duty %, delay $&delay ps, edges $&edge_rise $&edge_fall s"

    if duty lt $duty_min
      set duty_min = "$&duty"
    end
    if duty gt $duty_max
      set duty_max = "$&duty"
    end
    if delay gt $delay_max
      set delay_max = "$&delay"
    end
    if edge gt $edge_max
      set edge_max = "$&edge"
    end
  end
end

* a measure that did not run voids the figures
if $failed gt 0
  set duty_min = -1
  set duty_max = -1
  set delay_max = -1
  set edge_max = -1
end
echo "duty_min_pct = $duty_min"
echo "duty_max_pct = $duty_max"
echo "delay_ps = $delay_max"
echo "edge_ps = $edge_max"

shell sh $ROOT/benches/cpu_time.sh
.endc

.end
