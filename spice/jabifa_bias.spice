* JABIFA bias generator

* Junction estimate on every transistor: 0.29 um diffusion, nf+1 strips shared
* between drain and source, so ad = as = 0.29*(w/nf)*(nf+1)/2 and
* pd = ps = 2*(w/nf+0.29)*(nf+1)/2.

* GATE is the gate of the 4x device and DIODE the node that drives it. The
* cell joins them. They are separate ports so that the loop can be opened
* on the real devices.
.subckt jabifa_bias_core VDD VSS IDRV VCAS GATE DIODE

* beta multiplier, 4:1 pair in weak inversion
XM1 DIODE DIODE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61 $ W/L 40 holds 10 uA near weak inversion (gm/Id 22), lvt for ss_cold headroom
XM2 PG GATE SOURCE VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=32 ad=23.93 as=23.93 pd=174.6 ps=174.6 $ four units of XM1
XR1 SOURCE VSS VSS sky130_fd_pr__res_high_po w=1.41 l=23.4 $ length trimmed for 10 uA a branch and 20 uA at IDRV at tt
XM3 DIODE PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61 $ long for output resistance, Vsg 0.71 V at ss_cold
XM4 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61 $ mirror reference, same as XM3

* IDRV source
XM5 IDRV PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=16 ad=12.32 as=12.32 pd=89.93 ps=89.93 $ two units of XM4 for 20 uA, vdsat under 0.2 V fits the 0.45 V headroom

* VCAS level
XM6 VCAS PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=10 ad=7.975 as=7.975 pd=58.19 ps=58.19 $ ten times the W/L of XM4, charges the decoupling in about 0.1 us, no DC current so VCAS sits at VDD
XC1 VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ decoupling, 1.8 pF
XC2 VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ decoupling, 1.8 pF

* start-up
* The weak pull-up is the only static current of the start-up once the loop
* runs, so it is a long stack rather than a resistor.
XM7 START DIODE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87 $ quarter of XM1, sinks over 30 times the pull-up current
XM8 STACK1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, 20-70 nA over corners
XM9 STACK2 VSS STACK1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XM10 STACK3 VSS STACK2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XM11 STACK4 VSS STACK3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XM12 STACK5 VSS STACK4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XM13 STACK6 VSS STACK5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XM14 STACK7 VSS STACK6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XM15 START VSS STACK7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XC3 VDD START sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ lifts START with a fast supply ramp
XM16 PG START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls PG down while START is high, standard vt so it stays off at START near 0

* wire loads
CW1 DIODE VSS 10f $ wire load
CW2 PG VSS 15f $ wire load
CW3 SOURCE VSS 3f $ wire load
CW4 START VSS 3f $ wire load
CW5 VCAS VSS 10f $ wire load
.ends jabifa_bias_core

.subckt jabifa_bias VDD VSS IDRV VCAS
XCORE VDD VSS IDRV VCAS NG NG jabifa_bias_core
.ends jabifa_bias
