* JABIFA gate driver

.subckt jabifa_driver RFIN RANGE EN READY IDRV GA GB RUN PREP VDD VSS

* supply header and filter
* The chain runs from VDDI behind XHDR and XRDEC, so the bond wire sees a
* damped RC load: the two plus the 0.1 ohm pad give Q near 1.2 with the
* 1 nH feed at tt (resonance near 1.1 GHz), 0.9 at ss_cold and 1.4 at
* ff_hot. XCDEC supplies the edge charge, about 2 pC a cycle at tt, and
* holds the settled VDDI ripple to 30 mV peak to peak at tt. In power-down
* XHDR cuts VDDI and XVDN empties it, because the chain's 0.15 um pull-ups
* leak several uA at ff and 85 C. XHDR's 0.2 um length leaks about 5 pA/um
* there. With VDDI at VSS every node of the chain has both its rails at VSS
* and is tied to them through its devices.
XHDR VDDH HDRV VDD VDD sky130_fd_pr__pfet_01v8 w=3200 l=0.2 nf=64 ad=471.25 as=471.25 pd=3268.85 ps=3268.85 $ 1.9 ohm at tt, 3.0 ohm at ss_cold 1.35 V and 1.4 ohm at ff_hot 1.65 V, single-device runs
XRDEC VDDH VDDI VSS sky130_fd_pr__res_high_po w=150 l=0.5 $ 3.9 ohm at tt, with XHDR the 5.9 ohm of the damped filter
XCDEC VDDI VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, over the chain
XVDN VDDI HDRV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties XCDEC in about 20 ns

* bias mirror
XDIODE IDRV IDRV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 20 uA
XFOOT FOOT IDRV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=12 ad=9.42 as=9.42 pd=68.8 ps=68.8 $ 30 units, in triode at rest
XCFOOT FOOT VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF holds FOOT through each fall of X

* input coupling
XCIN RFIN IN sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.59 pF, about nine times the input inverter's gate

* input bias from a replica
* IN sits below the replica's trip point by the drop of XSINK's current in
* XRFB (about 130 mV), so with no carrier X is high and both gates rest low.
* X does not feed its own bias, so IN does not move when the carrier stops.
XP1R R R VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.17 as=2.17 pd=15.9 ps=15.9 $ half of XP1, large for matching
XN1R R R FOOT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of XN1, on the same footer
XCR R VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ keeps the carrier off R
XRFB R IN VSS sky130_fd_pr__res_high_po w=1 l=6 $ 4.3 kohm
XSINK IN IDRV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 units, 30 uA

* power-up hold
* HOLD follows a fast supply ramp until the bias has run for about 100 ns.
* While it is high, XNCL holds IN low and XHY, XHA and XHB pull Y, GA and GB
* toward VSS. Note that at ff_hot, with the supply between 0.30 V and
* 0.40 V, they do not win: the lvt pull-up of the second stage conducts with
* X within 10 mV of the supply. ZA and ZB, blocked until READY, keep the
* gates under 0.07 V there. HOLD hangs from VDD rather than VDDI, so that VDDI rising at wake-up does
* not re-arm it, and it is held low in power-down.
XPEN HOLD HDRV VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, a few uA, off in power-down
XCEN HOLD VDD sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, HOLD follows a fast supply ramp
XNEN HOLD IDRV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit discharges XCEN in about 100 ns
XHDN HOLD HDRV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ disarms the hold in power-down
XNCL IN HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outpulls XRFB
XHY Y HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small against Y's load
XHA GA HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small against GA's load
XHB GB HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small against GB's load

* enable
* The chain runs while ENL (EN and READY together) is high. ENL only blocks
* the start of a pulse at ZA and ZB, and a pulse that has started runs to
* its end, so EN never cuts a gate pulse. The logic hangs from VDD. Each
* PMOS that is off in power-down is standard and 0.2 um long against
* leakage, and each pull-up on the path that blocks the chain is lvt, so
* the block lands within one carrier period at ss_cold.
XNDA DB EN DS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND of EN and READY
XNDB DS READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND of EN and READY
XPDA DB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of EN and READY, on in power-down
XPDB DB READY VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of EN and READY, on in power-down
XNEL ENL DB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ENL
XPEL ENL DB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ENL
XNLB ENLB ENL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ENLB
XPLB ENLB ENL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ENLB, on in power-down
XNLD ENLD ENLB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives XNZE's 13 um gate
XPLD ENLD ENLB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives XNZE's 13 um gate

