* Peaks of the output stack over the whole run, for the carrier benches

.save v(xdut.d) v(xdut.vcas) v(xdut.xswitch.clamp_gate)
.save v(xdut.xswitch.sb) v(xdut.xswitch.gcb) v(xdut.xswitch.sa) v(xdut.xswitch.da) v(xdut.xswitch.gca)

.control
setplot tran1

* peak drain-source voltage of each stack device over the whole run
let vds_switch_b_v = vecmax(v(xdut.xswitch.sb))
let vds_cascode_b_v = vecmax(v(xdut.d) - v(xdut.xswitch.sb))
let vds_switch_a_v = vecmax(v(xdut.xswitch.sa))
let vds_cascode_a_v = vecmax(v(xdut.xswitch.da) - v(xdut.xswitch.sa))
print vds_switch_b_v vds_cascode_b_v vds_switch_a_v vds_cascode_a_v
let vds_switch_v = vds_switch_b_v + (vds_switch_a_v - vds_switch_b_v) * (vds_switch_a_v gt vds_switch_b_v)
let vds_cascode_v = vds_cascode_b_v + (vds_cascode_a_v - vds_cascode_b_v) * (vds_cascode_a_v gt vds_cascode_b_v)
let vds_stack_v = vds_switch_v + (vds_cascode_v - vds_switch_v) * (vds_cascode_v gt vds_switch_v)

* drain peak, and the clamps' gate oxide against each of their channel ends
meas tran drain_peak_v max v(xdut.d)
let clamp_peaks = vector(3)
let clamp_peaks[0] = vecmax(abs(v(xdut.xswitch.clamp_gate) - v(xdut.vcas)))
let clamp_peaks[1] = vecmax(abs(v(xdut.xswitch.clamp_gate) - v(xdut.xswitch.gcb)))
let clamp_peaks[2] = vecmax(abs(v(xdut.xswitch.clamp_gate) - v(xdut.xswitch.gca)))
let clamp_oxide_v = vecmax(clamp_peaks)

print vds_stack_v vds_switch_v vds_cascode_v clamp_oxide_v drain_peak_v
.endc
