# JABIFA

JABIFA is a 2.45 GHz class-F power amplifier IP on SKY130 for the Bluetooth Low Energy radio of a wearable patch. It delivers at least +6 dBm into a 50 ohm antenna from a battery rail of 1.35 V to 1.65 V, from -20 C to 85 C, with no trim. The RANGE pin selects the high range or the low range (-4 dBm +-3 dB). Every block is a hand-written SPICE subcircuit on the SKY130 devices, simulated in ngspice, and the switch stage is drawn in Magic and simulated from its extraction.

```
            VDD                                      VPA
             |                                        |
 RFIN --Cin--+--[ jabifa_driver ]--GA-----+     [ jabifa_network ]
 (50 ohm)        |        \--GB--+        |      choke, 2f0 trap, 3f0 tank,
 RANGE ----------+               |        |      L-match, DC block
                 | IDRV    [ jabifa_switch: A and B ]--D------------- RFOUT
            [ jabifa_bias ]--VCAS--/                               (50 ohm)
```

The carrier is AC-coupled into an inverter that is biased from a replica just below its trip point, and a chain of paired stages squares it and drives the gates of two cascoded switch segments. The driver runs from its own rail behind a damped RC filter, so its edge currents do not ring the supply. In the low range RANGE holds segment B off, and segment A alone drives the load through its ballast resistor. Each cascode gate follows the drain through the cascode's overlap capacitance, and a PMOS clamp holds it at VCAS while the stack conducts. The clamps' gates follow the drain through a MIM onto a node biased at 0.8 VCAS, which keeps their oxide under 2 V. The output network shorts 2f0 and opens 3f0 at the drain with the drawn stage's output capacitance absorbed, and matches the drain load to 50 ohm. With no carrier both gates rest low and the stage draws no drain current.

The datasheet, doc/datasheet.md, gives the results per corner, the model, the input drive range, the sweeps and what is not met.

## Results

All figures are from CI's `signoff run signoff/jabifa.toml` of this revision: the switch is simulated from its layout's extraction (capacitance only) and the driver, bias and network from their schematics with junction areas and estimated wire loads. signoff's own tables label these figures "schematic", because three of the four blocks are. The worst corner is the one with the least margin, and the margin is the distance to the limit.

| Row | Limit | Worst figure | Where | Margin |
|---|---|---|---|---|
| High range output power | at least 6 dBm | 6.32 dBm | ss_hot | 0.32 dB |
| High range output power at tt | at least 6 dBm | 8.89 dBm | tt | 2.89 dB |
| Low range output power | -4 dBm +-3 dB | -1.27 dBm and -6.56 dBm | ff_cold and ss_hot | 0.27 dB and 0.44 dB |
| High range drain efficiency | at least 30 % | 37.9 % | ss_hot | 7.9 points |
| Second harmonic, high and low range | at most -25 dBc | -42.6 dBc and -45.0 dBc | ss_hot | 17.6 dB |
| Third harmonic, high and low range | at most -25 dBc | -37.9 dBc and -32.4 dBc | ff_cold and ss_cold | 7.4 dB |
| Peak switch Vds, both ranges, 1.35 V and 1.65 V | at most 2.0 V | 1.89 V | ff_cold 1.65 V, high range | 0.11 V |
| Peak cascode Vds, both ranges, 1.35 V and 1.65 V | at most 2.0 V | 1.95 V | ss_cold 1.65 V, high range | 0.05 V |
| Total supply power, high range | at most 28 mW | 27.3 mW | tt | 0.7 mW |
| High range output power, 40 mismatch samples | at least 5 dBm | 5.47 dBm | ss_hot | 0.47 dB |
| High range drain efficiency, mismatch | at least 30 % | 36.0 % | ss_hot | 6.0 points |
| Second and third harmonic, high range, mismatch | at most -25 dBc | -40.5 dBc and -34.3 dBc | ss_hot and ss_cold | 9.3 dB |
| Peak switch and cascode Vds, high range, mismatch | at most 2.0 V | 1.20 V and 1.63 V | ss_hot and ss_cold | 0.37 V |
| Low range output power, mismatch | -4 dBm +-3 dB | -1.18 dBm and -6.79 dBm | ff_cold and ss_hot | 0.18 dB and 0.21 dB |
| Second and third harmonic, low range, mismatch | at most -25 dBc | -43.1 dBc and -31.6 dBc | ss_hot | 6.6 dB |
| Bias current after the supply ramps | at most 5 % off | 0.02 % | ff_hot | 4.98 points |
| Bias loop gain | at most 0.9 | 0.43 | ss_cold | 0.47 |
| PAE, high range (stretch) | at least 40 % | 28.1 % | tt | missed by 11.9 points |
| Low range drain efficiency (stretch) | at least 15 % | 8.4 % | ss_hot | missed by 6.6 points |
| Model against transistors, high range output power | at most 0.5 dB | 0.04 dB | tt | 0.46 dB |