* range gate for segment B, with ENL
XNRA RNB RANGE RNS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND of RANGE and ENL
XNRB RNS ENL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND of RANGE and ENL
XPRA RNB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND of RANGE and ENL, static
XPRB RNB ENL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND of RANGE and ENL, on in power-down
XNRG RANGEN RNB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives XNNR's 15 um gate
XPRG RANGEN RNB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives XNNR's 15 um gate

* RUN for the bias and the switch, and the header's gate
* The header and the bias take nanoseconds to let go, so a pulse still
* running when EN falls finishes on a full supply.
XNR1 RUNB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ EN inverter
XPR1 RUNB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ EN inverter
XNRN RUN RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ RUN for the bias and the switch
XPRN RUN RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ RUN for the bias and the switch
XNHD HDRV RUN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns XHDR on in about 10 ns, so VDDI charges in a few mA
XPHD HDRV RUN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns XHDR off

* power-down holds
* R is held at VSS, and IN through XRFB, and GA and GB are held at VSS only
* once VDDI has fallen below about half the supply, long after the last
* pulse. Held earlier, IN would swing about VSS with the carrier while VDDI
* is still up, and the input PMOS's oxide would see VDDI plus the swing.
* With VDDI at VSS no device at IN has a terminal near the supply, so IN
* needs no strong hold. While VDDI is up the chain holds GA and GB low.
XNRH RHOLD VDDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VDDI low detector
XPRH RHOLD VDDI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VDDI low detector
XRH R RHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds R, and IN through XRFB
XGAH GA RHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps GA at VSS once VDDI is down
XGBH GB RHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ keeps GB at VSS once VDDI is down

* wake-up judges
* PREP tells the bias that VDDI is within about 0.3 V of VDD, where XVJP
* no longer outpulls a quarter unit of IDRV, that R has risen to about
* 0.45 V, where XRJN outpulls its weak pull-up, and that the power-up hold
* has let go of IN. R is the replica's diode node and settles within a
* nanosecond of VDDI, and XCR keeps the carrier off it. While HOLD fades,
* IN is pulled down and the first gate pulses come short and late, which
* overstresses the cascodes after a fast supply ramp with the carrier on.
XVJP VLOW VDDI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=3.63 as=3.63 pd=26.5 ps=26.5 $ wide, so it trips well under its threshold
XVJN VLOW IDRV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 5 uA
XRJN RLOW R VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt as the replica's own pull-down
XRJP RLOW VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA while the bias runs
XPJP1 PREPS VLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR of VLOW, RLOW and HOLD
XPJP2 PREPT RLOW PREPS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR of VLOW, RLOW and HOLD
XPJP3 PREP HOLD PREPT VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR of VLOW, RLOW and HOLD
XPJN1 PREP VLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of VLOW, RLOW and HOLD
XPJN2 PREP RLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of VLOW, RLOW and HOLD
XPJN3 PREP HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt as XNCL, so PREP waits until XNCL is nearly off

* input inverter
XP1 X IN VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=3.62 as=3.62 pd=26.4 ps=26.4 $ lvt for ss_cold 1.35 V, sets the idle current
XN1 X IN FOOT VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ current set by the footer

* second stage
XP2 Y X VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=3.04 as=3.04 pd=21.9 ps=21.9 $ ratio of XP1, so its trip point follows the first stage
XN2 Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.15 nf=1 ad=1.62 as=1.62 pd=11.8 ps=11.8 $ ratio of XN1

* From Y on, every stage has a standard pull-up and an lvt pull-down, so the
* rise and fall skews of neighbouring stages change alike over the corners
* and cancel in pairs. A standard pfet carries more current per unit of gate
* than the lvt one at its 0.35 um length, even at ss_cold.

