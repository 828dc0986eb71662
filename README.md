# JABIFA

JABIFA is a 2.45 GHz class-F power amplifier IP on SKY130 for the Bluetooth Low Energy radio of a wearable patch. It delivers at least +6 dBm into a 50 ohm antenna from a battery rail of 1.35 V to 1.65 V, from -20 C to 85 C, with no trim. The RANGE pin selects the high range or the low range (-4 dBm +-3 dB). Every block is a hand-written SPICE subcircuit on the SKY130 devices, simulated in ngspice.

```
            VDD                                      VPA
             |                                        |
 RFIN --Cin--+--[ jabifa_driver ]--GA-----+     [ jabifa_network ]
 (50 ohm)        |        \--GB--+        |      choke, 2f0 trap, 3f0 tank,
 RANGE ----------+               |        |      L-match, DC block
                 | IDRV    [ jabifa_switch: A and B ]--D------------- RFOUT
            [ jabifa_bias ]--VCAS--/                               (50 ohm)
```

The carrier is AC-coupled into a self-biased inverter and squared by a tapered chain, which drives the gates of two cascoded switch segments. In the low range RANGE holds segment B off, and segment A alone drives the load through its ballast resistor. The output network shorts 2f0 and opens 3f0 at the drain, with the stage's output capacitance absorbed, and matches the drain load to 50 ohm. With no carrier both gates rest low and the stage draws no drain current.

## Results

The figures below are from the schematic (transistors with junction areas and estimated wire loads), at tt, 27 C and 1.5 V, 0 dBm of carrier. They come from `make sim` (the acceptance bench in both ranges), `signoff sim signoff/jabifa.toml startup --corner tt` and `signoff sim signoff/jabifa.toml bias_loop --corner tt`, run on the driver, switch, bias and network of this revision. CI's `signoff run` simulates the same decks and gives the same figures. No layout is drawn yet, so there is no extracted figure.

| Figure | High range | Low range | Limit |
|---|---|---|---|
| Output power | 8.41 dBm | -3.53 dBm | at least 6 dBm; -4 dBm +-3 dB |
| Second harmonic | -52.9 dBc | -58.5 dBc | at most -25 dBc |
| Third harmonic | -56.6 dBc | -49.4 dBc | at most -25 dBc |
| Drain efficiency | 41.0 % | 10.1 % | at least 30 %; 15 % (stretch) |
| PAE | 26.0 % | 4.8 % | 40 % (stretch) |
| Total supply power | 26.3 mW | 7.5 mW | at most 28 mW |
| Peak switch Vds, 1.65 V | 1.72 V | 1.54 V | at most 2.0 V |
| Peak cascode Vds, 1.65 V | 1.64 V | 1.08 V | at most 2.0 V |
| Gates after the carrier stops | 1.3 mV | 0.8 mV | at most 0.3 V |
| Bias current after start-up | 0.0002 % from its operating point | | at most 5 % |
| Gates during the supply ramps | 0.16 V | | at most 0.3 V |
| Idle supply current | 296 uA | | |
| Bias loop gain | 0.41 | | at most 0.9 |

The rows that are not met yet, at tt or at the other corners, are listed with their figures in signoff/pending.

## Ports

| Port | Direction | Description |
|---|---|---|
| VPA | supply | Output-stage supply through the choke, 1.35 V to 1.65 V |
| VDD | supply | Driver and bias supply, the same battery rail |
| VSS | ground | Common ground |
| RFIN | input | 2.45 GHz carrier, 0 dBm available from 50 ohm, AC-coupled on chip |
| RANGE | input | CMOS level from VDD, 1 for the high range and 0 for the low range |
| RFOUT | output | To the 50 ohm antenna, DC-blocked |

## Files

| Path | Contents |
|---|---|
| spice/jabifa_driver.spice, jabifa_switch.spice, jabifa_bias.spice, jabifa_network.spice | The four blocks, one subcircuit a file |
| spice/jabifa_top.spice | The blocks connected, included by the benches |
| benches/ | ngspice decks: acceptance, mismatch, startup, bias_loop, and the switch operating point for the tuning |
| jabifa/tuning.py | Harmonic tuning: C_out, the 3f0 absorbing inductance, the network values and the low-range ballast |
| jabifa/fourier.py | Output power, harmonics, efficiencies and supply power from the settled carrier cycles |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/design_review.rst, doc/design_notes.md | Review table and design notes |

The output network is generated. `make tune` runs the switch's operating point at tt, computes the effective output capacitance with Eq. 2 of the class-F paper (Design of a 60 GHz-band class-F amplifier using InGaAs HEMTs, section 3.2), and writes spice/jabifa_network.spice. Edit the generator, not the netlist.

## Using it

You need ngspice, the SKY130 kit under $PDK_ROOT (default /opt/pdk), Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command that the project is judged by. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the main job, the acceptance bench at tt in both ranges:

    make sim

Run the tests, then `signoff run` on each configuration in signoff/, and print the pending list:

    make check

`make tune` recomputes the output network. `.ci/run` installs what CI needs and runs `make check`.
