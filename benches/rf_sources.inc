* Supplies and carrier of the carrier benches

.param period={1/2.45e9}
* open-circuit amplitude for the available drive power, in dBm
.param amplitude={sqrt(8 * 50 * 1e-3 * pwr(10, drive / 10))}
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

* enable pin from the battery rail through 1 kohm, high from the start unless
* a deck sets en_start=0; it rises at en_rise, falls at en_fall and rises
* again at en_again, with 50 ps edges
.param en_start=1 en_rise=1p en_fall=1 en_again=2 en_edge=50p
ven en_source 0 pwl(0 {en_start*vdd} {en_rise} {en_start*vdd} {en_rise+en_edge} {vdd} {en_fall} {vdd} {en_fall+en_edge} 0
+ {en_again} 0 {en_again+en_edge} {vdd})
ren en_source en 1k

* carrier, cancelled by a second source at the stop
vrf carrier 0 sin(0 {amplitude} 2.45g 0 0 0)
vstop carrier_end carrier sin(0 {-amplitude} 2.45g {stop_time} 0 0)
rsource carrier_end rfin 50

xdut vpa vdd 0 rfin range_pin en rfout jabifa_top

* Constant sources hand the timing parameters to the control block, which
* cannot read .param values.
vperiod period_node 0 {period}
vstop_time stop_node 0 {stop_time}
vend_time end_node 0 {end_time}
vsupply_level supply_level 0 {vdd}

.tran {period/64} {end_time} 0 2p
