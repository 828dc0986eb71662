* JABIFA bias generator

* Junction estimate on every transistor: 0.29 um diffusion, nf+1 strips shared
* between drain and source, so ad = as = 0.29*(w/nf)*(nf+1)/2 and
* pd = ps = 2*(w/nf+0.29)*(nf+1)/2.

* GATE is the gate of the 4x device and DIODE the node that drives it. The
* cell joins them. They are separate ports so that the loop can be opened
* on the real devices.
.subckt jabifa_bias_core VDD VSS IDRV VCAS GATE DIODE EN READY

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
XM15 START RUNB STACK7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XC3 VDD START sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ lifts START with a fast supply ramp
XM16 PG START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls PG down while START is high, standard vt so it stays off at START near 0

* power-down
* EN low pulls the mirror gate to VDD and the diode and start nodes to VSS,
* and turns off the last device of the start-up pull-up, whose other nodes
* then sit at VDD, so no branch of the bias conducts and no node floats.
* Every PMOS that sees the supply across it while off is at least 0.2 um
* long, because pfet_01v8 at 0.15 um leaks about 20 nA/um at ff and 85 C.
XNRUN RUNB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ enable inverter
XPRUN RUNB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ enable inverter
XPGUP PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror gate to VDD
XDIDN DIODE RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode node to VSS
XSTDN START RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start node to VSS

* valid detector
* A unit of the mirror must pull OKN over the threshold of XOKN through XROK,
* which takes about 4 uA against the 10 uA of a running branch. The loop's
* current follows 1/R, as does the reference, so the ratio holds over corners.
XMOK OKN PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61 $ one unit of XM4
XROK OKN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=160 $ 150 kohm
XOKN OKB OKN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, trips near its threshold
XOKP OKB OKN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so the trip sits just above the nfet threshold
XOKIN OK OKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ buffer
XOKIP OK OKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ buffer

* valid latch
* OKL is set by OK and cleared only by EN low, so the kick fires once a
* wake-up and a bias that cannot hold its operating point is not kicked
* again and again. QN's pull-up outpulls OKL's, so the latch powers up
* clear with EN tied high, in a slow ramp as in a fast one.
XQNP1 QNS OK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ NOR of OK and OKL, strong
XQNP2 QN OKL QNS VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ NOR of OK and OKL, strong
XQNN1 QN OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of OK and OKL
XQNN2 QN OKL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of OK and OKL
XQP1 QS RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of RUNB and QN, weak
XQP2 OKL QN QS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of RUNB and QN, weak
XQN1 OKL RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of RUNB and QN
XQN2 OKL QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of RUNB and QN

* start-up kick
* While EN is high and the loop has not yet been valid, XKICK pulls the
* mirror gate down, so the bias starts within tens of nanoseconds of EN
* whatever the supply did. KICK = EN and not OK and not OKL: OK ends the
* kick at once, before the slow latch has set, so the mirror gate does not
* overshoot far.
XKP1 KICKS RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR of RUNB, OK and OKL
XKP2 KICKT OKL KICKS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR of RUNB, OK and OKL
XKP3 KICK OK KICKT VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR of RUNB, OK and OKL
XKN1 KICK RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of RUNB, OK and OKL
XKN2 KICK OKL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of RUNB, OK and OKL
XKN3 KICK OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of RUNB, OK and OKL
XKICK PG KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few hundred uA into the mirror gate

* VCAS hold and hand-over
* VCAS is held at VDD in power-down, so the cascode gates are ready at wake-up.
* The hold lets go once the loop is valid (OK, or OKL once it has set), XM6
* then holds VCAS, and READY follows the hold's own gate, so the driver is
* released only after the hand-over.
XHNA1 HANDB EN HANDS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ EN and either OK or OKL
XHNA2 HANDS OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ EN and either OK or OKL
XHNA3 HANDS OKL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ EN and either OK or OKL
XHPA1 HANDB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ EN and either OK or OKL
XHPA2 HANDP OK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ EN and either OK or OKL
XHPA3 HANDB OKL HANDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ EN and either OK or OKL
XHIN READY HANDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the hold and READY
XHIP READY HANDB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the hold and READY
XVH VCAS READY VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the clamp divider's 16 uA until the hand-over

* wire loads
CW1 DIODE VSS 10f $ wire load
CW2 PG VSS 15f $ wire load
CW3 SOURCE VSS 3f $ wire load
CW4 START VSS 3f $ wire load
CW5 VCAS VSS 10f $ wire load
CW6 OKN VSS 3f $ wire load
CW7 READY VSS 5f $ wire load
CW8 RUNB VSS 3f $ wire load
CW9 OKL VSS 3f $ wire load
.ends jabifa_bias_core

.subckt jabifa_bias VDD VSS IDRV VCAS EN READY
XCORE VDD VSS IDRV VCAS NG NG EN READY jabifa_bias_core
.ends jabifa_bias
