# Design notes

Each note records a failure met while designing JABIFA, its cause and its fix. Figures of the current design come from CI's `signoff run` of this revision, with the switch extracted from its layout and the other blocks as schematics. Figures of trial circuits that were not kept come from one-off `signoff sim` runs of the project's acceptance, mismatch and startup decks on those circuits, on the schematic before the switch was drawn and on the extracted switch after, and from a stage bench with ideal gate drive where a note says so. The network figures come from `make tune`.

## Tuning and network

**Trap inductance came out negative.** The 2f0 trap's inductance was solved from the absorbing inductance with the reactance ratio inverted. At 3f0 the trap looks like 5/9 of L2, so L2 = 9 / (5 (1/L_abs - 1/L_choke)). The known-answer and factor-of-2 tests now hold this.

**The root finder gave up on reachable targets.** scipy's brentq raised on a bracket that did not change sign, and the code reported that no network reached the power target. The R_D bracket is now 40 ohm to 250 ohm, which holds the solution over the whole tuning grid.

**The low range sat 0.7 dB under the stage model at ss_hot.** The model drives the switch with ideal 40 ps edges. Its target middle is now -3.3 dBm, which gave a 177 ohm ballast and a transistor low range of -6.59 dBm to -1.17 dBm over the corners.

**The drain was still high when the switch turned on.** The network cancelled the susceptance of C_out from Eq. 2 at the off operating point (0.30 pF), but over the lower part of the swing the cascode conducts and adds the stack's middle node to the drain. In one-off runs of the acceptance deck at ff_cold 1.65 V, D peaked at 3.80 V in its second hump, right at the turn-on edge, so cascode A saw 2.30 V while its source fell and the ballast held its drain up. The switch operating-point bench now also sweeps the off stage from 0.05 V to 2 VPA in 200 ps and takes the charge over the swing (0.71 pF at tt), and the tuning cancels that capacitance at f0 while the 3f0 open still absorbs the Eq. 2 value. In trial networks that cancelled 1.6, 2.0 and 2.4 times the Eq. 2 value, the worst stack device at ff_cold 1.65 V fell from 2.30 V to 2.07 V, 2.00 V and 1.92 V.

**The tuning chose networks with a sharply peaked drain.** Its stage model showed the drain peaking at 2.43 VPA with the MIMs 12 % low and C_out 15 % low, and the choice held only H2 and H3. The grid now also bounds the drain peak over VPA at the nine passive corners (2.25), and the high-range target of the stage model was raised to 9.5 dBm, since the transistors come out about 0.7 dB below it. No network of the grid reached 2.1 VPA at every passive corner with H2 and H3 under -30 dBc.

**Cancelling the whole swing capacitance cost efficiency once the driver stopped ringing.** With the extracted switch and the decoupled driver, networks that cancel 0.5, 0.6, 0.7, 0.85, 1.0, 1.25 and 1.5 of the swing capacitance at f0 gave 38.6 %, 38.7 %, 39.1 %, 38.3 %, 40.1 %, 34.3 % and 29.3 % of drain efficiency at tt in one-off runs at a 9.5 dBm target, and 6.43, 6.42, 6.41, 6.17, 6.90 (at a different target), 5.29 and 4.57 dBm at ss_cold. Above 0.7 the drain was still on its second hump when the switch turned on. The tuning now cancels 0.7 of it (SWING_FRACTION in the Makefile).

**The fold-back raised the loss.** With the drawn drain (162 fF more than the schematic at 3f0) the absorbing inductance fell, the trap's capacitive susceptance at f0 grew, and the loss rose from 1.31 dB to 1.57 dB at f0 at a 9.5 dBm target. The network of this revision loses 1.49 dB at f0 and 1.86 dB with the choke's DC drop. The grid's score now includes the choke's DC drop, which is how the plan states the budget, and the choke moved off the top of the grid at some targets. The loss stays over budget and is listed.

**A higher R_D raised the drain peak.** At a 9.1 dBm target (R_D 108 ohm) cascode A reached 2.10 V at ff_cold 1.65 V, against 1.96 V at 9.5 dBm (R_D 99 ohm), because the switch then drops less and the drain swings further. The total supply at tt sets the other bound, so the target is 9.4 dBm.

**The schematic switch is detuned from the network.** The network is tuned for the extracted drain, and the switch's schematic carries no wire loads, because ideal capacitors cannot pass LVS. In CI's CPU-time run on the schematic at tt the cascode reaches 1.96 V at 1.5 V and 2.15 V at 1.65 V, against 1.68 V and 1.88 V on the extracted switch. Every row is judged on the extracted switch, and the schematic serves LVS and the tuning's device terms.

**Network loss over budget.** With the switch's C_out at 0.30 pF the loss is 1.30 dB at f0 and 1.67 dB with the choke's DC drop, over the plan's 1.5 dB. The choke and the tank coil sit at the top of the grid (10 nH and 4 nH). This is listed in signoff/pending until the extracted drain capacitance is folded back in.

## Switch

**Coupling MIMs made C_out too large.** A first gate network coupled each cascode gate to D with a MIM capacitor. The switch's effective C_out rose to 1.29 pF, and the network that absorbs it lost too much. The gate now follows D through the cascode's own overlap capacitance against a MIM to VSS, and C_out fell to 0.31 pF.

