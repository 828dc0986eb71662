* JABIFA switch drain terms for the harmonic tuning, from its terminals
* The deck that includes this names the netlist, schematic or extracted.

* off state, drain at VPA, driven at 3f0
vdrain drain 0 dc {vdd} ac 1
vcas vcas 0 {vdd}
venable en 0 {vdd}
xoff drain 0 0 vcas en 0 tap_off jabifa_switch

* segment B alone, 20 mA into the drain
vgate_on gate_on 0 {vdd}
idrain_b 0 drain_b 20m
xon_b drain_b 0 gate_on vcas en 0 tap_b jabifa_switch

* segment A alone, 5 mA into the drain
idrain_a 0 drain_a 5m
xon_a drain_a gate_on 0 vcas en 0 tap_a jabifa_switch

* off stage swept over the class-F drain swing, 0.05 V to 2 VPA in 200 ps
vswing drain_swing 0 pwl(0 0.05 1n 0.05 1.2n {2*vdd} 2n {2*vdd})
vswing_level swing_level 0 {2*vdd - 0.05}
xswing drain_swing 0 0 vcas en 0 tap_swing jabifa_switch

.control
op

* on-resistances
let ron_b = v(drain_b) / 20m
let ron_a = v(xon_a.da) / 5m
let rbal = (v(drain_a) - v(xon_a.da)) / 5m
let swing = v(swing_level)
print ron_b ron_a rbal

* small-signal drain capacitance at 3f0, off
ac lin 1 7.35g 7.35g
let c_drain = -imag(i(vdrain)) / (2 * pi * 7.35e9)
print c_drain

* large-signal capacitance over the swing, where the cascode conducts over the lower part and adds the stack's middle node
tran 1p 2n
meas tran charge integ i(vswing) from=0.9n to=1.5n
let c_swing = -charge / op1.swing
print c_swing
.endc
