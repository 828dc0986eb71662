# JABIFA 2.45 GHz class-F power amplifier

JABIFA is the power amplifier of a Bluetooth Low Energy radio on SKY130. You feed it the 2.45 GHz carrier from a 50 ohm source and it drives a 50 ohm antenna with at least +6 dBm from a battery rail that sags to 1.35 V, over -20 C to 85 C, with no trim. A pin selects a second, low range around -4 dBm, and a second pin powers the amplifier down between packets. The stage is a cascoded NMOS switch in two segments, driven by a self-biased inverter chain and loaded by a class-F network that shorts the second harmonic and opens the third at the drain.

## Block diagram

```
            VDD                                      VPA
             |                                        |
 RFIN --Cin--+--[ jabifa_driver ]--GA-----+     [ jabifa_network ]
 (50 ohm)        |    |   \--GB--+        |      choke, 2f0 trap, 3f0 tank,
 RANGE ----------+    |          |        |      L-match, DC block
 EN -------------+    | RUN [ jabifa_switch: A and B ]--D------------- RFOUT
                 | IDRV, READY   |                                  (50 ohm)
            [ jabifa_bias ]--VCAS--/
```

The carrier is AC-coupled into an inverter biased just below its trip point by a replica, and a chain of paired stages squares it into the gate drives GA and GB. Segment B (300 um switch under a 450 um cascode) carries the high range, and segment A (60 um under 90 um, behind a 153 ohm ballast) carries the low range alone. The cascode gates sit at VCAS from the beta-multiplier bias, with PMOS clamps that hold them while the stack conducts. The network presents about 100 ohm at f0 to the drain with the stage's output capacitance absorbed, and matches it to 50 ohm.

## Ports

| Port | Direction | Description |
|---|---|---|
| VPA | supply | Output-stage supply through the choke, 1.35 V to 1.65 V |
| VDD | supply | Driver and bias supply, the same battery rail |
| VSS | ground | Common ground |
| RFIN | input | 2.45 GHz carrier from a 50 ohm source, AC-coupled on chip, 0 dBm nominal |
| RANGE | input | CMOS level from VDD, 1 for the high range and 0 for the low range |
| EN | input | CMOS level from VDD, 1 runs the amplifier and 0 powers it down, whatever RANGE and RFIN do |
| RFOUT | output | To the 50 ohm antenna, DC-blocked |

## Operating conditions

| Condition | Range |
|---|---|
| VPA and VDD | 1.35 V to 1.65 V, one battery rail |
| Temperature | -20 C to 85 C |
| Carrier | 2.45 GHz, 0 dBm available from 50 ohm (see Input drive). The rows are held at 2.45 GHz; at 2.480 GHz, the top of the Bluetooth LE band, the stack fails 2.0 V at ff, -20 C, 1.65 V |
| VSS | The host chip's ground, ideal in every bench. A bond wire (1 nH) in the ground path fails the stack's 2.0 V at ss and ff, -20 C, 1.65 V |
| Load at RFOUT | 50 ohm |
| Process | SKY130 typical, slow and fast transistors with their matching resistor and MIM corners |

The benches feed both supplies through 1 nH of bond wire and 0.1 ohm of pad, and the carrier through 50 ohm. Keep your own supply path close to that, since the on-chip VPA decoupling (20 pF behind 10 ohm) is sized for it.

## Performance

Three netlists stand behind the figures, and every table says which one it shows:

- Extracted: CI's `signoff run signoff/jabifa.toml` of this revision, with the switch simulated from its layout's extraction (capacitance only) and the driver, bias and network from their schematics with junction areas and wire loads. This is what the specification's rows are judged on. The wiring resistance of the switch is left out, and it costs the slow corners their output power margin (see What is not met).
- Schematic: the CPU-time run of CI on d268490, the revision before the power-down mode, at tt only, with the switch's schematic. The network is tuned for the extracted drain, so the schematic is slightly detuned.
- Model: the Verilog-A model (model/jabifa_pa.va) with its parameters fitted at each point, from the `make sweeps` run of e592b69 (doc/sweeps.csv and doc/model_corners.csv), which took 34 min of wall time with seven simulations at a time, 20 min of it for the model's 168 points.