**A 900 um cascode cost seven points of efficiency.** Its Cgs was charged from the switch's source node in each off half and discharged in the next. A 450 um cascode with overlap coupling raised the drain efficiency of a stage bench with ideal gate drive from 22 % to 37 %.

**The clamps' oxide saw the drain peak.** The cascode gate clamps were gated by D and sourced from VCAS, so their oxide saw D - VCAS, 2.09 V at ff_cold 1.65 V even after the retune, because VCAS dips to 1.54 V at the drain peak. Gating them from the stack's middle nodes instead removed the stress but turned them on at the switch's turn-on edge, while D was still high, and cascode B rose from 1.91 V to 2.09 V. The clamps are now gated by the drain swing through a 0.5 pF MIM onto a node biased at 0.8 VCAS, which keeps the low excursion that turns them on at ss_cold 1.35 V and takes about 0.3 V off the high one (1.69 V at ff_cold 1.65 V).

**Segment A wasted power in its ballast.** A large stack in segment A charged its drain capacitance through the ballast on every cycle. Segment A was shrunk to 60 um and 90 um.

**The stack exceeded 2.0 V at ff_cold 1.65 V.** The drain peaked near 3.8 V there just as the switches turned on, and cascode A reached 2.30 V in the turn-on transient, because its source fell before the ballast let its drain follow. Cutting segment B's gate MIM from 0.58 pF to 0.39 pF and segment A's from 98 fF to 50 fF, slowing segment A and widening cascode A each moved the excess onto another device. The cure was the drain waveform: with the swing capacitance cancelled the drain falls before the turn-on edge, and cascode A fell to 1.84 V.

**The decoupled driver moved the stack's split.** Once the driver stopped ringing its supply, VCAS no longer dipped with it (1.67 V mean at ff_cold against 1.61 V), the cascode gates rode higher, and switch B took 1.99 V at ff_cold 1.65 V while its cascode took 1.55 V. Segment B's gate MIM went back to 0.39 pF, which gave 1.90 V and 1.87 V. Larger MIMs for segment A moved its peak onto A's cascode at its turn-on edge (2.01 V with 0.11 pF), so A's stays at 85 fF.

**VCAS sags when the carrier starts.** The clamps draw charge from VCAS in the first conducting halves, and the bias's VCAS source recovers it in several nanoseconds, so VCAS falls from 1.65 V to 1.46 V at ff_cold in the first cycles and the drain's start-up peak (3.85 V at a 9.1 dBm target) lands on the cascodes. A 40 pF VPA decoupler with 5 ohm did not lower it (3.70 V against 3.67 V). This sets the whole-run peaks at ff_cold.

## Driver

**The first driver did not switch at ss_cold 1.35 V.** Its second stage had a weak lvt pull-up of 4 um against a 12 um pull-down, so Y rose over 150 ps and the pulses died by the fourth stage. At tt and 1.35 V segment B's gate never passed 0.98 V, and the high range gave 1.28 dBm. The chain was split after the second stage into a path for each segment, with the range gate first where the load is small.

**A skewed second stage cost pulse width that the chain could not restore over the corners.** The skew that made the rest point read high left Y high for only about 35 % of the period at every corner. Chains of standard pull-ups with alternating trip points widened it again at tt, but the standard PMOS loses twice as much current from tt to ss_cold as the lvt NMOS, so some trials left the gates stuck high at ss_cold, where the stage drew about 45 mA from VPA, and others stopped segment A at ss_hot. The rest state now comes from the input bias instead. IN is biased from a self-biased replica of the input inverter through XRFB, and XSINK draws a mirrored current through XRFB, so IN rests 130 mV below the trip point and X rests high. The second stage is balanced, and the first two stages of each chain use lvt pull-ups, which track the lvt pull-downs.

**Biasing the input from its own output pulsed the gates after the carrier stopped.** A trial that put the offset current on a feedback resistor from X left X ringing by 0.2 V for three periods after the stop, and the gates rose to 1.75 V. With the replica, X no longer feeds its own bias.

**The gates turned on while the bias started.** After the 10 ns ramp the trip point fell as IDRV rose, IN lagged it by about 1.5 ns, and the gates reached 1.4 V. A power-up hold now pulls IN low until about 100 ns after the bias starts. At ff_hot in the 10 us ramp the gates still follow a supply of 0.30 V to 0.40 V up to 0.39 V, because the second stage's lvt pull-up conducts with X only 10 mV under the supply. Five attempts are recorded: holds on Y (2 um), GA and GB gave 0.389 V, which is kept; a Y hold of 8 um gave 0.348 V and of 20 um 0.334 V, since the stages switch near 0.1 V at that supply; holds on WA and WB in place of Y gave 0.383 V; a standard pfet in the second stage gave 0.160 V but swung the duty cycle from 36 % to 68 % and stalled GB at ss. The row is listed.

**The low range spread by 1.4 dB over mismatch at ss_hot.** With a quarter-size replica the trip offset between the replica and the input inverter moved segment A's duty cycle, and 12 of 40 samples fell under -7 dBm. A half-size replica brought the spread to 0.45 dB. The low range is steep in the offset, and a larger XSINK stopped segment A at ss_hot, so the offset cannot simply be raised.

