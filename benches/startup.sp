* JABIFA start-up from supply ramps of 10 us and 10 ns, no carrier
.param vdd=1.5 ramp=10u

.include "../spice/jabifa_top.spice"

* both supplies ramp from zero through bond wire and pad
vvpa supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
lvpa supply vpa_wire 1n
rvpa vpa_wire vpa 0.1
vvdd supply_dd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
lvdd supply_dd vdd_wire 1n
rvdd vdd_wire vdd 0.1

* range high from the rail, carrier input at rest
erange range_pin 0 supply_dd 0 1
rsource rfin 0 50

xdut vpa vdd 0 rfin range_pin rfout jabifa_top
rload rfout 0 50

.nodeset v(xdut.xbias.ng)=0.47
.save v(supply) i(vvpa) i(vvdd) v(xdut.d) v(xdut.xswitch.sb) v(xdut.xswitch.sa) v(xdut.xswitch.da) v(xdut.ga) v(xdut.gb)
.save @m.xdut.xbias.xcore.xm5.msky130_fd_pr__pfet_01v8_lvt[id]

.control
* bias current at the operating point reached with the nodeset
op
let bias_op = abs(@m.xdut.xbias.xcore.xm5.msky130_fd_pr__pfet_01v8_lvt[id])

* slow ramp, then 2 us to settle
alterparam ramp = 10u
reset
tran 10n 12u 0 1n uic
meas tran bias_slow avg @m.xdut.xbias.xcore.xm5.msky130_fd_pr__pfet_01v8_lvt[id] from=11.9u to=12u
meas tran idle_vpa avg i(vvpa) from=11.9u to=12u
meas tran idle_vdd avg i(vvdd) from=11.9u to=12u
let vds_switch_slow = max(vecmax(v(xdut.xswitch.sb)), vecmax(v(xdut.xswitch.sa)))
let vds_cascode_slow = max(vecmax(v(xdut.d) - v(xdut.xswitch.sb)), vecmax(v(xdut.xswitch.da) - v(xdut.xswitch.sa)))
let gate_slow = max(vecmax(v(xdut.ga)), vecmax(v(xdut.gb)))

* fast ramp, then 2 us to settle
alterparam ramp = 10n
reset
tran 0.5n 2.01u 0 0.5n uic
meas tran bias_fast avg @m.xdut.xbias.xcore.xm5.msky130_fd_pr__pfet_01v8_lvt[id] from=1.91u to=2.01u
let vds_switch_fast = max(vecmax(v(xdut.xswitch.sb)), vecmax(v(xdut.xswitch.sa)))
let vds_cascode_fast = max(vecmax(v(xdut.d) - v(xdut.xswitch.sb)), vecmax(v(xdut.xswitch.da) - v(xdut.xswitch.sa)))
let gate_fast = max(vecmax(v(xdut.ga)), vecmax(v(xdut.gb)))

* worst of both ramps
let bias_error_pct = 100 * max(abs(abs(bias_slow) / bias_op - 1), abs(abs(bias_fast) / bias_op - 1))
let idle_supply_ua = -1e6 * (idle_vpa + idle_vdd)
let vds_switch_v = max(vds_switch_slow, vds_switch_fast)
let vds_cascode_v = max(vds_cascode_slow, vds_cascode_fast)
let gate_power_up_v = max(gate_slow, gate_fast)
print bias_error_pct idle_supply_ua vds_switch_v vds_cascode_v gate_power_up_v
rusage all
.endc