The project adds rows of its own, which hold the devices that the specification's rows do not name:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| GA and GB from one period after the carrier stops | at most 0.3 V | 9 mV | ff_hot |
| Clamp gate oxide, against VCAS and each cascode gate | at most 2.0 V | 1.69 V | ff_cold 1.65 V |
| GA, GB and the driver's VDD at 1.65 V | at most 2.0 V | 1.74 V | ss_cold |
| Switch and cascode Vds during the supply ramps | at most 2.0 V | 1.36 V and 1.45 V | ff_hot and ss_hot |
| GA and GB during the supply ramps | at most 0.3 V | 0.40 V (missed) | ff_hot 1.35 V |
| Segment B's stack on-resistance, drawn switch alone | at most 8 ohm | 14.1 ohm (missed) | ss_hot |

At tt and 1.5 V the high range gives 8.89 dBm with 40.8 % drain efficiency, and the driver and bias draw 8.3 mW of the 27.3 mW.

The rows that are not met yet, and the parts that are not built yet, are listed with their figures in signoff/pending. `make crossings` runs the acceptance deck at the four crossings of the specification's ranges that the corners leave out, and writes doc/crossings.md.

## Ports

| Port | Direction | Description |
|---|---|---|
| VPA | supply | Output-stage supply through the choke, 1.35 V to 1.65 V |
| VDD | supply | Driver and bias supply, the same battery rail |
| VSS | ground | Common ground |
| RFIN | input | 2.45 GHz carrier, 0 dBm available from 50 ohm, AC-coupled on chip |
| RANGE | input | CMOS level from VDD, 1 for the high range and 0 for the low range |
| RFOUT | output | To the 50 ohm antenna, DC-blocked |

## Layout

The switch stage is drawn by layout/jabifa_switch.tcl from the kit's device generators: segment B's stack on the left with its drain strap up to the D bus, the gate networks and clamps in the middle, segment A with its ballast on the right, the gate MIMs under the VSS bus, and the clamp-gate MIM and divider above the D bus. It is clean in the kit's DRC decks and matches its schematic in LVS, through `signoff run signoff/jabifa_switch.toml`. Every bench simulates its Magic extraction, capacitance only.

![Switch stage layout](doc/jabifa_switch_layout.png)

## Planted faults

Each planted fault is a patch in tests/faults/ that `signoff run` applies to a copy of the project, and each must make a check fail that passes without it.

| Patch | Slip | Caught by |
|---|---|---|
| beta_pair_swapped.patch | The beta multiplier's 4:1 pair drawn the wrong way round | bias_startup at ss_cold |
| switch_b_half_width.patch | Segment B's switch drawn at half width, in the schematic and the layout alike, so LVS still matches | pout_high at ss_hot (5.45 dBm) |
| cascode_gate_open.patch (signoff/jabifa_switch.toml) | Cascode B's gate rows cut short of their spine in the layout | LVS |

The half-width switch moves the figures that the model takes from its block runs. In a run of the model bench at tt on a copy with the patch applied, against the run of `make plots`, segment B's on-resistance at 0.1 V rises from 6.1 ohm to 9.4 ohm, its fitted channel factor k_b falls from 0.49 A/V^2 to 0.22 A/V^2, the drain's middle-node capacitance from 0.75 pF to 0.62 pF and the driver's supply current from 5.33 mA to 4.59 mA. The model follows the transistors (switch extracted) there, 8.41 dBm against 8.33 dBm, so model_pout does not see the slip, and the high range at ss_hot does.

## Files

| Path | Contents |
|---|---|
| spice/jabifa_driver.spice, jabifa_switch.spice, jabifa_bias.spice, jabifa_network.spice | The four blocks, one subcircuit a file |
| spice/jabifa_top.spice | The blocks connected, included by the benches |
| layout/jabifa_switch.tcl, layout/plot_layout.py | Magic script that draws the switch stage, and the plot of it in doc/ |
| benches/ | ngspice decks: acceptance, mismatch, startup, bias_loop, the switch's on-resistance, its device and drain terms for the tuning, and the crossings configuration |
| jabifa/tuning.py | Harmonic tuning: C_out, the 3f0 absorbing inductance, the network values and the low-range ballast |
| jabifa/fourier.py | Output power, harmonics, efficiencies and supply power from the settled carrier cycles |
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

Run the main job, the acceptance bench at tt in both ranges:

    make sim

Run the tests, draw the switch, then `signoff run` on each configuration in signoff/, and print the pending list:

    make check

`make layout` draws the switch into build/layout, `make layout-png` plots it, `make tune` recomputes the output network and `make crossings` writes the crossings report. `make sweeps` runs the model over drive, supply and temperature with transistor check points, and the model against the transistors at every corner, and writes doc/sweeps.csv and doc/model_corners.csv. `make plots` then draws the datasheet's curves into doc/. `.ci/run` installs what CI needs, runs `make check`, and prints the CPU time of each bench with the switch extracted and, at tt, on its schematic.
