* JABIFA bias generator

* Junction estimate on every transistor: 0.29 um diffusion, nf+1 strips shared
* between drain and source, so ad = as = 0.29*(w/nf)*(nf+1)/2 and
* pd = ps = 2*(w/nf+0.29)*(nf+1)/2.

* GATE is the gate of the 4x device and DIODE the node that drives it. The
* cell joins them. They are separate ports so that the loop can be opened
* on the real devices.
.subckt jabifa_bias_core VDD VSS IDRV VCAS GATE DIODE EN READY CT PREP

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
XM15 START ONB STACK7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XC3 VDD START sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ lifts START with a fast supply ramp
XM16 PG START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls PG down while START is high, standard vt so it stays off at START near 0

* power-down
* ON low pulls the mirror gate to VDD and the diode and start nodes to VSS,
* and turns off the last device of the start-up pull-up, whose other nodes
* then sit at VDD, so no branch of the bias conducts and no node floats.
* Every PMOS that sees the supply across it while off is at least 0.2 um
* long, because pfet_01v8 at 0.15 um leaks about 20 nA/um at ff and 85 C.
XNRUN RUNB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ enable inverter
XPRUN RUNB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ enable inverter
XPGUP PG ON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror gate to VDD in a few ns against its 4 pF
XDIDN DIODE ONB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode node to VSS
XSTDN START ONB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start node to VSS

* power-down completion
* A power-down runs until the bias is off, whatever EN does meanwhile, so
* that every wake-up starts from the state of a long power-down and gets its
* kick. PEND is set while EN is low. It clears once EN is high and OK reads
* low with XMOK2 added to the valid detector, that is with the mirror at
* under about 8 % of its running current. ON = EN and not PEND.
XCLP1 CLRS RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR of RUNB and OK
XCLP2 CLR OK CLRS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR of RUNB and OK
XCLN1 CLR RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of RUNB and OK
XCLN2 CLR OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of RUNB and OK
XPNP1 PENDS CLR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR of CLR and ON
XPNP2 PEND ON PENDS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR of CLR and ON
XPNN1 PEND CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of CLR and ON
XPNN2 PEND ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of CLR and ON
XONP1 ONS RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR of RUNB and PEND
XONP2 ON PEND ONS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR of RUNB and PEND
XONN1 ON RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of RUNB and PEND
XONN2 ON PEND VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of RUNB and PEND
XOBN ONB ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the power-down pulls and the latches
XOBP ONB ON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the power-down pulls and the latches

* valid detector
* A unit of the mirror must pull OKN over the threshold of XOKN through XROK,
* which takes about 4 uA against the 10 uA of a running branch. The loop's
* current follows 1/R, as does the reference, so the ratio holds over corners.
XMOK OKN PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61 $ one unit of XM4
XROK OKN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=160 $ 150 kohm
XOKN OKB OKN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, trips near its threshold
XMOK2 OKS PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03 $ about three units, in while ON is low, so OK then falls only under about 8 % of the running current; l=1 against leakage, 60 nA at ff 85 C
XOKSW OKN ON OKS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ XMOK2 in while ON is low
XOKP OKB OKN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so the trip sits just above the nfet threshold
XOKIN OK OKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ buffer
XOKIP OK OKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ buffer

* valid latch
* OKL is set by OK and cleared only by ON low, so the kick fires once a
* wake-up and a bias that cannot hold its operating point is not kicked
* again and again. QN's pull-up outpulls OKL's, so the latch powers up
* clear with EN tied high, in a slow ramp as in a fast one.
XQNP1 QNS OK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ NOR of OK and OKL, strong
XQNP2 QN OKL QNS VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ NOR of OK and OKL, strong
XQNN1 QN OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of OK and OKL
XQNN2 QN OKL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of OK and OKL
XQP1 QS ONB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of ONB and QN, weak
XQP2 OKL QN QS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of ONB and QN, weak
XQN1 OKL ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of ONB and QN
XQN2 OKL QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of ONB and QN

* start-up kick
* While ON is high and the loop has not yet been valid, XKICK pulls the
* mirror gate down, so the bias starts within tens of nanoseconds of EN
* whatever the supply did. KICK = ON and not OK and not OKL: OK ends the
* kick at once, before the slow latch has set, so the mirror gate does not
* overshoot far.
XKP1 KICKS ONB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR of ONB, OK and OKL
XKP2 KICKT OKL KICKS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR of ONB, OK and OKL
XKP3 KICK OK KICKT VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR of ONB, OK and OKL
XKN1 KICK ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of ONB, OK and OKL
XKN2 KICK OKL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of ONB, OK and OKL
XKN3 KICK OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of ONB, OK and OKL
XKICK PG KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few hundred uA into the mirror gate

* wake-up judges
* READY rises once the bias is valid and every node that the first pulses
* depend on is at its operating point, and then holds until EN falls,
* because the pulses move the clamp gate and VDDI. The judges run only
* while JUDGE (ON and not READY) is high.
XJGP1 JUDGES ONB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR of ONB and READY
XJGP2 JUDGE READY JUDGES VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR of ONB and READY
XJGN1 JUDGE ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of ONB and READY
XJGN2 JUDGE READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of ONB and READY
XJBN JUDGEB JUDGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ inverter
XJBP JUDGEB JUDGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter

