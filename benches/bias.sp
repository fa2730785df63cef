bias start-up from a supply ramp, output currents and ladder fractions

* supply ramp 0 to vdd in 1 us, the bias on its own sensed branch
vdd vdd 0 pwl(0 0 1u {vdd})
vsense_bias vdd vdd_bias 0

xbias vdd_bias 0 ib_cp ib_reg vlo vmid vhi bias

* the pump and the regulator load the outputs with their input mirrors, sensed
vsense_cp ib_cp ib_cp_load 0
vsense_reg ib_reg ib_reg_load 0
ccp_wire ib_cp_load 0 20f
creg_wire ib_reg_load 0 20f

* pump idle, ring stopped, vctrl preset onto vmid; static controls are tied
xcp vdd 0 0 0 0 ib_cp_load 0 0 0 0 0 vdd vmid cp
xvco vdd 0 vmid vlo vmid vhi 0 0 0 0 0 0 0 ib_reg_load vreg vreg ring_out vco
cring_out ring_out 0 5f

* copy of the loop filter's resistor, read at 10 uA
iprobe 0 r_probe 10u
xr_probe r_probe 0 0 sky130_fd_pr__res_high_po_1p41 l=24.81

.control
set num_threads=1
option method=trap
tran 5n 10u 0 5n

let icp = i(vsense_cp)
let ireg = i(vsense_reg)
let last = length(time) - 1
let icp_final = icp[last]
let ireg_final = ireg[last]

* last sample outside the 2% band plus one step; a bias that never starts reads 1000 us
let start_us = 1000
if icp_final gt 1e-6
  if ireg_final gt 1e-6
    let outside = (abs(icp / icp_final - 1) gt 0.02) or (abs(ireg / ireg_final - 1) gt 0.02)
    let start_us = vecmax(outside * time) * 1e6 + 0.005
  end
end

let ib_cp_ua = icp_final * 1e6
let ib_reg_ua = ireg_final * 1e6
let vmid_frac = v(vmid)[last] / v(vdd)[last]
let vlo_frac = v(vlo)[last] / v(vdd)[last]
let vhi_frac = v(vhi)[last] / v(vdd)[last]
let bias_ma = i(vsense_bias)[last] * 1e3

* pump reference times the filter's R, per volt of supply: 16.7 mV/V by design
let r_filter = v(r_probe)[last] / 10u
let icp_r_mv_per_v = icp_final * r_filter / v(vdd)[last] * 1e3
print start_us ib_cp_ua ib_reg_ua vmid_frac vlo_frac vhi_frac bias_ma icp_r_mv_per_v
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
