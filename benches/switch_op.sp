* JABIFA switch operating point for the harmonic tuning
.param vdd=1.5
.include "../spice/jabifa_switch.spice"

* off state, drain at VPA
vdrain drain 0 {vdd}
vcas vcas 0 {vdd}
xoff drain 0 0 vcas 0 jabifa_switch

* segment B alone, 20 mA into the drain
vgate_on gate_on 0 {vdd}
idrain_b 0 drain_b 20m
xon_b drain_b 0 gate_on vcas 0 jabifa_switch

* segment A alone, 5 mA into the drain
idrain_a 0 drain_a 5m
xon_a drain_a gate_on 0 vcas 0 jabifa_switch

* off stage swept over the class-F drain swing, 0.05 V to 2 VPA in 200 ps
vswing drain_swing 0 pwl(0 0.05 1n 0.05 1.2n {2*vdd} 2n {2*vdd})
vswing_level swing_level 0 {2*vdd - 0.05}
xswing drain_swing 0 0 vcas 0 jabifa_switch

.control
op

* physical capacitances: BSIM4 gives intrinsic transcapacitances with the sign of dQ/dV of another node
let cgs_b = @m.xoff.xcb.msky130_fd_pr__nfet_01v8[cgso] - @m.xoff.xcb.msky130_fd_pr__nfet_01v8[cgs]
let cgd_b = @m.xoff.xcb.msky130_fd_pr__nfet_01v8[cgdo] - @m.xoff.xcb.msky130_fd_pr__nfet_01v8[cgd]
let cds_b = @m.xoff.xcb.msky130_fd_pr__nfet_01v8[capbd] - @m.xoff.xcb.msky130_fd_pr__nfet_01v8[cbd] + @m.xoff.xpb.msky130_fd_pr__pfet_01v8[cgg]
let gm_b = @m.xoff.xcb.msky130_fd_pr__nfet_01v8[gm]
let cgate_b = @c.xoff.xmb.c1[capacitance] + @c.xoff.cwgb[capacitance] + @c.xoff.cnwb[capacitance]
let cgs_a = @m.xoff.xca.msky130_fd_pr__nfet_01v8[cgso] - @m.xoff.xca.msky130_fd_pr__nfet_01v8[cgs]
let cgd_a = @m.xoff.xca.msky130_fd_pr__nfet_01v8[cgdo] - @m.xoff.xca.msky130_fd_pr__nfet_01v8[cgd]
let cds_a = @m.xoff.xca.msky130_fd_pr__nfet_01v8[capbd] - @m.xoff.xca.msky130_fd_pr__nfet_01v8[cbd] + @m.xoff.xpa.msky130_fd_pr__pfet_01v8[cgg]
let gm_a = @m.xoff.xca.msky130_fd_pr__nfet_01v8[gm]
let cgate_a = @c.xoff.xma.c1[capacitance] + @c.xoff.cwga[capacitance] + @c.xoff.cnwa[capacitance]
let cwire_d = @c.xoff.cwd[capacitance]

* on-resistances
let ron_b = v(drain_b) / 20m
let ron_a = v(xon_a.da) / 5m
let rbal = (v(drain_a) - v(xon_a.da)) / 5m
print cgs_b cgd_b cds_b gm_b cgate_b cgs_a cgd_a cds_a gm_a cgate_a cwire_d ron_b ron_a rbal

* large-signal capacitance over the swing, where the cascode conducts over the lower part and adds the stack's middle node
let swing = v(swing_level)
tran 1p 2n
meas tran charge integ i(vswing) from=0.9n to=1.5n
let c_swing = -charge / op1.swing
print c_swing
.endc
