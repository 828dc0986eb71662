* JABIFA power-down supply current, EN low and no carrier
.param vdd=1.5 range=1
.include "../spice/jabifa_top.spice"

* supplies through bond wire and pad
vvpa supply 0 {vdd}
lvpa supply vpa_wire 1n
rvpa vpa_wire vpa 0.1
vvdd supply_dd 0 {vdd}
lvdd supply_dd vdd_wire 1n
rvdd vdd_wire vdd 0.1

* range from the battery rail, EN held low, carrier input at rest behind 50 ohm
rrange supply_dd range_pin 1k
ren en 0 1k
rsource rfin 0 50

xdut vpa vdd 0 rfin range_pin en rfout jabifa_top
rload rfout 0 50

.save i(vvpa) i(vvdd)
.tran 1n 3u 0 1n

.control
run

* supply current over the last microsecond against the one before
meas tran vpa_late avg i(vvpa) from=2u to=3u
meas tran vdd_late avg i(vvdd) from=2u to=3u
meas tran vpa_early avg i(vvpa) from=1u to=2u
meas tran vdd_early avg i(vvdd) from=1u to=2u
let supply_ua = -1e6 * (vpa_late + vdd_late)
let earlier_ua = -1e6 * (vpa_early + vdd_early)
let vpa_ua = -1e6 * vpa_late
let change_ua = abs(supply_ua - earlier_ua)

* A current that still moves by more than 2 % or 1 nA is no idle figure.
if change_ua gt (0.02 * abs(supply_ua) + 1e-3)
  echo "powerdown: the supply current moved from $&earlier_ua uA to $&supply_ua uA, so it has not settled"
  quit 1
end
print supply_ua vpa_ua earlier_ua
rusage all
.endc
.end
