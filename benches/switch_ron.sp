* JABIFA switch segment B stack on-resistance
.param vdd=1.5
.param idrain=20m

* The cascode gate's lowest point in the conducting half was 1.119 V at ss_cold
* and 1.141 V at ss_hot, both at 1.35 V (acceptance deck, schematic). The clamp
* holds the gate at VCAS in DC, so VCAS sits just under both.
.param vcas_low={vdd - 0.235}

* segment B on, segment A off, known current into the drain
vgate_b gb 0 {vdd}
vgate_a ga 0 0
vcas vcas 0 {vcas_low}
venable en 0 {vdd}
idrain 0 d {idrain}
vlevel level 0 {idrain}
xdut d ga gb vcas en 0 tap jabifa_switch

.control
op
let ron_b_ohm = v(d) / v(level)
let switch_b_ohm = v(xdut.sb) / v(level)
let cascode_b_ohm = (v(d) - v(xdut.sb)) / v(level)
let gate_b_v = v(xdut.gcb)
print ron_b_ohm switch_b_ohm cascode_b_ohm gate_b_v
rusage all
.endc
.end