* segment B chain, range and enable gate first where the load is small
* ZB has no pull-up of its own for the low range or for ENL. With RANGEN low
* it holds its high level through each high half of Y, and a RANGEN that
* falls while ZB is low leaves it low until Y falls, so the pulse is never
* cut short. The same holds for ZA and ENLD.
XPNY ZB Y VDDI VDDI sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.6 ps=28.6 $ fan-out 1.8 into WB
XNNY ZB Y STACK VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ sized with XPNY for the pair balance
XNNR STACK RANGEN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=1 ad=4.35 as=4.35 pd=30.6 ps=30.6 $ three times XNNY, so the stack falls as fast hot as cold
XPWB WB ZB VDDI VDDI sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=5.07 as=5.07 pd=36.5 ps=36.5 $ fan-out 2.3
XNWB WB ZB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.15 nf=1 ad=1.62 as=1.62 pd=11.8 ps=11.8 $ 5:1, pairs with the range gate
XPVB NB WB VDDI VDDI sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=12 ad=10.1 as=10.1 pd=73.1 ps=73.1 $ fan-out 2.5 into the output stage
XNVB NB WB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 nf=2 ad=2.83 as=2.83 pd=20.4 ps=20.4 $ 5:1, pairs with the output stage
XPB GB NB VDDI VDDI sky130_fd_pr__pfet_01v8 w=155 l=0.15 nf=31 ad=23.2 as=23.2 pd=169 ps=169 $ 20-80 % rise into GB near 85 ps at ss_cold, so GB settles at the top of each pulse there
XNB GB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.15 nf=4 ad=7.98 as=7.98 pd=56.45 ps=56.45 $ 3.5:1, ends GB early enough that the drain falls before the next turn-on, for the drain efficiency

* segment A chain, enable gate first
XPZA ZA Y VDDI VDDI sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ small, so Y carries little more than chain B
XNZA ZA Y ZAS VSS sky130_fd_pr__nfet_01v8_lvt w=2.7 l=0.15 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ 2.2 um alone before XNZE, widened so that the pair pulls down as 2.2 um did and GA keeps its width for the low range
XNZE ZAS ENLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ five times XNZA
XPWA WA ZA VDDI VDDI sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ fan-out 2
XNWA WA ZA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=0.15 nf=1 ad=1.13 as=1.13 pd=8.38 ps=8.38 $ 3:1
XPA1 A1 WA VDDI VDDI sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=4.35 as=4.35 pd=31.4 ps=31.4 $ fan-out 2 into the output stage
XNA1 A1 WA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.15 nf=1 ad=1.88 as=1.88 pd=13.6 ps=13.6 $ 3.7:1, pairs with the output stage
XPA GA A1 VDDI VDDI sky130_fd_pr__pfet_01v8 w=44 l=0.15 nf=8 ad=7.18 as=7.18 pd=52.1 ps=52.1 $ 20-80 % rise into GA near 70 ps at ss_cold
XNA GA A1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.17 as=2.17 pd=15.9 ps=15.9 $ 4.4:1, centres GA's duty cycle for the low range

* wire loads
CWIN IN VSS 5f
CWR R VSS 3f
CWX X VSS 5f
CWFOOT FOOT VSS 5f
CWHOLD HOLD VSS 5f

CWENL ENL VSS 3f
CWDB DB VSS 2f
CWENLB ENLB VSS 10f
CWENLD ENLD VSS 5f
CWRANGEN RANGEN VSS 5f
CWZAS ZAS VSS 2f
CWRHOLD RHOLD VSS 2f
CWRUN RUN VSS 5f
CWHDRV HDRV VSS 50f
CWVDDH VDDH VSS 30f
CWY Y VSS 3f
CWZB ZB VSS 3f
CWWB WB VSS 5f
CWSTACK STACK VSS 2f
CWNB NB VSS 10f
CWZA ZA VSS 2f
CWWA WA VSS 3f
CWA1 A1 VSS 5f
CWIDRV IDRV VSS 5f
CWVDDI VDDI VSS 20f
CWVLOW VLOW VSS 2f
CWRLOW RLOW VSS 2f
CWPREP PREP VSS 3f
.ends jabifa_driver
