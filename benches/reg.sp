reg bench: regulator loop gain by Middlebrook injection, supply rejection and follower window, on the vco alone

.param point=0 bit0=0 bit1=0 bit2=0 bit3=0 running=1 stopped_start=0 injection=1 ripple=0 shift=0
.param load_i=0 load_g=0 load_v=0 load_c=0 load_a=0 load_n=1
vdd vdd 0 dc {vdd} ac {ripple}

* bias currents and calibration levels as the bias block gives them
* ib_reg is 10.16 to 10.43 uA over tt, ss_hot and ff_cold in the bias bench, and the ladder is 0.52, 0.60 and 0.68 of vdd
iib_reg vdd ib_reg dc 10.3u
vvlo vlo 0 {0.52 * vdd}
vvmid vmid 0 {0.60 * vdd}
vvhi vhi 0 {0.68 * vdd}

vctrl vctrl 0 {(0.52 + 0.04 * point) * vdd + shift}

* digital inputs, each through a buf_2
* en starts low in a transient of the running ring, as the logic starts it
ven_source en_source 0 pwl(0 {(1 - stopped_start) * running * vdd} 1n {(1 - stopped_start) * running * vdd} 1.2n {running * vdd})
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

* meter on the vco's own supply
vmeter vdd vdd_vco 0
xdut vdd_vco 0 vctrl vlo vmid vhi f f en b0 b1 b2 b3 ib_reg vreg vfb out vco

* injection between the output and the feedback gate
vinj vfb vreg dc 0 ac {injection}

* clock buffer's input: its 100 fF coupling MIM in series with the receiver's gate
cclk_in out 0 20f

* running ring's equivalent load, on vreg while the ring itself is stopped
bload vreg 0 i = {load_a} * pwr(v(vreg), {load_n}) + {load_i} + {load_g} * (v(vreg) - {load_v})
cload vreg 0 {load_c}

.control
set num_threads=1
option method=trap

* loop gain of every band at both ends of the bracket, ring at its DC point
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
* kept as a variable, because a later v(vdd) reads whatever plot is current
let supply = v(vdd)
set supply = $&supply
ac dec 20 1k 10g
let tl = -v(vreg) / v(vfb)
wrdata lg_stop.dat tl

