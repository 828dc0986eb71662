# JABIFA

JABIFA is a 2.45 GHz class-F power amplifier IP on SKY130 for the Bluetooth Low Energy radio of a wearable patch. It delivers at least +6 dBm into a 50 ohm antenna from a battery rail of 1.35 V to 1.65 V, from -20 C to 85 C, with no trim. The RANGE pin selects the high range or the low range (-4 dBm +-3 dB), and the EN pin powers it down to a fraction of a microampere and wakes it within 30 ns. Every block is a hand-written SPICE subcircuit on the SKY130 devices, simulated in ngspice, and the switch stage is drawn in Magic and simulated from its extraction.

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

The carrier is AC-coupled into an inverter that is biased from a replica just below its trip point, and a chain of paired stages squares it and drives the gates of two cascoded switch segments. The driver runs from its own rail behind a damped RC filter, so its edge currents do not ring the supply. In the low range RANGE holds segment B off, and segment A alone drives the load through its ballast resistor. Each cascode gate follows the drain through the cascode's overlap capacitance, and a PMOS clamp holds it at VCAS while the stack conducts. The clamps' gates follow the drain through a MIM onto a node biased at 0.8 VCAS, which keeps their oxide under 2 V. The output network shorts 2f0 and opens 3f0 at the drain with the drawn stage's output capacitance absorbed, and matches the drain load to 50 ohm. With no carrier both gates rest low and the stage draws no drain current.

EN low powers the amplifier down. A header cuts the driver's rail and empties it, the bias pulls its mirror gate to VDD, holds VCAS at VDD and raises no READY, the clamp divider is cut, and GA and GB are held at VSS once the driver's rail is down. A carrier at RFIN then moves nothing at the output. A power-down that has begun runs until the bias is off, whatever EN does meanwhile, so every wake-up starts from the same state. EN high then starts the bias with a kick that lasts until a unit of its mirror outpulls a reference resistor. READY, which releases the VCAS hold and lets the chain's first pulses through, rises only once the bias is valid, the clamp gate has settled (a comparator reads the clamp divider's middle, CT, against a matching divider of VCAS), VCAS is near VDD, and the driver reports its rail, its input bias and the end of its power-up hold (PREP). READY then holds until EN falls. EN only blocks the start of a gate pulse, at the first stage after the range gate, and a pulse that has started runs to its end, so the last pulse is never cut.

The datasheet, doc/datasheet.md, gives the results per corner, the model, the input drive range, the sweeps and what is not met.

## Results

All figures are from CI's `signoff run signoff/jabifa.toml` of this revision: the switch is simulated from its layout's extraction (capacitance only) and the driver, bias and network from their schematics with junction areas and estimated wire loads. signoff's own tables label these figures "schematic", because three of the four blocks are. The worst corner is the one with the least margin, and the margin is the distance to the limit.

| Row | Limit | Worst figure | Where | Margin |
|---|---|---|---|---|
| High range output power | at least 6 dBm | 6.27 dBm | ss_hot | 0.27 dB |
| High range output power at tt | at least 6 dBm | 8.88 dBm | tt | 2.88 dB |
| Low range output power | -4 dBm +-3 dB | -1.26 dBm and -6.43 dBm | ff_cold and ss_hot | 0.26 dB and 0.57 dB |
| High range drain efficiency | at least 30 % | 37.5 % | ss_hot | 7.5 points |
| Second harmonic, high and low range | at most -25 dBc | -42.7 dBc and -46.8 dBc | ss_hot | 17.7 dB |
| Third harmonic, high and low range | at most -25 dBc | -37.9 dBc and -31.3 dBc | ff_cold and ss_cold | 6.3 dB |
| Peak switch Vds, both ranges, 1.35 V and 1.65 V | at most 2.0 V | 1.89 V | ff_cold 1.65 V, high range | 0.11 V |
| Peak cascode Vds, both ranges, 1.35 V and 1.65 V | at most 2.0 V | 1.95 V | ss_cold 1.65 V, high range | 0.05 V |
| Total supply power, high range | at most 28 mW | 27.5 mW | tt | 0.5 mW |
| High range output power, 40 mismatch samples | at least 5 dBm | 5.68 dBm | ss_hot | 0.68 dB |
| High range drain efficiency, mismatch | at least 30 % | 36.3 % | ss_hot | 6.3 points |
| Second and third harmonic, high range, mismatch | at most -25 dBc | -41.0 dBc and -35.4 dBc | ss_hot and ss_cold | 10.4 dB |
| Peak switch and cascode Vds, high range, mismatch | at most 2.0 V | 1.20 V and 1.58 V | ss_hot and ss_cold | 0.42 V |
| Low range output power, mismatch | -4 dBm +-3 dB | -1.18 dBm and -6.65 dBm | ff_cold and ss_hot | 0.18 dB and 0.35 dB |
| Second and third harmonic, low range, mismatch | at most -25 dBc | -44.1 dBc and -30.9 dBc | ss_hot | 5.9 dB |
| Bias current after the supply ramps | at most 5 % off | 0.02 % | ff_hot | 4.98 points |
| Bias loop gain | at most 0.9 | 0.47 | tt | 0.43 |
| Supply current in power-down, no carrier | at most 1 uA | 0.210 uA | ff_hot | 0.79 uA |
| Wake-up, EN rising to every later cycle within 1 dB of the settled output | at most 300 ns | 75.5 ns | ss_cold | 225 ns |
| Stack Vds while EN rises and falls, carrier present, 1.65 V | at most 2.0 V | 1.946 V | ss_cold | 0.054 V |
| PAE, high range (stretch) | at least 40 % | 27.9 % | tt | missed by 12.1 points |
| Low range drain efficiency (stretch) | at least 15 % | 8.3 % | ss_hot | missed by 6.7 points |
| Model against transistors, high range output power | at most 0.5 dB | 0.03 dB | tt | 0.47 dB |

