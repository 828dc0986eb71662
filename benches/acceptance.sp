* JABIFA acceptance, 100 carrier cycles and 10 ns after the carrier stops
.param vdd=1.5 range=1 drive=0 cycles=100 tail=10n
.include "rf_harness.inc"

* drive level, carried on a node for the rows that set it
vdrive drive_node 0 {drive}
.end
