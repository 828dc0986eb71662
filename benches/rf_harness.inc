* Amplifier harness for the carrier benches

.include "../spice/jabifa_top.spice"

.param period={1/2.45e9}
.param amplitude=0.6325
.param stop_time={cycles*period}
.param end_time={cycles*period + tail}

* supplies through bond wire and pad
vvpa supply 0 {vdd}
lvpa supply vpa_wire 1n
rvpa vpa_wire vpa 0.1
vvdd supply_dd 0 {vdd}
lvdd supply_dd vdd_wire 1n
rvdd vdd_wire vdd 0.1

* range pin from the battery rail
vrange range_pin 0 {range*vdd}

* carrier, 0 dBm available from 50 ohm, cancelled by a second source at the stop
vrf carrier 0 sin(0 {amplitude} 2.45g 0 0 0)
vstop carrier_end carrier sin(0 {-amplitude} 2.45g {stop_time} 0 0)
rsource carrier_end rfin 50

xdut vpa vdd 0 rfin range_pin rfout jabifa_top
rload rfout 0 50

* drain-source voltages of the four stack devices
.save v(rfout) v(supply) i(vvpa) i(vvdd) v(rfin) i(vrf)
.save v(xdut.d) v(xdut.xswitch.sb) v(xdut.xswitch.sa) v(xdut.xswitch.da)
.save v(xdut.xswitch.gcb) v(xdut.ga) v(xdut.gb)

.tran {period/64} {end_time} 0 2p

.meas tran vds_switch_b max v(xdut.xswitch.sb) from=0 to={end_time}
.meas tran vds_switch_a max v(xdut.xswitch.sa) from=0 to={end_time}
.meas tran vds_cascode_b max par('v(xdut.d) - v(xdut.xswitch.sb)') from=0 to={end_time}
.meas tran vds_cascode_a max par('v(xdut.xswitch.da) - v(xdut.xswitch.sa)') from=0 to={end_time}
.meas tran vds_switch_v param='max(vds_switch_b, vds_switch_a)'
.meas tran vds_cascode_v param='max(vds_cascode_b, vds_cascode_a)'