**Widening segment A's pulse for the low range cost the high range.** A stronger pull-down in XNZA held the low range at ss_hot over mismatch, but segment A then conducted longer through its ballast in the high range, and the drain efficiency at tt fell from 41 % to 36 % with 28.5 mW of supply, over the limit. XNZA was kept at 2.2 um, and the half-size replica holds the low range instead.

**The supply rang, and the chain leaned on it.** With only the bond wire and pad, the driver's edge currents rang VDD between 1.33 V and 1.71 V at tt and up to 2.0 V at ff_cold 1.65 V, and GA and GB reached 1.99 V. A damped decoupler alone collapsed the pulses at ss_hot 1.35 V. The driver now runs from VDDI behind 5.9 ohm with 20 pF (Q 1.2 with the 1 nH feed), and the chain was rebuilt around it: from Y on every stage has a standard pull-up and an lvt pull-down at a fan-out of 1.8 to 2.5, and neighbouring stages are sized so that their skews cancel in pairs. The gates now top out at the supply, so the drain efficiency at tt fell from 41.0 % to 35.6 % with the old network, and the network was retuned.

**An all-standard chain at a fan-out of 3.5 collapsed at ss 1.35 V.** The small early stages were dominated by wire and junction loads. The pull-downs are lvt and the fan-out is 2 to 2.5.

**A stage's skew flips sign between ss_cold and ss_hot.** The standard pfet is weakest at ss_cold and the lvt nfet at ss_hot. Neighbouring stages are sized for equal effective fan-out, so their skews cancel.

**The NAND's stack fell slowly when hot.** It spread GB's duty cycle by 11 points. Its RANGE footer is three times the width of the Y input.

**A half-size input stage failed the mismatch run at ss_cold.** The input inverter and its replica had been halved to save power. In a 40-sample run at ss_cold 1.35 V the high range fell to 3.6 dBm in the worst sample, because the duty-cycle error from the input offset grew from stage to stage (52 %, 41 %, 54 %, 41 %, 49 % and 44 % at X, Y, ZB, WB, NB and GB) until GB gave runt pulses of 1.04 V. A stronger GB stage made it worse (3.1 dBm). With the input stage and replica at full size the worst sample gives 6.36 dBm.

**GB's duty cycle trades the supply at tt against the slow corners.** With the GB pull-down at 34, 44, 48 and 55 um the total supply at tt was 28.26, 27.31, 27.90 and 27.52 mW in one-off runs (on two networks), and ss_hot gave 6.29 dBm at 48 um and 5.99 dBm at 55 um. A shorter GB pulse also lets the drain fall before the next turn-on. GB's pull-down is 44 um.

**The high range collapses at +6 dBm of drive at ss and -20 C.** In the model bench's drive sweep on the transistors (`make sweeps`, switch extracted) the high range gives 3.40 dBm with 5.7 % drain efficiency at +6 dBm, and 7.16 dBm with 26.0 % at +4 dBm, at ss, -20 C and 1.35 V. In a one-off copy of the model bench's driver block run at that point, with the driver's inner nodes saved, the input node swings from -0.35 V to 1.92 V, the junctions at that node lift its mean from 0.62 V (at 0 dBm) to 0.77 V, and GB's pulses narrow until NB peaks at 0.93 V, so XNB never pulls GB below 0.88 V and segment B conducts all cycle. This is not mended. The datasheet limits the drive to 0 dBm to +2 dBm, where every slow-corner point holds both +6 dBm and 30 % drain efficiency. A mend would keep the input node inside the rails at high drive without moving its trip margin at the low end, and has not been designed.

## Layout

**Vias spilled past a resistor pad.** The bottom pad's coordinates came back reversed (via.5a). The pad helper returns sorted coordinates.

**A via on a finger strip broke its enclosure.** A 0.26 um via1 on a 0.23 um finger strip broke via.5a. The strips get metal1 as wide as the via, 0.03 um past each end.

**The 1.41 um resistor's pad is narrower than the 5.73 um one's.** A shared pad width gave a met1.2 spacing error. The narrower value is used for both.

**The top cell lost its name.** Saving the .mag under a path renamed the top cell, and signoff found no jabifa_switch in the GDS. The script writes the GDS only.

**The coupling MIM sat too close to the D bus.** capm.11 keeps a MIM 2.68 um from unrelated metal3, and the first placement left 0.5 um. XCG now sits 2.7 um above the bus.

**A larger MIM shorted VCAS to gca.** Growing segment A's gate MIM moved its top plate over the VCAS port strip on metal4, and LVS found VCAS on gca's devices. XMA is placed clear of the strip, and its bottom-plate strip is joined to segment A's VSS strap, which would otherwise sit 0.3 um from it (met4.5b).

**The extraction is one device a finger.** Magic extracts 198 transistors. In CI an acceptance run takes 43 s of CPU on average and up to 48 s, against 9 s on the schematic at tt, and a 60-cycle mismatch run takes up to 27 s, so both stay inside the plan's 60 s and 35 s. Three CI runs of nearly the same circuit read 48 s to 66 s and 26 s to 33 s at most, the highest with other simulations sharing the machine, so these figures move with the load.

