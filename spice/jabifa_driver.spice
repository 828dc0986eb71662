* JABIFA gate driver

.subckt jabifa_driver RFIN RANGE IDRV GA GB VDD VSS

* bias mirror
XDIODE IDRV IDRV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the mirror, about 0.1 V above threshold at 20 uA
XFOOT FOOT IDRV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ four units, footer near saturation at tt
XCFOOT FOOT VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF reservoir, the footer sags under 0.1 V on each fall of X

* input coupling and self-bias
XCIN RFIN IN sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 290 fF, ten times the inverter gate
XRFB X IN VSS sky130_fd_pr__res_high_po w=1 l=6 $ 4.3 kohm, bias time constant near 1 ns

* input inverter
XP1 X IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ wide so the footer current sets the trip near VDD minus threshold
XN1 X IN FOOT VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ starved by the footer

* skewed second stage
XP2 Y X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.9 as=2.9 pd=21.4 ps=21.4 $ lvt for ss_cold, half of XN2 so the trip sits 60 mV or more below the rest point of X
XN2 Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.4 ps=41.4 $ strong pull-down, the rest point of X reads high

* Y loses about a tenth of the period at the skewed stage. The stages after it
* alternate low and high trip points, so each one widens the pulse again.

* segment B chain, range gate first where the load is small
XPNY ZB Y VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.17 as=2.17 pd=15.9 ps=15.9
XPNR ZB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds ZB high in the low range, static
XNNY ZB Y STACK VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ low trip
XNNR STACK RANGE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
XPWB WB ZB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.08 as=5.08 pd=37 ps=37 $ high trip
XNWB WB ZB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XPVB NB WB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=9.42 as=9.42 pd=68.8 ps=68.8 $ fan-out 3 into the output stage
XNVB NB WB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=4 ad=3.26 as=3.26 pd=23.9 ps=23.9 $ low trip
XPB GB NB VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=23.9 as=23.9 pd=175 ps=175 $ 70 ps rise into the 0.6 pF of GB at ss_cold
XNB GB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=5.08 as=5.08 pd=37 ps=37 $ 50 ps fall at ss_cold

* segment A chain
XPZA ZA Y VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
XNZA ZA Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low trip
XPWA WA ZA VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=6 ad=4.4 as=4.4 pd=32.4 ps=32.4 $ high trip
XNWA WA ZA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 nf=1 ad=1.3 as=1.3 pd=9.58 ps=9.58
XPA1 A1 WA VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=6 ad=4.74 as=4.74 pd=34.7 ps=34.7 $ fan-out 3 into the output stage
XNA1 A1 WA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ low trip
XPA GA A1 VDD VDD sky130_fd_pr__pfet_01v8 w=70 l=0.15 nf=14 ad=10.9 as=10.9 pd=79.3 ps=79.3 $ 70 ps rise into the 0.25 pF of GA at ss_cold
XNA GA A1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=2.61 as=2.61 pd=18.9 ps=18.9

* wire loads
CWIN IN VSS 5f
CWX X VSS 5f
CWF FOOT VSS 5f
CWY Y VSS 3f
CWZB ZB VSS 3f
CWWB WB VSS 5f
CWZA ZA VSS 2f
CWWA WA VSS 3f
CWS STACK VSS 3f
CWNB NB VSS 10f
CWA1 A1 VSS 5f
CWI IDRV VSS 5f
.ends jabifa_driver
