* JABIFA output switch
.subckt jabifa_switch D GA GB VCAS EN VSS CT

* Junction areas: nf fingers of width wf = w/nf on 0.29 um diffusion strips,
* drain on nf/2 strips and source on nf/2+1, so ad = nf/2*wf*0.29,
* as = (nf/2+1)*wf*0.29, pd = nf/2*2*(wf+0.29), ps = (nf/2+1)*2*(wf+0.29).

* segment B stack
XSB sb GB VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328 $ gate load near 0.4 pF for the driver
XCB D gcb sb VSS sky130_fd_pr__nfet_01v8 w=450 l=0.15 nf=90 ad=65.25 as=66.7 pd=476.1 ps=486.68 $ 1.5x the switch. Its Cgs is charged with sb every off half, and at 900 um that cost 7 points of drain efficiency

* segment B cascode gate
* The gate is coupled to D by the cascode's own overlap capacitance alone. A
* coupling MIM would add its series value to C_out and detune the 3f0 open.
* The PMOS clamps the gate to VCAS while the stack conducts, so the gate only
* rises above VCAS in the off half.
XPB gcb clamp_gate VCAS gcb sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ restores the gate within 0.1 ns of the drain falling
XMB gcb VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.39 pF, so that with VCAS at the supply the gate rises only as far as splits the drain peak evenly (1.89 V on each at ff_cold 1.65 V)
XRB VCAS gcb VSS sky130_fd_pr__res_high_po w=5 l=6.4 $ about 500 ohm, gate time constant under 1 ns

* clamp gate drive
* The clamps are gated by the drain swing through XCG, centred on 0.8 VCAS
* rather than on VPA. Gated by D itself their oxide saw D - VCAS, 2.1 V at the
* drain peak at ff_cold 1.65 V. The shift keeps the low excursion that turns
* them on at ss_cold 1.35 V and takes 0.3 V off the high one.
XCG D clamp_gate sky130_fd_pr__cap_mim_m3_1 w=24 l=10.67 $ 0.52 pF, six times the clamps' gates, so clamp_gate follows about 0.9 of D
XRGU VCAS clamp_gate VSS sky130_fd_pr__res_high_po w=0.35 l=20.6 $ 20 kohm, with XRGD1 and XRGD2 sets 0.8 VCAS at 12 uA to 14 uA over the corners
XRGD1 clamp_gate CT VSS sky130_fd_pr__res_high_po w=0.35 l=42.6 $ 40 kohm, half of the lower leg, so that each half lies along the D bus
XRGD2 CT clamp_foot VSS sky130_fd_pr__res_high_po w=0.35 l=42.6 $ 40 kohm, 8 ns with XCG, twenty periods of the carrier

* divider cut-off
* With EN low the divider carries no current and clamp_gate rests at VCAS, so
* the clamps stay off while the bias block holds VCAS at the supply.
XEN clamp_foot EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.75 kohm on at ss 85 C 1.35 V, under 1 % of the 80 kohm lower leg. Standard threshold, so about 90 pA off at ff 85 C 1.65 V

* segment A ballast
* R_bal = 345.8/(w+0.156) + 325*(l+0.247)/w ohm at tt (w and l in um),
* so 153 ohm at w = 10 gives l = 3.43.
XBAL D da VSS sky130_fd_pr__res_high_po w=10 l=3.43 $ 153 ohm, centres the low range over its corners and mismatch

* segment A stack
XSA sa GA VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ R_on,A near 15 % of the ballast, small so the ballast charges little of A in the off half
XCA da gca sa VSS sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8 $ 1.5x the switch, as in B

* segment A cascode gate
XPA gca clamp_gate VCAS gca sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ B clamp scaled by the cascode width
XMA gca VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 $ 85 fF; a larger one moves the drain peak onto A's cascode at its turn-on edge
XRA VCAS gca VSS sky130_fd_pr__res_high_po w=1.41 l=5.3 $ about 1.5 kohm, under 1 ns with the smaller gate

* The drawn switch (layout/jabifa_switch.tcl) replaces the estimated wire and
* well loads, so this schematic carries none and matches the layout in LVS.

.ends jabifa_switch
