* Amplifier harness and measurements for the carrier benches

.include "../spice/jabifa_top.spice"

.include "rf_sources.inc"

* The power-down completion latch also balances at its midpoint, which the
* operating point can find, so guide it to the state that EN sets.
.nodeset v(xdut.xbias.xcore.on)={en_start*vdd}

.save v(rfout) v(supply) i(vvpa) i(vvdd) v(rfin) i(vrf)
.save v(xdut.d) v(xdut.xswitch.sb) v(xdut.xswitch.sa) v(xdut.xswitch.da)
.save v(xdut.xswitch.gcb) v(xdut.xswitch.gca) v(xdut.ga) v(xdut.gb) v(xdut.vcas)
.save v(xdut.xswitch.clamp_gate) v(vdd)
.save v(period_node) v(stop_node) v(end_node) v(supply_level)

.control
run
let period = v(period_node)[0]
let stop_time = v(stop_node)[0]
let end_time = v(end_node)[0]
let supply_level = v(supply_level)[0]

* peak drain-source voltage of each stack device over the whole run
let cascode_b = v(xdut.d) - v(xdut.xswitch.sb)
let cascode_a = v(xdut.xswitch.da) - v(xdut.xswitch.sa)
meas tran switch_b max v(xdut.xswitch.sb)
meas tran switch_a max v(xdut.xswitch.sa)
meas tran peak_cascode_b max cascode_b
meas tran peak_cascode_a max cascode_a
let vds_switch_v = switch_b + (switch_a - switch_b) * (switch_a gt switch_b)
let vds_cascode_v = peak_cascode_b + (peak_cascode_a - peak_cascode_b) * (peak_cascode_a gt peak_cascode_b)

* drain peak, and the clamps' gate oxide against each of their channel ends
meas tran drain_peak_v max v(xdut.d)
let oxide_vcas = abs(v(xdut.xswitch.clamp_gate) - v(xdut.vcas))
let oxide_b = abs(v(xdut.xswitch.clamp_gate) - v(xdut.xswitch.gcb))
let oxide_a = abs(v(xdut.xswitch.clamp_gate) - v(xdut.xswitch.gca))
let clamp_peaks = vector(3)
let clamp_peaks[0] = vecmax(oxide_vcas)
let clamp_peaks[1] = vecmax(oxide_b)
let clamp_peaks[2] = vecmax(oxide_a)
let clamp_oxide_v = vecmax(clamp_peaks)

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

print vds_switch_v vds_cascode_v vgs_cascode_min_v gate_tail_v clamp_oxide_v

* driver stress: highest GA, GB or driver supply over the whole run, carrier start and stop included
meas tran ga_peak max v(xdut.ga)
meas tran gb_peak max v(xdut.gb)
meas tran vdd_peak max v(vdd)
let gate_peak = ga_peak + (gb_peak - ga_peak) * (gb_peak gt ga_peak)
let driver_peak_v = gate_peak + (vdd_peak - gate_peak) * (vdd_peak gt gate_peak)
print driver_peak_v
rusage all
.endc
