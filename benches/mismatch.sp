* JABIFA mismatch sample, 60 carrier cycles and 2 ns after the carrier stops
.param vdd=1.35 range=1 drive=0 cycles=60 tail=2n
.include "rf_harness.inc"
.end
