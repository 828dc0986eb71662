Design review
=============

The plan was reviewed before the circuits were designed, by working concrete cases through it at the worst corners. A second review of the plan added two cases on mode changes (C1 and C2). The amplifier at typical was then reviewed in one-off runs of its acceptance deck with extra nodes saved (8 to 11), and the changed plan, with the damped driver supply, the new clamp drive and the drawn switch, got one more review by hand calculation and single-device runs (R1 to R8). The model's drive sweep on the transistors then found one more case (S1). The power-down plan was reviewed by reading and hand calculation against the netlists of that time (P1 to P5), and so was the plan for a wake-up from any state, against the netlists and measured runs of the landed power-down mode (E1 to E5). The robustness plan was reviewed by hand calculation with measured one-off figures (W1 to W5), and the drawn switch by a review of its layout (L1 to L7). The redraw with L1 to L5 and L7 was built and held back, as its rows say. Two rows record stack peaks beyond the locked corners and at EN's phases (S2, E7). Each row gives the failing case, its severity, the fix and the test or run that covers it. "Now" marks a run that this revision makes in CI. Figures marked CI come from CI's ``signoff run`` of this revision, with the switch extracted from its layout and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With the cascode gate held at VCAS = 1.65 V the cascode sees 2.1 V to 2.2 V at ss_cold. A gate that follows the drain dips in the conducting half, so a cascode as wide as the switch loses 1 dB to 4 dB at 1.35 V.
     - Blocks the vds_cascode rows or pout_high at the slow corners
     - Each cascode gate is fed from VCAS through a poly resistor and has a MIM capacitor to VSS, so it follows about 0.2 of the drain swing through the overlap capacitance. Segment B's cascode is 450 um, sized with its gate at the conducting-half low point. A PMOS from the gate to VCAS clamps it in the conducting half.
     - Now: vds rows at 1.35 V and 1.65 V at five corners, mc_vds rows, and the lowest cascode gate-source voltage printed by the acceptance bench (1.00 V at tt). Corners: at ff_cold 1.65 V the cascodes reach 2.30 V (A) and 2.05 V (B), listed.
   * - 2
     - The MIM corners move the 2f0 trap outside its notch, and segment A drives the 3f0 open with a square current, so H2 and H3 reach -18 dBc to -25 dBc.
     - Blocks h2_high at the fast corners and h3_low
     - The tuning code evaluates each candidate with the MIMs at +-12 % and C_out at +-15 % and keeps the one with the least loss that holds H2 and H3 under -30 dBc. It chose a 4 nH tank coil and a 10 nH choke.
     - Now: tuning tests and the passive-corner table of ``make tune``, and the h2 and h3 rows at five corners (-35.1 dBc or lower).
   * - 3
     - The low-range formula treated segment A as a current source and left out the network loss, so the low range fell to -8.5 dBm to -9.7 dBm at ss_hot.
     - Blocks pout_low at ss_hot
     - The tuning code sets the ballast from the switched-conductance expression with the network loss. Its model has ideal gate drive and reads 0.7 dB high at ss_hot, so its target middle is -3.3 dBm, which gives 177 ohm. ff_cold is a corner of the limits.
     - Now: pout_low at five corners (-6.59 dBm at ss_hot to -1.17 dBm at ff_cold) and mc_pout_low at ss_hot and ff_cold, all met with less than 0.2 dB to spare at either end.
   * - 4
     - With no carrier the self-biased input rests at its trip point, and GA and GB rest at a rail chosen by the corner. With GB high the choke carries about 100 mA and D rises to about 4.8 V at the first turn-off.
     - Blocks every vds row
     - The input is biased from a replica of the input inverter, 130 mV below its trip point, so with no carrier the inverter's output is high and both gates rest low.
     - Now: the vds rows take the peak over the whole run, turn-on included, and the startup bench prints the idle supply current (296 uA at tt).
   * - 5
     - At ss_cold 1.35 V the standard thresholds add up to more than the supply, so the input stage, the bias and the chain's pull-ups have little overdrive.
     - Risks every row at ss_cold and supply_power_high
     - The input stage, the second stage and the bias use lvt devices, and so do the pull-ups of the first two stages of each chain, which then track the lvt pull-downs over the corners. The chain splits after the second stage into one path for each segment.
     - Now: acceptance and mismatch at ss_cold (7.33 dBm, 7.14 dBm in the worst sample), supply_power_high (26.4 mW at tt), and the startup and bias_loop rows at ss_cold. Listed: the driver draws 9.4 mW with the bias against 7.3 mW, its duty cycle leaves 50 +- 5 % at some corners, and its margin at ss_hot depends on the VDD ringing.
   * - 6
     - The network loss left out the choke's series resistance, which also carries the DC current, so the efficiency and PAE targets were stated too high.
     - Risks pout_high and drain_eff_high at ss_hot
     - The tuning code includes the Q = 12 resistances and the DC drop, and prints the loss (1.30 dB, 1.67 dB with the DC drop, which is over the 1.5 dB budget and listed).
     - Now: drain_eff_high at five corners (33.2 % or more) and supply_power_high.
   * - 7
     - A 10 us ramp at the 2 ps RF step and an extracted switch with one device a finger break the 30-minute CI.
     - Risks the CI time
     - The startup bench steps at 1 ns at most, tied to its ramp. The 2 ps step is used in the carrier benches only.
     - Now: CI prints the CPU time of each bench. The extracted switch is not drawn yet.
   * - C1
     - When the carrier stops, an offset at the input can leave GA and GB high for nanoseconds, and the choke current then lifts D well over 2.0 V. Acceptance covered only the turn-on.
     - Blocks the vds rows
     - The acceptance run goes on for 10 ns after the carrier stops, its peaks include that time, and the project row gate_release holds GA and GB under 0.3 V from one carrier period after the stop.
     - Now: gate_release at every corner, both ranges, 1.35 V and 1.65 V (3.0 mV or less). The input bias no longer comes from the inverter's own output, so the stop leaves it where it was.
   * - C2
     - At power-up the bias may take microseconds, and with IDRV at zero the input inverter's output sits high. If the second stage reads that as low, GA and GB turn on with VCAS already up, and D overshoots when IDRV arrives.
     - Blocks the vds rows during power-up
     - With IDRV at zero the input inverter's output is high and both gates stay low (checked at 1.65 V at all five corners, driver alone). A hold keeps the input low for about 100 ns after the bias starts, while the trip point and the input bias settle. The startup bench holds both drain-source peaks to 2.0 V during both ramps.
     - Now: startup_vds_switch and startup_vds_cascode (1.66 V or lower), and startup_gates_low (0.20 V or lower at four corners). Still open and listed: at ff_hot the gates follow a supply of 0.30 V to 0.42 V up to 0.40 V in the 10 us ramp.
   * - 8
     - The driver's supply rings. Over the settled cycles VDD at the driver swings 1.41 V to 1.96 V at tt 1.65 V and 1.39 V to 2.01 V at ff_cold 1.65 V, GA and GB reach 1.99 V, and the chain keeps its pulses at ss_hot 1.35 V only with the ringing.
     - Device stress, and the corners rest on the ringing
     - The driver runs from VDDI behind 5.9 ohm with a 20 pF MIM (Q 1.2 with the 1 nH feed), and its chain was rebuilt with paired stages that keep their pulses at ss 1.35 V. The input stage and replica stay at full size, which the mismatch run at ss_cold needs.
     - Now: project row driver_peak (GA, GB and VDD at 1.65 V, every corner, both ranges). Listed: the driver and bias draw 8.3 mW at tt against the plan's 7.3 mW.
   * - 9
     - The stack has no headroom at ff_cold 1.65 V. D peaks at 3.80 V in every settled cycle, on its second hump, and cascode A reaches 2.30 V at the switch's turn-on edge, when sa falls while da is still high.
     - Blocks vds_cascode_high
     - The network cancels a large-signal swing capacitance at f0 (0.7 of it), so the drain falls before the turn-on edge, and the tuning bounds the drain peak over VPA at the passive corners. The cascode gate MIMs were re-balanced for the steadier VCAS.
     - Now: vds rows at both supply ends, every corner. Listed: the 1.9 V aim, missed by cascode B at ss_cold 1.65 V in the carrier's fourth cycle (1.95 V in CI).
   * - 10
     - The clamp PMOS oxide is overstressed. With the gate on D and the source on VCAS the oxide sees D - VCAS, 2.09 V at ff_cold 1.65 V even after the retune, because VCAS dips to 1.54 V at the drain peak.
     - Device stress that no row saw
     - The clamps' gates follow the drain through a 0.52 pF MIM onto a node biased at 0.8 VCAS, which keeps their turn-on at ss_cold 1.35 V and takes about 0.3 V off the high excursion. Gating them from the stack's middle nodes was tried and raised cascode B to 2.09 V.
     - Now: project row clamp_oxide (the clamp gate against VCAS and each cascode gate, both ranges, both supply ends, every corner).
   * - 11
     - The low range has 0.05 dB to spare. In the mismatch run at ss_hot the lowest sample gives -6.95 dBm, and the corner spread is 5.9 dB of the 6 dB window.
     - Blocks mc_pout_low at the next change
     - GA's duty cycle now sits near 50 %, where the fundamental is flat in it, and the ballast (153 ohm) centres the window over the corners and the mismatch run. The spread fell to 5.3 dB, most of it the supply and the ballast's corners.
     - Now: pout_low at every corner, mc_pout_low at ss_hot and ff_cold. Listed: about 0.2 dB at each end against the 0.5 dB aim.
   * - R1
     - Segment B's stack on-resistance misses 8 ohm at ss_hot 1.35 V. With both gates at 1.35 V the stack measures 7.88 ohm in a single-device run, and the cascode gate sits below VCAS in the conducting half.
     - Risks pout_high at ss_hot
     - No change. The plan's budget stands as the row ron_b on the extracted switch and is listed. A wider cascode cost drain efficiency, and pout_high holds at ss_hot.
     - Now: ron_b on the extracted switch (signoff/jabifa_switch.toml), listed.
   * - R2
     - The drain-peak bound of 2.25 VPA lets D reach 3.71 V at 1.65 V, and with the clamp releasing the cascode gate only once D passes about 0.8 V the cascode could see 2.16 V to 2.36 V at ss_cold 1.65 V.
     - Risks the vds rows
     - No network of the grid reaches 2.1 VPA at every passive corner. The transistor runs decide: at ss_cold 1.65 V the cascode peaks at 1.95 V.
     - Now: vds rows at both supply ends, every corner.
   * - R3
     - The cascodes' body is VSS, so their drain-body junction sees the drain peak (3.0 V to 3.9 V at 1.65 V) and their gate-body up to 2.7 V.
     - Breaks the rule of 2.0 V across any two terminals, although the junction itself breaks down far higher
     - Not drawn. An isolated p-well in deep n-well with the body on the source would hold it, at the cost of that well's capacitance in C_out.
     - Listed as cascode_body.
   * - R4
     - The plan's R_D of 65 ohm to 80 ohm would put the total supply at tt over 28 mW.
     - Blocks supply_power_high if followed
     - The tuning sets R_D from its power target (100 ohm).
     - Now: supply_power_high at tt.
   * - R5
     - With IN 130 mV below the trip point and a 0.63 V swing, the input inverter is high for at most 43 % of the period, so the duty cycle of 50 +- 5 % looks out of reach.
     - Risks the driver budget
     - No change. The chain restores it: in one-off copies of CI's acceptance decks GA is high for 46.5 % to 52.9 % and GB for 44.5 % to 53.7 % of the period over the corners, so GB at ff_hot sits just outside the budget, which is listed.
     - One-off runs of the acceptance deck, recorded in doc/design_notes.md.
   * - R6
     - If the hold pulled the input inverter's output low while IN is held low, the two would fight during the hold and GA would glitch at its release.
     - Contention at power-up
     - No change. Y is the second stage's output, which is low while IN is held low, so the hold agrees with it.
     - Now: startup rows in both ramps.
   * - R7
     - The input bias settles with a time constant of at least 2.5 ns, to 1 % in about 12 ns, against the plan's 4 ns.
     - The budget is missed, with no function lost behind the 100 ns hold
     - No change. Listed under driver_budget.
     - Startup rows; listed.
   * - R8
     - The extracted switch has 198 transistors, one a finger, which adds about 20 s to a 100-cycle run, and the mismatch row that the specification asks of the schematic with wire loads runs on the extraction.
     - Risks the 60 s and 35 s limits
     - No change. The runs stay inside both limits, and the mismatch run on the extracted switch carries the drawn parasitics in place of the estimated wire loads, which the schematic no longer has.
     - Now: CI prints each bench's CPU time, extracted and on the schematic.
   * - S1
     - At +6 dBm of drive at ss, -20 C and 1.35 V the input node swings from -0.35 V to 1.92 V, its mean rises by 0.15 V, and GB stays above 0.88 V, so the high range falls to 3.40 dBm with 5.7 % drain efficiency (7.16 dBm with 26.0 % at +4 dBm).
     - Loses the high range's efficiency above +2 dBm of drive at ss_cold
     - Not mended. The datasheet limits the drive to 0 dBm to +2 dBm, where both slow corners hold +6 dBm and 30 % drain efficiency.
     - make sweeps: the drive sweep on the transistors at both slow corners, in doc/sweeps.csv.
   * - P1
     - A hold at IN becomes a supply path. With IN held at VSS in power-down, VDDI feeds the replica's diode-connected PMOS, R and the 4.3 kohm feedback resistor into the hold, about 90 uA at ss_cold and 190 uA at ff_hot.
     - Blocks powerdown_current at every corner
     - A 3200 um header of 0.2 um cuts VDDI in power-down and a pull-down empties it, so neither the replica nor the chain has a supply. IN is tied to VSS only through XRFB, once VDDI is down. Every PMOS of the enable logic that is off in power-down is 0.2 um long, since pfet_01v8 at 0.15 um leaks about 20 nA/um at ff and 85 C.
     - Now: powerdown_current at every corner, 0.4 nA (ss_cold) to 0.108 uA (ff_hot) in CI.
   * - P2
     - The carrier drives IN below VSS in power-down. XCIN is 110 ohm at f0, so with a hold of a few hundred ohm IN swings about 0.5 V around VSS at 0 dBm, and with VDDI up the input inverter's oxide sees 2.18 V to 2.3 V.
     - Device stress that no row sees
     - VDDI is cut, so no device at IN has a terminal near the supply. A 30 ohm hold was tried and dropped, because its own gate oxide, at VDD, saw VDD plus IN's swing, and its drain loaded IN in normal operation. IN's weak hold through XRFB waits until VDDI has fallen below about half the supply, so IN never swings about VSS while VDDI is up.
     - Now: project row pd_oxide, every driver transistor with +6 dBm at RFIN in power-down, both supply ends, every corner: 1.78 V at ff_cold 1.65 V in CI.
   * - P3
     - Shutdown cuts a pulse at full current. If EN forces the gates low while GB is high near the 80 mA peak, the network charges D's 0.43 pF at about 0.19 V/ps.
     - Blocks enable_vds
     - EN, with READY, blocks only the start of a pulse, at ZB through the range gate's footer and at ZA through a series NMOS. Neither node has a pull-up of its own, so a pulse that has started runs to its end, and the bias, the header and VCAS let go over nanoseconds behind it. A latch clocked by Y was tried and dropped, because its window landed late at ss_cold and one more pulse got through. The gate pull-downs act only once VDDI is down.
     - Now: project rows shutdown_vds and shutdown_gate_off at ss_cold and ff_cold 1.65 V at eight phases of EN's fall (1.953 V, at the carrier's start, and 9 mV in CI), and gate_off on the enable bench at every corner (10 mV).
   * - P4
     - The gates are released before VCAS is up. The hold released about 60 ns after IDRV starts, while VCAS's 3.6 pF needed 100 ns or more, and the first pulses saw 0.6 V to 1.0 V on the cascode gates. Pulling VCAS to VSS at shutdown would overstress the cascode's gate-drain.
     - Blocks enable_vds
     - VCAS is held at VDD in power-down. A unit of the bias mirror against a 150 kohm reference says when the bias is valid, which ends the start-up kick and lets the VCAS hold go, a latch keeps the kick from firing again until EN falls, and READY is taken from that hold's own gate, so the driver's chain starts only after the hand-over. The clamp divider is cut in power-down and rejoins with EN.
     - Now: enable_vds at every corner at 1.65 V, 1.946 V at ss_cold in CI (listed against the plan's 1.9 V as enable_vds_target), and wakeup_time at every corner, 75.5 ns at most.
   * - P5
     - The enable bench is shorter than its limit. With a 500 ns limit the bench would need about 1,350 cycles, beyond the CI budget.
     - A check that cannot run within CI
     - The wake-up limit is 300 ns, the bench holds EN high for 200 ns (E2), and the stack row runs at 1.65 V only.
     - Now: the enable bench at every corner and at 1.65 V, with its CPU time printed by CI.
   * - E1
     - A wake-up that never happens passes the wake-up rows. The enable measurement took the settled level from the last cycles before EN falls and checked only that it was steady, so steady carrier feedthrough read as settled.
     - Wake-up and pulse rows cannot fail on a dead amplifier
     - The enable bench prints its settled output. The pulse measurement fails when the output after the re-wake settles more than 0.5 dB below the output before EN fell, and the aborted wake-up and the supply ramp print theirs.
     - Now: project rows wake_settled (every corner), abort_settled and ramp_settled, each at least 6 dBm, the pulse bench's own check, and tests/test_rewake.py with a dead amplifier. CI: wake_settled 6.28 dBm at ss_hot, abort_settled 8.88 dBm at tt, ramp_settled 6.93 dBm at ss_cold, and every re-wake within 0.01 dB of the output before EN fell.
   * - E2
     - With EN high for 120 ns the enable bench could read wake-ups up to about 112 ns only, against the 150 ns target.
     - A design within its limit fails CI
     - The enable bench holds EN high for 200 ns and reads wake-ups up to about 190 ns. A longer one fails the bench. The pulse bench's 120 ns tail carries a re-wake limit of 100 ns.
     - Now: wakeup_time at every corner. CI: 75.5 ns at ss_cold, the longest.
   * - E3
     - The pulse rows skipped the measured failures: tt ran only at 1.65 V, ff_cold was left out, and the widths left out the 2 ns collapse.
     - The stack row could fail at tt and ff_cold while CI passed
     - The pulse and abort rows run at tt 1.5 V, ff_cold 1.65 V and ss_cold 1.65 V, with EN low for one carrier period, 2 ns, 10 ns, 30 ns and 100 ns, and with EN falling 8 ns (before READY) and 40 ns (after the first pulses) into a wake-up.
     - Now: pulse_vds, pulse_rewake, abort_vds and abort_rewake with their ss_cold rows. CI: the stack at most 1.981 V (ss_cold 1.65 V, 30 ns pulse) and the re-wake at most 62.4 ns (ss_cold 1.65 V, 100 ns pulse).
   * - E4
     - Clearing the valid flag does not give a defined start. After 2 ns of EN low at ss_cold 1.65 V the mirror gate is still near its running level, a fresh flag reads true at once and the kick lasts about 0.1 ns, while the diode node has already been emptied.
     - A transmitter that stays dead after an EN glitch
     - A power-down once begun runs until the bias is off. PEND is set while EN is low and clears only once EN is high and the valid detector, with a second probe of about three mirror units switched in, reads the mirror under about 8 % of its running current. Only then does the bias see EN (ON), and the kick fires.
     - Now: pulse_rewake at one carrier period and 2 ns. CI: after one carrier period and after 2 ns of EN low the amplifier re-wakes in 20.8 ns to 31.0 ns at the three corners.
   * - E5
     - READY judged from nodes that the pulses move. Once the chain runs, the clamp gate follows 0.9 of the drain swing and VDDI gives about 2 pC a cycle, so a continuous judgment would drop READY at the first pulse.
     - Every wake-up row at every corner
     - READY is a latch: it rises once the bias is valid, a comparator reads the clamp divider's middle (CT) within 0.018 VCAS of its settled level, VCAS is within about 0.3 V of VDD, and the driver's PREP says that VDDI and R are up and the power-up hold has let go, and it then holds until EN falls. The judges run only while ON is high and READY low.
     - Now: the pulse and abort rows, enable_vds and ramp_vds. CI: enable_vds 1.946 V at ss_cold 1.65 V (1.965 V before) and 1.812 V at tt 1.65 V (1.970 V before).
   * - E6
     - Found by the supply-ramp bench after the review. After a 10 ns supply ramp with the carrier present at ff_cold 1.65 V, READY rose while the power-up hold was fading, IN was still pulled down, and the first gate pulses came short and late, so cascode B reached 2.09 V.
     - Blocks the stack at power-up with the carrier present
     - The driver's PREP also waits for HOLD to fall under an lvt threshold, as the hold's own pull-down on IN has.
     - Now: ramp_vds and ramp_settled at ss_cold, ff_cold and ff_hot. CI: ramp_vds 1.894 V at ff_cold, against 2.09 V in a one-off run before the change.
   * - W1
     - No threshold on the drain protects a two-device stack. Into a 3:1 antenna at ff_cold 1.65 V the cascode takes 57.6 % of a 3.84 V drain (2.21 V), while at 50 ohm and ss_cold 1.65 V it reaches 1.95 V with the drain at 3.40 V, so any threshold above the 50 ohm peak leaves it over 2.0 V.
     - Blocks vds_mismatch
     - The plan moved segment B to a stack of three devices. Sixteen sized versions of that stack were simulated on the schematic in five recorded attempts. They held the stack under 2.0 V into 3:1 but lost 8 to 15 points of drain efficiency at ss_hot (6.5 with the middle nodes' junctions removed), because the upper cascode charges the two middle nodes as a source follower in every off half (see the design notes). The locked drain_eff_high and supply_power_high rows would then fail, so the two-device stack stays and the row is listed.
     - Now: vds_mismatch at eight phases at ss_cold and ff_cold 1.65 V, missed and listed (2.74 V at ff_cold, 90 degrees).
   * - W2
     - A loop cannot catch the first peaks. A burst into 3:1 at ff_cold 1.65 V peaks from the carrier's third or fourth cycle, before a limiter acting through IN's bias (about 2.5 ns) can respond.
     - Blocks the whole-run stack rows
     - No limiter was added. The antenna bench takes its peaks over the whole run, carrier start included.
     - Now: vds_mismatch. The highest peak (2.74 V, cascode A) falls in the third cycle at ff_cold, 90 degrees, and the settled cycles reach 2.14 V to 2.20 V.
   * - W3
     - A linear input network cannot give a 9 dB drive window, because a divider or match scales both ends alike and the fixed offset below the trip point makes the duty cycle follow the amplitude.
     - Blocks the drive rows
     - The window is planned at 6 dB (-3 dBm to +3 dBm) with +6 dBm survived, and IN gets a fixed amplitude. Not built yet.
     - None yet. Listed as drive_window.
   * - W4
     - The overdrive stack row misses its failing cases: +6 dBm at ss_cold 1.35 V puts the cascode at 2.38 V, and at ff_cold 1.65 V the pulse widens with amplitude.
     - Overstress unseen
     - The overdrive row is planned at both supply ends with IN's amplitude fixed. Not built yet.
     - None yet. Listed as drive_window.
   * - W5
     - The limiter's open-loop phase margin cannot be run, because its loop exists only with a carrier present and ngspice has no periodic analysis.
     - A check that cannot run
     - No limiter was added, so there is no loop to show. The antenna bench can step the load from 50 ohm to 3:1 in the middle of the carrier, which is the transient test that such a loop would get.
     - Now: vds_load_step at ff_cold 1.65 V, 90 degrees, missed and listed (1.84 V before the step, 2.36 V two cycles after it).
   * - L1
     - D and VSS leave the cell as 4 um met2 and met3 bars, which carry about 8.6 mA by the script's own figures against the 80 mA peak and 13 mA average.
     - The drawn ports cannot carry the current
     - A redraw ran D on met3 and met4 and VSS on met3 across the cell (85.6 um, 128 mA printed against 80 mA). It was held back because the stack reached 2.064 V at EN's edges with the network retuned on its extraction.
     - Open, listed as switch_redraw (CI of 49b9e2a for the redraw).
   * - L2
     - Full-length metal1 on every source and drain strip couples D to sb (94 fF of the 172 fF that the extraction adds at D).
     - Detunes the network and couples the drain into the middle node
     - Contacting each strip from its own end cut D to sb to 52 fF in the redraw. An RC extraction shows the cost in the strips' li (ron_b 37.7 ohm against 26.7 ohm for the landed drawing), which the capacitance-only benches do not see.
     - Open, listed as switch_redraw and switch_resistance.
   * - L3
     - Segment B's drain strap runs about 10 um over empty field to reach the ballast above segment A, and covers the cascode's top gate row.
     - Adds drain capacitance and hides the gate row
     - The redraw ran the D bus over the top of the cascodes, placed the ballast beside segment A and contacted the cascode gates from one side.
     - Open, listed as switch_redraw.
   * - L4
     - The cascodes' guard rings reach VSS only through the substrate.
     - A floating ring in a drawn power stage
     - The redraw tied both rings to VSS on metal.
     - Open, listed as switch_redraw.
   * - L5
     - The layout plot has no scale or labels, the met3 and met4 plates hide the stacks, and the script's constants carry no reasons.
     - The drawing cannot be reviewed from the documents
     - The redraw's plot had a scale bar, labels and outlined top plates, and its constants stated their rules.
     - Open, listed as switch_redraw.
   * - L6
     - ron_b is 14.07 ohm against the plan's 8 ohm, with the schematic alone at 13.81 ohm, so the gap is the devices' sizing.
     - A plan budget missed
     - Widening the cascode cost drain efficiency in the first design, and a third device in the stack (W1) cost more.
     - Now: ron_b on the drawn switch, listed.
   * - L7
     - A redraw removes the slip of the layout fault.
     - A fault that no longer applies
     - The redraw came with its own fault (cascode B's gate row 0.3 um short of its spine, caught by LVS). The landed drawing keeps its fault.
     - Now: the fault of signoff/jabifa_switch.toml, caught by LVS.
   * - D1
     - The documents said that the RC-extracted switch's output is not known, and named neither the ground path nor the top of the band.
     - Documents claimed more than holds
     - The datasheet and README now state these misses in words.
     - No run; documents only.
   * - S2
     - Typical transistors at -20 C, or +2 dBm of drive, take the stack past 2.0 V in the carrier's first cycles.
     - Blocks the stack's 2.0 V beyond the locked corners
     - Five mends tried; none landed.
     - Now: vds_tt_temp and vds_drive_top, listed.
   * - E7
     - READY can rise part-way through a high half of Y and cut the first GB pulse.
     - Blocks the stack's 2.0 V at EN's edges
     - Five enables tried; none landed.
     - Now: three rows over the carrier's phase, listed.
