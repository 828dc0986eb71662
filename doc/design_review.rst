Design review
=============

The plan was reviewed before the circuits were designed, by working concrete cases through it at the worst corners. A second review of the plan added two cases on mode changes (C1 and C2). Each row gives the failing case, its severity, the fix and the test or run that covers it. "Now" marks a run that this revision makes in CI, and "corners" marks one that is already in CI but whose rows still stand in signoff/pending until the corner work closes them. The figures are from the schematic, in CI's ``signoff run`` of this revision.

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
