# Design notes

Each note records a failure met while designing JABIFA, its cause and its fix. Every figure is from the schematic. Figures of the current design come from CI's `signoff run` of this revision. Figures of trial circuits that were not kept come from one-off runs of the project's acceptance and startup decks on those circuits, and from a stage bench with ideal gate drive where a note says so. The network figures come from `make tune`.

## Tuning and network

**Trap inductance came out negative.** The 2f0 trap's inductance was solved from the absorbing inductance with the reactance ratio inverted. At 3f0 the trap looks like 5/9 of L2, so L2 = 9 / (5 (1/L_abs - 1/L_choke)). The known-answer and factor-of-2 tests now hold this.

**The root finder gave up on reachable targets.** scipy's brentq raised on a bracket that did not change sign, and the code reported that no network reached the power target. The R_D bracket is now 40 ohm to 250 ohm, which holds the solution over the whole tuning grid.

**The low range sat 0.7 dB under the stage model at ss_hot.** The model drives the switch with ideal 40 ps edges. Its target middle is now -3.3 dBm, which gave a 177 ohm ballast and a transistor low range of -6.59 dBm to -1.17 dBm over the corners.

**The drain was still high when the switch turned on.** The network cancelled the susceptance of C_out from Eq. 2 at the off operating point (0.30 pF), but over the lower part of the swing the cascode conducts and adds the stack's middle node to the drain. In one-off runs of the acceptance deck at ff_cold 1.65 V, D peaked at 3.80 V in its second hump, right at the turn-on edge, so cascode A saw 2.30 V while its source fell and the ballast held its drain up. The switch operating-point bench now also sweeps the off stage from 0.05 V to 2 VPA in 200 ps and takes the charge over the swing (0.71 pF at tt), and the tuning cancels that capacitance at f0 while the 3f0 open still absorbs the Eq. 2 value. In trial networks that cancelled 1.6, 2.0 and 2.4 times the Eq. 2 value, the worst stack device at ff_cold 1.65 V fell from 2.30 V to 2.07 V, 2.00 V and 1.92 V.

**The tuning chose networks with a sharply peaked drain.** Its stage model showed the drain peaking at 2.43 VPA with the MIMs 12 % low and C_out 15 % low, and the choice held only H2 and H3. The grid now also bounds the drain peak over VPA at the nine passive corners (2.25), and the high-range target of the stage model was raised to 9.5 dBm, since the transistors come out about 0.7 dB below it. No network of the grid reached 2.1 VPA at every passive corner with H2 and H3 under -30 dBc.

**Network loss over budget.** With the switch's C_out at 0.30 pF the loss is 1.30 dB at f0 and 1.67 dB with the choke's DC drop, over the plan's 1.5 dB. The choke and the tank coil sit at the top of the grid (10 nH and 4 nH). This is listed in signoff/pending until the extracted drain capacitance is folded back in.

## Switch

**Coupling MIMs made C_out too large.** A first gate network coupled each cascode gate to D with a MIM capacitor. The switch's effective C_out rose to 1.29 pF, and the network that absorbs it lost too much. The gate now follows D through the cascode's own overlap capacitance against a MIM to VSS, and C_out fell to 0.31 pF.

**A 900 um cascode cost seven points of efficiency.** Its Cgs was charged from the switch's source node in each off half and discharged in the next. A 450 um cascode with overlap coupling raised the drain efficiency of a stage bench with ideal gate drive from 22 % to 37 %.

**The clamps' oxide saw the drain peak.** The cascode gate clamps were gated by D and sourced from VCAS, so their oxide saw D - VCAS, 2.09 V at ff_cold 1.65 V even after the retune, because VCAS dips to 1.54 V at the drain peak. Gating them from the stack's middle nodes instead removed the stress but turned them on at the switch's turn-on edge, while D was still high, and cascode B rose from 1.91 V to 2.09 V. The clamps are now gated by the drain swing through a 0.5 pF MIM onto a node biased at 0.8 VCAS, which keeps the low excursion that turns them on at ss_cold 1.35 V and takes about 0.3 V off the high one (1.69 V at ff_cold 1.65 V).

**Segment A wasted power in its ballast.** A large stack in segment A charged its drain capacitance through the ballast on every cycle. Segment A was shrunk to 60 um and 90 um.