The project adds rows of its own, which hold the devices and modes that the specification's rows do not name:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| GA and GB from one period after the carrier stops | at most 0.3 V | 9 mV | ff_hot 1.65 V |
| Clamp gate oxide, against VCAS and each cascode gate | at most 2.0 V | 1.69 V | ff_cold 1.65 V |
| GA, GB and the driver's VDD at 1.65 V | at most 2.0 V | 1.74 V | ss_cold |
| Switch and cascode Vds during the supply ramps, EN tied high and EN held low | at most 2.0 V | 1.38 V and 1.43 V | ff_hot and ss_cold 1.65 V |
| GA and GB during the supply ramps, EN tied high and EN held low | at most 0.3 V | 0.069 V | ff_hot 1.35 V |
| Output in power-down, 0 dBm of carrier at RFIN | at most -47 dBm | -104.7 dBm | ff_hot |
| GA and GB from two periods after EN falls | at most 0.3 V | 10 mV | ff_hot |
| Output overshoot after EN rises | at most 1 dB | 0.13 dB | ff_cold |
| Stack Vds with EN falling at eight phases of the carrier, 1.65 V | at most 2.0 V | 1.952 V (the carrier's start) | ss_cold |
| GA and GB from two periods after EN falls, eight phases, 1.65 V | at most 0.3 V | 9 mV | ff_cold |
| Driver oxide in power-down, +6 dBm of carrier at RFIN | at most 2.0 V | 1.78 V | ff_cold 1.65 V |
| Settled output of the enable bench | at least 6 dBm | 6.28 dBm | ss_hot |
| Stack Vds with EN low for one period, 2 ns, 10 ns, 30 ns and 100 ns | at most 2.0 V | 1.981 V (30 ns) | ss_cold 1.65 V |
| Re-wake after those pulses | at most 100 ns | 62.4 ns (100 ns) | ss_cold 1.65 V |
| Stack Vds with EN falling 8 ns or 40 ns into a wake-up | at most 2.0 V | 1.939 V (8 ns) | ss_cold 1.65 V |
| Re-wake after an aborted wake-up | at most 100 ns | 59.3 ns (8 ns) | ss_cold 1.65 V |
| Settled output after an aborted wake-up | at least 6 dBm | 8.88 dBm | tt |
| Stack Vds over a 10 ns supply ramp with the carrier present | at most 2.0 V | 1.894 V | ff_cold |
| Settled output after that ramp | at least 6 dBm | 6.93 dBm | ss_cold |
| Segment B's stack on-resistance, drawn switch alone | at most 8 ohm | 14.1 ohm (missed) | ss_hot |
| Stack Vds into a 3:1 antenna at eight phases, 1.65 V | at most 2.0 V | 2.74 V (missed, the carrier's third cycle at 90 degrees) | ff_cold |
| Stack Vds with the antenna stepped from 50 ohm to 3:1 | at most 2.0 V | 2.36 V (missed) | ff_cold, 90 degrees |
| Clamp gate against VCAS into a 3:1 antenna | at most 2.0 V | 2.36 V (missed) | ff_cold, 90 degrees |
| Stack Vds at typical transistors, -20 C and 85 C, both ranges, 1.35 V and 1.65 V | at most 2.0 V | 2.068 V (missed, the carrier's third cycle) | tt, -20 C, 1.65 V, high range |
| Stack Vds with +2 dBm of drive, both ranges, 1.35 V and 1.65 V | at most 2.0 V | 2.064 V (missed) | ff_cold 1.65 V, high range |
| Stack Vds with EN rising at eight phases of the carrier, 1.65 V | at most 2.0 V | 2.049 V (missed, 4/16 of a period) | tt, -20 C |
| Stack Vds with EN low for 2 ns, its fall at sixteen phases, 1.65 V | at most 2.0 V | 2.044 V (missed, 5/16) | ss_cold |
| Stack Vds with EN falling 8 ns into a wake-up, sixteen phases, 1.65 V | at most 2.0 V | 2.052 V (missed, 6/16) | ss_cold |
| Stack Vds with EN rising from a long power-down, sixteen phases, 1.65 V | at most 2.0 V | 2.090 V (missed, 12/16) | ss_cold |

At tt and 1.5 V the high range gives 8.88 dBm with 40.5 % drain efficiency, and the driver and bias draw 8.4 mW of the 27.5 mW. With EN low and no carrier the amplifier draws 1.5 nA at tt and 0.21 uA at ff_hot.

The rows that are not met yet, the design targets that are missed, and the parts that are not built yet are listed with their figures in signoff/pending. `make crossings` runs the acceptance deck at the four crossings of the specification's ranges that the corners leave out, and writes doc/crossings.md.

## Ports

| Port | Direction | Description |
|---|---|---|
| VPA | supply | Output-stage supply through the choke, 1.35 V to 1.65 V |
| VDD | supply | Driver and bias supply, the same battery rail |
| VSS | ground | Common ground, the host chip's ground, ideal in every bench; a bond wire in the ground path fails the stack's 2.0 V at ss and ff, -20 C, 1.65 V |
| RFIN | input | 2.45 GHz carrier, 0 dBm available from 50 ohm, AC-coupled on chip; the rows are held at 2.45 GHz, and at 2.480 GHz the stack fails 2.0 V at ff, -20 C, 1.65 V |
| RANGE | input | CMOS level from VDD, 1 for the high range and 0 for the low range |
| EN | input | CMOS level from VDD, 1 runs the amplifier and 0 powers it down, whatever RANGE and RFIN do |
| RFOUT | output | To the 50 ohm antenna, DC-blocked |

## Layout

The switch stage is drawn by layout/jabifa_switch.tcl from the kit's device generators: segment B's stack on the left with its drain strap up to the D bus, the gate networks and clamps in the middle, segment A with its ballast on the right, the gate MIMs under the VSS bus, and the clamp-gate MIM and divider above the D bus. It is clean in the kit's DRC decks and matches its schematic in LVS, through `signoff run signoff/jabifa_switch.toml`. Every bench simulates its Magic extraction, capacitance only.

![Switch stage layout](doc/jabifa_switch_layout.png)

## Planted faults

Each planted fault is a patch in tests/faults/ that `signoff run` applies to a copy of the project, and each must make a check fail that passes without it.

| Patch | Slip | Caught by |
|---|---|---|
| beta_pair_swapped.patch | The beta multiplier's 4:1 pair drawn the wrong way round | bias_startup at tt, ss_cold and ss_hot (43.8 %, 93.3 % and 93.1 %) |
| switch_b_half_width.patch | Segment B's switch drawn at half width, in the schematic and the layout alike, so LVS still matches | pout_high at ss_hot (5.43 dBm) |
| cascode_gate_open.patch (signoff/jabifa_switch.toml) | Cascode B's gate rows cut short of their spine in the layout | LVS |

The half-width switch moves the figures that the model takes from its block runs. In a run of the model bench at tt on a copy with the patch applied, against the run of `make plots`, both on the revision before the power-down mode (9b99ad0), segment B's on-resistance at 0.1 V rises from 6.1 ohm to 9.4 ohm, its fitted channel factor k_b falls from 0.49 A/V^2 to 0.22 A/V^2, the drain's middle-node capacitance from 0.75 pF to 0.62 pF and the driver's supply current from 5.33 mA to 4.59 mA. The model follows the transistors (switch extracted) there, 8.41 dBm against 8.33 dBm, so model_pout does not see the slip, and the high range at ss_hot does.

## Files

| Path | Contents |
|---|---|
| spice/jabifa_driver.spice, jabifa_switch.spice, jabifa_bias.spice, jabifa_network.spice | The four blocks, one subcircuit a file |
| spice/jabifa_top.spice | The blocks connected, included by the benches |
| layout/jabifa_switch.tcl, layout/plot_layout.py | Magic script that draws the switch stage, and the plot of it in doc/ |
| benches/ | ngspice decks: acceptance, mismatch, startup, startup_rf, bias_loop, powerdown, enable, en_pulse, en_abort, shutdown and pd_stress, the switch's on-resistance, its device and drain terms for the tuning, and the crossings configuration |
| jabifa/tuning.py | Harmonic tuning: C_out, the 3f0 absorbing inductance, the network values and the low-range ballast |
| jabifa/fourier.py | Output power, harmonics, efficiencies and supply power from the settled carrier cycles |
| jabifa/enable.py, jabifa/enableplot.py | Wake-up time, overshoot and power-down output from the enable bench, the re-wake after an EN pulse or an aborted wake-up (--rewake), the wake-up after a supply ramp with the carrier (--ramp), and the enable bench's curves |
| jabifa/stress.py | Peak voltage across any two terminals of every transistor of a block, from an ngspice raw file |
| jabifa/crossings.py, jabifa/cputime.py | The crossings report and the CPU time of each bench |
| model/jabifa_pa.va | Verilog-A model of the whole amplifier, compiled by OpenVAF |
| jabifa/model.py | The model bench: block runs at the corner, the fit of the model's parameters, the model and the transistors on the acceptance harness, and the load line |
| jabifa/loadline.py | Dynamic load line: drain current less the C_out current, fitted load resistance and knee |
| jabifa/sweeps.py, jabifa/plots.py | The model's drive, supply and temperature sweeps with transistor check points, and the datasheet's curves |
| signoff/ | Sign-off configurations (the whole amplifier, and the drawn switch alone), the locked limits and the pending list |
| tests/ | Tests of the measurements and the tuning, recorded runs in tests/cases/, planted faults in tests/faults/ |
| doc/datasheet.md | The datasheet, with its curves in doc/ |
| doc/sweeps.csv, doc/model_corners.csv | Sweep results and the model against the transistors at every corner, written by `make sweeps` |
| doc/design_review.rst, doc/design_notes.md, doc/crossings.md | Review table, design notes and the crossings report |

The output network is generated. `make tune` draws the switch, extracts it, runs the switch's device terms on the schematic and its drain terms on the schematic and on the extraction, computes the effective output capacitance with Eq. 2 of the class-F paper (Design of a 60 GHz-band class-F amplifier using InGaAs HEMTs, section 3.2) plus the capacitance that the layout adds at the drain, and writes spice/jabifa_network.spice. Edit the generator, not the netlist.

## Using it

You need ngspice, OpenVAF, Magic, the SKY130 kit under $PDK_ROOT (default /opt/pdk), Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command that the project is judged by. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The stress measurement reads ngspice raw files with spicelib's RawRead (spicelib 1.6, GPL-3.0, a tool of the flow that is not part of the IP). On the pd_stress run at tt and 1.65 V it gives the same voltages as the parser that the project used before, bit for bit, from the binary file and from an ascii copy (driver_oxide_v 1.7424 V, XRH's drain to gate). RawRead reads only the points that the header declares and accepts non-finite values, more than one run in a file and a name listed twice, so jabifa/stress.py still checks each of these itself and fails on them.

Run the main job, the acceptance bench at tt in both ranges:

    make sim

Run the tests, draw the switch, then `signoff run` on each configuration in signoff/, and print the pending list:

    make check

`make layout` draws the switch into build/layout, `make layout-png` plots it, `make tune` recomputes the output network and `make crossings` writes the crossings report. `make sweeps` runs the model over drive, supply and temperature with transistor check points, and the model against the transistors at every corner, and writes doc/sweeps.csv and doc/model_corners.csv. `make plots` then draws the datasheet's curves into doc/, and `make plot-enable`, which it includes, draws the wake-up and shutdown curves from one enable run at ss_cold. `.ci/run` installs what CI needs, runs `make check`, and prints the CPU time of each bench with the switch extracted and, at tt, on its schematic.

CI aims at 30 minutes on 8 cores and takes longer. The clean-clone run of `.ci/run` for this revision (41542a9) took 100 minutes (make check 5823 s); with the stack rows over the carrier's phase, en_pulse took 7,559, en_abort 6,677 and the enable bench 12,576 core-seconds of ngspice. The run of the revision that brought the wake-up from any state took 59 minutes (make check 3444 s), with 6,264 core-seconds for the EN pulse, aborted wake-up and supply-ramp benches and 4,063 for the enable bench (2,927 in the run of the first version of the wake-up from any state, against 3,700 before its EN-high time was cut from 340 ns to 200 ns), and every bench ran 1.3 to 1.8 times slower in it than in that first one. The wall time is listed as ci_time in signoff/pending.
