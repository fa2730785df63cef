loop filter preset from both rails to vmid

vdd vdd 0 {vdd}

xbias vdd 0 ib_cp ib_reg vlo vmid vhi bias

* preset through a standard-cell buffer, asserted at 0.5 us
vpreset_source preset_source 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 20u 40u)
rpreset_source preset_source preset_in 50
xpreset_buffer preset_in 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2

xlpf vdd 0 vctrl vmid preset lpf

* idle pump and stopped ring on vctrl and the ladder, as during start-up; static controls are tied
xcp vdd 0 0 0 0 ib_cp 0 0 0 0 0 vdd vctrl cp
xvco vdd 0 vctrl vlo vmid vhi 0 0 0 0 0 0 0 ib_reg vreg vreg ring_out vco
cring_out ring_out 0 5f

* filter starts at 0 V, then at the supply
.param vinit=0
.ic v(vctrl)={vinit} v(xlpf.c1_top)={vinit}

.control
set num_threads=1
option method=trap
let worst_us = 0
let supply = 0

foreach start 0 1
  if $start eq 1
    alterparam vinit=$&supply
    reset
  end
  tran 2n 5u 0 2n
  let last = length(time) - 1
  let vmid_final = v(vmid)[last]
  let supply = v(vdd)[last]
  let asserted = v(preset) gt supply / 2
  let t_assert = vecmin(asserted * time + (1 - asserted) * 1)
  let error = max(abs(v(vctrl) - vmid_final), abs(v(xlpf.c1_top) - vmid_final))
  let late = (error gt 5m) * time
  let settle_us = (vecmax(late) - t_assert) * 1e6
  if settle_us gt worst_us
    let worst_us = settle_us
  end
end

let preset_us = worst_us
print preset_us
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
