* Amplifier harness and measurements for the carrier benches

.include "../spice/jabifa_top.spice"

.include "rf_sources.inc"

* 50 ohm antenna
rload rfout 0 50

* The power-down completion latch also balances at its midpoint, which the
* operating point can find, so guide it to the state that EN sets.
.nodeset v(xdut.xbias.xcore.on)={en_start*vdd}

.save v(rfout) v(supply) i(vvpa) i(vvdd) v(rfin) i(vrf)
.save v(xdut.ga) v(xdut.gb) v(vdd)
.save v(period_node) v(stop_node) v(end_node) v(supply_level)

.control
run
let period = v(period_node)[0]
let stop_time = v(stop_node)[0]
let end_time = v(end_node)[0]
let supply_level = v(supply_level)[0]

* lowest cascode gate-source voltage while its switch gate is high in the last 20 cycles
let settled = stop_time - 20 * period
let conducting_b = v(xdut.xswitch.gcb) - v(xdut.xswitch.sb) + 10 * (v(xdut.gb) lt 0.9 * supply_level)
let conducting_a = v(xdut.xswitch.gca) - v(xdut.xswitch.sa) + 10 * (v(xdut.ga) lt 0.9 * supply_level)
meas tran vgs_b min conducting_b from=$&settled to=$&stop_time
meas tran vgs_a min conducting_a from=$&settled to=$&stop_time
let vgs_cascode_min_v = vgs_b + (vgs_a - vgs_b) * (vgs_a lt vgs_b)

* write the uniform grid for the Fourier measurement
linearize v(rfout) v(supply) i(vvpa) i(vvdd) v(rfin) i(vrf)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(rfout) v(supply) i(vvpa) i(vvdd) v(rfin) i(vrf)
setplot tran1

* gates low from one period after the carrier stops to the end of the run
let released = stop_time + period
meas tran ga_tail max v(xdut.ga) from=$&released to=$&end_time
meas tran gb_tail max v(xdut.gb) from=$&released to=$&end_time
let gate_tail_v = ga_tail + (gb_tail - ga_tail) * (gb_tail gt ga_tail)

print vgs_cascode_min_v gate_tail_v

* driver stress: highest GA, GB or driver supply over the whole run, carrier start and stop included
meas tran ga_peak max v(xdut.ga)
meas tran gb_peak max v(xdut.gb)
meas tran vdd_peak max v(vdd)
let gate_peak = ga_peak + (gb_peak - ga_peak) * (gb_peak gt ga_peak)
let driver_peak_v = gate_peak + (vdd_peak - gate_peak) * (vdd_peak gt gate_peak)
print driver_peak_v
rusage all
.endc

.include "stack_peaks.inc"