**The redrawn switch was held back.** The switch was redrawn with its layout review's repairs: the D bus on met3 and met4 across the cell over the cascodes and the VSS bar on met3, each 85.6 um wide (128 mA against the 80 mA peak, printed by the script), the stack strips contacted from their own ends, the cascode gates from one side, the ballast beside segment A, and the cascode guard rings tied to VSS on metal. It was DRC and LVS clean, and the extracted capacitors at D summed to 136 fF against 172 fF, of which 52 fF from D to sb against 94 fF. The tuning's C_out at 3f0 fell from 0.426 pF to 0.392 pF (0.261 pF for the schematic alone). On that extraction make tune chose R_D = 103 ohm, and cascode B reached 2.057 V after a 30 ns EN pulse at ss, -20 C and 1.65 V (one en_pulse run), so the tuning's target was raised to 9.5 dBm (R_D = 99.6 ohm, 1.950 V) and the ballast lengthened to 3.55 um. CI's run of that revision (49b9e2a) then missed the locked enable_vds row with 2.064 V at ss, -20 C and 1.65 V (1.942 V before), while the other rows held. The drawing and the network that landed before were restored, and the repairs stay open as switch_redraw.

**End contacts cost resistance that the benches do not see.** The benches simulate the drawn switch with capacitance only. An RC extraction of the switch (one-off `signoff sim` of switch_ron with parasitics = "rc") gives ron_b 26.7 ohm at ss, 85 C for the landed drawing against 14.07 ohm from the capacitance-only extraction, because the current runs along the strips in li. With the strips' metal on 40 % of their length from each end it rose to 52.8 ohm, and with 50 %, where the drain and source metal meet without overlapping, to 37.7 ohm. The whole amplifier with the RC-extracted switch did not finish an acceptance run within signoff's 30 minutes (about 19,900 resistors), so the effect on the output power is not known, and this is listed.

## Model

The figures below come from runs of the model bench (jabifa/model.py) at tt and ss_hot in the high range and at tt in the low range, with the header and netlists of `signoff sim signoff/jabifa.toml model` (switch extracted), against the transistor run that the same bench makes on the acceptance harness. The error is the model's output power less the transistors'.

**The model was 0.34 dB high at tt and 0.85 dB high at ss_hot.** In the first model each segment's conductance was fitted to the extracted switch's static current with its cascode gate held at VCAS, and the drain charge was a junction form fitted to the swing capacitance. Its drain efficiency was 47 % at tt against 41 % on the transistors. Three causes were found and mended in turn:

1. The swing capacitance is a step, not a junction curve: about 1.18 pF up to 1 V, while the cascode conducts and adds the stack's middle node, and 0.47 pF above 1.5 V. A tanh step fits it to 2 %, and alone moved tt to +0.26 dB.
2. While a segment conducts, its cascode gate sits 0.13 V to 0.17 V below VCAS, because the drain's fall pulls it down through the cascode's overlap capacitance. The bench now runs the extracted switch under the driver's gate pulses with its drain forced to an ideal class-F swing, reads that droop, and fits the static current with the cascode gate lowered by it. ss_hot went to +0.62 dB.
3. The same forced-drain run dissipates 3.6 mW to 4.6 mW more than the fitted conduction gives, which the lossless drain charge cannot take (the stack's middle node and the cascode gates' networks are charged and emptied each cycle). The drain charge now sits behind a series resistance, sized so that it takes that excess power in the forced run (6 ohm to 7 ohm). tt went to +0.02 dB and ss_hot to +0.44 dB, with the drain efficiency within 0.4 points at tt.

**The low range was 1.9 dB high at tt.** Segment A's current is set by its 153 ohm ballast, which the conductance-times-overdrive form could not follow, so the fit overstated the on-state current by 40 % at full gate. Each segment's channel conductance now sits behind a fitted series resistance (100 ohm for segment A, 2 ohm to 4 ohm for segment B). The low range at tt went to +0.82 dB, and the high range read -0.04 dB at tt and +0.30 dB at ss_hot.

**A drive that does not switch the driver gave a point of -226 dBm.** At -8 dBm and below at tt the input does not cross the replica's trip point and the gates stay low, so the fitted model had no gate drive and its output was numerical noise. The bench now stops with the gates' level as its reason, and the sweep records such a point as failed.

## Power-down

The figures below come from one-off `signoff sim` runs of the project's acceptance, enable and shutdown decks on trial versions of the driver, with the switch extracted, and from one-off copies of those decks with the driver's inner nodes saved.

**The chain leaked microamps in power-down.** Single-device runs at ff and 85 C gave about 20 nA/um for pfet_01v8 at 0.15 um with no gate drive, 175 nA/um for pfet_01v8_lvt at 0.35 um and 2.2 nA/um for nfet_01v8_lvt at 0.15 um, against 5 pA/um for pfet_01v8 at 0.2 um and 2 pA/um for nfet_01v8 at 0.15 um. Left on VDDI, the chain's pull-ups alone (155 um on GB) would draw several microamps. The chain now sits behind a 3200 um pfet_01v8 header of 0.2 um, VDDI is emptied in power-down, and every PMOS of the enable logic that is off in power-down is 0.2 um long. The power-down current is 0.1 uA at ff_hot.

