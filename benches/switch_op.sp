* JABIFA switch device terms for the harmonic tuning
.param vdd=1.5
.include "../spice/jabifa_switch.spice"

* off state, drain at VPA
vdrain drain 0 {vdd}
vcas vcas 0 {vdd}
venable en 0 {vdd}
xoff drain 0 0 vcas en 0 tap jabifa_switch

.control
op

* physical capacitances: BSIM4 gives intrinsic transcapacitances with the sign of dQ/dV of another node
* The clamps' gates reach D through XCG, so their series value joins segment B's Cds.
let clamp_gates = @m.xoff.xpb.msky130_fd_pr__pfet_01v8[cgg] + @m.xoff.xpa.msky130_fd_pr__pfet_01v8[cgg]
let coupling = @c.xoff.xcg.c1[capacitance]
let cgs_b = @m.xoff.xcb.msky130_fd_pr__nfet_01v8[cgso] - @m.xoff.xcb.msky130_fd_pr__nfet_01v8[cgs]
let cgd_b = @m.xoff.xcb.msky130_fd_pr__nfet_01v8[cgdo] - @m.xoff.xcb.msky130_fd_pr__nfet_01v8[cgd]
let cds_b = @m.xoff.xcb.msky130_fd_pr__nfet_01v8[capbd] - @m.xoff.xcb.msky130_fd_pr__nfet_01v8[cbd] + coupling * clamp_gates / (coupling + clamp_gates)
let gm_b = @m.xoff.xcb.msky130_fd_pr__nfet_01v8[gm]
let cgate_b = @c.xoff.xmb.c1[capacitance]
let cgs_a = @m.xoff.xca.msky130_fd_pr__nfet_01v8[cgso] - @m.xoff.xca.msky130_fd_pr__nfet_01v8[cgs]
let cgd_a = @m.xoff.xca.msky130_fd_pr__nfet_01v8[cgdo] - @m.xoff.xca.msky130_fd_pr__nfet_01v8[cgd]
let cds_a = @m.xoff.xca.msky130_fd_pr__nfet_01v8[capbd] - @m.xoff.xca.msky130_fd_pr__nfet_01v8[cbd]
let gm_a = @m.xoff.xca.msky130_fd_pr__nfet_01v8[gm]
let cgate_a = @c.xoff.xma.c1[capacitance]
print cgs_b cgd_b cds_b gm_b cgate_b cgs_a cgd_a cds_a gm_a cgate_a
.endc
