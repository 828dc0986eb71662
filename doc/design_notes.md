# Design notes

Each note records a failure met while designing JABIFA, its cause and its fix. Figures are from the schematic unless a note says otherwise.

## Tuning and network

**Trap inductance came out negative.** The 2f0 trap's inductance was solved from the absorbing inductance with the reactance ratio inverted. At 3f0 the trap looks like 5/9 of L2, so L2 = 9 / (5 (1/L_abs - 1/L_choke)). The known-answer and factor-of-2 tests now hold this.

**The root finder gave up on reachable targets.** scipy's brentq raised on a bracket that did not change sign, and the code reported that no network reached the power target. The R_D bracket is now 40 ohm to 250 ohm, which holds the solution over the whole tuning grid.

**Network loss over budget.** With the switch's C_out at 0.31 pF the loss is 1.30 dB at f0 and 1.67 dB with the choke's DC drop, over the plan's 1.5 dB. The choke and the tank coil sit at the top of the grid (10 nH and 4 nH). This is listed in signoff/pending until the extracted drain capacitance is folded back in.

## Switch

**Coupling MIMs made C_out too large.** A first gate network coupled each cascode gate to D with a MIM capacitor. The switch's effective C_out rose to 1.29 pF, and the network that absorbs it lost too much. The gate now follows D through the cascode's own overlap capacitance against a MIM to VSS, and C_out fell to 0.31 pF.

**A 900 um cascode cost seven points of efficiency.** Its Cgs was charged from the switch's source node in each off half and discharged in the next. A 450 um cascode with overlap coupling raised the stage-bench drain efficiency from 22 % to 37 %.

**Segment A wasted power in its ballast.** A large stack in segment A charged its drain capacitance through the ballast on every cycle. Segment A was shrunk to 60 um and 90 um.

**Segment A's cascode reaches 2.098 V at ff_cold 1.65 V.** Its gate network couples less than B's. This is listed and will be rebalanced with the corners.

## Driver

**The first driver did not switch at ss_cold 1.35 V.** Its second stage had a weak lvt pull-up of 4 um against a 12 um pull-down, so Y rose over 150 ps and the pulses died by the fourth stage. At tt and 1.35 V segment B's gate never passed 0.98 V, and the high range gave 1.28 dBm. The chain was rebuilt: the second stage is 16 um against 32 um, the chain splits after it into a path for each segment with the range gate first, and the later stages alternate low and high trip points so that each one widens the pulse again. ss_cold 1.35 V now gives 7.54 dBm.

**The pulse width through the chain depends on the corner.** The standard PMOS pull-ups lose twice as much current from tt to ss_cold as the lvt NMOS pull-downs, so each stage narrows or widens the pulse by a corner-dependent amount. Trials that balanced the chain at tt left the gates stuck high at ss_cold, where the stage then draws about 45 mA from VPA, and trials that compensated harder stopped segment A at ss_hot. The chosen sizes switch at all five corners in the high range but stop segment A at ss_hot 1.35 V in the low range. A trial that sinks a mirrored current at the input, so that the input inverter's output rests I R above its trip point, let a second stage identical to the first give a 50 % duty cycle at Y at every corner. That trial was not kept, because the chain after it still stuck high at ss_cold, but it is the lead for the corner work.

**Gates turn on during power-up.** With the bias running but the supply below about 1.1 V, the footer outpulls the input PMOS, X falls and the chain turns both gates on (up to 1.37 V at ss_cold in the 10 ns ramp, about 0.6 V in the 10 us ramp). The drain-source peaks stay at or below 1.87 V, but startup_gates_low is listed.

## Benches

**Measurements evaluated twice.** `.meas` lines ran once in the transient and again after `linearize`, on a different plot. The measurements now sit in the control block and run on the transient plot.

**A greater-than sign truncated the deck.** In an ngspice control block `>` is output redirection. The comparisons use `gt` and `lt`.

**The operating-point vector was missing after the transient.** A vector of the op plot is not visible from the tran plot, so the startup bench names it as `op1.bias_op`.
