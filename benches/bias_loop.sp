* JABIFA bias loop gain
.include "../spice/jabifa_bias.spice"

* supply, one bond wire and pad for each instance
Vsupply supply 0 {vdd}
Lclosed supply pad_closed 1n
Rclosed pad_closed vdd_closed 0.1
Lopen supply pad_open 1n
Ropen pad_open vdd_open 0.1
Lreplica supply pad_replica 1n
Rreplica pad_replica vdd_replica 0.1

* closed loop, sets the gate bias; EN and the driver's judge tied high and the clamp divider's tap low on every instance
Xclosed vdd_closed 0 idrv_closed vcas_closed vdd_closed ready_closed 0 vdd_closed jabifa_bias
Xdriver_closed idrv_closed idrv_closed 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* open loop, gate driven and diode node loaded by the gate of a replica
Vgate gate 0 dc 0.5 ac 1
Xopen vdd_open 0 idrv_open vcas_open gate drive vdd_open ready_open 0 vdd_open jabifa_bias_core
Xdriver_open idrv_open idrv_open 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreplica vdd_replica 0 idrv_replica vcas_replica drive diode_replica vdd_replica ready_replica 0 vdd_replica jabifa_bias_core
Xdriver_replica idrv_replica idrv_replica 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
* bias the open gate at the closed-loop operating point
op
let gate_bias = v(xclosed.ng)
alter vgate dc = gate_bias

* sweep the loop
ac dec 50 1k 10G
let gain = mag(v(drive)/v(gate))
let loop_gain = vecmax(gain)
let loop_gain_dc = gain[0]
print loop_gain loop_gain_dc
rusage all
.endc
