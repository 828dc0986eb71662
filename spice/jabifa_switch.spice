* JABIFA output switch
.subckt jabifa_switch D GA GB VCAS VSS

* Junction areas of every transistor: nf fingers of width wf = w/nf, 0.29 um
* diffusion strips, drain on the nf/2 inner strips, source on the nf/2+1 others
* (ad = nf/2*wf*0.29, as = (nf/2+1)*wf*0.29, pd = nf*(wf+0.29), ps = (nf+2)*(wf+0.29)).

* Segment B stack
XSB sb GB VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328 $ GB load held near 350 fF, 5.0 ohm at ss_hot
XCB D gcb sb VSS sky130_fd_pr__nfet_01v8 w=900 l=0.15 nf=180 ad=130.5 as=131.9 pd=952.2 ps=962.8 $ 3x switch, stack under 8 ohm at ss_hot with the gate near 1.2 V

* Segment B cascode gate
* The PMOS clamps the gate to VCAS while D is low, so the gate swings upward
* only and the cascode keeps its full drive in the conducting half. Its n-well
* sits on the gate node to keep the well diode off when the gate rises above
* VCAS. Note that its oxide sees D - VCAS, about 2.0 V at a 3.6 V drain peak.
XPB gcb D VCAS gcb sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3 $ gate back to about 0.1 V under VCAS in the conducting half
XRB VCAS gcb VSS sky130_fd_pr__res_high_po w=5 l=6.4 $ about 500 ohm, gate time constant under 4 ns

* Segment B gate divider, 1 coupling and 4 grounded cells of the same 20 um MIM
* The ratio of equal cells sets k near 0.3, so the cap corners move it little.
XKB D gcb sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ coupling cell
XMB1 gcb VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ grounded cell
XMB2 gcb VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ grounded cell
XMB3 gcb VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ grounded cell
XMB4 gcb VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ grounded cell

* Segment A ballast
* R_bal = 345.8/(w+0.156) + 325*(l+0.247)/w ohm at tt (w, l in um), so
* l = (R_bal - 345.8/(w+0.156))*w/325 - 0.247; 170 ohm at w = 10 gives l = 3.94.
XBAL D da VSS sky130_fd_pr__res_high_po w=10 l=3.94 $ 170 ohm starting value

* Segment A stack
XSA sa GA VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ a third of B
XCA da gca sa VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328 $ a third of B

* Segment A cascode gate
XPA gca da VCAS gca sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ a third of B
XRA VCAS gca VSS sky130_fd_pr__res_high_po w=1.41 l=5.3 $ about 1.5 kohm, 3x B for the same time constant

* Segment A gate divider, cells of a third of the B cell area
XKA da gca sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 $ coupling cell
XMA1 gca VSS sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 $ grounded cell
XMA2 gca VSS sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 $ grounded cell
XMA3 gca VSS sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 $ grounded cell
XMA4 gca VSS sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 $ grounded cell

* Wire and well loads
CWD D VSS 40f $ wire load, drain bus
CWSB sb VSS 15f $ wire load, B stack middle
CWSA sa VSS 5f $ wire load, A stack middle
CWGB gcb VSS 10f $ wire load, B cascode gate
CWGA gca VSS 10f $ wire load, A cascode gate
CNWB gcb VSS 30f $ n-well of XPB to substrate, estimated
CNWA gca VSS 10f $ n-well of XPA to substrate, estimated

.ends jabifa_switch
