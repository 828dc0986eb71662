* JABIFA gate driver

.subckt jabifa_driver RFIN RANGE IDRV GA GB VDD VSS

* bias mirror
XDIODE IDRV IDRV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the mirror, about 0.1 V above threshold at 20 uA
XFOOT FOOT IDRV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ four units, footer near saturation at tt
XCFOOT FOOT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF reservoir for the pull-down edges of X

* input coupling and self-bias
XCIN RFIN IN sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 290 fF, ten times the inverter gate
XRFB X IN VSS sky130_fd_pr__res_high_po w=1 l=6 $ 4.3 kohm, bias time constant near 1 ns

* input inverter
XP1 X IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ wide so the footer current sets the trip near VDD minus threshold
XN1 X IN FOOT VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ starved by the footer

* skewed second stage
XP2 Y X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak pull-up sets a low trip
XN2 Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ strong pull-down

* buffer stages
XP3 Z Y VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fan-out 3
XN3 Z Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fan-out 3
XP4 W Z VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ fan-out 3.5
XN4 W Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out 3.5

* range gate for segment B
XPNW NB W VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ drives the B output stage alone
XPNR NB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds NB high in the low range, static
XNNW NB W STACK VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ twice the inverter width for the stack
XNNR STACK RANGE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ twice the inverter width for the stack

* segment B output stage
XPB GB NB VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ 100 ps rise into 380 fF at ss_cold
XNB GB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 100 ps fall into 380 fF at ss_cold

* segment A output stages
XPA1 A1 W VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ fan-out 3.5
XNA1 A1 W VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fan-out 3.5
XPA GA A1 VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32 $ 100 ps rise into 140 fF at ss_cold
XNA GA A1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ 100 ps fall into 140 fF at ss_cold

* wire loads
CWIN IN VSS 5f
CWX X VSS 5f
CWF FOOT VSS 5f
CWY Y VSS 2f
CWZ Z VSS 3f
CWW W VSS 10f
CWS STACK VSS 5f
CWNB NB VSS 10f
CWA1 A1 VSS 5f
CWI IDRV VSS 5f
.ends jabifa_driver