**A series PMOS in the second stage cost 0.8 dB at ss_hot.** The first enable gate put a 28 um PMOS in series with XP2, gated by the latched enable, so that Y could not rise. Y's rising edge slowed, Y was high for 40.6 % of the period against 46.9 % (tt, 1.35 V), GB's pulse shrank from 51.6 % to 34.4 %, and the high range fell from 7.56 dBm to 4.45 dBm at tt and 1.35 V. The chain is blocked at ZA and ZB instead, where the range gate's footer takes ENL for segment B and a series NMOS does for segment A.

**Every femtofarad on Y or IN moves the high range at ss_hot.** With a 64 um hold on IN, an 8 um pull-down on Y and the latch's clock on Y, ss_hot gave 5.49 dBm against 6.32 dBm. Taking each off in turn gave +0.19 dB (IN hold at 16 um), +0.41 dB (Y pull-down at 2 um) and +0.22 dB (latch clock off Y). IN is now held only through XRFB once VDDI is down, Y carries nothing new, and ss_hot gives 6.27 dBm.

**A strong hold on IN overstressed its own oxide.** A hold that keeps IN within 0.3 V of VSS with +6 dBm at RFIN needs about 30 ohm, so its gate sits at VDD while IN swings below VSS. With VDDI cut, no device at IN has a terminal near the supply, so IN is held weakly through XRFB, and only once VDDI has fallen below about half the supply. The driver's worst pair of terminals reads 1.78 V at ff_cold 1.65 V with +6 dBm at RFIN in power-down.

**Segment A's enable NMOS narrowed the low range's pulse.** With a 13 um NMOS in series with XNZA's 2.2 um, ZA fell later and the low range gave -6.87 dBm at ss_hot against -6.56 dBm. XNZA was widened to 2.7 um, so the pair pulls down as 2.2 um did, and ss_hot gives -6.43 dBm.

**A latch clocked by Y missed its window.** A latch that took EN only while Y was low closed its window late: its clock inverter was too weak, so its complement lagged Y by half a period at tt, and a three-inverter clock moved the window by the same amount. A version that reset ENL only while Y was low let one more pulse through at ss_cold 1.65 V, so GA and GB were still high two periods after EN fell at two of eight phases (1.67 V and 0.84 V). ENL now follows EN and READY at once, and the chain blocks only the start of a pulse: ZA and ZB have no pull-up of their own, so a pulse that has started runs to its end. The gates are below 10 mV two periods after EN falls at every phase at ss_cold and ff_cold 1.65 V.

**The start-up kick ran on and on for a bias that could not hold its point.** The kick first ran while EN was high and the valid detector read low. With the beta multiplier's pair drawn the wrong way round (the planted fault), the bias fell back each time the kick stopped, the kick fired again, and the startup runs at tt, ff_cold and ff_hot ran for more than 15 minutes of CPU each without finishing. A latch (OKL) now remembers that the bias has been valid until EN falls, so the kick fires once a wake-up, and the fault is caught at tt and ss_cold in a few minutes. The latch is sized to power up clear: in a one-off copy of the startup deck at tt and 1.35 V, OKL stays at a quarter of the supply or less in both ramps until the bias is valid, and then sets.

**The latch first held the kick on too long.** When the kick ran until OKL had set through the latch's weak pull-up, the mirror gate fell to 0.29 V, IDRV overshot to 1.14 V against 0.73 V settled, and the wake-up at ss_cold 1.35 V took 68.5 ns against 27.3 ns before the latch. With READY taken from OKL alone, the input node had settled before the first pulse, the first pulses came at full width, and enable_vds read 2.04 V at ss_cold 1.65 V. The kick now ends as soon as OK reads high, READY follows OK or OKL, and enable_vds reads 1.965 V there (one-off run with EN high for 100 ns).

**CI ran past its 30 minutes.** With the power-down benches, a clean-clone run of `.ci/run` took 30 min 40 s on 8 cores (make check 1764 s), because the enable bench makes ten runs of about 375 s of CPU and the startup bench, with a second pair of amplifiers for EN held low, took 124 s a run over 15 runs and slowed the planted bias fault's runs alike. The startup bench now takes EN as a deck parameter (en_tied), so each run simulates one pair, and the power-down rows' two EN cases run only at the two supply ends.

**The header's terminals were in the wrong order.** XHDR was first written with its gate on VDDH, so VDDI never rose and the amplifier did not wake. The enable bench showed no output after EN rose at tt.

**The clamp divider's switch differed from its hand estimate.** The 2 um standard nfet at the divider's foot was estimated at 1.5 kohm on and 2 pA/um off. Simulation gives 0.56 kohm (ss, -20 C, 1.35 V) to 0.75 kohm (ss, 85 C), and about 90 pA off at ff, 85 C and 1.65 V, which still moves the clamp gate only from 0.800 VCAS to 0.803 VCAS.

