* JABIFA start-up from supply ramps of 10 us and 10 ns, no carrier, with EN tied high and with EN held low
.param vdd=1.5 slow=10u fast=10n
.include "../spice/jabifa_top.spice"

* one pair of amplifiers for each supply ramp, each through its own bond wires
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

* range high and EN tied high from each rail, carrier input at rest behind 50 ohm
rrange_slow slow_supply_dd range_slow 1k
rrange_fast fast_supply_dd range_fast 1k
ren_slow slow_supply_dd en_slow 1k
ren_fast fast_supply_dd en_fast 1k
rsource_slow rfin_slow 0 50
rsource_fast rfin_fast 0 50

xslow vpa_slow vdd_slow 0 rfin_slow range_slow en_slow rfout_slow jabifa_top
rload_slow rfout_slow 0 50
xfast vpa_fast vdd_fast 0 rfin_fast range_fast en_fast rfout_fast jabifa_top
rload_fast rfout_fast 0 50

* the same with EN held low, on the same rails
ren_slow_off en_slow_off 0 1k
ren_fast_off en_fast_off 0 1k
rsource_slow_off rfin_slow_off 0 50
rsource_fast_off rfin_fast_off 0 50
xslow_off vpa_slow vdd_slow 0 rfin_slow_off range_slow en_slow_off rfout_slow_off jabifa_top
rload_slow_off rfout_slow_off 0 50
xfast_off vpa_fast vdd_fast 0 rfin_fast_off range_fast en_fast_off rfout_fast_off jabifa_top
rload_fast_off rfout_fast_off 0 50

.nodeset v(xslow.xbias.ng)=0.47 v(xfast.xbias.ng)=0.47
.save i(vslow) i(vvdd_slow) i(vfast) i(vvdd_fast)
.save v(xslow.d) v(xslow.xswitch.sb) v(xslow.xswitch.sa) v(xslow.xswitch.da) v(xslow.ga) v(xslow.gb)
.save v(xfast.d) v(xfast.xswitch.sb) v(xfast.xswitch.sa) v(xfast.xswitch.da) v(xfast.ga) v(xfast.gb)
.save v(xslow_off.d) v(xslow_off.xswitch.sb) v(xslow_off.xswitch.sa) v(xslow_off.xswitch.da) v(xslow_off.ga) v(xslow_off.gb)
.save v(xfast_off.d) v(xfast_off.xswitch.sb) v(xfast_off.xswitch.sa) v(xfast_off.xswitch.da) v(xfast_off.ga) v(xfast_off.gb)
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
* the slow rails also feed the pair held low, which adds its power-down current of under a microamp
meas tran idle_vpa avg i(vslow) from=11.9u to=12u
meas tran idle_vdd avg i(vvdd_slow) from=11.9u to=12u
let error_slow = abs(abs(bias_slow) / op1.bias_op - 1)
let error_fast = abs(abs(bias_fast) / op1.bias_op - 1)
let bias_error_pct = 100 * (error_slow + (error_fast - error_slow) * (error_fast gt error_slow))
let idle_supply_ua = -1e6 * (idle_vpa + idle_vdd)

* peak stack voltages and gate levels during both ramps, EN tied high (first four) and EN held low
let switch_peaks = vector(8)
let cascode_peaks = vector(8)
let gate_peaks = vector(8)
let switch_peaks[0] = vecmax(v(xslow.xswitch.sb))
let switch_peaks[1] = vecmax(v(xslow.xswitch.sa))
let cascode_peaks[0] = vecmax(v(xslow.d) - v(xslow.xswitch.sb))
let cascode_peaks[1] = vecmax(v(xslow.xswitch.da) - v(xslow.xswitch.sa))
let gate_peaks[0] = vecmax(v(xslow.ga))
let gate_peaks[1] = vecmax(v(xslow.gb))
let switch_peaks[2] = vecmax(v(xfast.xswitch.sb))
let switch_peaks[3] = vecmax(v(xfast.xswitch.sa))
let cascode_peaks[2] = vecmax(v(xfast.d) - v(xfast.xswitch.sb))
let cascode_peaks[3] = vecmax(v(xfast.xswitch.da) - v(xfast.xswitch.sa))
let gate_peaks[2] = vecmax(v(xfast.ga))
let gate_peaks[3] = vecmax(v(xfast.gb))
let switch_peaks[4] = vecmax(v(xslow_off.xswitch.sb))
let switch_peaks[5] = vecmax(v(xslow_off.xswitch.sa))
let cascode_peaks[4] = vecmax(v(xslow_off.d) - v(xslow_off.xswitch.sb))
let cascode_peaks[5] = vecmax(v(xslow_off.xswitch.da) - v(xslow_off.xswitch.sa))
let gate_peaks[4] = vecmax(v(xslow_off.ga))
let gate_peaks[5] = vecmax(v(xslow_off.gb))
let switch_peaks[6] = vecmax(v(xfast_off.xswitch.sb))
let switch_peaks[7] = vecmax(v(xfast_off.xswitch.sa))
let cascode_peaks[6] = vecmax(v(xfast_off.d) - v(xfast_off.xswitch.sb))
let cascode_peaks[7] = vecmax(v(xfast_off.xswitch.da) - v(xfast_off.xswitch.sa))
let gate_peaks[6] = vecmax(v(xfast_off.ga))
let gate_peaks[7] = vecmax(v(xfast_off.gb))
let vds_switch_v = vecmax(switch_peaks)
let vds_cascode_v = vecmax(cascode_peaks)
let gate_power_up_v = vecmax(gate_peaks)
let gate_en_high_v = vecmax(gate_peaks[0,3])
let gate_en_low_v = vecmax(gate_peaks[4,7])
print bias_error_pct idle_supply_ua vds_switch_v vds_cascode_v gate_power_up_v gate_en_high_v gate_en_low_v
rusage all
.endc
.end
