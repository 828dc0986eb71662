* JABIFA into a 3:1 antenna mismatch at one phase, 60 carrier cycles and 2 ns after the carrier stops
.param vdd=1.65 range=1 drive=0 cycles=60 tail=2n
.include "../spice/jabifa_top.spice"
.include "rf_sources.inc"

* The power-down completion latch also balances at its midpoint, which the
* operating point can find, so guide it to the state that EN sets.
.nodeset v(xdut.xbias.xcore.on)={en_start*vdd}

* Mismatched antenna, reflection gamma at phase degrees against 50 ohm, as a
* series R, L and C that give its impedance at f0. The load is 50 ohm until
* step carrier cycles have passed (none by default) and then mismatched.
.param gamma=0.5 phase=0 step=0 radians={3.14159265358979/180}
.param gamma_re={gamma*cos(phase*radians)} gamma_im={gamma*sin(phase*radians)}
.param denominator={(1-gamma_re)**2 + gamma_im**2}
.param load_r={50*(1 - gamma_re**2 - gamma_im**2)/denominator}
.param load_x={50*2*gamma_im/denominator}
.param load_l={100/(2*3.14159265358979*2.45e9)}
.param load_c={1/(2*3.14159265358979*2.45e9*(100 - load_x))}
.param step_time={max(step*period, 1p)}

vsense rfout antenna 0
vkeep keep 0 pwl(0 1 {step_time} 1 {step_time+10p} 0)
vswap swap 0 pwl(0 0 {step_time} 0 {step_time+10p} 1)
.model swap_switch sw vt=0.5 vh=0.1 ron=1m roff=1t
smatched antenna ohm50 keep 0 swap_switch
rmatched ohm50 0 50
smismatch antenna mismatch_r swap 0 swap_switch
rmismatch mismatch_r mismatch_l {load_r}
lmismatch mismatch_l mismatch_c {load_l}
cmismatch mismatch_c 0 {load_c}
rdc antenna 0 1meg

.save v(rfout) i(vsense) v(period_node) v(stop_node)

.control
run
let period = v(period_node)[0]
let stop_time = v(stop_node)[0]

* power into the antenna over the last 20 carrier cycles, from its own voltage and current
let settled = stop_time - 20 * period
let delivered = v(rfout) * i(vsense)
meas tran antenna_w avg delivered from=$&settled to=$&stop_time
let antenna_dbm = 10 * log10(antenna_w / 1e-3)
print antenna_dbm

* write the drain and stack nodes on a uniform grid for the burst curves
linearize v(xdut.d) v(xdut.xswitch.sb) v(xdut.xswitch.da) v(xdut.xswitch.sa) v(xdut.vcas)
set wr_singlescale
set wr_vecnames
wrdata antenna_nodes.txt v(xdut.d) v(xdut.xswitch.sb) v(xdut.xswitch.da) v(xdut.xswitch.sa) v(xdut.vcas)
rusage all
.endc

.include "stack_peaks.inc"
.end