**The stack exceeds 2.0 V at ff_cold 1.65 V.** The drain peaks near 4 V there just as the switches turn on. Segment B's gate MIM was cut from 0.58 pF to 0.39 pF, which brought B's switch and cascode to 1.90 V and 2.05 V, and segment A's from 98 fF to 50 fF. A's cascode still reaches 2.30 V in the turn-on transient, because its source falls before the ballast lets its drain follow. Slowing segment A moved the excess onto B, and a wider cascode A moved it onto switch A, so this is listed.

## Driver

**The first driver did not switch at ss_cold 1.35 V.** Its second stage had a weak lvt pull-up of 4 um against a 12 um pull-down, so Y rose over 150 ps and the pulses died by the fourth stage. At tt and 1.35 V segment B's gate never passed 0.98 V, and the high range gave 1.28 dBm. The chain was split after the second stage into a path for each segment, with the range gate first where the load is small.

**A skewed second stage cost pulse width that the chain could not restore over the corners.** The skew that made the rest point read high left Y high for only about 35 % of the period at every corner. Chains of standard pull-ups with alternating trip points widened it again at tt, but the standard PMOS loses twice as much current from tt to ss_cold as the lvt NMOS, so some trials left the gates stuck high at ss_cold, where the stage drew about 45 mA from VPA, and others stopped segment A at ss_hot. The rest state now comes from the input bias instead. IN is biased from a self-biased replica of the input inverter through XRFB, and XSINK draws a mirrored current through XRFB, so IN rests 130 mV below the trip point and X rests high. The second stage is balanced, and the first two stages of each chain use lvt pull-ups, which track the lvt pull-downs.

**Biasing the input from its own output pulsed the gates after the carrier stopped.** A trial that put the offset current on a feedback resistor from X left X ringing by 0.2 V for three periods after the stop, and the gates rose to 1.75 V. With the replica, X no longer feeds its own bias.

**The gates turned on while the bias started.** After the 10 ns ramp the trip point fell as IDRV rose, IN lagged it by about 1.5 ns, and the gates reached 1.4 V. A power-up hold now pulls IN low until about 100 ns after the bias starts. At ff_hot in the 10 us ramp the gates still follow a supply of 0.30 V to 0.42 V up to 0.40 V, because the second stage's lvt pull-up leaks more than its pull-down conducts there, and this is listed.

**The low range spread by 1.4 dB over mismatch at ss_hot.** With a quarter-size replica the trip offset between the replica and the input inverter moved segment A's duty cycle, and 12 of 40 samples fell under -7 dBm. A half-size replica brought the spread to 0.45 dB. The low range is steep in the offset, and a larger XSINK stopped segment A at ss_hot, so the offset cannot simply be raised.

**Widening segment A's pulse for the low range cost the high range.** A stronger pull-down in XNZA held the low range at ss_hot over mismatch, but segment A then conducted longer through its ballast in the high range, and the drain efficiency at tt fell from 41 % to 36 % with 28.5 mW of supply, over the limit. XNZA was kept at 2.2 um, and the half-size replica holds the low range instead.

**The supply rings, and the chain leans on it.** With only the bond wire and pad, the driver's edge currents ring VDD between 1.33 V and 1.71 V at tt and up to 2.0 V at ff_cold 1.65 V. A damped on-chip decoupler removed the ringing, but then the duty cycle rose at tt and the pulses collapsed at ss_hot 1.35 V, so the decoupler was not kept and the item is listed. The chain needs more margin at ss_hot before the decoupler can go in.

## Benches

**Measurements evaluated twice.** `.meas` lines ran once in the transient and again after `linearize`, on a different plot. The measurements now sit in the control block and run on the transient plot.

**A greater-than sign truncated the deck.** In an ngspice control block `>` is output redirection. The comparisons use `gt` and `lt`.

**The operating-point vector was missing after the transient.** A vector of the op plot is not visible from the tran plot, so the startup bench names it as `op1.bias_op`.

**The CPU-time report stopped at the bias loop.** The report reads ngspice's analysis time from each run log, and the AC-only bias_loop deck printed none, so the report failed. The deck now ends with `rusage all` like the others.
