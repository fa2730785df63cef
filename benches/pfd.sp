pfd bench: reset pulse, polarity, dead zone and pump charge at code 20
vdd vdd 0 {vdd}

* ref and div through 50 ohm, 0.5 ns edges, 20 ns period
* cycles 0 to 2 aligned, 3 ref leads 20 ps, 4 div leads 20 ps, 5 ref leads 1 ns, 6 div leads 1 ns
vrefsrc refsrc 0 pwl(0 0 2n 0 2.5n {vdd} 12n {vdd} 12.5n 0
+ 22n 0 22.5n {vdd} 32n {vdd} 32.5n 0 42n 0 42.5n {vdd} 52n {vdd} 52.5n 0
+ 62n 0 62.5n {vdd} 72n {vdd} 72.5n 0
+ 82.02n 0 82.52n {vdd} 92.02n {vdd} 92.52n 0
+ 102n 0 102.5n {vdd} 112n {vdd} 112.5n 0
+ 123n 0 123.5n {vdd} 133n {vdd} 133.5n 0)
vdivsrc divsrc 0 pwl(0 0 2n 0 2.5n {vdd} 12n {vdd} 12.5n 0
+ 22n 0 22.5n {vdd} 32n {vdd} 32.5n 0 42n 0 42.5n {vdd} 52n {vdd} 52.5n 0
+ 62.02n 0 62.52n {vdd} 72.02n {vdd} 72.52n 0
+ 82n 0 82.5n {vdd} 92n {vdd} 92.5n 0
+ 103n 0 103.5n {vdd} 113n {vdd} 113.5n 0
+ 122n 0 122.5n {vdd} 132n {vdd} 132.5n 0)
rref refsrc ref 50
rdiv divsrc div 50

xdut vdd 0 ref div up dn pfd

* pump at code 20, enabled, static inputs through buf_2 drivers
vhigh high 0 {vdd}
xbhigh high 0 0 vdd vdd bithigh sky130_fd_sc_hd__buf_2
xblow 0 0 0 vdd vdd bitlow sky130_fd_sc_hd__buf_2
xbias vdd 0 ib_cp ib_reg vlo vmid vhi bias
cwreg ib_reg 0 20f
xcp vdd 0 up dn bithigh ib_cp bitlow bitlow bithigh bitlow bithigh bitlow out cp
vsense out vctrl 0

* loop filter with preset off, both capacitors starting at vmid
xlpf vdd 0 vctrl vmid bitlow lpf
.ic v(vctrl)={0.6*vdd} v(xlpf.c1_top)={0.6*vdd}

.control
set num_threads=1
option klu method=trap
tran 10p 142n 0 20p
let vh = v(vdd)[0] / 2
set half = $&vh

* mid-level edges and pump charge of cycles 2 to 6, each starting at 20k + 1 ns
foreach k 2 3 4 5 6
  let t0 = 20n * $k + 1n
  let t1 = t0 + 12n
  let t2 = t0 + 20n
  set from = $&t0
  set to = $&t1
  set end = $&t2
  let ur{$k} = -1
  let uf{$k} = -1
  let dr{$k} = -1
  let df{$k} = -1
  let q{$k} = 1
  meas tran ur{$k} when v(up)=$half rise=1 from=$from to=$to
  meas tran uf{$k} when v(up)=$half fall=1 from=$from to=$to
  meas tran dr{$k} when v(dn)=$half rise=1 from=$from to=$to
  meas tran df{$k} when v(dn)=$half fall=1 from=$from to=$to
  meas tran q{$k} integ i(vsense) from=$from to=$end
end

let ok = 1
foreach k 2 3 4 5 6
  let ok = ok & ur{$k} gt 0 & uf{$k} gt 0 & dr{$k} gt 0 & df{$k} gt 0 & q{$k} ne 1
end

* overlap of the aligned cycle
let both_start = ur2
if dr2 gt ur2
  let both_start = dr2
end
let both_end = uf2
if df2 lt uf2
  let both_end = df2
end
let reset_ns = (both_end - both_start) * 1e9

let lead20_ps = ((uf3 - ur3) - (df3 - dr3)) * 1e12
let lag20_ps = ((df4 - dr4) - (uf4 - ur4)) * 1e12
let dead_zone_ok = lead20_ps gt 10 & lag20_ps gt 10
let up_lead_ok = (uf5 - ur5) gt (df5 - dr5) + 0.5n
let dn_lead_ok = (df6 - dr6) gt (uf6 - ur6) + 0.5n

* pump current from the 1 ns leads, then the aligned cycle's charge in ps of that current
let pump_ua = (q5 - q6) / 2n * 1e6
let pump_offset_ps = q2 / (pump_ua * 1e-6) * 1e12
let pump_offset_abs_ps = abs(pump_offset_ps)
let ok = ok & pump_ua gt 1

* a missed edge or charge voids every figure
if ok eq 0
  let reset_ns = -1
  let lead20_ps = -1
  let lag20_ps = -1
  let dead_zone_ok = 0
  let up_lead_ok = 0
  let dn_lead_ok = 0
  let pump_offset_ps = 1e6
  let pump_offset_abs_ps = 1e6
end

echo "measures_ok = $&ok"
echo "reset_ns = $&reset_ns"
echo "up_lead_ok = $&up_lead_ok"
echo "dn_lead_ok = $&dn_lead_ok"
echo "lead20_ps = $&lead20_ps"
echo "lag20_ps = $&lag20_ps"
echo "dead_zone_ok = $&dead_zone_ok"
echo "pump_ua = $&pump_ua"
echo "pump_offset_ps = $&pump_offset_ps"
echo "pump_offset_abs_ps = $&pump_offset_abs_ps"
.endc
.end