**A lone gate pad broke the metal1 area rule.** The generator's gate pad on a 2 um single-finger nfet is 0.29 um by 0.23 um, under met1.6's 0.083 um2 when nothing else joins it. The unused pad of XEN is widened to 0.5 um.

**The stack passes 2.0 V beyond the locked corners.** In `signoff sim` runs of the acceptance deck (switch extracted), typical transistors at -20 C and 1.65 V take cascode A to 2.068 V in the carrier's third cycle, and +2 dBm of drive takes the stack to 2.008 V at tt and 2.064 V at ff, -20 C, both at 1.65 V (rows vds_tt_temp and vds_drive_top). One-off copies of the tt deck with the stack, gate and VCAS nodes saved show two causes. GA rises about 0.07 of a period before GB, so segment A turns on while the drain is still near 3.3 V and cascode A peaks at that edge. Cascode B peaks at the drain's third-cycle peak while VCAS sags from 1.63 V to 1.48 V with the clamps' first charge. Tripling the VCAS decoupling alone left cascode A at 2.007 V (tt, -20 C, 1.65 V, +2 dBm, one-off copy). Three ways of delaying GA's rise were tried in one-off runs and left out: halving both A1 and WA (low range -7.16 dBm at ss, 85 C, under its -7 dBm), A1 at 0.71 and WA at half size (-6.84 dBm there, 0.41 dB off a 0.57 dB margin), and two more inverters in GA's chain (GA then 0.08 of a period late). The fourth, A1 halved (GA rises with GB) with the decoupling tripled to 10.8 pF, held the new rows in `signoff sim` runs: 1.896 V at tt, -20 C, 1.65 V and 1.942 V at +2 dBm (ff, -20 C, 1.65 V), at a cost of 0.02 dB in the high range and 0.14 dB in the low range at ss, 85 C. But it moved READY's cut of the first GB pulse (below) onto the en_pulse deck's own phase: a 408 ps EN pulse at ss, -20 C, 1.65 V reached 2.102 V against 1.952 V, which fails the pulse_vds_ss_cold row. So it waits for the enable below, and the netlists keep their earlier sizes. The rows stay listed with their figures.

**READY can cut the first GB pulse short.** ENL rises when READY does, at any phase of the carrier, and the footers of ZA and ZB take about 200 ps more to come up (tt, -20 C, 1.65 V). If that lands in a high half of Y, ZB starts its pulse late and the pulse is cut. In `signoff sim` runs at ss, -20 C and 1.65 V (switch extracted), moving EN's fall over sixteen phases took the stack to 2.044 V after a 2 ns EN pulse (5/16 of a period later than the deck's own timing) and to 2.052 V after a wake-up aborted 8 ns in (6/16), and moving EN's rise from a long power-down took it to 2.090 V (12/16). Five enables were tried. A latch set by a NOR of Y and Y through three inverters set at ss, -20 C but not at tt, -20 C, 1.65 V, where the set pulse reached only 1.09 V and the amplifier never started. A master-slave flop clocked by Y and a local complement sampled at Y's fall, but its footers were up only 354 ps and 587 ps after Y fell at tt, -20 C, 1.65 V, against a 227 ps low half. Flops clocked by X and Y with strong footer drivers came out whole at most phases, but ENL rising within about 25 ps of Y's fall left the master settling into the slave, and the first pulses came out 0.37 of a period wide against 0.49 (one-off runs at ss, -20 C, 1.65 V). Three latches (ENL taken while Y is low, passed on while Y is high and to the footers while Y is low), hung from VDDI, gave whole first pulses at every phase tried at six corner points (one-off runs), and in `signoff sim` runs with the A1 mend the stack at 1.909 V after the 2 ns pulse, 1.814 V after the aborted wake-up over sixteen phases and 1.825 V with EN rising at eight phases at tt, -20 C; but their clock gates (about 2 um2 on X and Y) narrowed every gate pulse by about 0.02 of a period at ss, 85 C, 1.35 V, and the high range fell to 5.86 dBm there, under the specification's 6 dBm. A dummy load of the same gate area on X and Y narrowed the pulses alike, so it is the load and not the latches' logic. Clocking the latches from a buffer on X cut that load to 0.5 um2, but at ss, 1.35 V the buffer's small PMOS left its output short of the rail, and at ss, -20 C, 1.35 V no pulse passed. The three rows of the EN sequences stay listed with their figures.

## Wake-up from any state

The figures below come from `signoff sim` runs of the en_pulse, en_abort, enable and startup_rf decks at one corner each (switch extracted), and from one-off copies of those decks with the bias, switch and driver nodes saved.

**A 2 ns EN pulse left the amplifier dead.** With the power-down mode as it first landed, EN low for 2 ns at ss, -20 C and 1.65 V emptied the beta multiplier's diode node (0.52 V to 0.08 V within 2 ns) while the mirror gate moved only from 0.94 V to 0.99 V. OK was still high when EN returned, so OKL set again at once and the kick never fired. The loop slid to its zero state, OK fell 12 ns to 22 ns later, and the output stayed near -100 dBm to the end of the run. A power-down now runs to completion: PEND is set while EN is low and clears only once EN is high and the valid detector, with XMOK2 added, reads the mirror under about 8 % of its running current. The same pulse now re-wakes in 37 ns, within 0.01 dB of the output before it.

