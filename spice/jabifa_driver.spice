* JABIFA gate driver

.subckt jabifa_driver RFIN RANGE IDRV GA GB VDD VSS

* bias mirror
XDIODE IDRV IDRV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 20 uA
XFOOT FOOT IDRV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=12 ad=9.42 as=9.42 pd=68.8 ps=68.8 $ 30 units, in triode at rest with FOOT near 20 mV at tt
XCFOOT FOOT VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF holds FOOT through each fall of X

* input coupling
XCIN RFIN IN sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 290 fF, five times the input inverter's gate

* input bias from a replica
* IN is biased from a self-biased replica of the input inverter, less the drop
* of XSINK's current in XRFB, so with no carrier IN sits about 130 mV below the
* trip point and X is high. X then reads high at the second stage, and both
* gates rest low. Because X does not feed its own bias, IN does not move when
* the carrier stops.
XP1R R R VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.17 as=2.17 pd=15.9 ps=15.9 $ half of XP1, large for matching
XN1R R R FOOT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of XN1, on the same footer
XCR R VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ keeps the carrier off R
XRFB R IN VSS sky130_fd_pr__res_high_po w=1 l=6 $ 4.3 kohm, 1.5 ns with XCIN
XSINK IN IDRV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 units, 30 uA, 130 mV in XRFB

* power-up hold
* Until the bias has run for about 100 ns (XCEN discharged by about 15 uA), XNCL holds IN low, so X is high
* and both gates stay low while the trip point and the bias of IN settle.
XPEN ENB VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, a few uA
XCEN ENB VDD sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, ENB follows a fast supply ramp
XNEN ENB IDRV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit discharges XCEN in about 100 ns
XNCL IN ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outpulls XRFB

* input inverter
XP1 X IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=3.62 as=3.62 pd=26.4 ps=26.4 $ lvt for ss_cold 1.35 V
XN1 X IN FOOT VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ current set by the footer

* second stage
XP2 Y X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=3.62 as=3.62 pd=26.4 ps=26.4 $ as XP1, drives both chains
XN2 Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.3 as=1.3 pd=9.87 ps=9.87 $ a third of XP2; Y rises in about 100 ps and falls in 60 ps at ss_hot

* The first two stages of each chain use lvt pull-ups, which lose about as much
* current from tt to ss_cold as the lvt pull-downs, so the pulse width holds
* over the corners. The last two use standard pull-ups, which load less.

* segment B chain, range gate first where the load is small
XPNY ZB Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=3.62 as=3.62 pd=26.4 ps=26.4 $ against two pull-downs in series
XPNR ZB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds ZB high in the low range, static
XNNY ZB Y STACK VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.96 as=1.96 pd=14.4 ps=14.4 $ twice the width of a single pull-down, two in series
XNNR STACK RANGE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.96 as=1.96 pd=14.4 ps=14.4 $ as XNNY
XPWB WB ZB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=4.35 as=4.35 pd=31.4 ps=31.4 $ fan-out 2.5
XNWB WB ZB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.52 as=1.52 pd=11.4 ps=11.4 $ a quarter of XPWB, as in the other lvt stages
XPVB NB WB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=9.42 as=9.42 pd=68.8 ps=68.8 $ fan-out 3 into the output stage
XNVB NB WB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=17 l=0.15 nf=4 ad=3.08 as=3.08 pd=22.7 ps=22.7 $ 3.5:1 against the standard pull-up, balanced at tt
XPB GB NB VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=23.9 as=23.9 pd=175 ps=175 $ 91 ps rise into GB at ss_cold
XNB GB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=5.22 as=5.22 pd=38.6 ps=38.6 $ 68 ps fall at ss_cold

* segment A chain
XPZA ZA Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=2 ad=1.96 as=1.96 pd=14.4 ps=14.4 $ small, so Y carries little more than chain B
XNZA ZA Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ a quarter of XPZA
XPWA WA ZA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=4 ad=3.26 as=3.26 pd=23.9 ps=23.9 $ fan-out 2
XNWA WA ZA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 nf=1 ad=1.3 as=1.3 pd=9.58 ps=9.58 $ a quarter of XPWA
XPA1 A1 WA VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=4 ad=3.99 as=3.99 pd=28.9 ps=28.9 $ fan-out 3 into the output stage
XNA1 A1 WA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.3 as=1.3 pd=9.87 ps=9.87 $ 3.5:1 against the standard pull-up, balanced at tt
XPA GA A1 VDD VDD sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=12 ad=8.8 as=8.8 pd=64.4 ps=64.4 $ 77 ps rise into GA at ss_cold
XNA GA A1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=2 ad=2.39 as=2.39 pd=17.4 ps=17.4 $ 59 ps fall at ss_cold

* wire loads
CWIN IN VSS 5f
CWR R VSS 3f
CWX X VSS 5f
CWFOOT FOOT VSS 5f
CWENB ENB VSS 3f
CWY Y VSS 3f
CWZB ZB VSS 3f
CWWB WB VSS 5f
CWSTACK STACK VSS 3f
CWNB NB VSS 10f
CWZA ZA VSS 2f
CWWA WA VSS 3f
CWA1 A1 VSS 5f
CWIDRV IDRV VSS 5f
.ends jabifa_driver