* Running ring at every band and both ends. Two short transients a case, at
* vctrl and 30 mV inside the bracket, give the ring's mean current, vreg and
* frequency over six whole periods once vreg has recovered from the start.
* The decap's charge as vreg still creeps is taken out of the current. The
* differences of the two runs give the incremental conductance and the
* switched capacitance (the change of current over the change of vreg times
* f). The ring is then stopped and this equivalent is put on vreg for the loop
* gain, less the current that the stopped cell draws itself. The whole
* switched capacitance goes on vreg, which is pessimistic, because a running
* ring holds only about half of it to vreg at any time.
set settle = 20e-9
set cycles = 6
set delta = 0.03
set vreg_cap = 10e-12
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
    alterparam load_i = 0
    alterparam load_g = 0
    alterparam load_v = 0
    alterparam load_c = 0

    foreach run 0 1
      * predicted frequency from the run, end or band before
      if $run eq 1
        let upper = $found * 1.1
        let lower = $found / 1.1
      else
        if $point eq 4
          let upper = $found_lo * 2.2
          let lower = $found_lo * 1.4
        else
          if $band eq 0
            let upper = 1.6e9
            let lower = 0.45e9
          else
            let upper = $found_lo * 1.02
            let lower = $found_lo / 1.35
          end
        end
      end
      set upper = $&upper
      set lower = $&lower
      if $point eq 0
        let shift = $run * $delta
      else
        let shift = -$run * $delta
      end
      alterparam shift = $&shift
      alterparam running = 1
      alterparam stopped_start = 1
      let half = ((0.52 + 0.04 * $point) * $supply + shift) / 2
      set half = $&half

      set tries = 0
      set found = 0
      while $tries lt 4
        reset
        let tmax = 1 / (50 * $upper)
        let tstop = $settle + ($cycles + 2) / $lower
        * Edges are counted from two steps in, because the first saved point can
        * land after an edge in the first step, and a find at that edge fails.
        let edge_from = $settle + 2 * tmax
        set edge_from = $&edge_from
        tran $&tmax $&tstop $settle $&tmax
        let first = -1
        let last = -1
        meas tran first when v(out)=$half rise=1 td=$edge_from
        meas tran last when v(out)=$half rise=7 td=$edge_from
        if first gt 0 and last gt first
          let found = $cycles / (last - first)
          set found = $&found
          if $found le $upper
            break
          end
          let upper = $found * 1.1
          set upper = $&upper
        else
          set found = 0
          let lower = $lower / 1.6
          set lower = $&lower
        end
        let tries = $tries + 1
        set tries = $&tries
      end
      if $found eq 0
        echo error: band $band $end, the ring does not run
        let current = 0
        let level = 0
      else
        let charge = -1
        let level = -1
        let level_first = -1
        let level_last = -1
        meas tran charge integ i(vmeter) from=$&first to=$&last
        meas tran level avg v(vreg) from=$&first to=$&last
        meas tran level_first find v(vreg) at=$&first
        meas tran level_last find v(vreg) at=$&last
        let current = (charge - $vreg_cap * (level_last - level_first)) / (last - first)
      end
      set current{$run} = $&current
      set level{$run} = $&level
      set found{$run} = $found
    end
    if $point eq 0
      set found_lo = $found0
    end

    * the stopped cell's own draw at the same vctrl
    alterparam shift = 0
    alterparam running = 0
    alterparam stopped_start = 0
    reset
    op
    let stopped = i(vmeter)
    set stopped = $&stopped
    let conductance = ($current1 - $current0) / ($level1 - $level0)
    set conductance = $&conductance
    let switched = ($current1 - $current0) / ($level1 * $found1 - $level0 * $found0)
    set switched = $&switched
    let extra = $current0 - $stopped
    set extra = $&extra
    echo "current_a $current0" > load_b{$band}_{$end}.txt
    echo "stopped_a $stopped" >> load_b{$band}_{$end}.txt
    echo "conductance_s $conductance" >> load_b{$band}_{$end}.txt
    echo "switched_f $switched" >> load_b{$band}_{$end}.txt
    echo "vreg_v $level0" >> load_b{$band}_{$end}.txt
    echo "frequency_hz $found0" >> load_b{$band}_{$end}.txt
    alterparam load_i = $extra
    alterparam load_g = $conductance
    alterparam load_v = $level0
    alterparam load_c = $switched
    reset
    ac dec 20 1k 10g
    let tl = -v(vreg) / v(vfb)
    wrdata lg_b{$band}_{$end}_run.dat tl
    if $band eq 0
      set current_{$end} = $current0
      set stopped_{$end} = $stopped
      set conductance_{$end} = $conductance
      set level_{$end} = $level0
    end
  end
end
alterparam load_i = 0
alterparam load_g = 0
alterparam load_v = 0
alterparam load_c = 0
alterparam running = 1

* supply rejection at VMID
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

* Follower window, band 0 at its running load. The ring's extra draw over the
* stopped cell is taken as a * vreg^n - s, with n and a from the conductance at
* both ends and s from the current at VHI.
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam bit3 = 0
alterparam ripple = 0
alterparam running = 0
let power = 1 + ln($conductance_hi / $conductance_lo) / ln($level_hi / $level_lo)
let scale = $conductance_hi / (power * $level_hi ^ (power - 1))
let offset = scale * $level_hi ^ power - ($current_hi - $stopped_hi)
let check = scale * $level_lo ^ power - offset - ($current_lo - $stopped_lo)
print power scale offset check
alterparam load_n = $&power
alterparam load_a = $&scale
let source = -offset
alterparam load_i = $&source
reset
dc vctrl 0.6 1.45 0.005
let err = v(vreg) - v(vctrl)
wrdata dcw.dat err

shell sh $ROOT/benches/cpu_time.sh
.endc
.end
