* JABIFA start-up from supply ramps of 10 us and 10 ns, no carrier, with EN tied high or held low
.param vdd=1.5 slow=10u fast=10n en_tied=1
.include "../spice/jabifa_top.spice"

* two amplifiers, one for each supply ramp, each through its own bond wires
vslow slow_supply 0 dc {vdd} pwl(0 0 {slow} {vdd})
lvpa_slow slow_supply vpa_slow_wire 1n
rvpa_slow vpa_slow_wire vpa_slow 0.1
vvdd_slow slow_supply_dd 0 dc {vdd} pwl(0 0 {slow} {vdd})
lvdd_slow slow_supply_dd vdd_slow_wire 1n
rvdd_slow vdd_slow_wire vdd_slow 0.1
vfast fast_supply 0 dc {vdd} pwl(0 0 {fast} {vdd})
lvpa_fast fast_supply vpa_fast_wire 1n
rvpa_fast vpa_fast_wire vpa_fast 0.1
vvdd_fast fast_supply_dd 0 dc {vdd} pwl(0 0 {fast} {vdd})
lvdd_fast fast_supply_dd vdd_fast_wire 1n
rvdd_fast vdd_fast_wire vdd_fast 0.1

* range high from each rail, EN tied to each rail or held at VSS, carrier input at rest behind 50 ohm
rrange_slow slow_supply_dd range_slow 1k
rrange_fast fast_supply_dd range_fast 1k
ben_slow en_slow_rail 0 v = {en_tied} * v(slow_supply_dd)
ben_fast en_fast_rail 0 v = {en_tied} * v(fast_supply_dd)
ren_slow en_slow_rail en_slow 1k
ren_fast en_fast_rail en_fast 1k
vtied tied_node 0 {en_tied}
rsource_slow rfin_slow 0 50
rsource_fast rfin_fast 0 50

xslow vpa_slow vdd_slow 0 rfin_slow range_slow en_slow rfout_slow jabifa_top
rload_slow rfout_slow 0 50
xfast vpa_fast vdd_fast 0 rfin_fast range_fast en_fast rfout_fast jabifa_top
rload_fast rfout_fast 0 50

.nodeset v(xslow.xbias.ng)=0.47 v(xfast.xbias.ng)=0.47
.save i(vslow) i(vvdd_slow) i(vfast) i(vvdd_fast) v(tied_node)
.save v(xslow.d) v(xslow.xswitch.sb) v(xslow.xswitch.sa) v(xslow.xswitch.da) v(xslow.ga) v(xslow.gb)
.save v(xfast.d) v(xfast.xswitch.sb) v(xfast.xswitch.sa) v(xfast.xswitch.da) v(xfast.ga) v(xfast.gb)
.save @m.xslow.xbias.xcore.xm5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xfast.xbias.xcore.xm5.msky130_fd_pr__pfet_01v8_lvt[id]

.control
* bias current at the operating point reached with the nodeset
op
let bias_op = abs(@m.xslow.xbias.xcore.xm5.msky130_fd_pr__pfet_01v8_lvt[id])
print bias_op

* both ramps from zero, 2 us of settling after the slow one, 1 ns steps at most
tran 1n 12u 0 1n uic
meas tran bias_slow avg @m.xslow.xbias.xcore.xm5.msky130_fd_pr__pfet_01v8_lvt[id] from=11.9u to=12u
meas tran bias_fast avg @m.xfast.xbias.xcore.xm5.msky130_fd_pr__pfet_01v8_lvt[id] from=11.9u to=12u
meas tran idle_vpa avg i(vslow) from=11.9u to=12u
meas tran idle_vdd avg i(vvdd_slow) from=11.9u to=12u
let idle_supply_ua = -1e6 * (idle_vpa + idle_vdd)

* peak stack voltages and gate levels during both ramps
let cascode_slow = v(xslow.d) - v(xslow.xswitch.sb)
let cascode_fast = v(xfast.d) - v(xfast.xswitch.sb)
let cascode_a_slow = v(xslow.xswitch.da) - v(xslow.xswitch.sa)
let cascode_a_fast = v(xfast.xswitch.da) - v(xfast.xswitch.sa)
let switch_peaks = vector(4)
let switch_peaks[0] = vecmax(v(xslow.xswitch.sb))
let switch_peaks[1] = vecmax(v(xslow.xswitch.sa))
let switch_peaks[2] = vecmax(v(xfast.xswitch.sb))
let switch_peaks[3] = vecmax(v(xfast.xswitch.sa))
let cascode_peaks = vector(4)
let cascode_peaks[0] = vecmax(cascode_slow)
let cascode_peaks[1] = vecmax(cascode_a_slow)
let cascode_peaks[2] = vecmax(cascode_fast)
let cascode_peaks[3] = vecmax(cascode_a_fast)
let gate_peaks = vector(4)
let gate_peaks[0] = vecmax(v(xslow.ga))
let gate_peaks[1] = vecmax(v(xslow.gb))
let gate_peaks[2] = vecmax(v(xfast.ga))
let gate_peaks[3] = vecmax(v(xfast.gb))
let vds_switch_v = vecmax(switch_peaks)
let vds_cascode_v = vecmax(cascode_peaks)
let gate_power_up_v = vecmax(gate_peaks)
print idle_supply_ua vds_switch_v vds_cascode_v gate_power_up_v

* the bias error only with EN tied high, since the bias rests off with EN low
if v(tied_node)[0] gt 0.5
  let error_slow = abs(abs(bias_slow) / op1.bias_op - 1)
  let error_fast = abs(abs(bias_fast) / op1.bias_op - 1)
  let bias_error_pct = 100 * (error_slow + (error_fast - error_slow) * (error_fast gt error_slow))
  print bias_error_pct
end
rusage all
.endc
.end
