* JABIFA start-up with the carrier, both supplies ramping from 0 V in 10 ns with EN tied to the VDD rail, RANGE high, 0 dBm of carrier from t = 0, 612 carrier cycles
.param vdd=1.5 drive=0 ramp=10n cycles=612
.include "../spice/jabifa_top.spice"

.param period={1/2.45e9}
* open-circuit amplitude for the available drive power, in dBm
.param amplitude={sqrt(8 * 50 * 1e-3 * pwr(10, drive / 10))}
.param end_time={cycles*period}

* supplies ramping from 0 V, through bond wire and pad
vvpa supply 0 pwl(0 0 {ramp} {vdd})
lvpa supply vpa_wire 1n
rvpa vpa_wire vpa 0.1
vvdd supply_dd 0 pwl(0 0 {ramp} {vdd})
lvdd supply_dd vdd_wire 1n
rvdd vdd_wire vdd 0.1

* RANGE high and EN tied to the ramping VDD rail, each through 1 kohm
rrange supply_dd range_pin 1k
ren supply_dd en 1k

* carrier from t = 0 behind 50 ohm, and the 50 ohm load
vrf carrier 0 sin(0 {amplitude} 2.45g 0 0 0)
rsource carrier rfin 50
xdut vpa vdd 0 rfin range_pin en rfout jabifa_top
rload rfout 0 50

* Constant sources hand the timing to the control block; EN never falls, so the
* measurement's EN times lie past the run and it measures no gates after a fall.
.param en_fall=1 en_again=2
vperiod period_node 0 {period}
vend_time end_node 0 {end_time}

.tran {period/64} {end_time} 0 2p
.include "en_measure.inc"
.end
