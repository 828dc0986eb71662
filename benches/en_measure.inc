* Enable measurement

* The including deck provides xdut, period_node and end_node, and the
* parameters en_fall and en_again.

.save v(rfout) v(en) v(xdut.d)
.save v(xdut.ga) v(xdut.gb) v(period_node) v(en_fall_node) v(en_again_node) v(end_node)
ven_fall en_fall_node 0 {en_fall}
ven_again en_again_node 0 {en_again}

.control
run
let period = v(period_node)[0]
let end_time = v(end_node)[0]
let fall = v(en_fall_node)[0]
let again = v(en_again_node)[0]

* gates from two periods after EN falls until it rises again, where the run leaves a period for it
let released = fall + 2 * period
let held = end_time + (again - end_time) * (again lt end_time)
if held gt (released + period)
  meas tran ga_off max v(xdut.ga) from=$&released to=$&held
  meas tran gb_off max v(xdut.gb) from=$&released to=$&held
  let gate_off_v = ga_off + (gb_off - ga_off) * (gb_off gt ga_off)
  print gate_off_v
end

* write the uniform grid for the enable measurement, and the nodes of its curves
linearize v(rfout) v(en) v(xdut.gb) v(xdut.d)
set wr_singlescale
set wr_vecnames
wrdata enable.txt v(rfout) v(en)
wrdata enable_nodes.txt v(en) v(xdut.gb) v(xdut.d) v(rfout)
rusage all
.endc

.include "stack_peaks.inc"