### High range, extracted

| Corner | Output power | Drain efficiency | H2 | H3 | Switch Vds peak | Cascode Vds peak |
|---|---|---|---|---|---|---|
| tt, 1.5 V, 27 C | 8.88 dBm | 40.5 % | -55.6 dBc | -46.0 dBc | 1.71 V | 1.90 V |
| ss, 1.35 V, -20 C | 6.94 dBm | 40.0 % | -44.5 dBc | -38.5 dBc | 1.56 V | 1.95 V |
| ss, 1.35 V, 85 C | 6.27 dBm | 37.5 % | -42.7 dBc | -43.2 dBc | 1.59 V | 1.75 V |
| ff, 1.65 V, -20 C | 10.55 dBm | 42.9 % | -45.1 dBc | -37.9 dBc | 1.89 V | 1.92 V |
| ff, 1.65 V, 85 C | 9.87 dBm | 42.0 % | -44.1 dBc | -39.3 dBc | 1.81 V | 1.69 V |
| Limit | at least 6 dBm | at least 30 % | at most -25 dBc | at most -25 dBc | at most 2.0 V | at most 2.0 V |

The Vds peaks are the higher of the runs at 1.35 V and 1.65 V at each corner's process and temperature, over the whole run with carrier start and stop. The least margin is 0.27 dB of output power at ss_hot and 0.05 V of cascode Vds at ss_cold 1.65 V. At tt the amplifier draws 27.5 mW in all (limit 28 mW), 19.1 mW from VPA and 8.4 mW for the driver and bias, and its power-added efficiency is 27.9 % against the stretch aim of 40 %.

