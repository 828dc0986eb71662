* JABIFA acceptance, 100 carrier cycles and 10 ns after the carrier stops
.param vdd=1.5 range=1 cycles=100 tail=10n
.include "rf_harness.inc"

* cascode gate-source voltage in the conducting half of the settled cycles
.meas tran vgs_cascode_min_v min par('v(xdut.xswitch.gcb) - v(xdut.xswitch.sb) + 10*(v(xdut.gb) < 0.9*vdd)') from={80*period} to={stop_time}

* gates low again after the carrier stops
.meas tran ga_tail max v(xdut.ga) from={stop_time + period} to={end_time}
.meas tran gb_tail max v(xdut.gb) from={stop_time + period} to={end_time}
.meas tran gate_tail_v param='max(ga_tail, gb_tail)'

.control
run
linearize v(rfout) v(supply) i(vvpa) i(vvdd) v(rfin) i(vrf)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(rfout) v(supply) i(vvpa) i(vvdd) v(rfin) i(vrf)
rusage all
.endc