**An aborted wake-up overstressed the cascode.** With READY taken from the valid flag alone, EN falling 60 ns into a wake-up at tt and rising 20 ns later drove the stack to 2.155 V, with the drain at 3.72 V about 7 ns after EN's second rise, because READY came while the clamp gate was still on its way down from VCAS. READY now also waits for the clamp gate, judged at the middle of the clamp divider (CT) against a matching divider of VCAS, and for VCAS and the driver's rail and input bias. The same case now peaks at 1.69 V, set by the carrier's first cycles.

**The clamp-gate judge first tripped at an inverter's threshold.** With the comparator's mirror output read directly by an inverter, CMP had to rise about 0.3 V above its balance level before the judge tripped, so its offset moved with the inverter's threshold over the corners, and at ss, -20 C and 1.65 V CMP reached 0.7 V only 15 ns after CT had crossed CREF. A second stage, whose NMOS is twice the mirror's diode and whose load is the tail's current, now trips where the pair balances. The re-wake did not get shorter (56.5 ns against 56.9 ns after a 10 ns pulse there), because the clamp gate's own settling, about 2.4 time constants of 8 ns to 10 ns after EN rises, takes most of it.

**A supply ramp with the carrier overstressed the cascodes.** The startup_rf deck ramps both supplies in 10 ns with EN tied to the rail and the carrier on from the start. At ff, -20 C and 1.65 V READY rose about 33 ns after the ramp, while the power-up hold was still fading (HOLD at 1.4 V falling through 0.9 V). XNCL still pulled IN down, so the first gate pulses came 0.1 ns to 0.2 ns long and late in the cycle, the drain reached 3.75 V, and cascode B reached 2.09 V at 60.5 ns (cascode A 2.03 V). The driver's PREP now also waits for HOLD to fall under an lvt threshold, as XNCL's, and the same ramp peaks at 1.89 V. In CI's run of this revision the ramp's wake-up takes 185.9 ns at ss, -20 C, 1.35 V (141 ns in a one-off run before the change), and 16.9 ns and 18.2 ns at the fast corners.

**Some mismatch samples never woke.** In CI's run of the first version (0e342ab), 12 of the 80 high-range mismatch samples at the slow corners fell outside their rows, one at ss, -20 C at -115 dBm. A one-off copy of sample 34 at ss, -20 C (the same failure, found by a later `signoff sim` run) showed the operating point with ON at 0.65 V and READY at 0.63 V, held there through the whole transient. Two loops gave the operating point a level near half the supply. When READY switched the judge off, the judge's output went back to "unsettled", so GO fell as READY rose and a READY between the rails was consistent. And the power-down completion latch, which must hold either state while EN and OK are both high, balances at its midpoint. Once READY is up the judge's output is now held at "settled", so READY has one operating point, and the carrier benches give ON a node set at the level that EN sets. With both, the one-off copy of sample 34 gives 6.85 dBm, and in a `signoff sim` run of the final judge every sample at ss, -20 C passes.

**The judge sized for matching was slow.** To keep the judge's spread well under its margin, the margin was raised from 0.018 VCAS to 0.032 VCAS and the pair and mirror were enlarged. With the mirror at 4 um by 4 um and a 2.5 uA tail, the re-wake after a 10 ns pulse at ss, -20 C and 1.65 V took 77.3 ns and the stack reached 1.966 V in the first pulses after READY. With a 5 uA tail and the mirror at 2 um by 2 um the same case re-wakes in 41.8 ns and peaks at 1.952 V, at the carrier's start.

**The re-wake misses its 50 ns target.** The clamp divider is cut in power-down, so the clamp gate rises toward VCAS and has to settle back after every power-down longer than a few nanoseconds. With the judge, the re-wake takes 20.8 ns to 62.4 ns in CI against the plan's 50 ns target and the 100 ns limit, and the wake-up from a long power-down 75.5 ns at ss, -20 C and 1.35 V against 28.1 ns before. Keeping the divider's 13 uA on in power-down would break the 1 uA limit, so the miss is listed.

## Antenna mismatch

**The two-device stack fails into a 3:1 antenna.** The antenna deck drives a 3:1 load (reflection 0.5) at eight phases. At ff, -20 C and 1.65 V the drain reaches 4.61 V and cascode A 2.74 V at 90 degrees, and at ss, -20 C and 1.65 V the stack reaches 2.65 V (`signoff sim` of the antenna bench, switch extracted). A one-off copy of the worst deck with the stack, gate and supply nodes saved puts the 2.74 V in the carrier's third cycle, 196 degrees into the source's cycle, with the drain at 3.86 V, A's drain node at 3.93 V above it, GA rising through 1.02 V and VCAS at 1.62 V; the settled cycles peak at 2.14 V to 2.20 V. With the load stepped from 50 ohm to 3:1 in the 30th cycle at the same phase, the stack goes from 1.84 V to 2.36 V two cycles after the step and settles at 2.15 V.

