* JABIFA output network
.subckt jabifa_network VPA D RFOUT VSS

* Element values are those printed by make tune for C_out = 0.543 pF and
* R_D = 103 ohm. Each coil is an ideal L with the series resistance that
* gives Q = 12 at 2.45 GHz, which also carries the DC current.

* choke
LCHOKE VPA choke_r 10n $ largest of the tuning grid, least loss at f0
RCHOKE choke_r D 12.83 $ Q = 12, 145 mV of DC drop at tt

* 2f0 trap
LTRAP D trap_r 1.702n $ with the choke makes L_abs = 0.864 nH at 3f0
RTRAP trap_r trap_c 2.183 $ Q = 12
XCTRAP trap_c VSS sky130_fd_pr__cap_mim_m3_1 w=17.60 l=17.60 $ 0.620 pF, series resonance at 4.9 GHz

* 3f0 tank
LTANK D tank_r 2.0n $ least loss of the tuning grid with H3 under -30 dBc at the MIM corners
RTANK tank_r tank 2.566 $ Q = 12
XCTANK D tank sky130_fd_pr__cap_mim_m3_1 w=10.83 l=10.83 $ 0.234 pF, parallel resonance at 7.35 GHz

* L-section to 50 ohm
LMATCH tank match_r 2.816n $ coil on the tank side, the lower-loss section of the two
RMATCH match_r match 3.612 $ Q = 12
XCMATCH match VSS sky130_fd_pr__cap_mim_m3_1 w=23.01 l=23.01 $ 1.059 pF
XCBLOCK match RFOUT sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72 $ 4 pF DC block, -j16 ohm at f0 is absorbed by the match

* damped VPA decoupling
XCDEC VPA decouple sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF
XRDEC decouple VSS VSS sky130_fd_pr__res_high_po w=75 l=1 $ 10 ohm holds Q under 2 with the 1 nH feed

* wire loads
CWTANK tank VSS 10f $ tank to match
CWMATCH match VSS 15f $ match node
CWOUT RFOUT VSS 20f $ route to the pad

.ends jabifa_network
