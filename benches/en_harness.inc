* Enable harness: the carrier benches' sources with the enable measurement

.include "../spice/jabifa_top.spice"

.include "rf_sources.inc"

* 50 ohm antenna
rload rfout 0 50

* The power-down completion latch also balances at its midpoint, which the
* operating point can find, so guide it to the state that EN sets.
.nodeset v(xdut.xbias.xcore.on)={en_start*vdd}

.include "en_measure.inc"