**A three-device stack costs too much efficiency.** Segment B (and A alike) was rebuilt on the schematic as a switch and two cascodes, the lower cascode's gate clamped to VCAS by an lvt PMOS gated from the middle node, the upper one's clamped to the lower gate by a PMOS on the clamp gate, each with a MIM to VSS. The runs were one-off acceptance runs of the schematic with 172 fF at D standing for the drawn wiring. The two-device schematic gives 6.28 dBm at 35.6 % drain efficiency at ss, 85 C and 1.35 V, and 38.5 % with 27.8 mW of supply at tt. The recorded attempts:

| Attempt | Change | ss_hot 1.35 V | tt 1.5 V |
|---|---|---|---|
| 1 | 300 um switch, 450 um standard-threshold cascodes | 3.97 dBm, 21.0 % | 28.1 %, 29.9 mW |
| 2 | lvt cascodes, network retuned | 4.53 dBm, 22.6 % | 29.7 %, 30.7 mW |
| 3 | larger gate MIMs and clamps, 300 um cascodes | 5.13 dBm, 26.9 % | 31.1 %, 28.6 mW |
| 4 | lvt switch, network retuned with 0.45 of the swing capacitance cancelled | 6.04 dBm, 26.9 % | 28.4 %, 33.0 mW |
| 5 | attempt 4 with the middle nodes' junctions removed, the bound of a merged-diffusion drawing | 6.24 dBm, 29.1 % | 30.3 %, 31.9 mW |

Every version held the stack into 3:1 on the phases tried (1.81 V at ff, -20 C and 1.65 V for attempt 2 at 90, 135 and 270 degrees, the highest device being switch B), so the third device solves the stress. Wider cascodes (600 um and 900 um) lost more. A one-off copy of attempt 3's ss_hot deck shows the cause. From 230 ps to 383 ps of the cycle, while GB is low and D rises from 0.57 V to 2.2 V, the upper cascode carries 12 mA falling to 3 mA into the middle node (0.45 V to 1.29 V) and the switch's drain below it, as a source follower with 0.5 V to 1 V across it. It dissipates 2.77 mW against 1.67 mW for the two-device cascode, and segment B's three devices 5.6 mW against 3.3 mW. The locked rows drain_eff_high (30 % at the worst corner) and supply_power_high (28 mW at tt) would fail, so the two-device stack stays, and vds_mismatch, vds_load_step and clamp_oxide_mismatch are listed.

## Bias

**The start-up branch is not needed in the benches' ramps.** While choosing a planted fault, the start-up pull-down XM16 was tied to DIODE and to IDRV in place of PG, and XM7's gate to PG: in one-off startup runs at tt, ss_cold and ff_hot the bias still reached its operating point within 0.03 % after both ramps, because the ramps themselves start the loop. The startup rows therefore show that the bias starts, not that the branch is what starts it. The planted fault draws the 4:1 pair the wrong way round instead, which the start-up row catches at ss_cold.

## Benches

**The first load line read 0 ohm at -90 degrees.** The stack current summed each finger's [id] with a sign taken from the terminal that sits at D, so the fingers drawn with D as their source were subtracted. ngspice gives a BSIM4 device's [id] toward whichever terminal conducts as its drain (a single-device run gave the same +1.25 mA with the finger drawn either way round), so the two orientations cancelled. The model bench now adds every finger at D and at segment A's cascode drain alike.

**Measurements evaluated twice.** `.meas` lines ran once in the transient and again after `linearize`, on a different plot. The measurements now sit in the control block and run on the transient plot.

**A greater-than sign truncated the deck.** In an ngspice control block `>` is output redirection. The comparisons use `gt` and `lt`.

**The operating-point vector was missing after the transient.** A vector of the op plot is not visible from the tran plot, so the startup bench names it as `op1.bias_op`.

**A deck parameter used only inside an expression was refused.** The shutdown deck first used its phase only in the expression for EN's falling time, and signoff refused the rows that set it, because it looks for the parameter written as {phase} in the deck. The deck now also carries it on a constant source, phase_node.

**The CPU-time report stopped at the bias loop.** The report reads ngspice's analysis time from each run log, and the AC-only bias_loop deck printed none, so the report failed. The deck now ends with `rusage all` like the others.

**The antenna deck stopped on pi.** ngspice knows no pi in `.param` expressions, so the deck's first version failed on every parameter derived from the phase. It now writes out the constant.

**The model bench lost its harness.** The model bench copies the acceptance harness into its own decks. Once the stack peaks moved to their own include and the 50 ohm load out of the shared sources, it refused the harness and its behavioural deck ran with RFOUT unloaded, so model_pout gave no value in CI's run of c235a3d. The bench now inlines the include and loads its behavioural deck itself (model_pout 0.027 dB at tt in one run).

**The enable deck stopped at one phase of EN's rise.** With EN's rise at 4/16 of a period after the 49th cycle, ngspice stopped at EN's corner with timestep too small: at tt, -20 C, 1.65 V with the A1 trial and with the three-latch trial, and at ss, -20 C, 1.65 V on the landed circuit. In a one-off copy of the tt deck, EN's rise 0.1 ps later ran. The deck now puts EN's rise 1 ps after the phase, which moved enable_vds from 1.942 V to 1.946 V at ss_cold 1.65 V in CI.