* clamp-gate judge
* CT is the middle of the switch's clamp divider, half of the clamp gate.
* CREF divides VCAS alike with a shorter upper leg, 0.420 against 0.404, so
* CMB falls once the clamp gate is within 0.032 VCAS (53 mV at 1.65 V) of
* its settled 0.8 VCAS, about 1.8 of its 8 ns time constants from VCAS.
* The margin is kept wide against the mismatch of the pair and of the two
* dividers, since a judge that never trips leaves the amplifier dead.
* Once READY is up CMB is held low, not high. A judge that read unsettled
* when READY cut it off gave READY a second level near half the supply at
* the operating point, which some mismatch samples found.
XRCU VCAS CREF VSS sky130_fd_pr__res_high_po w=0.35 l=60.4 $ 56 kohm
XRCD CREF CFOOT VSS sky130_fd_pr__res_high_po w=0.35 l=42.6 $ 40 kohm, as XRGD2 in the switch
XRCS CFOOT JUDGE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the switch's XEN, so the two ratios match
XCTL CTS PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ half unit, 5 uA tail
XCTS CTAIL JUDGEB CTS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail off outside the judge
XCPA CMP CT CTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ PMOS pair, since CT sits near 0.4 VCAS; 8 um2 for matching, 65 fF on CT
XCPB CNB CREF CTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ PMOS pair
XCNB CNB CNB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, 4 um2 for matching
XCNA CMP CNB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, 4 um2 for matching
XCPD CMP JUDGEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds CMP low outside the judge
XC2N CMB CMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second stage, twice XCNB, so it trips where the pair balances
XC2P CMBS PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ half unit, the tail's current
XC2S CMB JUDGEB CMBS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off outside the judge
XC2U CMB ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds CMB high in power-down, so a wake-up starts unjudged
XC2D CMB JUDGEB CMBD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds CMB low once READY is up
XC2E CMBD ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds CMB low once READY is up

* VCAS judge
* VCB is high while VCAS is more than about 0.3 V under VDD, where XVCP
* outpulls a quarter unit of IDRV.
XVCP VCB VCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ wide, so it trips well under its threshold
XVCN VCB IDRV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 5 uA
XVCU VCB ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ defines VCB in power-down

* READY latch
* GO = (OK or OKL) and not CMB and not VCB and PREP. READY = ON and (GO or READY).
XOAP1 OAS OK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR of OK and OKL
XOAP2 OAB OKL OAS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR of OK and OKL
XOAN1 OAB OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of OK and OKL
XOAN2 OAB OKL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of OK and OKL
XPRN PREPB PREP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ inverter
XPRP PREPB PREP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter
XGOP1 GOS1 OAB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ NOR of OAB, CMB, VCB and PREPB
XGOP2 GOS2 CMB GOS1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ NOR of OAB, CMB, VCB and PREPB
XGOP3 GOS3 VCB GOS2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ NOR of OAB, CMB, VCB and PREPB
XGOP4 GO PREPB GOS3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ NOR of OAB, CMB, VCB and PREPB
XGON1 GO OAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of OAB, CMB, VCB and PREPB
XGON2 GO CMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of OAB, CMB, VCB and PREPB
XGON3 GO VCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of OAB, CMB, VCB and PREPB
XGON4 GO PREPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of OAB, CMB, VCB and PREPB
XHNA1 HANDB ON HANDS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ ON and either GO or READY
XHNA2 HANDS GO VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ ON and either GO or READY
XHNA3 HANDS READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ ON and either GO or READY
XHPA1 HANDB ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ ON and either GO or READY
XHPA2 HANDP GO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ ON and either GO or READY
XHPA3 HANDB READY HANDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ ON and either GO or READY
XHIN READY HANDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the hold and READY
XHIP READY HANDB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the hold and READY

* VCAS hold
* VCAS is held at VDD until READY, so the cascode gates are ready at
* wake-up, and XM6 holds it from then on.
XVH VCAS READY VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the clamp divider's 12 uA to 14 uA and the judge's 16 uA until READY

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
CW10 ON VSS 3f $ wire load
CW11 ONB VSS 5f $ wire load
CW12 PEND VSS 2f $ wire load
CW13 CLR VSS 2f $ wire load
CW14 JUDGE VSS 3f $ wire load
CW15 JUDGEB VSS 3f $ wire load
CW16 CMP VSS 2f $ wire load
CW22 CMB VSS 2f $ wire load
CW17 CREF VSS 3f $ wire load
CW18 GO VSS 3f $ wire load
CW19 VCB VSS 2f $ wire load
CW20 CT VSS 3f $ wire load
CW21 PREP VSS 3f $ wire load
.ends jabifa_bias_core

.subckt jabifa_bias VDD VSS IDRV VCAS EN READY CT PREP
XCORE VDD VSS IDRV VCAS NG NG EN READY CT PREP jabifa_bias_core
.ends jabifa_bias