The stack's rows hold at the five locked corners. Typical transistors at -20 C and 1.65 V take cascode A to 2.068 V in the carrier's third cycle, at segment A's turn-on edge while the drain is still high and VCAS sags from the clamps' first charge, and +2 dBm of drive at 1.65 V takes the stack to 2.008 V at tt and 2.064 V at ff, -20 C (CI's run of the project rows vds_tt_temp and vds_drive_top, switch extracted). So the stack fails 2.0 V at those points; both rows are listed in signoff/pending.

### Low range, extracted

| Corner | Output power | Drain efficiency | H2 | H3 | Switch Vds peak | Cascode Vds peak |
|---|---|---|---|---|---|---|
| tt, 1.5 V, 27 C | -3.49 dBm | 9.8 % | -62.7 dBc | -38.9 dBc | 1.47 V | 0.99 V |
| ss, 1.35 V, -20 C | -5.70 dBm | 9.1 % | -48.4 dBc | -31.3 dBc | 1.35 V | 1.16 V |
| ss, 1.35 V, 85 C | -6.43 dBm | 8.3 % | -46.8 dBc | -32.3 dBc | 1.46 V | 1.08 V |
| ff, 1.65 V, -20 C | -1.26 dBm | 10.9 % | -60.1 dBc | -34.3 dBc | 1.45 V | 0.90 V |
| ff, 1.65 V, 85 C | -2.42 dBm | 10.1 % | -48.0 dBc | -34.8 dBc | 1.48 V | 0.92 V |
| Limit | -7 dBm to -1 dBm | 15 % (stretch) | at most -25 dBc | at most -25 dBc | at most 2.0 V | at most 2.0 V |

### Mismatch, extracted

Forty fixed-seed mismatch samples at the slow corners (high range) and at ss_hot and ff_cold (low range), 60-cycle runs:

| Figure | Worst sample | Where | Limit |
|---|---|---|---|
| High range output power | 5.68 dBm | ss_hot | at least 5 dBm |
| High range drain efficiency | 36.3 % | ss_hot | at least 30 % |
| High range H2 and H3 | -41.0 dBc and -35.4 dBc | ss_hot and ss_cold | at most -25 dBc |
| High range switch and cascode Vds | 1.20 V and 1.58 V | ss_hot and ss_cold | at most 2.0 V |
| Low range output power | -6.65 dBm and -1.18 dBm | ss_hot and ff_cold | -7 dBm to -1 dBm |
| Low range H2 and H3 | -44.1 dBc and -30.9 dBc | ss_hot | at most -25 dBc |

### Schematic at tt

On d268490, the revision before the power-down mode, with the switch's schematic at tt and 1.5 V, the high range gives 8.89 dBm with 38.9 % drain efficiency and 28.0 mW in all, and the low range -4.01 dBm. The cascode reaches 2.15 V at tt and 1.65 V on the schematic, because the network's trap and tank are placed for the extracted drain's 0.43 pF and the schematic drain has 0.26 pF. Use the extracted figures for the stack.

### Model against the transistors

The model bench fits the model at each corner and runs it and the transistors (switch extracted) on the same acceptance harness, from the `make sweeps` run (doc/model_corners.csv). The specification holds the high range at tt to 0.5 dB, and CI's run of the bench gives the row's figure.

| Corner | High range, transistors | High range, model | Model less transistors | Low range, transistors | Low range, model | Model less transistors |
|---|---|---|---|---|---|---|
| tt, 1.5 V, 27 C | 8.89 dBm | 8.86 dBm | -0.04 dB | -3.50 dBm | -2.68 dBm | +0.82 dB |
| ss, 1.35 V, -20 C | 7.01 dBm | 7.32 dBm | +0.31 dB | -5.83 dBm | -5.18 dBm | +0.64 dB |
| ss, 1.35 V, 85 C | 6.32 dBm | 6.62 dBm | +0.30 dB | -6.56 dBm | -6.58 dBm | -0.02 dB |
| ff, 1.65 V, -20 C | 10.55 dBm | 10.46 dBm | -0.09 dB | -1.27 dBm | +0.06 dBm | +1.33 dB |
| ff, 1.65 V, 85 C | 9.87 dBm | 9.79 dBm | -0.08 dB | -2.45 dBm | -1.53 dBm | +0.92 dB |

The drain efficiency of the high range agrees within 1.7 points at every corner.

## The two ranges

In the high range both segments switch, and segment B carries most of the current through its 6.5 ohm stack (tt). Pull RANGE low and the driver holds GB low, so segment A alone drives the network through its ballast: the output falls by about 12 dB and the harmonics stay at least 32 dB down (extracted, tables above). The low range spans -6.43 dBm to -1.26 dBm over the corners, and -6.76 dBm to -1.13 dBm over the mismatch samples, inside its -4 dBm +-3 dB window with 0.24 dB and 0.13 dB to spare. Most of that spread comes from the supply and the ballast's resistor corner. RANGE was simulated only as a static level, so change it while the carrier is off.

## Power-down and wake-up

Pull EN low and the amplifier powers down whatever RANGE and RFIN do. The driver's chain loses its supply through a header and its rail is emptied, the bias stops and holds VCAS at VDD, the clamp divider is cut, and once the driver's rail is down GA and GB are held at VSS and the input node is tied to VSS through its bias resistor. You can leave the carrier on at RFIN, since it moves nothing at the output.

A power-down that has begun always runs until the bias is off, even if EN returns at once, so every wake-up starts from the same state. Drive EN high and the bias then starts with a kick that lasts until one unit of its mirror outpulls a reference resistor. The driver lets the first gate pulses through only after READY, which rises once the bias is valid, the clamp gate has settled to within 0.032 VCAS of its level, VCAS is near VDD, and the driver's rail, its input bias and its power-up hold are where the first pulses need them. READY then holds until EN falls. The release is judged from those nodes, not from a delay, so a short power-down, a glitch shorter than a carrier period or a wake-up aborted by EN falling again all start the same wake-up. READY can rise part-way through a high half of the driver's chain, though, and then the first GB pulse is cut short and the drain flies higher in the next off half, so the stack fails 2.0 V at some phases of the carrier. In CI's run (switch extracted, 1.65 V) it reaches 2.044 V at ss, -20 C with EN's fall 5/16 of a period later than in the en_pulse bench (2 ns pulse; 1.952 V at fourteen of the sixteen phases), 2.052 V there with the aborted wake-up of the en_abort bench moved 6/16 of a period, 2.090 V there with EN's rise from a long power-down 12/16 of a period later than in the enable bench, and 2.049 V at tt, -20 C with EN's rise 4/16 of a period later than in the enable bench. These rows are listed in signoff/pending. Drive EN low again and the chain stops at the start of the next gate pulse: a pulse that has started always runs to its end, so the drain is never cut off at full current. With EN low at power-up nothing starts, and with EN tied high the power-up hold and the bias start-up work as before.

The table gives the figures per corner from CI's `signoff run` of this revision (switch extracted). The powerdown bench averages the supply current of both rails over the last microsecond of a 3 us transient with EN low and no carrier. The enable bench drives a 0 dBm carrier throughout, holds EN low for 20 ns, high for 200 ns and low for 20 ns, and measures the wake-up from EN's edge to the first cycle after which every cycle stays within 1 dB of the settled output, in the high range. Its stack peak runs at 1.65 V at every corner.

| Corner | Power-down current | Wake-up | Settled output | Stack peak, EN edges, 1.65 V | Output in power-down | Overshoot |
|---|---|---|---|---|---|---|
| tt, 1.5 V, 27 C | 1.5 nA | 56.7 ns | 8.88 dBm | 1.812 V | -106.8 dBm | 0.00 dB |
| ss, 1.35 V, -20 C | 0.4 nA | 75.5 ns | 6.94 dBm | 1.946 V | -108.2 dBm | 0.00 dB |
| ss, 1.35 V, 85 C | 8.5 nA | 74.3 ns | 6.28 dBm | 1.730 V | -107.2 dBm | 0.00 dB |
| ff, 1.65 V, -20 C | 0.8 nA | 42.0 ns | 10.54 dBm | 1.899 V | -107.0 dBm | 0.13 dB |
| ff, 1.65 V, 85 C | 210 nA | 44.9 ns | 9.87 dBm | 1.811 V | -104.7 dBm | 0.00 dB |
| Limit | at most 1 uA | at most 300 ns | at least 6 dBm (project) | at most 2.0 V | at most -47 dBm (project) | at most 1 dB (project) |

The output limit in power-down is the receiver spurious limit from 1 GHz to 12.75 GHz of the European harmonised standard for wideband transmission systems in the 2.4 GHz band. The stack's least margin at EN's edges is 0.054 V at ss, -20 C and 1.65 V (1.946 V), against 1.965 V before READY waited for the clamp gate, and at tt and 1.65 V it is 1.812 V, against 1.970 V before. Two carrier periods after EN falls, GA and GB are at most 10 mV at every corner, and at most 9 mV at each of eight phases of EN's fall at ss and ff, -20 C and 1.65 V, where the stack peaks at 1.952 V and 1.916 V, at the carrier's start. In power-down with +6 dBm at RFIN no driver transistor sees more than 1.78 V across any two terminals (ff, -20 C, 1.65 V). The wake-up is 42 ns to 75 ns, against 10 ns to 28 ns before READY waited for the clamp gate, and the power-down current at ff, 85 C rose from 108 nA to 210 nA with the power-down completion's second probe.

### EN pulses and an aborted wake-up

The en_pulse bench starts with EN high, drops it after 40 carrier cycles for the given width and runs 120 ns more; the en_abort bench raises EN at 20 ns, drops it again 8 ns (before READY) or 40 ns (after the first pulses) later for 20 ns, and runs 120 ns more. The re-wake runs from EN's last rise to the first cycle after which every cycle stays within 1 dB of the settled output, and after a pulse the settled output is within 0.01 dB of the output before EN fell. Figures from CI (switch extracted), high range, 0 dBm of carrier.

| EN sequence | tt, 1.5 V: peak, re-wake | ss_cold, 1.65 V: peak, re-wake | ff_cold, 1.65 V: peak, re-wake |
|---|---|---|---|
| EN low for one carrier period | 1.698 V, 30.2 ns | 1.952 V, 31.0 ns | 1.916 V, 21.6 ns |
| EN low for 2 ns | 1.698 V, 28.2 ns | 1.952 V, 28.2 ns | 1.916 V, 20.8 ns |
| EN low for 10 ns | 1.698 V, 36.5 ns | 1.952 V, 41.8 ns | 1.916 V, 35.7 ns |
| EN low for 30 ns | 1.698 V, 54.5 ns | 1.981 V, 59.8 ns | 1.916 V, 41.4 ns |
| EN low for 100 ns | 1.698 V, 56.7 ns | 1.952 V, 62.4 ns | 1.916 V, 42.0 ns |
| EN falling 8 ns into a wake-up | 1.669 V, 55.2 ns | 1.939 V, 59.3 ns | 1.894 V, 40.9 ns |
| EN falling 40 ns into a wake-up | 1.665 V, 52.2 ns | 1.929 V, 55.9 ns | 1.894 V, 40.0 ns |

The limits are 2.0 V for the stack and 100 ns for the re-wake. The least stack margin is 0.019 V (1.981 V) after a 30 ns pulse at ss, -20 C and 1.65 V, in the first pulses after READY, and the longest re-wake is 62.4 ns after a 100 ns pulse there, which is a wake-up from the bias's off state.

![EN, GB, the drain and the output at EN's edges, ss, -20 C, 1.35 V](plot_enable.png)

The curves come from `make plot-enable`, one enable run at ss, -20 C and 1.35 V (the slowest wake-up, 75.5 ns).

## Idle and start-up

The figures of this section come from CI's startup and acceptance benches (switch extracted). With EN high and no carrier, both gates rest low and the stage draws no drain current, and the rails draw 90 uA (ss, -20 C, 1.35 V) to 712 uA (ff, 85 C, 1.65 V), 202 uA at tt and 1.35 V, nearly all of it from VDD for the driver's input stage and the bias, 2 us after the slow supply ramp. When the supplies ramp in 10 us or in 10 ns, with EN tied high or held low, the bias reaches its operating point within 0.03 % (EN high), the switch and cascode see at most 1.38 V and 1.43 V, and the gates stay under 0.07 V. With EN held low the amplifier draws 0.22 uA at ff, 85 C and 1.65 V after the ramp. One carrier period after the carrier stops, both gates are below 10 mV.

When both supplies ramp in 10 ns with EN tied to the rail and a 0 dBm carrier on from the start (startup_rf bench, CI), the driver waits for its power-up hold to let go before READY, and the output settles at 6.93 dBm at ss, -20 C, 1.35 V, 10.54 dBm at ff, -20 C, 1.65 V and 9.87 dBm at ff, 85 C, 1.65 V, with the stack at most 1.894 V (ff, -20 C).

## Antenna mismatch

A patch worn on the body detunes its antenna, so expect a 3:1 mismatch at RFOUT in normal use. The antenna bench (benches/antenna.sp) drives a load of reflection 0.5 at one of eight phases for 60 carrier cycles at 1.65 V and 0 dBm of drive, and takes the stack's peaks over the whole run, the carrier's start and stop included. The output is the power into the mismatched load over the last 20 cycles, from its own voltage and current. The table comes from `signoff sim signoff/jabifa.toml antenna --corner ff_cold,ss_cold` with the switch extracted.

| Phase | ff, -20 C: stack peak | ff, -20 C: output | ss, -20 C: stack peak | ss, -20 C: output |
|---|---|---|---|---|
| 0 degrees | 2.21 V | 12.05 dBm | 1.87 V | 11.63 dBm |
| 45 degrees | 2.58 V | 9.75 dBm | 2.06 V | 9.83 dBm |
| 90 degrees | 2.74 V | 7.84 dBm | 2.53 V | 7.59 dBm |
| 135 degrees | 2.63 V | 6.93 dBm | 2.65 V | 6.25 dBm |
| 180 degrees | 2.44 V | 7.02 dBm | 2.53 V | 5.92 dBm |
| 225 degrees | 2.45 V | 8.11 dBm | 2.43 V | 6.60 dBm |
| 270 degrees | 2.73 V | 10.15 dBm | 2.33 V | 8.29 dBm |
| 315 degrees | 2.53 V | 12.30 dBm | 2.34 V | 10.65 dBm |

The stack is not held within the specification's 2.0 V into a 3:1 antenna, and vds_mismatch is listed. At ff, -20 C and 90 degrees the highest peak (2.74 V, cascode A) falls in the carrier's third cycle, and the settled cycles still reach 2.14 V to 2.20 V. When the load steps from 50 ohm to 3:1 at 90 degrees in the 30th cycle, the stack goes from 1.84 V to 2.36 V two cycles after the step and settles at 2.15 V. A stack of three devices held the settled cycles under 2.0 V on the schematic but cost 8 to 15 points of drain efficiency at ss, 85 C, more than the high range's efficiency and supply rows allow.

![Burst into a 3:1 antenna at 90 degrees, ff, -20 C, 1.65 V](plot_antenna.png)

The curves come from `make plot-antenna`, one antenna run at ff, -20 C, 1.65 V and 90 degrees.

## Input drive

Drive RFIN with 0 dBm to +2 dBm available from 50 ohm. The table gives the high range's output power on the transistors (switch extracted) at the slow corners and 1.35 V, from the `make sweeps` run in 2 dB steps:

| Drive | ss, 85 C | ss, -20 C |
|---|---|---|
| -10 dBm to -6 dBm | no output | no output |
| -4 dBm | -9.55 dBm | -14.43 dBm |
| -2 dBm | 5.12 dBm | 6.48 dBm |
| 0 dBm | 6.32 dBm | 7.01 dBm |
| +2 dBm | 6.67 dBm | 7.28 dBm |
| +4 dBm | 6.86 dBm | 7.16 dBm, 26.0 % drain efficiency |
| +6 dBm | 6.98 dBm | 3.40 dBm |

The high range holds +6 dBm at both slow corners from 0 dBm to +4 dBm of drive, and with its drain efficiency of 30 % as well from 0 dBm to +2 dBm. At tt it still gives 7.56 dBm at -6 dBm of drive.

The low end is set by the input bias. The input inverter rests about 130 mV below its trip point, so that the gates stay low without a carrier, and below about -4 dBm the carrier no longer crosses the trip point every cycle. The high end is set at ss and -20 C by the input coupling. At +6 dBm the input node swings from -0.35 V to 1.92 V (driver block run at ss_cold), the junctions at that node lift its mean from 0.62 V to 0.77 V, and GB's pulses narrow until the stage before its output swings only to 0.93 V. GB then stays above 0.88 V, segment B never turns fully off, and the efficiency collapses.

## Load line

The model bench's transistor run at tt (the run of `make plots`, switch extracted) gives the straightened dynamic load line. The stack's own device current, less C_out dV/dt with the devices' C_out of 0.264 pF (the tuning code's Eq. 2 at tt, without the drawn wiring, which carries no device current), is fitted over cycles 80 to 100. The fundamental load is 92.4 ohm at -11.6 degrees, against the tuning code's R_D of 100.7 ohm. The capacitive part that is left is current that the device current carries and Eq. 2 does not hold, such as the charge of the stack's middle node. The knee, where the channel current peaks, lies at 0.74 V and 33 mA.

## Curves

The curves come from `make plots`, which reads doc/sweeps.csv and one settled acceptance run of the model bench at tt (`signoff sim signoff/jabifa.toml model --corner tt --at range=1` into build/plots).

![Output power and drain efficiency against supply](plot_supply.png)

![Output power against input drive](plot_drive.png)

![Output power against temperature](plot_temp.png)

![One settled drain cycle and the straightened load line](plot_loadline.png)

![Output spectrum](plot_spectrum.png)

![Switch stage layout](jabifa_switch_layout.png)

## Behavioural model

model/jabifa_pa.va models the whole amplifier in continuous-time Verilog-A for OpenVAF. The driver is an input admittance, a supply current that scales with VDD, and two gate drives that switch where the carrier crosses a threshold and slew at the measured rise and fall rates. Each segment is a gate-controlled channel conductance behind a series resistance, saturating with the drain voltage, and the drain charge is a step that follows the cascode's middle node, behind a loss resistance. The bias is its supply current, and the network is the schematic's own elements with the kit's capacitors and resistor measured at f0.

The model takes the EN port of jabifa_top and ignores it, so it has no power-down current and no wake-up yet. You run it through `signoff sim signoff/jabifa.toml model --corner CORNER --at range=R`, with `--at drive=D`, `--at vdd=V` and `--at temp=T` for other points and `--at transistors=0` to skip the transistor run. The bench fits every parameter from block runs at that point: the driver into the extracted switch with its drain at VPA (input admittance, gate level, edges, duty cycle, supply currents, VCAS), the extracted switch under the driver's gate pulses with an ideal class-F drain (the cascode gate droop and the power beyond the fitted conduction), its static current over gate and drain and its drain charge over a 200 ps ramp, and the network's kit devices. It writes the fitted values to parameters.txt in its run folder.

The model runs in 0.3 s of CPU against 35 s for the transistors on the same 100-cycle harness at tt, and the whole bench with its block runs takes 74 s (the `make plots` run).

Over supply and temperature, the transistor check points at tt and ss_hot agree with the model within 0.30 dB. The model departs from the transistors in three places:

- In the low range it is up to 1.33 dB high (ff, -20 C). Its fit of segment A's current through the ballast is the poorer of the two (8.6 % rms against 4.4 % for segment B at tt), and no further cause was looked for.
- Near the driver's low-drive edge (-2 dBm at the slow corners) it is 0.74 dB to 0.88 dB high.
- Where the driver does not switch every cycle (-4 dBm at the slow corners, and +4 dBm and above at ss and -20 C) or does not switch at all (-6 dBm and below at the slow corners, -8 dBm and below at tt), the bench has no gate drive to fit and the sweep records the point as failed.

## What is not met

These rows stand in signoff/pending with their reasons:

| Row | Figure | Aim |
|---|---|---|
| Segment B's stack on-resistance, drawn switch alone | 14.1 ohm at ss, 85 C | at most 8 ohm (plan) |
| Driver and bias supply | 8.4 mW at tt | 7.3 mW (plan) |
| Network loss with the choke's DC drop | 1.86 dB | 1.5 dB (plan) |
| Cascode Vds at the stack's 1.9 V aim | 1.95 V at ss, -20 C, 1.65 V | 1.9 V (plan) |
| Stack Vds at EN's edges, after EN pulses and after an aborted wake-up | 1.981 V at ss, -20 C, 1.65 V (30 ns pulse) | 1.9 V (plan) |
| Re-wake after an EN pulse or an aborted wake-up | 62.4 ns at ss, -20 C, 1.65 V (100 ns pulse) | 50 ns (plan) |
| CI wall time | 59 minutes on 8 cores | 30 minutes (specification's aim) |
| Low range margin in the mismatch run | 0.18 dB | 0.5 dB (review) |
| Cascode drain-body junction | 3.7 V at ff, -20 C, 1.65 V | an isolated p-well, not drawn |
| Power-added efficiency (stretch) | 27.9 % at tt | 40 % |
| Low range drain efficiency (stretch) | 8.3 % at ss, 85 C | 15 % |
| Cascode Vds at the crossing of slow transistors with low passives | 2.01 V, -20 C, 1.65 V | at most 2.0 V |
| The model's EN port | ignored | power-down current and wake-up in the model |
| Stack Vds into a 3:1 antenna, eight phases, 1.65 V | 2.74 V at ff, -20 C, 90 degrees (the carrier's third cycle) | at most 2.0 V (project row) |
| Stack Vds with the antenna stepped from 50 ohm to 3:1 | 2.36 V at ff, -20 C, 90 degrees | at most 2.0 V (project row) |
| Clamp gate against VCAS into a 3:1 antenna | 2.36 V at ff, -20 C, 90 degrees | at most 2.0 V (project row) |
| Switch on-resistance with RC extraction | 26.7 ohm at ss, 85 C (14.1 ohm capacitance only). With it the high range fails +6 dBm at ss, 1.35 V at -20 C and 85 C, and 30 % drain efficiency at ss, 85 C, 1.35 V, and holds at tt | the benches simulate capacitance only |
| The switch redrawn with its layout review's repairs | held back: 2.064 V at EN's edges at ss, -20 C, 1.65 V | at most 2.0 V |

The on-resistance and the driver's supply are plan budgets that the specification's rows do not hold: the high range still makes 6.27 dBm at ss_hot and the supply stays under 28 mW at tt. The crossing is outside the specification's corners, whose cascode peak is 1.95 V, and was run on the revision before the power-down mode.
